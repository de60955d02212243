# captwin

captwin is a dual-range Brokaw bandgap reference in IHP SG13G2 for the always-on domain of a battery radio SoC. In low-noise mode (MODE = 1) it gives a trimmed 1.200 V with under 300 nV/rtHz at 10 kHz for the synthesizer and ADC. In low-power mode (MODE = 0) it keeps the wake-up timer and supply monitors biased on under 600 nA. Five TRIM pins set the output. A buffer copies VREF to VREFBUF for the ADC while MODE = 1 and BUFEN = 1, so the ADC's DC current and the charge its DAC takes at every conversion never reach VREF. It runs from 3.0 V to 3.6 V over 0 C to 70 C with sg13_hv MOS and npn13G2.

The core compares collector currents: a PMOS mirror forces equal currents into Q1 (4 npn13G2 units) and Q2 (32 units), and the loop that does it drives the bases through an NMOS follower and a divider. Low-power mode opens switches across rhigh segments in R1 and RE, so the core runs near 45 nA a branch instead of 5 uA, and cuts the 99-unit sections of the mirror, cascodes and follower so that every device keeps its current density. In low-noise mode RE holds a share of rsil units, whose steep TC bends the PTAT term against the bow of VBE, and the divider's Rtop a small rhigh share that keeps the passive corners from tilting the trimmed curve (design note on curvature correction).

