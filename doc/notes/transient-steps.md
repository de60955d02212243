# Time steps of the edges and modeswitch benches

Both benches ran `tran 0.1u` with no maximum step, so ngspice held every step to 0.1 us over 1.6 ms (edges from 0 V), 3.1 ms (edges with a dip) and 3 ms (modeswitch). Fine steps are needed only at the supply and MODE edges. Both benches now run `tran 1u`, which caps the step at 1 us as in the powerup bench. Every PWL corner is a breakpoint, and after a breakpoint ngspice limits the next step to a tenth of the gap to the following one, so the edges start from small steps and the truncation error control (gear, trtol=1) grows them as the circuit settles.

The modeswitch bench at 1 us alone stopped with "timestep too small" at 1.5 ms at tt, where it met the 10 ns MODE edge from a 1 us step (the trap of the note "Supply bench stops at the MODE edge"). The MODE source now has an extra corner 1 us ahead of each edge, at the same level, so the step restarts from 0.1 us or less a microsecond before the edge. The edges bench needed no change beyond the step, because its supply, MODE and TRIM4 edges last 1 us.

## Figures

Every figure that the two benches print, from the 0.1 us step and from the 1 us step, on the same circuit (captwin_ready with the dip detector of the note "READY through a supply dip"). The tolerance is a tenth of the margin of the 0.1 us figure to its limit. lp_return_mv has no row and is held to the 45 mV of fall_error_mv.

| corner | case | figure | 0.1 us | 1 us | change | tolerance |
|---|---|---|---|---|---|---|
| tt | edges, low-power, ramp | peak_mv | 0 | 0 | 0 | 4.5 |
| tt | edges, low-power, ramp | settle_us | 204.16 | 203.62 | -0.54 | 79.6 |
| tt | edges, low-power, ramp | ready_pct | 0.00039 | 0.00038 | -0.000005 | 5 |
| tt | edges, low-noise, ramp | peak_mv | 8.176 | 8.199 | +0.023 | 3.68 |
| tt | edges, low-noise, ramp | settle_us | 18.113 | 18.111 | -0.002 | 98.2 |
| tt | edges, low-noise, ramp | ready_pct | 0.00039 | 0.00039 | -0.000001 | 5 |
| tt | edges, low-power, dip | peak_mv | 0 | 0 | 0 | 4.5 |
| tt | edges, low-power, dip | settle_us | 168.76 | 167.90 | -0.86 | 83.1 |
| tt | edges, low-power, dip | ready_pct | 0.00029 | 0.00031 | +0.000015 | 5 |
| tt | edges, low-power, dip | dip_ready_pct | 0.0035 | 0.0035 | +0.000016 | 5 |
| tt | edges, low-noise, dip | peak_mv | 7.441 | 7.454 | +0.013 | 3.76 |
| tt | edges, low-noise, dip | settle_us | 8.658 | 8.625 | -0.033 | 99.1 |
| tt | edges, low-noise, dip | ready_pct | 0.00030 | 0.00031 | +0.000010 | 5 |
| tt | edges, low-noise, dip | dip_ready_pct | 0.0035 | 0.0035 | +0.000023 | 5 |
| tt | modeswitch | settle_us | 0.738 | 0.686 | -0.051 | 4.93 |
| tt | modeswitch | ready_us | 0.015799 | 0.015801 | +0.000002 | 5 |
| tt | modeswitch | fall_error_mv | 26.984 | 26.982 | -0.002 | 1.80 |
| tt | modeswitch | lp_return_mv | 25.875 | 25.873 | -0.002 | 1.91 |
| ss | edges, low-power, ramp | peak_mv | 0 | 0 | 0 | 4.5 |
| ss | edges, low-power, ramp | settle_us | 309.48 | 309.43 | -0.05 | 69.1 |
| ss | edges, low-power, ramp | ready_pct | 0.00034 | 0.00034 | 0 | 5 |
| ss | edges, low-noise, ramp | peak_mv | 13.591 | 13.597 | +0.006 | 3.14 |
| ss | edges, low-noise, ramp | settle_us | 31.701 | 31.673 | -0.028 | 96.8 |
| ss | edges, low-noise, ramp | ready_pct | 0.00034 | 0.00034 | 0 | 5 |
| ss | edges, low-power, dip | peak_mv | 0 | 0 | 0 | 4.5 |
| ss | edges, low-power, dip | settle_us | 280.74 | 280.08 | -0.66 | 71.9 |
| ss | edges, low-power, dip | ready_pct | 0.00026 | 0.00026 | 0 | 5 |
| ss | edges, low-power, dip | dip_ready_pct | 0.0036 | 0.0036 | -0.000020 | 5 |
| ss | edges, low-noise, dip | peak_mv | 13.324 | 13.342 | +0.018 | 3.17 |
| ss | edges, low-noise, dip | settle_us | 18.443 | 18.480 | +0.037 | 98.2 |
| ss | edges, low-noise, dip | ready_pct | 0.00027 | 0.00027 | 0 | 5 |
| ss | edges, low-noise, dip | dip_ready_pct | 0.0035 | 0.0035 | +0.000008 | 5 |
| ss | modeswitch | settle_us | 1.825 | 1.713 | -0.112 | 4.82 |
| ss | modeswitch | ready_us | 0.01738 | 0.01740 | +0.00002 | 5 |
| ss | modeswitch | fall_error_mv | 19.862 | 19.861 | -0.001 | 2.51 |
| ss | modeswitch | lp_return_mv | 23.875 | 23.874 | -0.001 | 2.11 |
| ff | edges, low-power, ramp | peak_mv | 3.6705 | 3.6701 | -0.0004 | 4.13 |
| ff | edges, low-power, ramp | settle_us | 115.63 | 115.06 | -0.57 | 88.4 |
| ff | edges, low-power, ramp | ready_pct | 0.00046 | 0.00046 | -0.000001 | 5 |
| ff | edges, low-noise, ramp | peak_mv | 2.316 | 2.354 | +0.037 | 4.27 |
| ff | edges, low-noise, ramp | settle_us | 11.528 | 11.524 | -0.004 | 98.8 |
| ff | edges, low-noise, ramp | ready_pct | 0.00046 | 0.00046 | +0.000001 | 5 |
| ff | edges, low-power, dip | peak_mv | 3.6660 | 3.6655 | -0.0005 | 4.13 |
| ff | edges, low-power, dip | settle_us | 95.30 | 94.93 | -0.38 | 90.5 |
| ff | edges, low-power, dip | ready_pct | 0.00034 | 0.00036 | +0.000016 | 5 |
| ff | edges, low-power, dip | dip_ready_pct | 0.0037 | 0.0037 | -0.000017 | 5 |
| ff | edges, low-noise, dip | peak_mv | 0.817 | 0.856 | +0.039 | 4.42 |
| ff | edges, low-noise, dip | settle_us | 3.638 | 3.619 | -0.019 | 99.6 |
| ff | edges, low-noise, dip | ready_pct | 0.00035 | 0.00036 | +0.000003 | 5 |
| ff | edges, low-noise, dip | dip_ready_pct | 0.0037 | 0.0037 | -0.000017 | 5 |
| ff | modeswitch | settle_us | 1.080 | 1.075 | -0.005 | 4.89 |
| ff | modeswitch | ready_us | 0.014224 | 0.014224 | 0 | 5 |
| ff | modeswitch | fall_error_mv | 40.960 | 40.992 | +0.032 | 0.404 |
| ff | modeswitch | lp_return_mv | 35.222 | 35.254 | +0.032 | 0.978 |

