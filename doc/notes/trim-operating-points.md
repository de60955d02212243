# Trim bench on operating points

The trim bench reads every code, temperature and supply from DC sweeps of the whole circuit, with the extracted core and the other cells as schematics. A sweep that starts far from the running state can end in a failed or dead operating point, so every sweep starts at its nominal point and runs out to each end of its range, and each later point starts from the point before.

| deck | mode | analyses | points |
|---|---|---|---|
| sweep | low-noise | `dc vcode 16 0 -1` and `dc vcode 16 31 1` at 27 C and 3.3 V | the 32 codes |
| held | low-noise | `dc temp 27 0 -1` and `dc temp 27 70 1` at the corner's supply, then `dc vsup` from the corner's supply down to 3.0 V and up to 3.6 V in 0.3 V steps, at 27 C | 71 temperatures, 3 supplies |
| low_power | low-power | a one-point `dc temp 27 27 1` at the corner's supply | 1 |

The TRIM pins are driven through 1 kohm by behavioural sources equal to the supply times each bit of a code source, as in the core bench, and MODE by a controlled source equal to the supply times the mode, so a supply sweep moves MODE and the set TRIM bits with VDD. The two halves of a sweep must give the same VREF at their shared start within 0.2 mV.

Every point must show the running state, or the bench fails and prints nothing. VREF must lie within 1.0 V to 1.4 V, and Q1's collector current (the drain currents of the cascode sections MC1 and MC1S) within 2.5 uA to 10 uA in low-noise mode and 20 nA to 100 nA in low-power mode. At the three corners it runs from 4.1 uA to 6.3 uA and from 36 nA to 60 nA.

The model bench picks its code from the same sweep and reads its whole-circuit points from the same outward temperature sweeps at 3.0, 3.3 and 3.6 V in low-noise mode and at the corner's supply in low-power mode, one deck each.

## Solver

The decks run with KLU and no operating-point guide. The first cut included the guide of the small-signal benches, and KLU then failed at the first point of a sweep in 4 of the 30 samples and at tt itself (gmin stepping toward the 1e-14 S of the sign-off options ended in a singular matrix, then in a failed transient operating point), and found a dead state at 0 C in one more. Without the guide all 33 runs converged at once. A deck that KLU still cannot solve, or whose points are not the running state, runs again with SPARSE and the guide, which reached the running state in every case tried. The rerun is noted in the bench's log. Two other cures were tried and dropped: `rshunt` of 1e12 ohm solved more decks but moved lp_delta_mv at tt from 0.31 mV to 2.05 mV, and a gmin of 1e-13 still failed 2 of 30 samples and moved lp_delta_mv by up to 70 uV.

The 2 pF and 100 fF loads on VREF and READY are open at DC, but each cap_cmim draws its own mismatch, so they stay in the place they hold in the other whole-circuit decks. Without them every seed drew another sample than the transient bench (sample 2 picked code 17 in place of 10).

## Old and new figures

The old figures are from the transient bench of commit fd1c80f, run with KLU (which gives the same figures as SPARSE to the printed digits) by `signoff sim signoff/captwin.toml trim --corner CORNER --samples 0`, and `--corner tt_3v3_27c --samples 30` for the samples. The new figures are from `signoff sim signoff/captwin.toml trim` on this bench with the same circuit. Both are on the extracted core with the other cells as schematics. Each cell gives old / new.

