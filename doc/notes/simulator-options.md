# Simulator options

Power-up transients of the whole circuit failed with "timestep too small" at the low-noise start, when the injector (then W/L 0.3/4 um) pulled pg down hard and the core jumped from zero to full current in 0.2 us. With method=gear and reltol=1e-4 alone the tt run failed; trtol=1 or gmin=1e-14 made it pass. A gentler injector (L = 20 um) removed the jump, and all twelve corner, mode and option runs then passed. A mismatch sample of the trim bench later failed the same way during its supply ramp; with gmin=1e-14 added it passed. The project sets `method=gear reltol=1e-4 trtol=1 gmin=1e-14` for every simulation in signoff/captwin.toml, and the benches set none of their own.

The failing runs were power-up transients of the powerup stimulus on SPICE netlists of the cells written before the schematics, at tt, ss and ff. The fixed circuit is checked by the powerup bench at every corner.

## Low-power sweeps at ss with the buffer

With captwin_buffer in place, the model bench failed at ss in the CI run of commit b0c1183. Its low-power deck, a temperature sweep of the whole circuit outward from 27 C on KLU with the extracted core, lost the running state near 15 C on the way down ("Transient op failed, timestep too small"), and the SPARSE rerun from the guide ran past the bench's 900 s limit. The trim bench's own low-power deck, a single point at 27 C, passed at the same corner.

We reran that deck alone from the run folder. ngspice reported singular matrices at the self-heating nodes of npn13G2 units (x203.t) and at the internal source of a switched-off sink in the buffer, which carry almost no current in low-power mode at ss. The outcome turned on small changes anywhere in the off buffer:
- It held the running state from 0 C to 70 C with 1 Gohm from any of several of the buffer's off nets to a rail, and with a long NMOS diode on the buffer's tail and gmin at 1e-12 S together.
- It failed with the unchanged cell, with gmin at 1e-12 S or 1e-13 S alone, with `reset` between the sweeps, with single points at 0, 27 and 70 C each from a fresh operating point (0 C failed), with minimum switches that hold three of the buffer's off nets at a rail, and with ngspice's transient operating point stretched to 3 ms.

Since no solver setting or small circuit change held it for a reason we could name, the model bench now takes its low-power points from power-up transients, one at each of 0, 27 and 70 C, from all nodes at zero with the supply ramped over 100 us as in the powerup bench, averaged over the last 100 us of a 1.5 ms run. The bench refuses a point whose VREF still moves by more than 20 uV over that window. The low-noise sweeps keep their DC points.

## The core bench under KLU

The core bench of signoff/captwin_core.toml picked code 16 at ff under KLU and printed 12.3 ppm/C, against code 17 and 4.8 ppm/C on SPARSE. We ran both again on the drawn core of commit f7e3336 (`signoff sim` of the core bench at ff_3v6_70c, once with `klu` added to the configuration's options). SPARSE was right. KLU's code sweep gave wrong base voltages at every code with bit 0 or bit 1 set (VB times 1.15 of 1.1106 V at code 17 against 1.1995 V, and the same 1.1403 V at codes 11 and 19), while its codes 12, 16 and 20 agreed with SPARSE to 0.1 uV. A DC temperature sweep at code 17 alone under KLU gave 1.04301 V at 27 C, the SPARSE value. So KLU solves the core at a fixed code, and goes wrong only where the sweep steps vcode through the bench's expression resistors (`r='1m + 1T * bit'`), whose values it does not take up along the sweep. Open resistors of 1 Gohm in place of 1 Tohm, and shorts of 1 ohm in place of 1 mohm, gave the same wrong codes. KLU's code 16 curve itself was right, and its 12.3 ppm/C is that of a part left 4 mV from 1.200 V. The core bench stays on SPARSE.

## The trim bench under KLU and SPARSE

The bow row asks for microvolts from the trim bench's DC sweeps. On the curvature-corrected core (commit 1556935, extracted core), the trim bench at tt gave tc_ppm 3.779 and bow_uv 4.20 under KLU (`signoff sim signoff/captwin.toml trim --corner tt_3v3_27c --samples 0`), and the same 3.779 ppm/C and 4.20 uV with every deck on SPARSE from the operating-point guide (the bench's functions from a scratch script that replaced its solver choice, on that run's netlist and header). Both picked code 16.

## Solver retries of the trim bench

The corrected core's first trim string, with a series switch beside each bit's shunt switch, left the code sweep without an answer under KLU at tt on the drawn core and in 10 of 30 samples, and SPARSE with the guide failed in some of those too. The string went back to one shunt switch a bit (design note on curvature correction). The trim bench now tries KLU at the sign-off gmin, then KLU with gmin at 1e-12 S in low-noise mode, then SPARSE with the guide, then SPARSE alone. Raising ngspice's iteration limits (itl1 500, itl2 200) carried one failing code sweep at ss through, but made the held sweeps fail in 9 of 24 samples, which the default limits solve, so the limits stay at their defaults.
