# READY followed VDD early in the ramp at ff

Reading the power-up waveforms of the powerup bench at ff (3.6 V, 70 C) on the schematic showed READY following VDD from 0.70 V to 0.88 V for about 4.5 us, 20 us into the ramp, in both modes. No row saw it, because ready_us and ready_ic1_pct take READY's last rising edge. The tt and ss runs stayed below 6 mV over the same part of the ramp.

Cause: at that supply every node of the comparator is in deep subthreshold, and the leakage of the IC copy holds its node up, so the inverter and NOR report a passed threshold. x, which forces READY low, was still near 0 V, because its pull-up MU (W/L 0.3/100 um) needs tens of microseconds to charge it at a gate drive of 0.7 V.

Fix: CK, a 0.1 pF cap_cmim from VDD to x in captwin_startup. A one-off AC run outside CI of the startup and READY cells at tt, supplies held at 0.36 V and x driven by a test current, puts 14 fF on x without CK and 111 fF with it, so x takes about 87 % of each supply step. CK holds x at a large share of VDD from the first microsecond (0.32 V at 10 us, 0.60 V at 20 us at ff), so the NOR holds READY low until the start-up leg releases. With the core running MK holds x down and CK has no effect. After the fix READY stayed under 2 mV for the first 60 us at ff in both modes, and the powerup figures at every corner are within a few percent of their earlier values.

Later, the start-up leg was rebuilt for fast supply edges (note "VREF overshoot after a fast supply edge"). CK now counters MU's channel charge on x, and the low-supply case is held by CR on the comparator node, which the IC copy cannot charge at that supply. The highest READY level while VDD is below 2.7 V in the powerup ramp at ff is now 2.7 mV in both modes (scratch run of the powerup deck on the schematic).
