# captwin

captwin is a dual-range Brokaw bandgap reference in IHP SG13G2 for the always-on domain of a battery radio SoC. In low-noise mode (MODE = 1) it gives a trimmed 1.200 V with under 300 nV/rtHz at 10 kHz for the synthesizer and ADC. In low-power mode (MODE = 0) it keeps the wake-up timer and supply monitors biased on under 600 nA. Five TRIM pins set the output. It runs from 3.0 V to 3.6 V over 0 C to 70 C with sg13_hv MOS and npn13G2.

The core compares collector currents: a PMOS mirror forces equal currents into Q1 (4 npn13G2 units) and Q2 (32 units), and the loop that does it drives the bases through an NMOS follower and a divider. Low-power mode opens switches across rhigh segments in R1 and RE, so the core runs near 45 nA a branch instead of 5 uA, and cuts the 99-unit sections of the mirror, cascodes and follower so that every device keeps its current density.

```
 VDD ─┬──────────────┬───────────────┬─────────────┬───────────────┐
  captwin_startup  captwin_amp     captwin_bias   captwin_ready ─── READY
  (b low: pull pg)  mirror pg/ng,   (vcg from pg,  (IC copy against
      │             cascodes, CG,    kept up by ng)  follower copy)
      └──── pg ─────┤ follower       │                 │
                    │  ◄─ c1, c2 ── vcg                │
                  VREF ─► captwin_divider ─► b ─► captwin_core
                              ▲                 Q1 4, Q2 32, R1, RE, trim string
 MODE, TRIM[4:0] ─► captwin_switch ───────────────────┘
```

## Results

Figures from `signoff run signoff/captwin.toml`, on the schematic (xschem netlists with estimated wire loads), at tt 3.3 V 27 C, ss 3.0 V 0 C with wcs passives and HBT, and ff 3.6 V 70 C with bcs. No figure comes from the model or an extracted layout yet.

| Row | Figure | Limit | Worst | Where | Range over corners | Source |
|---|---|---|---|---|---|---|
| function_tt | powerup.vref_err_mv | at most 45 mV | 3.2 mV | tt, low-power | 1.2 to 3.2 mV | schematic |
| function | powerup.vref_err_mv | at most 45 mV | 9.1 mV | ff, low-power | 1.2 to 9.1 mV | schematic |
| startup | powerup.ready_us | at most 1000 us | 97 us | ss, low-noise | 67 to 97 us | schematic |
| stability | loop.pm_deg | at least 45 deg | 90.7 deg | ss, low-power | 90.7 to 92.0 deg | schematic |
| vref_trim | trim.vref_27c_v | 1.196 to 1.204 V | 1.2014 V | tt | 1.2004 to 1.2014 V | schematic |
| vref_trim_mismatch | trim.vref_27c_v | 1.196 to 1.204 V | 1.2021 V | tt, 30 samples | 1.1981 to 1.2021 V | schematic |
| tc_trim | trim.tc_ppm | at most 60 ppm/C | 9.2 ppm/C | tt | 6.1 to 9.2 ppm/C | schematic |
| noise | noise.vn_10k_nv | at most 300 nV/rtHz | 198 nV/rtHz | ff | 193 to 198 nV/rtHz | schematic |
| psrr | psrr.psrr_1k_db | at least 40 dB | 57.1 dB | ss | 57.1 to 60.7 dB | schematic |
| switch_settle | modeswitch.settle_us | at most 50 us | 1.75 us | ss | 0.70 to 1.75 us | schematic |
| switch_ready | modeswitch.ready_us | at most 50 us | 0.014 us | ss | 0.012 to 0.014 us | schematic |
| idd_lp | supply.idd_lp_na | at most 600 nA | 342 nA | tt | tt only | schematic |
| idd_ln | supply.idd_ln_ua | at most 35 uA | 20.2 uA | tt | tt only | schematic |
| model | model.vref_err_mv | at most 1.5 mV | none | | not built, pending | |
| tc_mismatch (stretch) | trim.tc_ppm | at most 100 ppm/C | 20.4 ppm/C | tt, 30 samples | 3.3 to 20.4 ppm/C | schematic |
| lp_vref (stretch) | trim.lp_delta_mv | at most 4 mV | 5.6 mV, missed | ss | 2.0 to 5.6 mV; 0.8 to 94 mV over the samples | schematic |
| ready_early (own) | powerup.ready_ic1_pct | at least 50 % | 82 % | ff, low-power | 82 to 100 % | schematic |
| sleep_entry (own) | modeswitch.fall_error_mv | at most 45 mV | 32.7 mV | ff | 17.4 to 32.7 mV | schematic |

Corners: tt is tt_3v3_27c, ss is ss_3v0_0c, ff is ff_3v6_70c. The trim bench picks the code once at 27 C and 3.3 V and reports the VREF farthest from 1.200 V at 3.0, 3.3 and 3.6 V. Over the 30 mismatch samples the untrimmed error at code 16 runs from -33.8 mV to +40.6 mV and the chosen codes from 5 to 27, so the trim keeps at least four codes in hand at each end. The stretch row lp_vref is missed and stands in signoff/pending: the low-power VREF at the low-noise code is up to 5.6 mV off at the corners, because the trim string has little effect in low-power mode and no low-power trim string is built, and up to 94 mV off over the mismatch samples, where the low-power error does not follow the low-noise one (design note "Low-power VREF misses the stretch row lp_vref"). Low-power figures rest on npn13G2 below the VBE range its model card was fitted over.

## Commands

```
make          # netlists every leaf cell from cells/*.sch into build/
make check    # pytest on the product scripts, then signoff run on each configuration in signoff/
```

`make sim` runs the power-up bench at tt in both modes and prints VREF and READY timing. `make ztc` runs the core's base voltage against temperature at balanced currents, and `make resistor-noise` checks that rppd and rhigh make 4kTR noise. `make mirror` prints the current error between the mirror's halves over 30 mismatch samples and the PG pole, and `make switch-on` prints the on-resistance of the MODE switches in R1 and RE at the three corners, as a share of the resistor each serves. `make mismatch` runs the trim bench over 300 mismatch samples. `make layout` draws the core in Magic from its placement map into build/layout/captwin_core.gds, which signoff/captwin_core.toml checks, and `make picture` redraws doc/captwin_core.png from it.

The project needs `signoff`, the sign-off command installed on the build machines, besides xschem, ngspice, Magic, KLayout's Python module (run as `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | hand-written top level (captwin_open and captwin) |
| benches/ | ngspice decks and the trim command bench |
| layout/ | core placement map, the Magic script that draws it, and the GDS fix-up and picture scripts |
| scripts/ | trim code pick, box temperature coefficient and placement map reader |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review and design notes |
