# READY through a supply dip

captwin_ready now holds a copy of the supply level and empties the comparator node R when VDD falls well below it. K is charged from VDD through the NMOS diode MHD and held by CH (0.38 pF), so it sits an NMOS threshold below VDD (2.4 V at tt, 3.3 V). MHK, a copy of the follower current near 0.8 nA, gives K a defined DC level and lets go of it when the core current collapses. MHS, a PMOS with its gate on VDD and its well on K, stays off while VDD is above K. Once VDD falls about 1.5 V below the level it had, MHS passes K onto G, and MRD pulls R and its capacitor CR to ground, so READY falls through the inverter and NOR. MHP, a copy of the follower current near 0.8 nA with its gate on TD, holds G at 0 V while the core runs and lets go of it as the core current collapses. K therefore keeps its charge through a long dip, and G returns to 0 V within about 50 us once the supply and the follower current are back. The start-up leg then keeps READY low as before, and CR integrates from zero.

In steady state G sits at 0 V and no current flows in it. MHK draws its share through MHD, and the low-power supply current at tt rose from 309.3 nA to 309.8 nA (supply bench). A step from 3.6 V to 3.0 V within 1 us leaves MHS with at least 0.15 V of reverse gate drive, so nothing inside the supply range fires it.

## The failing case

The edges bench with dip = 1 drops VDD from its value to 1.0 V within 1 us, holds it there 100 us and returns it within 1 us. Through the whole dip READY stayed at VDD while VREF fell to 0.34 V (low-power) and 0.28 V (low-noise) at tt, so a supply monitor on the same domain would have read a valid reference. The bench now prints dip_ready_pct, the highest READY level as a share of VDD from 5 us after the dip starts through the return edge, and the own row dip_ready holds it under 50 %.

| corner | low-power | low-noise |
|---|---|---|
| tt | 100.0 % | 100.0 % |
| ss | 100.0 % | 100.0 % |
| ff | 100.0 % | 100.0 % |

These came from the edges deck of `signoff sim signoff/captwin.toml edges --corner CORNER --at dip=1` at the 0.1 us step, run in ngspice with the landed captwin_ready put back into the cell netlist, on the extracted core with the other cells as schematics.

Cause: R integrates the surplus of the IC copy on CR, and nothing discharged it when the core current collapsed. When VDD fell, R was left above VDD and clamped a junction above it by the drain of MCP, then decayed only slowly (1.6 V 1 us into the dip, 1.05 V at its end, tt, low-power). At 1.0 V the inverter on R still read that level as high. The start-up leg, which forces READY low through x, cannot act at 1.0 V, because MU needs ng well below VDD and the core does not run. x sat at -5 mV through the dip.

## Sizes

| device | size | reason |
|---|---|---|
| MHD | 3/1 um NMOS diode | charges K well inside a 1 us ramp, and its width lifts K for shallower dips |
| MHK | 0.3/300 um NMOS on TD | 0.8 nA while the core runs, so that K has a DC level of its own |
| CH | 16 x 16 um cap_cmim, 0.38 pF | holds K for a millisecond and feeds G at once |
| MHS | 3/1 um PMOS, well on K | outruns MHP early in the fall, also at ss and 0 C |
| MHP | 0.3/300 um NMOS on TD | 0.8 nA while the core runs, next to nothing once it has collapsed |
| MRD | 1/1 um NMOS | empties CR (0.79 pF) in well under a microsecond |

Earlier cuts were run and replaced:
- MHP with its gate on VDD drained K within 50 us at 1.0 V, and a supply falling over 100 us pulled K down with it, so READY stayed at VDD through that dip.
- MHS at 0.3/1 um with MHP at 0.3/100 um left READY high for 53 us in low-noise mode after a dip to 1.5 V at ss, 0 C, 3.0 V.
- With leakage as the only DC path of K, the operating point of the loop bench fell into the all-off state (VREF 0.26 V) or failed: in low-noise mode at tt with MHD 3 um wide, in low-power mode at ss with 1 um and in low-noise mode at ss with 0.3 um. The same decks reach the running state with the landed cell and with MHK added (`signoff sim signoff/captwin.toml loop`, decks rerun in ngspice with each cell).

## Figures after the fix

From `signoff sim signoff/captwin.toml loop edges modeswitch powerup supply --corner tt_3v3_27c,ss_3v0_0c,ff_3v6_70c` on the extracted core with the other cells as schematics, at the bench's 1 us step:

| corner | low-power | low-noise |
|---|---|---|
| tt | 0.0035 % | 0.0035 % |
| ss | 0.0036 % | 0.0035 % |
| ff | 0.0037 % | 0.0037 % |

In the scratch runs below READY falls within 1 us of the start of such a dip and stays low until VREF is back. Stability (91.2 to 92.6 degrees), the modeswitch figures and the low-power powerup figures are unchanged (the same run).

During the power-up ramp G rises with VDD through the gate overlap of MHS (to about 1.1 V at tt in low-noise mode) while TD is still low, and MRD holds R at 0 V until MHP empties G shortly after the ramp. READY therefore rises about 10 us later in low-noise mode: ready_us is 400.9 us at tt, 483.4 us at ss and 319.2 us at ff, against 390.0 us, 473.9 us and 308.4 us with a 0.3 um MHS. The start-up row's worst case (675.7 us, ss, low-power) does not move, and ready_ic1_pct can only rise.

## Other depths, lengths, edges and corners

Scratch decks built from the edges stimulus, with the fall, hold and return set per case, outside CI and at a 1 us maximum step. "Falls" gives the time from the start of the fall until READY is below half of VDD, with VDD at that moment. Every case is a dip to 1.0 V, held 100 us, with 1 us edges, unless the case column says otherwise. The table was run on the cut before MHK, with MHD 0.3 um wide, where K sat 50 mV to 100 mV higher than it does now. With the final cell a dip to 1.0 V at tt in low-power mode fires after 0.8 us (at 1.53 V), and a dip to 1.5 V at ss, 0 C, 3.0 V in low-power mode only after 21 us, against 5.05 us in the table.

