# VREF excursion when MODE falls

The modeswitch bench prints fall_error_mv, the largest distance of VREF from 1.200 V after MODE falls, and withholds settle_us when it passes the function row's 45 mV. The first cut reached 298 mV at tt.

Causes, in the order they were found:
- The low-power switches in R1 and RE (40 um wide) dumped their channel charge into the emitter nodes, which are high-impedance in low-power mode. Smaller switches and half-width complementary dummies on every switched node brought the excursion to 121 mV.
- The 99-unit sections had 3.3 um fingers against the 0.3 um unit, so the two ran at different VGS and pg had to move 61 mV at each change. Fingers equal to the unit (ng = 99): 51 mV.
- The section switches sat at the sources, and the floating sources discharged into pg, ng and VREF when a section was cut. Moving them to the drains of the mirror and cascode sections and to the source of the follower section changed the sign of the excursion but not its size (-64 mV).
- The remaining excursion is a charge imbalance on ng in the first 100 ns, while Q1 and Q2 fall at slightly different rates.

Attempts that did not help and were reverted: delaying the mirror sections behind the core switches (190 mV), delaying all sections (410 mV), a 1 us RC filter on MODE (160 mV to 300 mV), a larger Cc to C2 (66 mV), extra capacitance on the emitter nodes (50 mV to 350 mV), 5 pF more on VREF (51 mV).

Fix: CG, 3.75 pF from ng to VSS, beside the 0.2 pF Cc to C2. With the trim and switch changes that followed, the excursion is 24 mV at tt, 17 mV at ss and 33 mV at ff. Phase margin stays near 91 degrees in both modes.

The first cut and the attempts were measured with the modeswitch stimulus (low-noise steady state, MODE falling) in a scratch deck at tt on SPICE netlists of the cells written before the schematics; the final figures are from the modeswitch bench in `signoff run signoff/captwin.toml`, on the schematic.

## On the extracted core

With the drawn core the excursion is 19.9 mV at ss, 27.0 mV at tt and 41.0 mV at ff (CI run of commit 2157346). That meets the own row sleep_entry (45 mV), but we aim at 30 mV at every corner to keep a third of the limit in hand.

### What the waveforms show

A scratch deck at ff starts in low-noise mode and drops MODE at 600 us, with the bench's sources, loads and extracted netlist. It gives the bench's 40.96 mV in a quarter of its CPU time. Read around the edge, VREF leaves 1.194 V in two steps:
- In the first 20 ns VREF falls 30 mV while NG holds. The foot switch of the rppd divider opens, and FOOT floats from 0 V up to 1.165 V on charge taken from VREF. The follower brings VREF back to NG's level within about 300 ns.
- In the same 20 ns PG is kicked up 65 mV (2.804 V to 2.869 V), as the drains of the cut 99-unit sections rise to VDD (design note on low-power mirror sizing), and VCG droops 250 mV. C1 (four collectors) follows VCG down by 0.36 V, while C2 (32 collectors and Cc) falls only 0.1 V. The Q1-side cascode then draws up to 0.8 uA from NG against a few nA on the Q2 side, and NG loses about 100 fC in the first microsecond. NG falls 37 mV by 5 us, VREF follows it to 1.159 V (41 mV from 1.200 V), and the low-power loop takes about 200 us to bring it back.

Either step alone is worth about 35 mV, so both must shrink. Scratch trials at ff, one change at a time:

| change | fall_error_mv |
|---|---|
| none | 40.96 |
| 0.34 pF from C1 to VSS | 42.1 |
| 0.34 pF from C2 to VSS | 44.4 |
| 1 pF from VCG to VSS | 42.0 |
| 2 pF from VREF to VSS | 41.1 |
| DR1B 14 um instead of 10 um | 39.4 |
| DFOOT 0.15 um instead of 5 um | 41.1, first step 27 mV instead of 35 mV |
| CG doubled | 35.6, the first step is now the larger |
| CG doubled, 2 pF from VREF to VSS | 28.3 |
| CG doubled, DFOOT removed | 28.4 |

Holding VCG removes its droop but not the excursion, because Q1 still draws its excess from NG.

### Attempt: CG doubled, no foot dummy

