# Time steps of the edges and modeswitch benches

Both benches ran `tran 0.1u` with no maximum step, so ngspice held every step to 0.1 us over 1.6 ms (edges from 0 V), 3.1 ms (edges with a dip) and 3 ms (modeswitch). Fine steps are needed only at the supply and MODE edges. Both benches now run `tran 1u`, which caps the step at 1 us as in the powerup bench. Every PWL corner is a breakpoint, and after a breakpoint ngspice limits the next step to a tenth of the gap to the following one, so the edges start from small steps and the truncation error control (gear, trtol=1) grows them as the circuit settles.

The modeswitch bench at 1 us alone stopped with "timestep too small" at 1.5 ms at tt, where it met the 10 ns MODE edge from a 1 us step (the trap of the note "Supply bench stops at the MODE edge"). The MODE source now has an extra corner 1 us ahead of each edge, at the same level, so the step restarts from 0.1 us or less a microsecond before the edge. The edges bench needed no change beyond the step, because its supply, MODE and TRIM4 edges last 1 us.

## Figures

Every figure that the two benches print, from the 0.1 us step and from the 1 us step, on the same circuit (captwin_ready with the dip detector of the note "READY through a supply dip"). The tolerance is a tenth of the margin of the 0.1 us figure to its limit. lp_return_mv has no row and is held to the 45 mV of fall_error_mv.

| corner | case | figure | 0.1 us | 1 us | change | tolerance |
|---|---|---|---|---|---|---|
| tt | edges, low-power, ramp | peak_mv | 0 | 0 | 0 | 4.5 |
| tt | edges, low-power, ramp | settle_us | 204.2 | 203.6 | -0.64 | 79.6 |
| tt | edges, low-power, ramp | ready_pct | 0.00038 | 0.00039 | +4.8e-06 | 5 |
| tt | edges, low-noise, ramp | peak_mv | 8.177 | 8.19 | +0.014 | 3.68 |
| tt | edges, low-noise, ramp | settle_us | 18.03 | 18.11 | +0.075 | 98.2 |
| tt | edges, low-noise, ramp | ready_pct | 0.00039 | 0.00039 | +2.7e-06 | 5 |
| tt | edges, low-power, dip | peak_mv | 0 | 0 | 0 | 4.5 |
| tt | edges, low-power, dip | settle_us | 168.8 | 168.5 | -0.32 | 83.1 |
| tt | edges, low-power, dip | ready_pct | 0.0003 | 0.0003 | -1.6e-06 | 5 |
| tt | edges, low-power, dip | dip_ready_pct | 0.0035 | 0.0035 | +2.1e-05 | 5 |
| tt | edges, low-noise, dip | peak_mv | 7.443 | 7.467 | +0.025 | 3.76 |
| tt | edges, low-noise, dip | settle_us | 8.595 | 8.665 | +0.07 | 99.1 |
| tt | edges, low-noise, dip | ready_pct | 0.00031 | 0.00031 | +2.8e-07 | 5 |
| tt | edges, low-noise, dip | dip_ready_pct | 0.0035 | 0.0035 | +7.9e-06 | 5 |
| tt | modeswitch | settle_us | 0.7047 | 0.6863 | -0.018 | 4.93 |
| tt | modeswitch | ready_us | 0.01609 | 0.0158 | -0.00028 | 5 |
| tt | modeswitch | fall_error_mv | 26.98 | 26.98 | +7.5e-05 | 1.8 |
| tt | modeswitch | lp_return_mv | 25.87 | 25.87 | +7.5e-05 | 1.91 |
| ss | edges, low-power, ramp | peak_mv | 0 | 0 | 0 | 4.5 |
| ss | edges, low-power, ramp | settle_us | 309.5 | 309.2 | -0.22 | 69.1 |
| ss | edges, low-power, ramp | ready_pct | 0.00034 | 0.00034 | +2.3e-09 | 5 |
| ss | edges, low-noise, ramp | peak_mv | 13.59 | 13.6 | +0.007 | 3.14 |
| ss | edges, low-noise, ramp | settle_us | 31.66 | 31.62 | -0.039 | 96.8 |
| ss | edges, low-noise, ramp | ready_pct | 0.00034 | 0.00034 | +2.3e-09 | 5 |
| ss | edges, low-power, dip | peak_mv | 0 | 0 | 0 | 4.5 |
| ss | edges, low-power, dip | settle_us | 280.7 | 280 | -0.64 | 71.9 |
| ss | edges, low-power, dip | ready_pct | 0.00026 | 0.00026 | -4e-09 | 5 |
| ss | edges, low-power, dip | dip_ready_pct | 0.0036 | 0.0036 | -1.8e-05 | 5 |
| ss | edges, low-noise, dip | peak_mv | 13.32 | 13.34 | +0.018 | 3.17 |
| ss | edges, low-noise, dip | settle_us | 18.43 | 18.46 | +0.035 | 98.2 |
| ss | edges, low-noise, dip | ready_pct | 0.00027 | 0.00027 | +1.5e-08 | 5 |
| ss | edges, low-noise, dip | dip_ready_pct | 0.0036 | 0.0036 | -4.6e-06 | 5 |
| ss | modeswitch | settle_us | 1.828 | 1.755 | -0.073 | 4.82 |
| ss | modeswitch | ready_us | 0.0174 | 0.0174 | +3.9e-06 | 5 |
| ss | modeswitch | fall_error_mv | 19.86 | 19.86 | -0.0027 | 2.51 |
| ss | modeswitch | lp_return_mv | 23.88 | 23.87 | -0.0027 | 2.11 |
| ff | edges, low-power, ramp | peak_mv | 3.67 | 3.67 | -0.00038 | 4.13 |
| ff | edges, low-power, ramp | settle_us | 115.6 | 115 | -0.67 | 88.4 |
| ff | edges, low-power, ramp | ready_pct | 0.00046 | 0.00046 | +4.1e-06 | 5 |
| ff | edges, low-noise, ramp | peak_mv | 2.31 | 2.354 | +0.045 | 4.27 |
| ff | edges, low-noise, ramp | settle_us | 11.57 | 11.53 | -0.044 | 98.8 |
| ff | edges, low-noise, ramp | ready_pct | 0.00046 | 0.00046 | +2.6e-07 | 5 |
| ff | edges, low-power, dip | peak_mv | 3.666 | 3.666 | -0.0005 | 4.13 |
| ff | edges, low-power, dip | settle_us | 95.31 | 95.19 | -0.12 | 90.5 |
| ff | edges, low-power, dip | ready_pct | 0.00035 | 0.00035 | -2.6e-06 | 5 |
| ff | edges, low-power, dip | dip_ready_pct | 0.0037 | 0.0037 | -8.3e-06 | 5 |
| ff | edges, low-noise, dip | peak_mv | 0.8119 | 0.8569 | +0.045 | 4.42 |
| ff | edges, low-noise, dip | settle_us | 3.668 | 3.642 | -0.027 | 99.6 |
| ff | edges, low-noise, dip | ready_pct | 0.00037 | 0.00037 | +5.5e-08 | 5 |
| ff | edges, low-noise, dip | dip_ready_pct | 0.0037 | 0.0037 | +1.4e-06 | 5 |
| ff | modeswitch | settle_us | 1.08 | 1.075 | -0.0046 | 4.89 |
| ff | modeswitch | ready_us | 0.01422 | 0.01422 | +3.8e-07 | 5 |
| ff | modeswitch | fall_error_mv | 40.96 | 40.99 | +0.033 | 0.404 |
| ff | modeswitch | lp_return_mv | 35.22 | 35.26 | +0.033 | 0.978 |