| corner | case | mode | READY falls | highest READY, 5 us on | lowest VREF |
|---|---|---|---|---|---|
| tt | to 0.5 V | low-power | 0.60 us, at 1.63 V | 0.11 % | 0.04 V |
| tt | to 1.5 V | low-power | 0.90 us, at 1.67 V | 0.0009 % | 0.73 V |
| tt | to 1.5 V | low-noise | 0.88 us, at 1.72 V | 0.0008 % | 0.66 V |
| tt | to 2.0 V | low-power | 20 us, at 2.00 V | 100 % | 1.07 V |
| tt | to 2.0 V | low-noise | 33 us, at 2.00 V | 100 % | 1.03 V |
| tt | held 20 us | low-power | 0.72 us, at 1.65 V | 0.0035 % | 0.57 V |
| tt | held 1 ms | low-power | 0.72 us, at 1.65 V | 0.0035 % | 0.34 V |
| tt | held 1 ms | low-noise | 0.70 us, at 1.69 V | 0.0035 % | 0.28 V |
| tt | 100 ns edges | low-power | 0.11 us, at 1.00 V | 0.027 % | 0.34 V |
| tt | 10 us edges | low-power | 6.5 us, at 1.81 V | VDD still falling | 0.34 V |
| tt | 100 us edges | low-noise | 62 us, at 1.88 V | VDD still falling | 0.28 V |
| tt | 1 ms edges | low-power | 480 us, at 2.20 V | VDD still falling | 0.35 V |
| ss, 3.0 V, 70 C | | low-power | 0.80 us, at 1.39 V | 0.0043 % | 0.34 V |
| ss, 3.0 V, 70 C | | low-noise | 0.78 us, at 1.44 V | 0.0043 % | 0.26 V |
| ff, 3.0 V, 0 C | | low-power | 0.78 us, at 1.44 V | 0.0023 % | 0.35 V |
| ff, 3.0 V, 0 C | | low-noise | 0.76 us, at 1.48 V | 0.0023 % | 0.32 V |
| sf, 3.6 V, 0 C | | low-power | 0.68 us, at 1.84 V | 0.0040 % | 0.32 V |
| fs, 3.0 V, 70 C | | low-noise | 0.73 us, at 1.54 V | 0.0032 % | 0.33 V |
| ss, 3.0 V, 0 C | to 1.5 V | low-power | 5.05 us, at 1.50 V | 100 % | 0.69 V |
| ss, 3.0 V, 0 C | to 1.5 V | low-noise | 3.0 us, at 1.50 V | 0.0007 % | 0.60 V |
| ss, 3.0 V, 0 C | to 2.0 V | low-power | only at the return | 100 % | 1.04 V |
| ss, 3.0 V, 0 C | to 2.0 V | low-noise | 35 us, at 2.00 V | 100 % | 0.99 V |
| ff, 3.6 V, 70 C | to 2.0 V | low-power | 0.92 us, at 2.13 V | 0.0004 % | 1.09 V |

The case 1.0 V was also run at tt in low-power mode, at ss, 3.0 V, 0 C in low-noise mode and at ff, 3.6 V, 70 C in low-noise mode, with the same outcome as the bench. Two scratch runs at tt in low-noise mode (to 0.5 V, and to 1.0 V) stopped on a deck error and were not repeated. After the return READY stayed under 0.003 % of VDD while VREF was more than 45 mV away with VDD in range, in every case but one (below). With slow edges the 5 us window of the row does not apply, because VDD is still above 2 V at that time and VREF within 70 mV of its value.

A step from 3.6 V to 3.0 V within 1 us, held 1 ms, never fired the detector (ff, 70 C in both modes, sf, 0 C and fs, 70 C in low-power mode, ss, 0 C in low-noise mode). READY stayed above 99.97 % of VDD. VREF fell to between 1.169 V and 1.185 V during that step, by 25 mV to 30 mV at ff and sf in low-power mode. The landed cell gives the same 1.1755 V at ff, 70 C, so this comes from the core and not from the detector.

## What is left

- A dip to 1.5 V from 3.0 V at ss and 0 C in low-power mode takes READY below half of VDD only 21 us after the fall starts with the final cell (5.05 us on the cut of the table), because VDD ends only about 0.6 V below K.
- A dip to 2.0 V from 3.0 V at ss and 0 C in low-power mode does not fire the detector, because VDD ends only 0.13 V below K and the core still runs (VREF 1.04 V). READY stays at VDD through the dip. After the return the start-up leg holds it low for 39 us, but R has kept its charge, so READY rises at that point with VREF at 1.138 V, 62 mV low, and VREF enters the 45 mV band 38 us later. This breaks the rule of the edge_ready row for a case that no row runs. The landed cell gives the same waveform to within 0.2 us, so the miss is older than the detector.
- The detector needs VDD to fall about 1.5 V below the level it held. At tt a dip to 2.0 V is left to the comparator, which takes READY low after 20 us (low-power) and 33 us (low-noise), and at ss it needs 35 us in low-noise mode and does not act in low-power mode.
- With supply edges slower than a few microseconds READY falls once VDD is near 1.85 V (10 us and 100 us edges) or 2.2 V (1 ms edges, through the comparator). By then VREF has fallen by 70 mV (10 us edges), up to 250 mV (100 us edges, low-noise) and 17 mV (1 ms edges).
- The detector was run at the listed corners and supplies only, without mismatch samples, and captwin_ready is simulated as a schematic.
