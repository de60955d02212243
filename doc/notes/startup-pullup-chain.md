# Start-up pull-up chain stopped the transient

The first start-up leg pulled its injector gate (x) up through eight series PMOS devices, W/L 0.3/150 um each, with their gates at VSS, to keep the pull-up current near 5 nA.

Power-up transients stopped at 30 us to 70 us with "timestep too small", always reported against an npn13G2 instance of the core. The same failure came with ideal resistors in the core and with a Gummel-Poon transistor in place of npn13G2, so the core was not the cause. A full node dump at the failing step showed the floating nodes inside the chain at -5.6 V and -2.7 V, which no real device reaches. The chain's internal nodes have only gate and junction capacitance and no DC path while the chain is off.

Fix: a single PMOS, W/L 0.3/100 um, with its gate on ng pulls x up. It is fully on while the core is off (ng near 0 V) and fades to tens of nA once ng is up. The transient then ran at all three corners in both modes.

The failing runs were power-up transients of the powerup stimulus on SPICE netlists of the cells written before the schematics, at tt, ss and ff. The fixed circuit is checked by the powerup bench at every corner.

MU was later made 0.15/200 um, with the same single-device form, to keep the running draw under 20 nA at ff (note "VREF overshoot after a fast supply edge").
