# Cost of CI

A clean clone's .ci/run of commit fd1c80f, with an empty HOME on eight cores, took 39 min 10 s and 233 CPU-minutes, so a build machine with two cores would have needed nearly two hours. The same run of commit 700fb63 took 10 min 13 s and 40.8 CPU-minutes on eight cores, with every row, corner, mode and mismatch sample kept (README, CI time, also for the run held to two cores).

## What was changed

- KLU in place of SPARSE for the whole circuit's transients and DC sweeps. On the extracted core it solves a transient about four times faster: the powerup run at tt in low-power mode went from 59 s to 13 s with the same figures to the printed digits.
- SPARSE from gmin stepping (`.option sparse noopiter`) for every deck that starts from the operating-point guide (loop, psrr, noise and the model bench's whole-circuit noise). Direct Newton iterations from the guide end in NaN on the extracted core and took about 50 s an operating point before gmin stepping began, so the noise run at tt went from 133 s to 13 s. KLU with the guide failed in some circuits (the loop bench in low-noise mode at tt with one cut of the dip detector), and KLU returns no .noise spectrum at all ("not (yet) supported").
- The trim bench and the model bench's whole-circuit points on DC sweeps in place of transients (design note on the trim bench on operating points).
- The edges and modeswitch benches at a 1 us maximum step in place of 0.1 us, with breakpoints at the edges (design note on the time steps of the edges and modeswitch benches).
- The planted fault trim_swap still reruns the whole model bench at every corner, which now costs 8 core-minutes.

The core bench of signoff/captwin_core.toml stays on SPARSE. Under KLU it picked code 16 at ff in place of 17 and printed 12.3 ppm/C against 4.8 ppm/C on SPARSE, so KLU reached another answer there, and that run was not used.

## Capacitance alone

Extraction with capacitance alone ("c") would save about a third of each whole-circuit run (the powerup bench at tt took 11.4 s of user time against 22.7 s). It moves the figures by far more than a tenth of their margin, because the straps of the trim string and the emitter resistors carry wire resistance (the layout review's finding L1). The trim bench at tt (`signoff sim` of the transient bench with KLU, both configurations from one commit) gave:

| figure | "rc" | "c" | tenth of the margin |
|---|---|---|---|
| untrimmed_err_mv | -1.109 | 0.127 | 4.4 mV |
| vref_27c_v | 1.1984 V | 1.2005 V | 0.24 mV |
| tc_ppm | 7.995 | 5.868 | 5.2 ppm/C |
| lp_delta_mv | 0.30 | 1.50 | 0.37 mV |

Both configurations therefore keep "rc".

## CPU by bench

Core-minutes summed over each bench's runs. The old column is the run of fd1c80f (run folders' time stamps), the new one the eight-core run of 700fb63.

| bench | runs | old | new |
|---|---|---|---|
| trim | 33 | 117 | 11.3 |
| edges | 12 | 38 | 2.6 |
| model | 3 | 26 | 7.8 |
| model, fault trim_swap | 3 | 26 | 8.0 |
| modeswitch | 3 | 14 | 0.8 |
| loop | 6 | 11 | 2.8 |
| noise, psrr, supply, powerup | 13 | 14 | 2.8 |
| whole .ci/run, CPU-minutes | | 233 | 40.8 |

## Figures of both runs

The old figures are those of the datasheet from the CI run of commit 2157346, whose circuit and benches are those of fd1c80f (the commits between changed documents and the model bench's file reader). The new ones are from the CI run of 700fb63. Both are on the extracted core with the other cells as schematics. The circuit changed between the two runs in three places, each with its own design note: the dip detector in captwin_ready, the low-power divider's top units 0.85 um shorter, and CG doubled with the foot dummy removed for sleep entry. Where a figure moved by more than a tenth of its margin, the last column gives the cause.

| row | old, least to greatest | new, least to greatest | tenth of the margin | cause of a larger move |
|---|---|---|---|---|
| function_tt | 1.109 to 1.41 mV | 1.116 to 2.194 mV | 4.4 mV | |
| function | 1.109 to 5.738 mV | 1.116 to 5.748 mV | 3.9 mV | |
| startup | 303.9 to 675.6 us | 327.2 to 764.8 us | 32 us | CG doubled slows the low-power loop |
| stability | 91.17 to 92.65 deg | 90.63 to 91.23 deg | 4.6 deg | |
| vref_trim | 1.1978 to 1.2017 V | 1.1978 to 1.2017 V | 0.18 mV | |
| vref_trim_mismatch | 1.1976 to 1.2021 V | 1.1976 to 1.2021 V | 0.16 mV | |
| tc_trim | 5.711 to 8.795 ppm/C | 5.731 to 8.829 ppm/C | 5.1 ppm/C | |
| noise | 192.2 to 197.3 nV/rtHz | 191.9 to 197.1 nV/rtHz | 10 nV/rtHz | |
| psrr | 54.55 to 56.71 dB | 54.52 to 56.69 dB | 1.5 dB | |
| switch_settle | 0.738 to 1.806 us | 0.631 to 2.969 us | 4.8 us | |
| switch_ready | 0.0142 to 0.0173 us | 0.0145 to 0.0172 us | 5.0 us | |
| idd_lp | 309.3 nA | 309.8 nA | 29 nA | |
| idd_ln | 20.12 uA | 20.13 uA | 1.5 uA | |
| model | 0.0877 to 0.1928 mV | 0.0883 to 0.193 mV | 0.13 mV | |
| core_tc | 4.251 to 5.278 ppm/C | 4.251 to 5.278 ppm/C | 5.5 ppm/C | |
| tc_mismatch (stretch) | 4.226 to 13.70 ppm/C | 4.259 to 18.58 ppm/C | 8.6 ppm/C | |
| lp_vref (stretch) | 0.30 to 4.001 mV | 1.058 to 3.246 mV | | the low-power divider change; the old 4.001 mV also held 6 uV of unsettled transient |
| ready_early | 99.13 to 100.02 % | 93.67 to 100.02 % | 4.9 % | CG doubled: READY rises before the low-power loop has settled in full |
| sleep_entry | 19.86 to 40.96 mV | 13.47 to 28.48 mV | 0.40 mV | CG doubled and the foot dummy removed, the aim of the change |
| edge_peak | 0 to 13.59 mV | 0 to 12.59 mV | 3.1 mV | |
| edge_settle | 3.61 to 309.4 us | 6.62 to 568.8 us | 69 us | CG doubled slows the low-power loop |
| edge_ready | 0.00026 to 0.00047 % | 0.00026 to 0.00047 % | 5.0 % | |
| dip_ready | 100 % (not a row then) | 0.0035 to 0.0037 % | | the dip detector, the aim of the change |
| lp_vref_mismatch | 0.152 to 34.71 mV | 0.533 to 31.83 mV | 1.0 mV | the low-power divider change, and other samples drawn |

The dip detector adds six devices to captwin_ready and the foot dummy is gone from captwin_switch, so each fixed seed now draws a partly different mismatch sample (the untrimmed error of sample 1 moved from -24.4 mV to -26.6 mV, while the circuit changes move VREF at code 16 by under 10 uV at tt). tc_mismatch and lp_vref_mismatch are therefore taken over other samples than before. On one circuit and one set of samples the DC trim bench gives the transient bench's figures within 1 uV and 0.08 ppm/C (design note on the trim bench on operating points), and the 1 us step gives the 0.1 us figures within 8 % of a tenth of their margins (design note on the time steps).
