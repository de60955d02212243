# captwin

captwin is a dual-range Brokaw bandgap reference in IHP SG13G2 for the always-on domain of a battery radio SoC. In low-noise mode (MODE = 1) it gives a trimmed 1.200 V with under 300 nV/rtHz at 10 kHz for the synthesizer and ADC. In low-power mode (MODE = 0) it keeps the wake-up timer and supply monitors biased on under 600 nA. Five TRIM pins set the output. It runs from 3.0 V to 3.6 V over 0 C to 70 C with sg13_hv MOS and npn13G2.

The core compares collector currents: a PMOS mirror forces equal currents into Q1 (4 npn13G2 units) and Q2 (32 units), and the loop that does it drives the bases through an NMOS follower and a divider. Low-power mode opens switches across rhigh segments in R1 and RE, so the core runs near 45 nA a branch instead of 5 uA, and cuts the 99-unit sections of the mirror, cascodes and follower so that every device keeps its current density.

```
 VDD ─┬──────────────┬───────────────┬─────────────┬───────────────┐
  captwin_startup  captwin_amp     captwin_bias   captwin_ready ─── READY
  (pulls pg by b's shortfall)  mirror pg/ng,   (vcg from pg,  (IC copy against
      │             cascodes, CG,    kept up by ng)  follower copy)
      └──── pg ─────┤ follower       │                 │
                    │  ◄─ c1, c2 ── vcg                │
                  VREF ─► captwin_divider ─► b ─► captwin_core
                              ▲                 Q1 4, Q2 32, R1, RE, trim string
 MODE, TRIM[4:0] ─► captwin_switch ───────────────────┘
```

## Results

Figures from the CI run of commit 2157346 (`signoff run signoff/captwin.toml` and `signoff run signoff/captwin_core.toml`), at tt 3.3 V 27 C, ss 3.0 V 0 C with wcs passives and HBT, and ff 3.6 V 70 C with bcs. Every whole-circuit figure comes from the extracted layout of captwin_core (capacitance and wire resistance) with the other cells as schematics (xschem netlists with estimated wire loads); signoff labels such runs "on the schematic" because most cells are. The model row compares the Verilog-A model with that whole circuit. Both configurations ended in SIGNOFF PASS. The whole of .ci/run took about 50 minutes on 8 cores (35 minutes for the benches of captwin.toml and 10 for its two planted faults), beyond the 30 minutes CI aims at. The datasheet, doc/datasheet.md, gives every row with its minimum, typical and maximum, how far the model holds, and the typical curves.

| Row | Figure | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|---|
| function_tt | powerup.vref_err_mv | at most 45 mV | 1.41 mV | tt, low-power | 1.11 to 1.41 mV | extracted core |
| function | powerup.vref_err_mv | at most 45 mV | 5.74 mV | ff, low-noise | 1.11 to 5.74 mV | extracted core |
| startup | powerup.ready_us | at most 1000 us | 676 us | ss, low-power | 304 to 676 us | extracted core |
| stability | loop.pm_deg | at least 45 deg | 91.2 deg | ss, low-power | 91.2 to 92.6 deg | extracted core |
| vref_trim | trim.vref_27c_v | 1.196 to 1.204 V | 1.1978 V | ff | 1.1978 to 1.2017 V | extracted core |
| vref_trim_mismatch | trim.vref_27c_v | 1.196 to 1.204 V | 1.1976 V | tt, 30 samples | 1.1976 to 1.2021 V | extracted core |
| tc_trim | trim.tc_ppm | at most 60 ppm/C | 8.8 ppm/C | ff | 5.7 to 8.8 ppm/C | extracted core |
| noise | noise.vn_10k_nv | at most 300 nV/rtHz | 197 nV/rtHz | ff | 192 to 197 nV/rtHz | extracted core |
| psrr | psrr.psrr_1k_db | at least 40 dB | 54.6 dB | ss | 54.6 to 56.7 dB | extracted core |
| switch_settle | modeswitch.settle_us | at most 50 us | 1.81 us | ss | 0.74 to 1.81 us | extracted core |
| switch_ready | modeswitch.ready_us | at most 50 us | 0.017 us | ss | 0.014 to 0.017 us | extracted core |
| idd_lp | supply.idd_lp_na | at most 600 nA | 309 nA | tt | tt only | extracted core |
| idd_ln | supply.idd_ln_ua | at most 35 uA | 20.1 uA | tt | tt only | extracted core |
| model | model.vref_err_mv | at most 1.5 mV | 0.193 mV | ff | 0.088 to 0.193 mV | model against extracted core |
| core_tc (core alone) | core.tc_ppm | at most 60 ppm/C | 5.3 ppm/C | ss | 4.3 to 5.3 ppm/C | extracted layout |
| tc_mismatch (stretch) | trim.tc_ppm | at most 100 ppm/C | 13.7 ppm/C | tt, 30 samples | 4.2 to 13.7 ppm/C | extracted core |
| lp_vref (stretch) | trim.lp_delta_mv | at most 4 mV | 4.001 mV, missed | ff | 0.30 to 4.001 mV | extracted core |
| ready_early (own) | powerup.ready_ic1_pct | at least 50 % | 99.1 % | ff, low-power | 99.1 to 100 % | extracted core |
| sleep_entry (own) | modeswitch.fall_error_mv | at most 45 mV | 41.0 mV | ff | 19.9 to 41.0 mV | extracted core |
| edge_peak (own) | edges.peak_mv | at most 45 mV | 13.6 mV | ss, low-noise ramp | 0 to 13.6 mV | extracted core |
| edge_settle (own) | edges.settle_us | at most 1000 us | 309 us | ss, low-power ramp | 3.6 to 309 us | extracted core |
| edge_ready (own) | edges.ready_pct | at most 50 % | 0.0005 % | ff | 0.0003 to 0.0005 % | extracted core |
| lp_vref_mismatch (own) | trim.lp_err_mv | at most 45 mV | 34.7 mV | tt, 30 samples | 0.15 to 34.7 mV | extracted core |

