# Core layout

captwin_core is drawn by layout/captwin_core.tcl, a Magic script that places the kit's devices and draws the straps, from the placement map layout/captwin_core.map. `make layout` checks the map with scripts/placement.py, writes it out as Tcl variables, runs Magic and adds the resistor layers that Magic leaves out, giving build/layout/captwin_core.gds. `make picture` redraws doc/captwin_core.png from that GDS.

![captwin_core](../captwin_core.png)

The core measures 75.2 um by 262.1 um, 19,710 um² (figure captwin_core.area_um2 of `signoff run signoff/captwin_core.toml -j 2` at commit d997c41). `make layout` takes about 1.1 s from a clean build folder, and that sign-off run took 120 s on this machine (3.1 CPU minutes, two corners of the core bench at a time).

The curvature-corrected schematic made the core 4,512 um² larger than the previous drawing (15,198 um² in the CI run of commit a3020f7) and 66.7 um taller. Most of that is the rsil row. Its 58 um units take 4.3 um of the block's 52 um width, and the rest of their band is empty.

## Map

The map holds every device count and size once:

- [array] is the HBT array, one npn13G2 unit a key, with the dummy ring as its outer rows and columns.
- [units] gives each resistor unit's device, w and l. R1 and RE share their units (ln, rppd 1 um by 4 um, and lp, rhigh 0.5 um by 34.26 um), so a change of size is one line. ln_curve is the rsil unit of RE's curvature share.
- [resistors] gives each string its unit, its end nets and whether it belongs to R1 or RE.
- [rows] is the resistor block, one line a row, so a change of count is one line.

scripts/placement.py refuses a missing or garbled map, and fails the build on a bad placement. Inside the dummy ring the array is cut into sites of 2 by 2 units. Q1, the smallest string, must fill exactly the centre site, every other site must hold one string only, and the centroids of Q1 and Q2 must agree exactly. The R1 and RE units of one size within a row must have centroids within one grid step, a unit size that R1 and RE share must not stand in a row without the other part, and dummies must close every side. A part of RE in a device that R1 does not use (the rsil share) has nothing to be interleaved with, so it must stand in a row directly above or below the interleaved row of the RE string that it continues, where it sees the same temperature.

Neither LVS nor the kit's mismatch model, which has no gradient, would see a misplaced unit, so tests/test_placement.py holds these checks to maps with:

- Q1 in a corner site, one Q1 unit swapped with the Q2 unit at row 6, column 6, and Q1 spread over the four corners of the active array,
- R1 units gathered or in a row of their own,
- the rsil share behind the RCX row, two rows from RC, or beside an interleaved rhigh row, which it does not continue,
- missing dummies, in the array, in an rppd row and at both ends of the rsil row.

A centroid check alone passes the swapped map (0.80 steps apart) and the corner map (0.00 steps); the site rule fails both.

## HBT array

The array has 8 by 8 npn13G2 units from sg13g2_pr.gds at a pitch of 6.7 um by 7.11 um, where the units' pSD edges abut. Q1 is the centre site of 2 by 2 units and Q2 the eight sites around it, so both centroids sit on the array's centre. The 28 dummies around them have collector, base and emitter shorted in Metal1 and tied to a substrate ring around the array.

Every active unit gets the same three Metal3 bars: the collector bar reaches left under the C1 and C2 tracks, the emitter bar right under NE and E2, and the base bar covers the B track. Collector and base come up from Metal1 through arrays of 8 via1 and 8 via2 cuts, the emitter from the cell's own Metal2 through 12 via2 cuts, and each bar lands on its track through 4 to 6 via3 cuts. Every column carries the same five Metal4 tracks, 0.72 um wide, at -2.2, -1.1, 0, +1.1 and +2.2 um (C1, C2, B, NE, E2). In the four columns without a Q1 unit the C1 and NE tracks only join their buses and carry no current, so every unit sees the same metal. The tracks end on one Metal3 bus a net under the array, 1 um wide. Each unit is its own instance (XQ1_0 to XQ1_3, XQ2_0 to XQ2_31).

## Resistor block

