# Cost of CI

A clean clone's .ci/run of commit fd1c80f, with an empty HOME on eight cores, took 39 min 10 s and 233 CPU-minutes, so a build machine with two cores would have needed nearly two hours. The same run of commit a3020f7 took 12 min 27 s and 51.7 CPU-minutes on eight cores, with every row, corner, mode and mismatch sample kept, and 27 min 34 s and 46.4 CPU-minutes held to two cores (README, CI time).

## What was changed

- KLU in place of SPARSE for the whole circuit's transients and DC sweeps. On the extracted core it solves a transient about four times faster: the powerup run at tt in low-power mode went from 59 s to 13 s with the same figures to the printed digits.
- SPARSE from gmin stepping (`.option sparse noopiter`) for every deck that starts from the operating-point guide (loop, psrr, noise and the model bench's whole-circuit noise). Direct Newton iterations from the guide end in NaN on the extracted core and took about 50 s an operating point before gmin stepping began, so the noise run at tt went from 133 s to 13 s. KLU with the guide failed in some circuits (the loop bench in low-noise mode at tt with one cut of the dip detector), and KLU returns no .noise spectrum at all ("not (yet) supported").
- The trim bench and the model bench's whole-circuit points on DC sweeps in place of transients (design note on the trim bench on operating points).
- The edges bench at a 1 us maximum step in place of 0.1 us, with breakpoints at the edges (design note on the time steps of the edges and modeswitch benches). The modeswitch bench kept its 0.1 us step, which the crossing of ss MOS with bcs passives needs.
- The planted fault trim_swap still reruns the whole model bench at every corner, which now costs about 8 core-minutes.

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

Core-minutes summed over each bench's run folders' durations. The old column is the run of fd1c80f, the new one the eight-core run of a3020f7, where a run's duration also holds its waiting while more runs than cores were active.

| bench | runs | old | new |
|---|---|---|---|
| trim | 33 | 117 | 15.8 |
| edges | 12 | 38 | 3.5 |
| model | 3 | 26 | 10.4 |
| model, fault trim_swap | 3 | 26 | 8.2 |
| modeswitch | 3 | 14 | 7.0 |
| loop | 6 | 11 | 3.3 |
| noise, psrr, supply, powerup | 13 | 14 | 4.8 |
| whole .ci/run, CPU-minutes | | 233 | 51.7 |

## Figures of both runs

The old figures are those of the datasheet from the CI run of commit 2157346, whose circuit and benches are those of fd1c80f (the commits between changed documents and the model bench's file reader). The new ones are from the CI run of a3020f7. Both are on the extracted core with the other cells as schematics. The circuit changed between the two runs in two places, each with its own design note: the dip detector in captwin_ready, and the low-power divider's top units 0.85 um shorter. Where a figure moved by more than a tenth of its margin, the last column gives the cause.

| row | old, least to greatest | new, least to greatest | tenth of the margin | cause of a larger move |
|---|---|---|---|---|
| function_tt | 1.109 to 1.41 mV | 1.116 to 2.166 mV | 4.4 mV | |
| function | 1.109 to 5.738 mV | 1.116 to 5.748 mV | 3.9 mV | |
| startup | 303.9 to 675.6 us | 303.9 to 675.6 us | 32 us | |
| stability | 91.17 to 92.65 deg | 91.17 to 92.65 deg | 4.6 deg | |
| vref_trim | 1.1978 to 1.2017 V | 1.1978 to 1.2017 V | 0.18 mV | |
| vref_trim_mismatch | 1.1976 to 1.2021 V | 1.1975 to 1.2020 V | 0.16 mV | |
| tc_trim | 5.711 to 8.795 ppm/C | 5.733 to 8.829 ppm/C | 5.1 ppm/C | |
| noise | 192.2 to 197.3 nV/rtHz | 192.2 to 197.3 nV/rtHz | 10 nV/rtHz | |
| psrr | 54.55 to 56.71 dB | 54.55 to 56.71 dB | 1.5 dB | |
| switch_settle | 0.738 to 1.806 us | 0.644 to 1.833 us | 4.8 us | |
| switch_ready | 0.0142 to 0.0173 us | 0.0142 to 0.0174 us | 5.0 us | |
| idd_lp | 309.3 nA | 309.8 nA | 29 nA | |
| idd_ln | 20.12 uA | 20.13 uA | 1.5 uA | |
| model | 0.0877 to 0.1928 mV | 0.0883 to 0.193 mV | 0.13 mV | |
| core_tc | 4.251 to 5.278 ppm/C | 4.251 to 5.278 ppm/C | 5.5 ppm/C | |
| tc_mismatch (stretch) | 4.226 to 13.70 ppm/C | 4.269 to 13.76 ppm/C | 8.6 ppm/C | |
| lp_vref (stretch) | 0.30 to 4.001 mV | 1.058 to 3.246 mV | | the low-power divider change; the old 4.001 mV also held 6 uV of unsettled transient |
| ready_early | 99.13 to 100.02 % | 99.13 to 100.02 % | 4.9 % | |
| sleep_entry | 19.86 to 40.96 mV | 19.87 to 41.08 mV | 0.40 mV | |
| edge_peak | 0 to 13.59 mV | 0 to 13.59 mV | 3.1 mV | |
| edge_settle | 3.61 to 309.4 us | 3.64 to 310.4 us | 69 us | |
| edge_ready | 0.00026 to 0.00047 % | 0.00026 to 0.00046 % | 5.0 % | |
| dip_ready | 100 % (not a row then) | 0.0035 to 0.0037 % | | the dip detector, the aim of the change |
| lp_vref_mismatch | 0.152 to 34.71 mV | 0.151 to 33.93 mV | 1.0 mV | the low-power divider change lowers low-power VREF by 0.76 mV |

The dip detector adds six devices to captwin_ready, so the per-sample figures moved a little (the untrimmed error of sample 1 from -24.381 mV to -24.389 mV). On one circuit and one set of samples the DC trim bench gives the transient bench's figures within 1 uV and 0.08 ppm/C (design note on the trim bench on operating points), and the 1 us step of the edges bench gives the 0.1 us figures within 8 % of a tenth of their margins (design note on the time steps).