| run | trim_code | untrimmed_err_mv | vref_27c_v | tc_ppm | lp_delta_mv | lp_err_mv |
|---|---|---|---|---|---|---|
| tt | 16 / 16 | -1.109 / -1.109 | 1.198370 / 1.198370 | 7.995 / 7.999 | 0.300 / 0.309 | 1.409 / 1.417 |
| ss | 15 / 15 | 5.210 / 5.210 | 1.201658 / 1.201659 | 5.711 / 5.723 | 2.484 / 2.493 | 1.815 / 1.825 |
| ff | 17 / 17 | -4.949 / -4.949 | 1.197838 / 1.197838 | 8.795 / 8.814 | 4.001 / 3.995 | 2.758 / 2.752 |
| tt, sample 1 | 24 / 24 | -24.381 / -24.381 | 1.201995 / 1.201995 | 10.890 / 10.923 | 13.594 / 13.603 | 12.018 / 12.027 |
| tt, sample 2 | 10 / 10 | 21.001 / 21.001 | 1.199093 / 1.199093 | 6.240 / 6.300 | 7.570 / 7.562 | 7.177 / 7.169 |
| tt, sample 3 | 15 / 15 | 2.056 / 2.056 | 1.197556 / 1.197557 | 11.208 / 11.236 | 6.709 / 6.700 | 4.810 / 4.801 |
| tt, sample 4 | 18 / 18 | -5.742 / -5.742 | 1.201377 / 1.201377 | 7.399 / 7.425 | 7.759 / 7.768 | 6.791 / 6.800 |
| tt, sample 5 | 15 / 15 | 5.067 / 5.067 | 1.201443 / 1.201443 | 8.053 / 8.054 | 7.648 / 7.656 | 6.619 / 6.628 |
| tt, sample 6 | 19 / 19 | -10.223 / -10.222 | 1.199061 / 1.199061 | 5.680 / 5.684 | 8.042 / 8.051 | 8.437 / 8.446 |
| tt, sample 7 | 16 / 16 | 0.310 / 0.310 | 1.200707 / 1.200707 | 13.699 / 13.749 | 15.592 / 15.600 | 15.282 / 15.290 |
| tt, sample 8 | 17 / 17 | -3.645 / -3.645 | 1.199111 / 1.199111 | 9.431 / 9.467 | 5.621 / 5.612 | 5.266 / 5.258 |
| tt, sample 9 | 19 / 19 | -8.360 / -8.360 | 1.201836 / 1.201836 | 7.705 / 7.715 | 3.591 / 3.582 | 5.016 / 5.007 |
| tt, sample 10 | 19 / 19 | -9.793 / -9.793 | 1.200504 / 1.200504 | 10.773 / 10.819 | 8.702 / 8.711 | 8.615 / 8.624 |
| tt, sample 11 | 17 / 17 | -2.065 / -2.064 | 1.201590 / 1.201590 | 4.805 / 4.819 | 0.676 / 0.667 | 1.862 / 1.853 |
| tt, sample 12 | 22 / 22 | -20.297 / -20.296 | 1.198699 / 1.198699 | 11.174 / 11.201 | 6.917 / 6.926 | 7.660 / 7.669 |
| tt, sample 13 | 16 / 16 | 0.267 / 0.267 | 1.200663 / 1.200663 | 10.379 / 10.423 | 8.588 / 8.579 | 8.855 / 8.846 |
| tt, sample 14 | 14 / 14 | 7.787 / 7.787 | 1.200802 / 1.200802 | 6.272 / 6.262 | 0.244 / 0.252 | 0.152 / 0.144 |
| tt, sample 15 | 18 / 18 | -5.783 / -5.783 | 1.201271 / 1.201271 | 4.532 / 4.561 | 9.037 / 9.046 | 8.176 / 8.185 |
| tt, sample 16 | 18 / 18 | -6.973 / -6.973 | 1.199078 / 1.199078 | 5.704 / 5.708 | 0.454 / 0.462 | 0.836 / 0.844 |
| tt, sample 17 | 14 / 14 | 6.149 / 6.149 | 1.198299 / 1.198299 | 11.916 / 11.910 | 5.618 / 5.611 | 4.447 / 4.439 |
| tt, sample 18 | 12 / 12 | 15.898 / 15.898 | 1.202034 / 1.202034 | 4.327 / 4.367 | 7.228 / 7.220 | 8.864 / 8.856 |
| tt, sample 19 | 21 / 21 | -16.771 / -16.771 | 1.199146 / 1.199146 | 6.883 / 6.943 | 2.200 / 2.192 | 1.902 / 1.893 |
| tt, sample 20 | 8 / 8 | 27.773 / 27.773 | 1.198468 / 1.198468 | 9.079 / 9.125 | 35.744 / 35.737 | 34.713 / 34.706 |
| tt, sample 21 | 14 / 14 | 6.727 / 6.727 | 1.198548 / 1.198548 | 6.529 / 6.605 | 19.891 / 19.882 | 18.978 / 18.969 |
| tt, sample 22 | 21 / 21 | -15.399 / -15.399 | 1.201439 / 1.201439 | 11.633 / 11.644 | 15.942 / 15.951 | 14.923 / 14.932 |
| tt, sample 23 | 13 / 13 | 9.875 / 9.875 | 1.198575 / 1.198575 | 5.349 / 5.350 | 0.539 / 0.547 | 1.430 / 1.438 |
| tt, sample 24 | 9 / 9 | 24.727 / 24.727 | 1.198803 / 1.198803 | 4.836 / 4.838 | 11.571 / 11.563 | 10.891 / 10.884 |
| tt, sample 25 | 18 / 18 | -5.241 / -5.241 | 1.201911 / 1.201911 | 11.248 / 11.268 | 16.832 / 16.842 | 15.329 / 15.338 |
| tt, sample 26 | 14 / 14 | 6.496 / 6.496 | 1.198644 / 1.198644 | 9.316 / 9.356 | 2.543 / 2.551 | 3.362 / 3.370 |
| tt, sample 27 | 17 / 17 | -3.178 / -3.178 | 1.200528 / 1.200528 | 9.118 / 9.130 | 3.205 / 3.197 | 3.328 / 3.320 |
| tt, sample 28 | 16 / 16 | 1.655 / 1.655 | 1.202051 / 1.202051 | 6.218 / 6.273 | 3.507 / 3.499 | 5.162 / 5.154 |
| tt, sample 29 | 19 / 19 | -8.425 / -8.425 | 1.201794 / 1.201794 | 9.608 / 9.644 | 15.546 / 15.554 | 14.169 / 14.177 |
| tt, sample 30 | 16 / 16 | -0.018 / -0.018 | 1.199463 / 1.199463 | 4.226 / 4.276 | 0.631 / 0.622 | 0.613 / 0.604 |

Over the 33 runs the codes agree, untrimmed_err_mv and vref_27c_v agree within 1 uV, tc_ppm within 0.08 ppm/C and lp_delta_mv and lp_err_mv within 10 uV. The tightest tenth of a margin is 0.18 mV (vref_trim at ff), so every figure comes back within it.

- tc_ppm rises by up to 0.08 ppm/C, because the 1 C grid finds the top of the curve between the old nine points. From the new points at the old temperatures the box TC is 7.998, 5.717 and 8.801 ppm/C at tt, ss and ff.
- lp_delta_mv and lp_err_mv move by up to 10 uV, because the old reading at 1.3 ms to 1.5 ms had not settled. A 6 ms run of the old low-power analysis at tt gave 1.198591 V, 1.198586 V and 1.198584 V averaged around 1.4 ms, 2.9 ms and 5.9 ms, against 1.198583 V from the DC point.

## Cost

The old bench took 78 s of user time at tt and about 93 s a sample in the 30-sample run on a shared machine. The new one takes 14 s to 20 s a run, and 509 s for all 33 runs (`/usr/bin/time` around `signoff sim signoff/captwin.toml trim`).