Each row holds units of one device and width, with the poly bars 0.36 um apart so that their pSD edges (in the rsil row, their EXTBlock edges) abut, and a dummy at each end, drawn like its neighbour, with both heads on the block's substrate ring. The resistors come from Magic's generators (guard 0, bar 0).

| row | units | contents |
|---|---|---|
| 1 | rppd 1 x 4 um | RA (10, R1) interleaved with RC (26, RE), symmetric about the centre |
| 2 | rsil 0.5 x 58 um | RS (3, RE), the curvature share, in series after RC |
| 3 | rppd 1 x 0.5 um | RCX alone |
| 4 | rppd 2 x 1.79 um | RT3, RT2, RT1 and RT0 from the left (8, 4, 2 and 1 units) |
| 5 | rppd 2 x 1.79 um | RT4 (16 units) |
| 6 | rhigh 0.5 x 34.26 um | RB (11, R1) interleaved with RD (47, RE) |
| 7 | rhigh 0.5 x 4.7 um | RL0 to RL4, common centroid (RL0 in the middle) |

The low-noise current path (RA, then RC, RS, RCX and the low-noise trim string) fills rows 1 to 5, next to its pins. RS sits right under RA and RC, because its TC of +3100 ppm/K is the curvature share of RE and must see RE's temperature. Its row is drawn from the left edge of the block like every other row. The rhigh rows, which carry current only in low-power mode, are below the low-noise path.

Eleven RB units among 58 cannot be mirrored about the row's centre, so row 6 puts the spare RD unit in the sixth gap and RB's centroid sits 1/22 of a step right of the centre, 0.056 steps from RD's.

A string is chained from the end nearer a head already drawn on its first net, and it enters on that head's side when the head lies in the same row, so the trim strings follow one another. Each unit is left by the head opposite to the one it was entered by. Neighbouring units of one string are joined in Metal1 at their heads, with no via. Units further apart (RA between RC units, RC across an RA unit, the low-power trim string) are joined by a Metal1 riser from each head, an array of at least two via1 cuts and a Metal2 track 1 um wide, one track a string and side. The ends of every string run on Metal2 tracks 1.6 um wide to the right edge. A net that leaves more than one place gets a Metal4 stripe right of the rings (2 um wide for NE and E2, 0.72 um for the others), reached through via2 and via3 arrays.

The low-noise trim bits are not common-centroid. Each bit k is a segment of 2^k units from Tk to Sk (T0 is RE2), and the series switch outside the core joins Sk to Tk+1, so every segment end is a pin of its own. The units of a segment are joined by Metal1 bridges between neighbouring heads, and each end runs on its own 1.6 um Metal2 track to the right edge. RT0 stands at the right end of row 4, where its tracks are shortest. The kit's mismatch has no gradient, and by calculation a sheet gradient of 1 % per mm in either direction moves no step by more than 0.15 % of a step.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0). layout/resistor_layers.py adds them in the build step, as the kit's own cells have them: EXTBlock over the device's pSD and SalBlock, and nSD equal to an rhigh's pSD. Magic writes rsil as the kit's own rsil cell has it, with GatPoly heads, EXTBlock 0.18 um around the device and the RES marker (24/0) over the body, so the build step adds nothing to it and only stops if either layer is missing. The kit's DRC deck and LVS both take it as it stands.

VSS is the only substrate net. The two rings reach the VSS stripe in Metal1 along their bottom sides, and the strap of the block's ring goes on in Metal2 to the VSS pin.

## Pins

Every pin is a labelled metal end at the right edge of the core, beside the row that it serves.

| pins | layer | place |
|---|---|---|
| C1, C2, B | Metal3 | array buses |
| E2, NE, R1M | Metal2 | row 1 (the R1 mode switch joins R1M and NE) |
| RE1 | Metal2 | row 3 (the RE mode switch joins RE1 and RE2) |
| RE2, T1, S1, T2, S2, T3, S3 | Metal2 | row 4, above the units |
| S0 | Metal2 | row 4, below the units |
| T4, S4 | Metal2 | row 5 |
| L0 | Metal2 | row 6 |
| L1, L2, L3, L4 | Metal2 | row 7 |
| VSS | Metal2 | strap of the block's ring, at the bottom |