The drawn core is clean in the kit's DRC deck and matches its schematic in LVS (15,198 um2), and the planted fault that straps one Q2 emitter to Q1's emitter net is caught by LVS. Of the two planted circuit faults, the divider's tap switch gated by MODEB fails the function row and TRIM3 swapped with TRIM4 fails the model row (31.6 mV at tt from `signoff sim` of the model bench on a patched copy, model against the extracted core with schematic cells; design note on the planted faults). Both were caught in the CI run. Over the 30 mismatch samples the untrimmed error at code 16 runs from -24.4 mV to +27.8 mV and the chosen codes from 8 to 24. The trim bench picks the code once at 27 C and 3.3 V and reports the VREF farthest from 1.200 V at 3.0, 3.3 and 3.6 V.

The edges bench steps VDD from 0 V, or back from a 100 us dip to 1.0 V, within 1 us, in both modes; VREF comes up from below and READY stays low until VREF has settled. READY waits for the low-power loop, so start-up takes 300 us to 680 us. powerup prints ready_vdd_v, the supply at which READY first rises, which is the final supply at every corner because READY rises after the ramp. Fixed-supply power-up runs at ss and 0 C on the schematic show READY working down to 2.70 V in low-noise mode and 2.65 V in low-power mode (design note on READY at the bottom of the supply range). The stretch row lp_vref misses by 1 uV at ff and stands in signoff/pending. Low-power figures rest on npn13G2 below the VBE range its model card was fitted over.

![captwin_core, drawn by layout/captwin_core.tcl (`make picture`)](doc/captwin_core.png)

## Commands

```
make          # netlists every leaf cell from cells/*.sch into build/
make check    # pytest on the product scripts, then signoff run on each configuration in signoff/
```

`make plots` redraws the typical curves in doc/plots/ and the generated tables of doc/datasheet.md from the folders that `make check` leaves in build/signoff (PLOTS_FROM=folder reads another run, PLOTS_RUN=words names it). It needs matplotlib, which it installs with `python3 -m pip install matplotlib==3.11.2`, and it stops with the name of any file that is missing or garbled.

`make sim` runs the power-up bench at tt in both modes and prints VREF and READY timing. `make ztc` runs the core's base voltage against temperature at balanced currents, and `make resistor-noise` checks that rppd and rhigh make 4kTR noise. `make mirror` prints the current error between the mirror's halves over 30 mismatch samples and the PG pole, and `make switch-on` prints the on-resistance of the MODE switches in R1 and RE at the three corners, as a share of the resistor each serves. `make mismatch` runs the trim bench over 300 mismatch samples. `make layout` draws the core in Magic from its placement map into build/layout/captwin_core.gds, which signoff/captwin_core.toml checks, and `make picture` redraws doc/captwin_core.png from it.

`make records` runs the model over every trim code and over the noise spectrum with the card of a finished signoff run (MODEL_CARD=file reads another card) and writes doc/records/, whose README says how.

The project needs `signoff`, the sign-off command installed on the build machines, besides xschem, ngspice, OpenVAF, Magic, KLayout's Python module (run as `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | hand-written top level (captwin_open and captwin) |
| model/ | Verilog-A model of VREF, compiled by OpenVAF into build/captwin.osdi |
| benches/ | ngspice decks and the trim and model command benches |
| layout/ | core placement map, the Magic script that draws it, and the GDS fix-up and picture scripts |
| scripts/ | trim code pick, box temperature coefficient, placement map reader and the datasheet's curves |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet and its curves, design review, design notes and the model's long records |