The largest change is fall_error_mv at ff, +0.033 mV against a tolerance of 0.40 mV (8 % of it), because that row has the least margin. Every other change is under 4 % of its tolerance.

The two figures that count small times were looked at apart:
- settle_us of modeswitch is the time of the last sample outside a 1 mV band, so it moves with the spacing of the samples a microsecond or two after the MODE edge. It came out 0.005 us to 0.073 us earlier, against a tolerance near 4.8 us.
- ready_us of modeswitch (the switch_ready row) is set within about 20 ns of the MODE edge, where the breakpoint keeps the steps at nanoseconds. It moved by 0.0003 us at most.

## CPU time

User seconds per run. The 1 us runs are from `/usr/bin/time` around `signoff sim signoff/captwin.toml BENCH --corner CORNER --at mode=M --at dip=D -j 1`, one run per command, so each includes a few seconds of signoff's own. The 0.1 us runs are the decks those commands wrote, with the step and the MODE source put back as they were, run in ngspice under `/usr/bin/time`. The machine was shared with other simulations at the time.

| corner, step | edges, low-power, ramp | edges, low-noise, ramp | edges, low-power, dip | edges, low-noise, dip | modeswitch |
|---|---|---|---|---|---|
| tt, 0.1 us | 71 | 66 | 140 | 143 | 146 |
| tt, 1 us | 12 | 12 | 21 | 22 | 21 |
| ss, 0.1 us | 74 | 68 | 134 | 159 | 146 |
| ss, 1 us | 12 | 12 | 23 | 24 | 18 |
| ff, 0.1 us | 68 | 77 | 151 | 157 | 161 |
| ff, 1 us | 12 | 12 | 22 | 25 | 20 |

The 15 runs took 1,760 user seconds (29 core-minutes) and now take 269 (4.5 core-minutes).

All runs are on the extracted core with the other cells as schematics.