The nets re_sil (RC to RS) and re_short (RS to RCX) are inner nodes. Each leaves two rows and is joined on a Metal4 stripe of the spine, with no pin.

## Sign-off

signoff/captwin_core.toml extracts the core with wire resistance (parasitics = "rc"), so core_tc and the trim law are judged with the straps' resistance. `signoff run signoff/captwin_core.toml -j 2` at commit d997c41 passes whole: zero DRC errors, an LVS match of 196 devices and 23 ports, pex, core_tc at every corner and the fault layout_emitter, which straps the emitter of XQ2_2 to NE and is caught by LVS (npn13g2 in three classes in the layout against two in the schematic, XQ2_2's emitter on NE). Magic extracts no resistance in the wires of a net that reaches an npn13G2, so in the extracted netlist the emitters of the array sit on the E2 and NE pins, and the array's emitter tracks, buses and stripes (a few ohms by estimate) are not simulated.

The figures below come from the core bench on the extracted layout with wire resistance, in that run. The bow is the largest distance of VREF from the straight line through its values at 0 C and 70 C. The steps and INL are computed from the core_sweep.txt that each corner's run keeps, as the difference of VREF (1.1705 VB) between neighbouring codes at 27 C and the largest distance of the 32 codes from their least-squares line.

| corner | trim code | VB at 27 C | IC at 27 C | core_tc | bow | 32-code steps | worst step from mean | INL |
|---|---|---|---|---|---|---|---|---|
| tt_3v3_27c | 16 | 1.02590 V | 4.979 uA | 10.56 ppm/C | 6.8 uV | 2.882 to 3.178 mV | 7.9 % | 0.122 mV |
| ss_3v0_0c | 13 | 1.02435 V | 4.550 uA | 8.51 ppm/C | 20.8 uV | 2.884 to 3.155 mV | 7.3 % | 0.112 mV |
| ff_3v6_70c | 17 | 1.02430 V | 5.493 uA | 1.41 ppm/C | 13.9 uV | 2.880 to 3.206 mV | 8.7 % | 0.135 mV |

The specification's limit on core_tc is 60 ppm/C. The same bench on the schematic, `signoff sim signoff/captwin_core.toml core --corner tt_3v3_27c,ss_3v0_0c,ff_3v6_70c --schematic` at the same commit, gives the same trim codes and uniform steps of 3.128 mV at tt.

| corner | trim code | VB at 27 C | core_tc | bow |
|---|---|---|---|---|
| tt_3v3_27c | 16 | 1.0264 V | 14.17 ppm/C | 16.9 uV |
| ss_3v0_0c | 13 | 1.0246 V | 11.41 ppm/C | 30.9 uV |
| ff_3v6_70c | 17 | 1.0247 V | 5.17 ppm/C | 3.7 uV |

The drawn core's core_tc is 2.9 to 3.8 ppm/C lower than the schematic's at every corner, and its bow moves by 10 uV at each, down at tt and ss and up at ff. The metal in RE (160 ohm, below) is about 6 % of the rsil share and drifts the same way, which likely accounts for the shift. We have not split it further.

Resistance runs, scratch ngspice runs at tt of the extracted core alone from that run with 100 uA driven into one pin and another held at 0 V, separate the metal from the devices. Compared with the same runs on the schematic netlist, they put the following metal in each path.

| path | schematic | extracted | metal |
|---|---|---|---|
| R1, E2 to R1M | 10,977 ohm | 11,041 ohm | 64.7 ohm (0.59 %) |
| RE, NE to RE1 | 31,134 ohm | 31,294 ohm | 160.1 ohm (0.51 %) |
| RT0, RE2 to S0 | 266.3 ohm | 272.2 ohm | 5.9 ohm (2.21 %) |
| RT1, T1 to S1 | 532.6 ohm | 540.0 ohm | 7.3 ohm (1.38 %) |
| RT2, T2 to S2 | 1,065.2 ohm | 1,075.3 ohm | 10.0 ohm (0.94 %) |
| RT3, T3 to S3 | 2,130.5 ohm | 2,145.4 ohm | 15.0 ohm (0.70 %) |
| RT4, T4 to S4 | 4,261.0 ohm | 4,279.7 ohm | 18.7 ohm (0.44 %) |

