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

## After the dip detector and the cheaper benches

The same crossings were run again on the circuit of commit a3020f7 (the dip detector in captwin_ready, the shorter low-power divider units, and the benches with KLU, the 1 us step of the edges bench and the operating points solved with SPARSE from gmin stepping), with the extracted core and the other cells as schematics, by the same commands. The ss crossing with bcs passives first stopped the modeswitch bench at its 1 us step ("timestep too small" at the MODE edge), so that bench is back at 0.1 us (design note on the time steps). With CG doubled for sleep entry, the ff crossings at 3.0 V and with wcs passives gave edge_ready 100 % and 98 % in low-power mode, so that attempt was reverted (design note on sleep entry). The figures below are from the final circuit.

| figure | ff, 70 C, 3.0 V | ss, 0 C, 3.6 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| powerup vref_err_mv | 2.7, 6.9 | 1.8, 4.8 | 11.9, 9.3 | 14.7, 12.4 |
| powerup ready_us | 285, 303 | 738, 516 | 412, 399 | 500, 411 |
| powerup ready_ic1_pct | 97.3, 100 | 100, 100 | 99.6, 100 | 99.1, 100 |
| modeswitch settle_us | 1.14 | 1.92 | 0.79 | 0.73 |
| modeswitch fall_error_mv | 37.0 | 18.3 | 20.7 | 36.1 |
| psrr_1k_db | 52.1 | 59.4 | 53.9 | 57.2 |
| loop pm_deg | 91.9, 92.6 | 91.2, 92.0 | 91.9, 92.8 | 91.1, 91.9 |
| edges peak_mv, ramp | 2.7, 1.0 | 0, 14.6 | 11.9, 17.6 | 0, 0 |
| edges peak_mv, dip | 2.7, 0 | 0, 14.3 | 11.9, 17.5 | 0, 0 |
| edges settle_us, ramp | 151, 18 | 239, 18 | 153, 26 | 267, 14 |
| edges settle_us, dip | 131, 5 | 185, 10 | 138, 16 | 220, 4 |
| edges ready_pct, worst | 0.0004 | 0.0004 | 0.0004 | 0.0004 |
| edges dip_ready_pct, worst | 0.0029 | 0.0046 | 0.0036 | 0.0037 |

Every run met its rows. The slowest start-up is again low-power mode at ss and 0 C with 3.6 V (738 us against 1000 us).

## The ADC buffer

The buffer's benches were run once, outside CI, at the same crossings on the circuit of commit 08e89df (extracted core, the other cells as schematics). Supply crossings used `signoff sim signoff/captwin.toml buffer_dc buffer_kick buffer_loop buffer_wake --corner C --at vdd=...`, and the passive crossings the same scratch configuration as before. Figures at 20 pF and 200 pF are given in that order.

| figure | ff, 70 C, 3.0 V | ss, 0 C, 3.6 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|
| buffer_dc offset_mv, 0 and 2 uA | 0.028, 0.029 | 0.013, 0.012 | 0.040, 0.042 | 0.032, 0.031 |
| buffer_kick residue_mv | 0.011, 0.059 | 0.076, 0.128 | 0.014, 0.041 | 0.072, 0.129 |
| buffer_kick vref_move_mv | 0.236, 0.024 | 0.156, 0.015 | 0.209, 0.021 | 0.174, 0.017 |
| buffer_loop pm_deg | 77.9, 60.0 | 80.2, 62.2 | 78.6, 61.1 | 79.6, 61.0 (see below) |
| buffer_wake settle_us | 25.1 | 37.6 | 29.6 | 33.1 |
| buffer_wake vref_edge_mv | 0.168 | 0.129 | 0.145 | 0.149 |

Every figure met its row. The loop bench found no operating point at ff with wcs passives: its deck then solved .op on KLU without the guide, which ended in "Transient op failed" at both loads. The same deck with the operating-point guide added (SPARSE), run by hand from the run folder, reached the running state (VREF 1.1876 V) and gave the phase margins in the table. We list this case rather than change the bench, since the locked corners converge on KLU and the guide costs several times the run time there (design note on the buffer benches).

## Curvature-corrected core

The trim bench was run once at six crossings on the curvature-corrected core (commit f4ee177, extracted core, other cells as schematics), with `signoff sim CROSS.toml trim --corner C --samples 0 -j 1`, where CROSS.toml is a scratch configuration, not kept, that includes signoff/captwin.toml and adds one [[corner]] for each crossing. The tt crossings keep tt HBTs, and sf and fs keep typical passives and HBTs.

| crossing | code | tc_ppm | bow_uv | lp_delta_mv |
|---|---|---|---|---|
| tt MOS and HBT, res_wcs, 3.3 V | 16 | 0.72 | 14.3 | 7.66 |
| tt MOS and HBT, res_bcs, 3.3 V | 15 | 3.84 | 31.1 | 6.40 |
| ss MOS, wcs HBT, bcs passives, 3.0 V | 12 | 6.48 | 39.4 | 11.63 |
| ff MOS, bcs HBT, wcs passives, 3.6 V | 18 | 0.29 | 19.3 | 11.08 |
| sf MOS, 3.3 V | 16 | 2.38 | 8.1 | 2.03 |
| fs MOS, 3.3 V | 16 | 3.38 | 4.1 | 2.21 |

The bow stays under the own row's 60 uV at every crossing. tc_ppm passes 6 ppm/C at one crossing, ss MOS with bcs passives (6.48 ppm/C). Its trim residue is -1.5 mV at 27 C, which by itself is worth about 4.4 ppm/C, so the miss is the quantization of the trim on top of a corner that pulls the bow up to 39 uV. We list it and leave the circuit as it is, since the locked corners hold the row.

The low-power gap lp_delta_mv is 6.4 mV to 11.6 mV at the four passive crossings, against the stretch row's 4 mV at the locked corners. R1's and RE's low-power parts are both rhigh, so their ratio follows no passive corner, while the low-noise code now moves with the rsil and rhigh shares; a low-power step of half the low-noise step cannot follow both. We list it.
