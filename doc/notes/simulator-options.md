# Simulator options

Power-up transients of the whole circuit failed with "timestep too small" at the low-noise start, when the injector (then W/L 0.3/4 um) pulled pg down hard and the core jumped from zero to full current in 0.2 us. With method=gear and reltol=1e-4 alone the tt run failed; trtol=1 or gmin=1e-14 made it pass. A gentler injector (L = 20 um) removed the jump, and all twelve corner, mode and option runs then passed. A mismatch sample of the trim bench later failed the same way during its supply ramp; with gmin=1e-14 added it passed. The project sets `method=gear reltol=1e-4 trtol=1 gmin=1e-14` for every simulation in signoff/captwin.toml, and the benches set none of their own.

The failing runs were power-up transients of the powerup stimulus on SPICE netlists of the cells written before the schematics, at tt, ss and ff. The fixed circuit is checked by the powerup bench at every corner.