Every trim segment now carries the two Metal2 tracks from its ends to its pins, about 5 ohm that do not scale with the bit. The LSB is 2.2 % heavy and the MSB 0.4 %, so the step from code 15 to 16 falls 7 to 9 % short of the mean. The series switches outside the core add their own resistance to each bit in the same way, so the switch sizing should take these figures in. Tracks twice as wide would halve the tracks' part of the metal, at the cost of row height. The trim law still holds a step under 3.21 mV and an INL under 0.14 mV at every corner, against a trim window of ±4 mV.

LVS drops the dummies, whose terminals are all on VSS. They stay in the extracted netlist, which the extracted runs simulate at zero bias.

## Failures met

- Design failure, trim law broken by strap resistance (extracted layout with wire resistance). The first drawing joined every pair of units through Metal2 risers, single 0.19 um via2 cuts (about 9 ohm each) and Metal3 tracks, ran each string end to a 0.4 um Metal4 stripe over the full height of the core and labelled every pin at the top. Each trim tap reached its pin over more than 100 um of that stripe, and each link passed two single via2 cuts, against a unit of 300 ohm. `signoff sim` runs of the core bench with parasitics = "rc" gave steps of 2.00 to 4.86 mV at tt (2.10 to 4.73 mV at ss, 1.88 to 5.01 mV at ff), 46 %, 42 % and 50 % from the mean, and an INL of 1.37, 1.26 and 1.51 mV, with trim codes 15, 13 and 16 and VB of 1.0432, 1.0427 and 1.0425 V. Resistance runs put 365 ohm of metal in R1 (3.3 %) and 1,452 ohm in RE (3.9 %). Fix: the strap topology above, with Metal1 bridges between neighbouring units, via arrays wherever a via is needed, wide tracks, the trim string in series and its pins at its rows. The trim law then meets steps within 2.5 % of the mean and an INL under 0.11 mV at every corner.
- Layout script, trim taps on the wrong side: the first cut of the chaining rule took the strings of a row in the order in which they appear in the row, so RT3 was chained before RT2, RT1 and RT0, and the joints between the bits ran along tracks across the row instead of Metal1 bridges between neighbouring heads. A resistance run at tt gave steps up to 5.9 % from the mean, against 2.3 % once fixed. The strings are now chained in the order of the map's [resistors] section.
- DRC EXTB.b, 322 markers: with a poly gap of 0.4 um the units' pSD left 0.04 um gaps at the heads, so the added EXTBlock had notches between units. The gap is now 0.36 um, the pSD edges abut and the EXTBlock of a row merges.
- DRC M2.d, 8 markers: the Metal2 of an rhigh head is 0.133 um², under the 0.144 um² minimum, where no riser enlarges it. Every rhigh head gets a 0.4 um Metal2 pad.
- DRC M2.b, 60 markers: Tcl's integer division (13 / 2 = 6) put the first track of a 13 um rhigh row 0.5 um too close to the heads. Every half is now taken as / 2.0.
- DRC Sal.d, 4 markers: RCX (then l = 1.2 um) between 4 um units had its poly heads 0.16 um from the neighbours' SalBlock, against 0.20 um. RCX has a row of its own, with dummies of its own size.
- LVS: the schematic's estimated wire loads CP1 to CP5 are ideal elements that cannot be drawn. They are removed from the schematic, and the extraction's capacitance takes their place.
- Layout script, VSS without a stripe: once RT4 ended on S4, VSS left the core only through the substrate rings, counted as one place, so it got no stripe and Magic stopped at the ring straps with 'key "VSS" not known in dictionary' and wrote no GDS. Both rings now count as places of VSS, and the strap of the block's ring carries the VSS pin.
- Magic crashes (exit 139) where HOME is unset. The Makefile passes HOME on, empty if need be.
- The extracted netlist does not keep the units' names, so the benches that read Q1's current by device name cannot run on the extracted core (design note "Q1 current on the extracted core").
- The core bench once stopped on the extracted core with "1 points missing ... code_13", because ngspice's gmin-stepping note on standard error split a line of the sweep log. The bench now sweeps from one operating point and keeps standard error apart.