The largest change is fall_error_mv at ff, +0.032 mV against a tolerance of 0.40 mV (8 % of it), because that row has the least margin. Every other change is under 3 % of its tolerance.

The two figures that count small times were looked at apart:
- settle_us of modeswitch is the time of the last sample outside a 1 mV band, so it moves with the spacing of the samples a microsecond or two after the MODE edge. It came out 0.005 us to 0.11 us earlier, against a tolerance near 4.8 us.
- ready_us of modeswitch (the switch_ready row) is set within about 20 ns of the MODE edge, where the breakpoint keeps the steps at nanoseconds. It moved by 0.00002 us at most.

## CPU time

User seconds per run, from `/usr/bin/time` around `signoff sim signoff/captwin.toml BENCH --corner CORNER --at mode=M --at dip=D -j 1`, one run per command, so each figure includes a few seconds of signoff's own. The machine was shared with other simulations at the time.

| corner | edges, low-power, ramp | edges, low-noise, ramp | edges, low-power, dip | edges, low-noise, dip | modeswitch |
|---|---|---|---|---|---|
| tt, 0.1 us | 80 | 63 | 143 | 136 | 127 |
| tt, 1 us | 15 | 17 | 31 | 34 | 31 |
| ss, 0.1 us | 70 | 73 | 128 | 151 | 146 |
| ss, 1 us | 16 | 18 | 36 | 37 | 36 |
| ff, 0.1 us | 72 | 79 | 158 | 161 | 153 |
| ff, 1 us | 17 | 17 | 34 | 30 | 23 |

The 15 runs took 1,740 user seconds (29 core-minutes) and now take 392 (6.5 core-minutes).

All runs are on the extracted core with the other cells as schematics.
