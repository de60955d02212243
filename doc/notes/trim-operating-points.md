# Trim bench on operating points

The trim bench reads every code, temperature and supply from DC analyses of the whole circuit, with the extracted core and the other cells as schematics. Each deck includes the operating-point guide at code 16 (design note on .op ending in NaN) with `.param mode` set for its mode, and every later point of a sweep starts from the point before.

| deck | mode | analysis | points |
|---|---|---|---|
| sweep | low-noise | `dc vcode 0 31 1` at 27 C and 3.3 V | the 32 codes |
| held | low-noise | `dc temp 0 70 1` at the corner's supply, then `dc vsup 3.0 3.6 0.3` at 27 C | 71 temperatures, 3 supplies |
| low_power | low-power | one-point `dc temp 27 27 1` at the corner's supply | 1 |

The TRIM pins are driven through 1 kohm by behavioural sources equal to the supply times each bit of a code source, as in the core bench, and MODE by a controlled source equal to the supply times the mode. A supply sweep therefore moves MODE and the set TRIM bits with VDD.

Every point must show the running state, or the bench fails and prints nothing. VREF must lie within 1.0 V to 1.4 V, and Q1's collector current (the drain currents of the cascode sections MC1 and MC1S) within 2.5 uA to 10 uA in low-noise mode and 20 nA to 100 nA in low-power mode. At the three corners it runs from 4.1 uA to 6.3 uA and from 36 nA to 60 nA. The code picked from the sweep must give the same VREF at 3.3 V in the held deck within 0.2 mV, and so must the temperature and supply sweeps at 27 C and the corner's supply.

The model bench picks its code from the same sweep and reads its whole-circuit points from `dc temp 0 70 1` at 3.0, 3.3 and 3.6 V in low-noise mode and at the corner's supply in low-power mode. It compares them at the temperatures it used before (0, 10, 20, 27, 30, 40, 50, 60 and 70 C, and 0, 27 and 70 C in low-power mode).

## Why sweeps and not single operating points

An operating point after an `alter` of the TRIM sources starts again from the guide and went through dynamic gmin stepping each time (2.1 s to 2.5 s of CPU a code in scratch decks at tt), while a step of a DC sweep took about 0.17 s. The 32 codes cost 5.4 s as one sweep.

The 2 pF and 100 fF loads on VREF and READY are open at DC, but each cap_cmim draws its own mismatch. We first left them out, and the 30-sample run then drew other samples than the transient bench for every seed (sample 2 picked code 17 in place of 10). They are back in the place they hold in the transient decks, ahead of the circuit.

## Old and new figures

The old figures are from the transient bench as it stood before this change, run with KLU by `signoff sim signoff/captwin.toml trim --corner CORNER --samples 0` and `--samples 30` on a copy of that version (runs old_trim_CORNER and old_trim_samples). The new figures are from the same commands on this version (runs new1_trim_CORNER and new_trim_samples).

