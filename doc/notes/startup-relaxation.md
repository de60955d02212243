# Start-up leg oscillated in low-power mode

With the injector pulling pg down and the sense taken from a PMOS copy of pg, the start-up leg sensed its own injection. It switched off after a few nA, the core had not started, pg recovered, and the leg switched on again. In low-power mode this relaxation oscillation lasted hundreds of microseconds and READY toggled with it.

A sense on the follower current (fd) stopped the oscillation, but the leg then released at VREF near 0.45 V, where the core still ran at picoamperes. Low-power start-up took 500 us at tt and did not finish in 1.5 ms at ss.

Fix: the sense is MK with its gate on the bases (b). Injection stops only when b is near its working value, independent of the injected current. All six corner and mode runs of powerup then start in under 100 us.

The failing runs were power-up transients of the powerup stimulus on SPICE netlists of the cells written before the schematics, at tt, ss and ff. The fixed circuit is checked by the powerup bench at every corner.
