# READY rose at a third of the core current

The powerup bench measures Q1's collector current at READY's last rising edge (ready_ic1_pct). In low-power mode at tt READY rose at 50 us, with VDD still at 1.65 V and Q1 at 34 % of its final current. During the ramp ng is pinned near VDD, IC2 runs ahead of IC1, and the threshold, a copy of the follower current, is already high enough to be passed by the IC2 copy.

Fix: MCH, a PMOS with its gate on ng, in series with the IC copy in captwin_ready. The copy cannot flow while ng is within a threshold of VDD, which is exactly the state of a core still pinned by the supply ramp. The threshold is 0.34 of the follower copy. After the fix, and with the kick capacitor of the note on READY at low supply, the powerup bench in `signoff run` gives READY at 91 % (low-power) and 100 % (low-noise) of the final Q1 current at tt, and 82 % to 100 % over the three corners, on the schematic. The project row ready_early holds this figure at 50 % or more.

Since the start-up leg was rebuilt for fast supply edges, READY also waits for CR on the comparator node and rises at 99 % to 100 % of the final Q1 current at every corner (note "VREF overshoot after a fast supply edge").