CG went from 50 um by 50 um (3.75 pF) to 70.7 um by 70.7 um (7.5 pF), and DFOOT was removed. DFOOT cannot cancel anything at FOOT, which floats in low-power mode, and its channel only adds to the charge that VREF gives up. Neither change moves the DC operating point. The figures below come from `signoff sim signoff/captwin.toml BENCH --corner CORNER --samples 0 -j 1` on the extracted core with the other cells as schematics, and include the low-power divider change of the design note on low-power VREF. The previous figures are those of the datasheet (CI run of commit 2157346).

| figure | limit | ss | tt | ff | previous |
|---|---|---|---|---|---|
| modeswitch.fall_error_mv | at most 45 mV | 13.5 | 19.9 | 28.5 | 19.9, 27.0, 41.0 |
| modeswitch.settle_us | at most 50 us | 3.14 | 0.61 | 2.20 | 0.74 to 1.81 |
| modeswitch.ready_us | at most 50 us | 0.017 | 0.016 | 0.014 | 0.014 to 0.017 |
| loop.pm_deg, low-power | at least 45 deg | 90.6 | 90.8 | 91.0 | 91.2 to 92.6, both modes |
| loop.pm_deg, low-noise | at least 45 deg | 90.9 | 91.0 | 91.2 | |
| noise.vn_10k_nv | at most 300 nV/rtHz | 191.9 | 192.8 | 197.1 | 192.2 to 197.3 |
| psrr.psrr_1k_db | at least 40 dB | 54.5 | 56.4 | 56.7 | 54.6 to 56.7 |
| powerup.ready_us, low-power | at most 1000 us | 765 | 518 | 327 | 304 to 676, both modes |
| powerup.ready_us, low-noise | at most 1000 us | 500 | 405 | 323 | |
| powerup.ready_ic1_pct, low-power | at least 50 % | 94.0 | 94.5 | 93.7 | 99.1 to 100, both modes |
| supply.idd_lp_na, idd_ln_ua | 600 nA, 35 uA | | 309.3, 20.12 | | 309.3, 20.12 |
| trim | | no value | no value | passes | passes |

The capacitor costs 2,500 um2 more MIM area, and the supply current does not change. The transient trim bench of that time could no longer read VREF: at ss its code sweep found VREF still moving 8.2 mV inside the window for code 0 (120 us to 130 us after the supply ramp starts), and at tt the low-power reading (1.3 ms to 1.5 ms) moved 63 uV against its 50 uV. The larger CG slows the loop's settling after power-up in both modes.

The trim bench now reads DC operating points (design note on the trim bench on operating points), so that obstacle went away, and `signoff run signoff/captwin.toml` on the merged circuit (the dip detector of the note on READY through a supply dip included, run of commit 700fb63) met every row at the three locked corners, at this cost:

| figure | limit | before the attempt | with it |
|---|---|---|---|
| sleep_entry (fall_error_mv) | at most 45 mV | 19.9 to 41.0 mV | 13.5 to 28.5 mV |
| startup (ready_us), worst | at most 1000 us | 676 us (ss, low-power) | 765 us (ss, low-power) |
| edge_settle, worst | at most 1000 us | 309 us (ss, low-power ramp) | 569 us (ss, low-power ramp) |
| ready_early, worst | at least 50 % | 99.1 % | 93.7 % |
| switch_settle, worst | at most 50 us | 1.81 us | 2.97 us |
| stability, worst | at least 45 deg | 91.2 deg | 90.6 deg |

The before column is the CI run of commit 2157346, both on the extracted core with the other cells as schematics.

The crossings then failed it. After a 1 us supply ramp in low-power mode, READY rose while VREF was still more than 45 mV from 1.200 V: edges.ready_pct was 100 % at ff, 70 C with 3.0 V and 98 % at ff with wcs passives (3.6 V, 70 C), against the own row edge_ready's 50 %, and 0.0004 % at ff, 70 C with 3.0 V with CG back at 3.75 pF (`signoff sim signoff/captwin.toml edges --corner ff_3v6_70c --at vdd=3.0`, and the scratch configuration of the note on the crossings). The larger CG slows the low-power loop, so CR finishes its integration and READY rises before VREF has come up; ready_early fell to 86.7 % at the same crossing. The attempt is therefore reverted, and sleep_entry stays at 19.9 mV to 41.0 mV. A fix that leaves CG alone has to act on the two causes above: the charge that the rppd divider takes from VREF when its foot opens, and the PG kick from the cut mirror sections.
