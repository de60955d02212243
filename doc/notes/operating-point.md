# .op ended in NaN

The small-signal benches (noise, psrr, loop) need a DC operating point. Without help ngspice's .op went through dynamic and true gmin stepping, reported NaN from the npn13G2 self-heating limiter, tried source stepping and a transient operating point, and failed. With .nodeset on VREF, the bases and a few nodes it still failed. A .op after a transient started again from zero.

Fix: benches/operating_point.inc sets every top-level net of captwin_open (22 nets, both modes, from the tt power-up transient). With it .op converges at all three corners. ng and VCG must be given as absolute voltages and only pg and fd relative to VDD; with ng relative to VDD the ss low-power .op found a second solution at VREF = 1.79 V. Each small-signal bench checks that the operating point it got has VREF within 50 mV of 1.200 V and prints no figure otherwise.

The failures were seen in the noise and loop benches at tt and ss; the fixed benches run at every corner on the schematic in `signoff run signoff/captwin.toml`.
