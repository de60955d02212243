# Crossings of the corner ranges

The shortest benches were run once, outside CI, at crossings of the specification's ranges, on the schematic with the kick capacitor CK in place. Supply crossings used `signoff sim --at vdd=...`.

| run | figures |
|---|---|
| powerup, ff 70 C at 3.0 V | vref_err_mv 8.2 (low-power), 3.2 (low-noise); ready_us 78, 85; ready_ic1_pct 74, 100 |
| powerup, ss 0 C at 3.6 V | vref_err_mv 3.5, 6.4; ready_us 83, 81; ready_ic1_pct 113, 100 |
| modeswitch, ff 70 C at 3.0 V | settle_us 1.06, fall_error_mv 32.1 |
| psrr, ff 70 C at 3.0 V | 56.3 dB |
| loop, ff 70 C at 3.0 V | 91.4 degrees (low-power), 91.9 degrees (low-noise) |

Slow and cold is the ss corner itself (3.0 V, 0 C).

`signoff sim` takes the passive corners from the named corner and reads `--at res=bcs` as a deck parameter. For the crossing of passives against transistors the decks of the last `signoff run` (powerup, modeswitch, psrr, loop) were therefore run directly in ngspice, outside CI, with only the cornerRES and cornerCAP lines swapped: ss MOS and HBT at 3.0 V, 0 C with bcs resistors and capacitors, and ff MOS and HBT at 3.6 V, 70 C with wcs ones.

| run | ss with bcs passives | ff with wcs passives |
|---|---|---|
| powerup vref_err_mv (low-power, low-noise) | 16.1, 11.8 | 7.8, 10.2 |
| powerup ready_us | 96, 98 | 67, 70 |
| powerup ready_ic1_pct | 91, 100 | 91, 100 |
| modeswitch settle_us, fall_error_mv | 0.83, 16.9 | 0.91, 33.4 |
| psrr_1k_db | 56.8 | 60.5 |
| loop pm_deg (low-power, low-noise) | 91.4, 92.1 | 90.6, 91.3 |

Every run met its rows.