| run | trim_code old | trim_code new | untrimmed_err_mv old | untrimmed_err_mv new | vref_27c_v old | vref_27c_v new | tc_ppm old | tc_ppm new | lp_delta_mv old | lp_delta_mv new | lp_err_mv old | lp_err_mv new |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_3v3_27c | 16 | 16 | -1.109 | -1.109 | 1.198370 | 1.198370 | 7.995 | 7.999 | 0.300 | 0.308 | 1.409 | 1.417 |
| ss_3v0_0c | 15 | 15 | 5.210 | 5.210 | 1.201658 | 1.201659 | 5.711 | 5.723 | 2.484 | 2.493 | 1.815 | 1.824 |
| ff_3v6_70c | 17 | 17 | -4.949 | -4.949 | 1.197838 | 1.197838 | 8.795 | 8.814 | 4.001 | 3.995 | 2.758 | 2.752 |
| tt, sample 1 | 24 | 24 | -24.381 | -24.381 | 1.201995 | 1.201995 | 10.890 | 10.923 | 13.594 | 13.603 | 12.018 | 12.027 |
| tt, sample 2 | 10 | 10 | 21.001 | 21.001 | 1.199093 | 1.199093 | 6.240 | 6.300 | 7.570 | 7.562 | 7.177 | 7.169 |
| tt, sample 3 | 15 | 15 | 2.056 | 2.056 | 1.197556 | 1.197557 | 11.208 | 11.236 | 6.709 | 6.700 | 4.810 | 4.801 |
| tt, sample 4 | 18 | 18 | -5.742 | -5.742 | 1.201377 | 1.201377 | 7.399 | 7.425 | 7.759 | 7.768 | 6.791 | 6.800 |
| tt, sample 5 | 15 | failed | 5.067 | failed | 1.201443 | failed | 8.053 | failed | 7.648 | failed | 6.619 | failed |
| tt, sample 6 | 19 | 19 | -10.223 | -10.222 | 1.199061 | 1.199061 | 5.680 | 5.684 | 8.042 | 8.051 | 8.437 | 8.446 |
| tt, sample 7 | 16 | 16 | 0.310 | 0.310 | 1.200707 | 1.200707 | 13.699 | 13.749 | 15.592 | 15.600 | 15.282 | 15.290 |
| tt, sample 8 | 17 | 17 | -3.645 | -3.645 | 1.199111 | 1.199111 | 9.431 | 9.467 | 5.621 | 5.612 | 5.266 | 5.258 |
| tt, sample 9 | 19 | 19 | -8.360 | -8.360 | 1.201836 | 1.201836 | 7.705 | 7.715 | 3.591 | 3.582 | 5.016 | 5.007 |
| tt, sample 10 | 19 | 19 | -9.793 | -9.793 | 1.200504 | 1.200504 | 10.773 | 10.819 | 8.702 | 8.711 | 8.615 | 8.624 |
| tt, sample 11 | 17 | 17 | -2.065 | -2.064 | 1.201590 | 1.201590 | 4.805 | 4.819 | 0.676 | 0.667 | 1.862 | 1.854 |
| tt, sample 12 | not run | failed | not run | failed | not run | failed | not run | failed | not run | failed | not run | failed |
| tt, sample 13 | not run | 16 | not run | 0.267 | not run | 1.200663 | not run | 10.423 | not run | 8.579 | not run | 8.846 |
| tt, sample 14 | not run | 14 | not run | 7.787 | not run | 1.200802 | not run | 6.262 | not run | 0.252 | not run | 0.144 |
| tt, sample 15 | not run | 18 | not run | -5.783 | not run | 1.201271 | not run | 4.561 | not run | 9.046 | not run | 8.185 |
| tt, sample 16 | not run | 18 | not run | -6.973 | not run | 1.199078 | not run | 5.708 | not run | 0.462 | not run | 0.844 |
| tt, sample 17 | not run | failed | not run | failed | not run | failed | not run | failed | not run | failed | not run | failed |
| tt, sample 18 | not run | 12 | not run | 15.898 | not run | 1.202034 | not run | 4.367 | not run | 7.220 | not run | 8.855 |
| tt, sample 19 | not run | 21 | not run | -16.771 | not run | 1.199146 | not run | 6.943 | not run | 2.192 | not run | 1.893 |
| tt, sample 20 | not run | 8 | not run | 27.773 | not run | 1.198468 | not run | 9.125 | not run | 35.737 | not run | 34.706 |
| tt, sample 21 | not run | 14 | not run | 6.727 | not run | 1.198548 | not run | 6.605 | not run | 19.882 | not run | 18.969 |
| tt, sample 22 | not run | 21 | not run | -15.399 | not run | 1.201439 | not run | 11.644 | not run | 15.951 | not run | 14.932 |
| tt, sample 23 | not run | 13 | not run | 9.875 | not run | 1.198575 | not run | 5.350 | not run | 0.547 | not run | 1.438 |
| tt, sample 24 | not run | failed | not run | failed | not run | failed | not run | failed | not run | failed | not run | failed |
| tt, sample 25 | not run | 18 | not run | -5.241 | not run | 1.201911 | not run | 11.268 | not run | 16.842 | not run | 15.338 |
| tt, sample 26 | not run | 14 | not run | 6.496 | not run | 1.198644 | not run | 9.356 | not run | 2.552 | not run | 3.370 |
| tt, sample 27 | not run | 17 | not run | -3.178 | not run | 1.200528 | not run | 9.130 | not run | 3.197 | not run | 3.320 |
| tt, sample 28 | not run | 16 | not run | 1.655 | not run | 1.202051 | not run | 6.273 | not run | 3.499 | not run | 5.154 |
| tt, sample 29 | not run | 19 | not run | -8.425 | not run | 1.201794 | not run | 9.644 | not run | 15.554 | not run | 14.177 |
| tt, sample 30 | not run | 16 | not run | -0.018 | not run | 1.199463 | not run | 4.276 | not run | 0.622 | not run | 0.604 |

Old samples 12 to 30 were not run. The old 30-sample run stopped after sample 11 when its process was ended from outside, and a second run did not fit in the time left.

## Differences

- trim_code, untrimmed_err_mv and vref_27c_v agree exactly at the corners (vref_27c_v by 1 uV at ss). At the nine old temperatures the DC points lie within 0.53 uV of the transient readings.
- tc_ppm rises by 0.004 to 0.019 ppm/C at the corners and by up to 0.06 ppm/C over the samples, against margins of 51 ppm/C (tc_trim) and 86 ppm/C (tc_mismatch). Most of it is the 1 C grid, which finds the top of the curve between the old points: from the new points at the nine old temperatures the box TC is 7.998, 5.717 and 8.801 ppm/C at tt, ss and ff.
- lp_delta_mv and lp_err_mv move by 6 uV to 9 uV, because the old reading at 1.3 ms to 1.5 ms had not settled. A 6 ms run of the old low-power analysis at tt gave 1.198591 V, 1.198586 V and 1.198584 V averaged around 1.4 ms, 2.9 ms and 5.9 ms, against 1.198583 V from the DC point. At ff this moves lp_delta_mv from 4.001 mV to 3.995 mV, so the stretch row lp_vref is now met there by 5 uV. The old figure missed by the settling of the transient, not by the circuit.

## Open failure

Four of the 30 samples fail on this version, so it must not replace the transient bench yet. In samples 5 and 12 the first point of the code sweep (code 0), and in sample 17 the first point of the temperature sweep (0 C), went from gmin and source stepping to a failed transient operating point. In sample 24 the temperature sweep started at 0 C in a dead state (VREF 0.539 V), which the running-state check refused. Each failing point is the fresh operating point at the start of a sweep, far from the guide's code 16 and 27 C. The fix to try next is to start every sweep at the guide's own point (code 16, 27 C, the corner's supply) and sweep outward from it in both directions.
