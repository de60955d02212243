# Crossings of the corner ranges

We ran the shortest benches once, outside CI, at crossings of the specification's ranges with `signoff sim --at vdd=...`, on the schematic.

| run | figures |
|---|---|
| powerup, ff 70 C at 3.0 V | vref_err_mv 8.2 (low-power), 3.2 (low-noise); ready_us 76, 85; ready_ic1_pct 68, 100 |
| powerup, ss 0 C at 3.6 V | vref_err_mv 3.5, 6.4; ready_us 81, 81; ready_ic1_pct 103, 100 |
| modeswitch, ff 70 C at 3.0 V | settle_us 1.06, fall_error_mv 32.1 |
| psrr, ff 70 C at 3.0 V | 56.3 dB |
| loop, ff 70 C at 3.0 V | 91.4 degrees (low-power), 91.9 degrees (low-noise) |

Slow and cold is the ss corner itself (3.0 V, 0 C). Every run met its rows. The crossing of passives against transistors (ss MOS with bcs resistors and capacitors, ff MOS with wcs) was not run, because `signoff sim` takes the passive corners from the named corner; it stays on the pending list.
