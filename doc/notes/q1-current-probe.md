# Q1 current on the extracted core

The powerup and modeswitch benches read Q1's collector current for ready_ic1_pct and ready_us. They summed the four units by device name (@q.xdut.xopen.xcore.xq1_0.qnpn13g2[ic] and its three siblings).

Seen: with the drawn core in place of its schematic, a powerup run at tt stopped with "vector @q.xdut.xopen.xcore.xq1_0.qnpn13g2[ic] is not available". The extracted netlist (build/extracted/captwin_core.spice from `signoff extract signoff/captwin_core.toml`) names every device Xn, so the four Q1 units come out as X197 to X200, although each is drawn as one npn13G2 cell. The four units share collector, base and emitter, and LVS merges parallel devices before it matches them, so no extracted unit maps back to one schematic name.

Fix: the benches read the same current at the other end of the collector node. C1 is fed only through the two cascode sections MC1 and MC1S in captwin_amp, which stays a schematic, so IC1 is the sum of their drain currents (@n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] and the same for xmc1s). At tt in low-noise mode the powerup run gives 4.9806 uA both ways, and the modeswitch figures at tt are unchanged to the fourth digit (ready_us 0.0128 us on the schematic). Capacitive current into C1 only differs during an edge, far from the half-current threshold that both benches use.