```
 VDD ─┬──────────────┬───────────────┬─────────────┬───────────────┐
  captwin_startup  captwin_amp     captwin_bias   captwin_ready ─── READY
  (pulls pg and c2 by b's shortfall)  mirror pg/ng,   (vcg from b,  (IC copy against
      │             cascodes, CG,    kept up by ng)  follower copy)
      └──── pg ─────┤ follower       │                 │
                    │  ◄─ c1, c2 ── vcg                │
                  VREF ─► captwin_divider ─► b ─► captwin_core
                              ▲                 Q1 4, Q2 32, R1, RE, trim string
 MODE, TRIM[4:0] ─► captwin_switch ───────────────────┘
 VREF, pg, MODE ─► captwin_buffer ─► VREFBUF (ADC)
 BUFEN ───────────► (folded cascode, NMOS follower, slew assist)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 V to 3.6 V | |
| VSS | ground | 0 V | also the substrate |
| VREF | output | 1.200 V | reference for the synthesizer, 2 pF and no DC load |
| MODE | input | VDD CMOS | 1 low-noise, 0 low-power |
| TRIM4 to TRIM0 | input | VDD CMOS | binary trim code, 16 nominal |
| READY | output | VDD CMOS | high once the core current has passed half its nominal value |
| BUFEN | input | VDD CMOS | 1 runs the buffer while MODE = 1 |
| VREFBUF | output | 1.200 V | ADC reference for 20 pF to 200 pF, 0 to 2 uA DC and the DAC's charge; pulled to VSS while the buffer is off |

BUFEN and VREFBUF follow READY in the port order of captwin and captwin_open. captwin_open also brings out VREFBUF_SENSE, the buffer's feedback input, which captwin ties to VREFBUF, so the buffer's loop bench can break that loop as the loop bench breaks the core's.

## Results

Figures from a clean clone's .ci/run of commit 027d973 (`signoff run signoff/captwin.toml` and `signoff run signoff/captwin_core.toml`), at tt 3.3 V 27 C, ss 3.0 V 0 C with wcs passives and HBT, and ff 3.6 V 70 C with bcs. Every whole-circuit figure comes from the extracted layout of captwin_core (capacitance and wire resistance) with the other cells as schematics (xschem netlists with estimated wire loads); signoff labels such runs "on the schematic" because most cells are. The model row compares the Verilog-A model with that whole circuit. captwin_core ended in SIGNOFF PASS and captwin in SIGNOFF OPEN: every row passed except tc_corrected_mismatch (12.4 ppm/C against 8 over the 30 samples), which stands in signoff/pending with its three attempts. The datasheet, doc/datasheet.md, gives every row with its minimum, typical and maximum, how far the model holds, and the typical curves.

| Row | Figure | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|---|
| function_tt | powerup.vref_err_mv | at most 45 mV | 1.19 mV | tt, low-noise | 0.92 to 1.19 mV | extracted core |
| function | powerup.vref_err_mv | at most 45 mV | 7.88 mV | ss, low-noise | 0.30 to 7.88 mV | extracted core |
| startup | powerup.ready_us | at most 1000 us | 523 us | ss, low-power | 253 to 523 us | extracted core |
| stability | loop.pm_deg | at least 45 deg | 87.3 deg | ss, low-power | 87.3 to 89.5 deg | extracted core |
| vref_trim | trim.vref_27c_v | 1.196 to 1.204 V | 1.1979 V | ff | 1.1979 to 1.2016 V | extracted core |
| vref_trim_mismatch | trim.vref_27c_v | 1.196 to 1.204 V | 1.1980 V | tt, 30 samples | 1.1980 to 1.2018 V | extracted core |
| tc_trim | trim.tc_ppm | at most 60 ppm/C | 4.66 ppm/C | ff | 1.02 to 4.66 ppm/C | extracted core |
| noise | noise.vn_10k_nv | at most 300 nV/rtHz | 194 nV/rtHz | ff | 188 to 194 nV/rtHz | extracted core |
| psrr | psrr.psrr_1k_db | at least 40 dB | 54.0 dB | ss | 54.0 to 56.0 dB | extracted core |
| switch_settle | modeswitch.settle_us | at most 50 us | 2.03 us | ss | 1.18 to 2.03 us | extracted core |
| switch_ready | modeswitch.ready_us | at most 50 us | 0.023 us | ss | 0.018 to 0.023 us | extracted core |
| idd_lp | supply.idd_lp_na | at most 600 nA | 341 nA | tt | tt only | extracted core |
| idd_ln | supply.idd_ln_ua | at most 35 uA | 22.1 uA | tt, BUFEN = 0 | tt only | extracted core |
| model | model.vref_err_mv | at most 1.5 mV | 0.31 mV | tt | 0.085 to 0.31 mV | model against extracted core |
| core_tc (core alone) | core.tc_ppm | at most 60 ppm/C | 19.4 ppm/C | ss | 11.3 to 19.4 ppm/C | extracted layout |
| tc_mismatch (stretch) | trim.tc_ppm | at most 100 ppm/C | 12.4 ppm/C | tt sample 8 | 0.30 to 12.4 ppm/C | extracted core |
| lp_vref (stretch) | trim.lp_delta_mv | at most 4 mV | 3.37 mV | ff | 2.11 to 3.37 mV | extracted core |
| ready_early (own) | powerup.ready_ic1_pct | at least 50 % | 98.5 % | ff, low-power | 98.5 to 100 % | extracted core |
| sleep_entry (own) | modeswitch.fall_error_mv | at most 45 mV | 38.6 mV | ff | 22.3 to 38.6 mV | extracted core |
| edge_peak (own) | edges.peak_mv | at most 45 mV | 17.4 mV | ss, low-noise ramp | 0 to 17.4 mV | extracted core |
| edge_settle (own) | edges.settle_us | at most 1000 us | 212 us | ss, low-power ramp | 4.1 to 212 us | extracted core |
| edge_ready (own) | edges.ready_pct | at most 50 % | 0.0005 % | ff | 0.0003 to 0.0005 % | extracted core |
| dip_ready (own) | edges.dip_ready_pct | at most 50 % | 0.0036 % | ff, low-noise | 0.0034 to 0.0036 % | extracted core |
| hbt_vce (own) | edges.vce_max_v | at most 1.5 V | 1.15 V | ss, low-power ramp | 0.78 to 1.15 V | extracted core |
| lp_vref_mismatch (own) | trim.lp_err_mv | at most 45 mV | 25.3 mV | tt, 30 samples | 0.19 to 25.3 mV | extracted core |
| ready_mismatch (own) | trim.ready_min_pct | at least 50 % | 100 % | tt, 30 samples | 100 % on every sample | extracted core |
| idd_ln_buf (own) | supply.idd_ln_buf_ua | at most 35 uA | 29.4 uA | tt, BUFEN = 1 | tt only | extracted core |
| vrefbuf_trim (own) | trim.vrefbuf_27c_v | 1.196 to 1.204 V | 1.1979 V | ff | 1.1979 to 1.2016 V | extracted core |
| vrefbuf_trim_mismatch (own) | trim.vrefbuf_27c_v | 1.196 to 1.204 V | 1.1974 V | tt, 30 samples | 1.1974 to 1.2024 V | extracted core |
| buffer_offset (own) | buffer_dc.offset_mv | at most 1 mV | 0.035 mV | ss, 2 uA | 0.002 to 0.035 mV | extracted core |
| kick_residue (own) | buffer_kick.residue_mv | at most 0.3 mV | 0.136 mV | ss, 200 pF | 0.010 to 0.136 mV | extracted core |
| kick_vref (own) | buffer_kick.vref_move_mv | at most 1 mV | 0.24 mV | ff, 20 pF | 0.013 to 0.24 mV | extracted core |
| buffer_stability (own) | buffer_loop.pm_deg | at least 45 deg | 59.8 deg | ff, 200 pF | 59.8 to 80.2 deg | extracted core |
| buffer_noise (own) | noise.vrefbuf_10k_nv | at most 300 nV/rtHz | 206 nV/rtHz | ff | 198 to 206 nV/rtHz | extracted core |
| buffer_psrr (own) | psrr.vrefbuf_1k_db | at least 40 dB | 53.3 dB | ss | 53.3 to 55.4 dB | extracted core |
| buffer_wake (own) | buffer_wake.settle_us | at most 50 us | 38.3 us | ss | 24.9 to 38.3 us | extracted core |
| buffer_wake_mode (own) | modeswitch.vrefbuf_us | at most 50 us | 43.3 us | ss | 29.7 to 43.3 us | extracted core |
| bufen_vref (own) | buffer_wake.vref_edge_mv | at most 1 mV | 0.20 mV | ff | 0.10 to 0.20 mV | extracted core |
| buffer_startup (own) | powerup.vrefbuf_us | at most 1000 us | 148 us | ss | 108 to 148 us | extracted core |
| bow (own) | trim.bow_uv | at most 60 uV | 24.6 uV | ff | 5.88 to 24.6 uV | extracted core |
| tc_corrected (own) | trim.tc_ppm | at most 6 ppm/C | 4.66 ppm/C | ff | 1.02 to 4.66 ppm/C | extracted core |
| tc_corrected_mismatch (own, open) | trim.tc_ppm | at most 8 ppm/C | 12.4 ppm/C | tt sample 8 | 0.30 to 12.4 ppm/C | extracted core |

The drawn core is clean in the kit's DRC deck and matches its schematic in LVS (20,011 um2), and the planted fault that straps one Q2 emitter to Q1's emitter net is caught by LVS. Of the three planted circuit faults, the divider's tap switch gated by MODEB fails the function row, TRIM3 swapped with TRIM4 fails the model row (design note on the planted faults), and the buffer's compensation capacitor returned to VREFBUF instead of VSS fails kick_residue (design note on the ADC buffer). All three were caught in the CI run. Over the 30 mismatch samples the chosen codes run from 8 to 25. The trim bench picks the code once at 27 C and 3.3 V from a DC sweep of the 32 codes and reports the VREF farthest from 1.200 V at 3.0, 3.3 and 3.6 V (design note on the trim bench on operating points). It also reads READY at every point of the trimmed part's low-noise temperature and supply sweeps and at its low-power point at 27 C, where READY sits at VDD on every sample.

The edges bench steps VDD from 0 V, or back from a 100 us dip to 1.0 V, within 1 us, in both modes; VREF comes up from below and READY stays low until VREF has settled. No HBT sees more than 1.15 V collector-emitter in those runs, because the cascode gate VCG sits a fixed 1.2 V above the bases and the start-up leg holds Q2's collector down while it injects (design note on the collector-emitter voltage after a fast supply edge). Inside the dip READY falls within a few microseconds, because captwin_ready empties its comparator node once VDD drops about 1.5 V below a level held on a capacitor (design note on READY through a supply dip, which also lists the dips it does not catch). READY waits for the low-power loop, so start-up takes 250 us to 530 us. READY's comparator trips at half the nominal core current in each mode (design note on the READY threshold). powerup prints ready_vdd_v, the supply at which READY first rises, which is the final supply at every corner because READY rises after the ramp. Fixed-supply power-up runs at ss and 0 C show READY working down to 2.70 V in low-noise mode and 2.65 V in low-power mode (design note on READY at the bottom of the supply range). Low-power figures rest on npn13G2 below the VBE range its model card was fitted over.

## CI time

A clean clone's .ci/run of commit 027d973, with HOME unset and shared/ beside it, finished held to six cores (`taskset -c 2-7`) in 22 min 46 s with 97.3 CPU-minutes (user and system time of the whole run), and a second clone held to two cores (`taskset -c 0,1`) at the same time in 50 min 48 s with 90.4 CPU-minutes. Both ended with captwin_core in SIGNOFF PASS and captwin in SIGNOFF OPEN on the one pending row. A clean clone of commit 14454a3, whose changes after 027d973 are documents, model cards, records and comments, ran unpinned on eight cores in 20 min 12 s with 97.2 CPU-minutes and the same verdicts, 12 s over the 20 minutes that the CI budget gives eight cores. CI allows 100 CPU-minutes, so the margin is small. The same benches took a third less time in the run of commit 0adafa1 (77.0 CPU-minutes) on an earlier machine; signoff sim of the edges bench before and after the changes since then took the same time run for run, so we take most of the difference to be the machine's speed, not the circuit. The table gives each bench's core-minutes in the six-core run, summed over its run folders' durations with one ngspice thread a run; where more runs than cores were active a run's duration also holds its waiting (design note on the cost of CI). No bench was added since 0adafa1; the trim bench now also reads READY, and the loop benches start from the operating-point guide.

| bench | runs | core-minutes |
|---|---|---|
| trim | 33 | 20.4 |
| model | 3 | 16.4 |
| model, rerun by the fault trim_swap | 3 | 14.9 |
| modeswitch | 3 | 9.7 |
| edges | 12 | 6.6 |
| buffer_kick | 6 | 3.4 |
| buffer_kick, rerun by the fault buffer_cc_return | 6 | 3.3 |
| core (captwin_core) | 3 | 3.3 |
| noise | 3 | 3.0 |
| supply | 1 | 2.5 |
| powerup, with the two runs at tt for `make sim` | 8 | 2.2 |
| psrr | 3 | 2.0 |
| powerup, rerun by the fault tap_polarity | 6 | 1.9 |
| buffer_dc | 6 | 1.9 |
| buffer_wake | 3 | 1.8 |
| buffer_loop | 6 | 1.6 |
| loop | 6 | 1.3 |
| all benches | 111 | 96.4 |

![captwin_core, drawn by layout/captwin_core.tcl (`make picture`)](doc/captwin_core.png)

## Commands

```
make          # netlists every leaf cell from cells/*.sch into build/
make check    # pytest on the product scripts, then signoff run on each configuration in signoff/
```

`make plots` redraws the typical curves in doc/plots/ and the generated tables of doc/datasheet.md from the folders that `make check` leaves in build/signoff (PLOTS_FROM=folder reads another run, PLOTS_RUN=words names it). It needs matplotlib, which it installs with `python3 -m pip install matplotlib==3.11.2`, and it stops with the name of any file that is missing or garbled.

`make sim` runs the power-up bench at tt in both modes and prints VREF and READY timing. `make ztc` runs the core's base voltage against temperature at balanced currents, and `make resistor-noise` checks that rppd and rhigh make 4kTR noise. `make mirror` prints the current error between the mirror's halves over 30 mismatch samples and the PG pole, and `make switch-on` prints the on-resistance of the MODE switches in R1 and RE at the three corners, as a share of the resistor each serves. `make mismatch` runs the trim bench over 300 mismatch samples. `make mismatch-blocks` runs the trim bench's code and temperature sweeps over the 30 sign-off seeds with the kit's mismatch on in one block at a time (design note on the mismatch run by block); it takes about three CPU-hours and is not part of CI. `make layout` draws the core in Magic from its placement map into build/layout/captwin_core.gds, which signoff/captwin_core.toml checks, and `make picture` redraws doc/captwin_core.png from it.

`make buffer` runs the buffer alone at tt, with VREF from a source and pg from a diode like the mirror's, and prints its offset, supply current, loop gain, phase margin at 20 pF and 200 pF, waking time and kick residue.

`make records` runs the model over every trim code and over the noise spectrum with the card of a finished signoff run (MODEL_CARD=file reads another card) and writes doc/records/, whose README says how. Without a finished run it first runs the model bench at tt for its card, and `make plots` first runs `signoff run` on both configurations. `make sim`, `make mismatch` and `make check` build the drawn core first, and `make check` installs pytest and NumPy.

The project needs `signoff`, the sign-off command installed on the build machines, besides xschem, ngspice, OpenVAF, Magic, KLayout's Python module (run as `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Model for SoC simulation

