# Crossings of the corner ranges

The shortest benches of each block were run once, outside CI, at crossings of the specification's ranges, after the start-up leg for fast supply edges, the arrayed low-power mirror sections, the low-power trim string and the wider RE switch were in. Every cell was simulated from its schematic, the core included (commit 64c13ce). Supply crossings used `signoff sim signoff/captwin.toml BENCH --corner C --at vdd=...`. The crossing of passives against transistors used a scratch configuration in build/ that includes signoff/captwin.toml and adds two corners: ss MOS and wcs HBT at 3.0 V and 0 C with bcs resistors and capacitors, and ff MOS and bcs HBT at 3.6 V and 70 C with wcs ones. Slow and cold is the ss corner itself (3.0 V, 0 C), which CI runs.

Figures are given for low-power and low-noise mode in that order; edges gives the ramp from 0 V and the return from a dip.

| figure | ff, 70 C, 3.0 V | ss, 0 C, 3.6 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| powerup vref_err_mv | 3.5, 5.3 | 1.0, 5.9 | 12.7, 10.5 | 13.9, 11.2 |
| powerup ready_us | 284, 290 | 734, 499 | 410, 386 | 498, 394 |
| powerup ready_ic1_pct | 97.6, 100 | 100, 100 | 99.8, 100 | 99.2, 100 |
| modeswitch settle_us | 1.10 | 2.05 | 0.68 | 1.92 |
| modeswitch fall_error_mv | 35.5 | 17.3 | 19.5 | 34.9 |
| psrr_1k_db | 52.1 | 59.4 | 53.9 | 57.1 |
| loop pm_deg | 91.6, 92.3 | 90.9, 91.7 | 91.6, 92.4 | 90.9, 91.6 |
| edges peak_mv, ramp | 3.5, 1.6 | 0, 14.8 | 12.7, 18.0 | 0, 0 |
| edges peak_mv, dip | 3.5, 0.3 | 0, 14.5 | 12.7, 18.0 | 0, 0 |
| edges settle_us, ramp | 147, 18 | 218, 18 | 149, 26 | 249, 14 |
| edges settle_us, dip | 131, 5 | 165, 10 | 135, 16 | 215, 4 |
| edges ready_pct, worst | 0.0004 | 0.0004 | 0.0004 | 0.0005 |

Every run met its rows. A peak of 0 mV means VREF stayed below 1.200 V after the edge, which happens where the untrimmed VREF settles low.

Two figures have less margin than at the locked corners. Power-up in low-power mode at ss and 0 C with 3.6 V takes 734 us against the start-up row's 1000 us, because READY waits for CR and the low-power loop approaches from below at the slowest core current (30.6 nA). The passive crossings leave the untrimmed VREF 11 mV to 14 mV off, since rppd and rhigh move against the HBT corner; the trim takes this out, and the function row has 31 mV in hand.
