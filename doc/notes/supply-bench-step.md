# Supply bench stops at the MODE edge

Seen: the supply bench stops with 'Timestep too small' at 1.6 ms, where MODE rises, at some supplies inside the range. With this change it failed at 4 of 12 points (tt at 3.15 V and 3.6 V, ss and ff at 3.45 V) of `signoff sim signoff/captwin.toml supply --corner tt_3v3_27c,ss_3v0_0c,ff_3v6_70c --at vdd=3.0,3.15,3.45,3.6`, and the circuit before it failed at 1 (ff at 3.45 V). Each of the three cell changes alone made a different set of points fail, so no one device is the cause. The rows' own points (3.3 V at tt, 3.0 V at ss, 3.6 V at ff) all run.

Cause: the bench's `tran 1u 2m uic` lets ngspice take steps of about 160 us through the low-power steady state, and it then meets the 10 ns MODE edge from a step that large.

Fix: a maximum step of 0.1 us, `tran 1u 2m 0 0.1u uic`. With it the four failing points ran and gave idle currents in line with their neighbours (scratch copies of the bench's decks on the schematic).