model/captwin.va gives VREF and VREFBUF against temperature, supply, MODE, BUFEN and the trim code, with VREF's noise. model/cards/ holds the cards that the model bench fitted at tt, ss and ff in the CI run of commit 027d973; each card's first lines name the command and that run. A deck needs the compiled model and one card:

```
pre_osdi captwin.osdi                      (in the deck's .control section, or in .spiceinit)
.include model/cards/captwin_tt_3v3_27c.lib
```

and an instance such as `ncaptwin vdd vss vref mode trim4 trim3 trim2 trim1 trim0 bufen vrefbuf captwin_fit`. `make` compiles build/captwin.osdi with OpenVAF. The model follows the transistors within 0.31 mV at VREF and 0.32 mV at VREFBUF over 0 C to 70 C at 3.0 V to 3.6 V in that run, the largest difference at tt (datasheet, Model).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | hand-written top level (captwin_open and captwin) |
| model/ | Verilog-A model of VREF and VREFBUF, compiled by OpenVAF into build/captwin.osdi, and its cards from a CI run |
| benches/ | ngspice decks and the trim and model command benches |
| layout/ | core placement map, the Magic script that draws it, and the GDS fix-up and picture scripts |
| scripts/ | trim code pick, box temperature coefficient, placement map reader and the datasheet's curves |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet and its curves, design review, design notes and the model's long records |
