# Simulator options

Power-up transients of the whole circuit failed with "timestep too small" at the low-noise start, when the injector (then W/L 0.3/4 um) pulled pg down hard and the core jumped from zero to full current in 0.2 us. With method=gear and reltol=1e-4 alone the tt run failed; trtol=1 or gmin=1e-14 made it pass. A gentler injector (L = 20 um) removed the jump, and all twelve corner, mode and option runs then passed. A mismatch sample of the trim bench later failed the same way during its supply ramp; with gmin=1e-14 added it passed. The project sets `method=gear reltol=1e-4 trtol=1 gmin=1e-14` for every simulation in signoff/captwin.toml, and the benches set none of their own.

The failing runs were power-up transients of the powerup stimulus on SPICE netlists of the cells written before the schematics, at tt, ss and ff. The fixed circuit is checked by the powerup bench at every corner.

## Low-power sweeps at ss with the buffer

With captwin_buffer in place, the model bench failed at ss in the CI run of commit b0c1183. Its low-power deck, a temperature sweep of the whole circuit outward from 27 C on KLU with the extracted core, lost the running state near 15 C on the way down ("Transient op failed, timestep too small"), and the SPARSE rerun from the guide ran past the bench's 900 s limit. The trim bench's own low-power deck, a single point at 27 C, passed at the same corner.

We reran that deck alone from the run folder. ngspice reported singular matrices at the self-heating nodes of npn13G2 units (x203.t) and at the internal source of a switched-off sink in the buffer, which carry almost no current in low-power mode at ss. The outcome turned on small changes anywhere in the off buffer:
- It held the running state from 0 C to 70 C with 1 Gohm from any of several of the buffer's off nets to a rail, and with a long NMOS diode on the buffer's tail and gmin at 1e-12 S together.
- It failed with the unchanged cell, with gmin at 1e-12 S or 1e-13 S alone, with `reset` between the sweeps, with single points at 0, 27 and 70 C each from a fresh operating point (0 C failed), with minimum switches that hold three of the buffer's off nets at a rail, and with ngspice's transient operating point stretched to 3 ms.

Since no solver setting or small circuit change held it for a reason we could name, the model bench now takes its low-power points from power-up transients, one at each of 0, 27 and 70 C, from all nodes at zero with the supply ramped over 100 us as in the powerup bench, averaged over the last 100 us of a 1.5 ms run. The bench refuses a point whose VREF still moves by more than 20 uV over that window. The low-noise sweeps keep their DC points.
