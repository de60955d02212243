# VREF excursion when MODE falls

The modeswitch bench prints fall_error_mv, the largest distance of VREF from 1.200 V after MODE falls, and withholds settle_us when it passes the function row's 45 mV. The first cut reached 298 mV at tt.

Causes, in the order they were found:
- The low-power switches in R1 and RE (40 um wide) dumped their channel charge into the emitter nodes, which are high-impedance in low-power mode. Smaller switches and half-width complementary dummies on every switched node brought the excursion to 121 mV.
- The 99-unit sections had 3.3 um fingers against the 0.3 um unit, so the two ran at different VGS and pg had to move 61 mV at each change. Fingers equal to the unit (ng = 99): 51 mV.
- The section switches sat at the sources, and the floating sources discharged into pg, ng and VREF when a section was cut. Moving them to the drains of the mirror and cascode sections and to the source of the follower section changed the sign of the excursion but not its size (-64 mV).
- The remaining excursion is a charge imbalance on ng in the first 100 ns, while Q1 and Q2 fall at slightly different rates.

Attempts that did not help and were reverted: delaying the mirror sections behind the core switches (190 mV), delaying all sections (410 mV), a 1 us RC filter on MODE (160 mV to 300 mV), a larger Cc to C2 (66 mV), extra capacitance on the emitter nodes (50 mV to 350 mV), 5 pF more on VREF (51 mV).

Fix: CG, 3.75 pF from ng to VSS, beside the 0.2 pF Cc to C2. With the trim and switch changes that followed, the excursion is 24 mV at tt, 17 mV at ss and 33 mV at ff. Phase margin stays near 91 degrees in both modes.

The first cut and the attempts were measured with the modeswitch stimulus (low-noise steady state, MODE falling) in a scratch deck at tt on SPICE netlists of the cells written before the schematics; the final figures are from the modeswitch bench in `signoff run signoff/captwin.toml`, on the schematic.
