# Core layout

captwin_core is drawn by layout/captwin_core.tcl, a Magic script that places the kit's devices and draws the straps, from the placement map layout/captwin_core.map. `make layout` checks the map with scripts/placement.py, writes it out as Tcl variables, runs Magic and adds the resistor layers that Magic leaves out, giving build/layout/captwin_core.gds. `make picture` redraws doc/captwin_core.png from that GDS.

![captwin_core](../captwin_core.png)

The core measures 77.8 um by 195.4 um, 15,198 um² (figure captwin_core.area_um2 of `signoff run signoff/captwin_core.toml`). `make layout` takes about 1.3 s from a clean build folder, and the whole `signoff run signoff/captwin_core.toml` about 60 s on this machine (3 CPU minutes, the three corners of the core bench in parallel).

## Map

The map holds every device count and size once:

- [array] is the HBT array, one npn13G2 unit a key, with the dummy ring as its outer rows and columns.
- [units] gives each resistor unit's device, w and l. R1 and RE share their units (ln, rppd 1 um by 4 um, and lp, rhigh 0.5 um by 34 um), so a change of size is one line.
- [resistors] gives each string its unit, its end nets and whether it belongs to R1 or RE.
- [rows] is the resistor block, one line a row, so a change of count is one line.

scripts/placement.py refuses a missing or garbled map, and fails the build on a bad placement. Inside the dummy ring the array is cut into sites of 2 by 2 units. Q1, the smallest string, must fill exactly the centre site, every other site must hold one string only, and the centroids of Q1 and Q2 must agree exactly. The R1 and RE units of one size within a row must have centroids within one grid step, a unit size that R1 and RE share must not stand in a row without the other part, and dummies must close every side. Neither LVS nor the kit's mismatch model, which has no gradient, would see a misplaced unit, so tests/test_placement.py holds these checks to maps with Q1 in a corner site, one Q1 unit swapped with the Q2 unit at row 6, column 6, Q1 spread over the four corners of the active array, R1 units gathered or in a row of their own, and missing dummies. A centroid check alone passes the swapped map (0.80 steps apart) and the corner map (0.00 steps); the site rule fails both.

## HBT array

The array has 8 by 8 npn13G2 units from sg13g2_pr.gds at a pitch of 6.7 um by 7.11 um, where the units' pSD edges abut. Q1 is the centre site of 2 by 2 units and Q2 the eight sites around it, so both centroids sit on the array's centre. The 28 dummies around them have collector, base and emitter shorted in Metal1 and tied to a substrate ring around the array.

Every active unit gets the same three Metal3 bars: the collector bar reaches left under the C1 and C2 tracks, the emitter bar right under NE and E2, and the base bar covers the B track. Collector and base come up from Metal1 through arrays of 8 via1 and 8 via2 cuts, the emitter from the cell's own Metal2 through 12 via2 cuts, and each bar lands on its track through 4 to 6 via3 cuts. Every column carries the same five Metal4 tracks, 0.72 um wide, at -2.2, -1.1, 0, +1.1 and +2.2 um (C1, C2, B, NE, E2). In the four columns without a Q1 unit the C1 and NE tracks only join their buses and carry no current, so every unit sees the same metal. The tracks end on one Metal3 bus a net under the array, 1 um wide. Each unit is its own instance (XQ1_0 to XQ1_3, XQ2_0 to XQ2_31).

## Resistor block

Each row holds units of one device and width, with the poly bars 0.36 um apart so that their pSD edges abut, and a dummy at each end, drawn like its neighbour, with both heads on the block's substrate ring. The resistors come from Magic's generators (guard 0, bar 0).

| row | units | contents |
|---|---|---|
| 1 | rppd 1 x 4 um | RA (10, R1) interleaved with RC (29, RE), symmetric about the centre |
| 2 | rppd 1 x 1.9 um | RCX alone |
| 3 | rppd 2 x 2.05 um | RT0 to RT3 in series from the right (1, 2, 4 and 8 units) |
| 4 | rppd 2 x 2.05 um | RT4 (16 units) |
| 5 | rhigh 0.5 x 34 um | RB (11, R1) interleaved with RD (46, RE), symmetric about the centre |
| 6 | rhigh 0.5 x 7.6 um | RL0 to RL4, common centroid (RL0 in the middle) |

The low-noise current path (RA, then RC, RCX and the low-noise trim string) fills rows 1 to 4, next to its pins. The rhigh rows, which carry current only in low-power mode, are below it.

A string is chained from the end nearer a head already drawn on its first net, and it enters on that head's side when the head lies in the same row, so the trim strings follow one another. Each unit is left by the head opposite to the one it was entered by. Neighbouring units of one string are joined in Metal1 at their heads, with no via. Units further apart (RA between RC units, RC across an RA unit, the low-power trim string) are joined by a Metal1 riser from each head, an array of at least two via1 cuts and a Metal2 track 1 um wide, one track a string and side. The ends of every string run on Metal2 tracks 1.6 um wide to the right edge. A net that leaves more than one place gets a Metal4 stripe right of the rings (2 um wide for NE and E2, 0.72 um for the others), reached through via2 and via3 arrays.

The low-noise trim bits are in series and not common-centroid. Every link of the string is then a Metal1 bridge between neighbouring heads, and the taps T1 to T3 are bridges between neighbouring string ends in row 3. T4 is a Metal1 strap from the left end of row 3 straight down to the first unit of row 4, and VSS leaves the right end of row 4. The kit's mismatch has no gradient, and by calculation a sheet gradient of 1 % per mm in either direction moves no step by more than 0.2 % of a step.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0). layout/resistor_layers.py adds them in the build step, as the kit's own cells have them: EXTBlock over the device's pSD and SalBlock, and nSD equal to an rhigh's pSD.

VSS is the only substrate net. The two rings reach the VSS stripe in Metal1 along their bottom sides.

## Pins

Every pin is a labelled metal end at the right edge of the core, beside the row that it serves.

| pins | layer | place |
|---|---|---|
| C1, C2, B | Metal3 | array buses |
| E2, NE, R1M | Metal2 | row 1 (the R1 mode switch joins R1M and NE) |
| RE1 | Metal2 | row 2 (the RE mode switch joins RE1 and RE2) |
| RE2, T1, T2, T3, T4 | Metal2 | row 3 |
| VSS | Metal2 | row 4 |
| L0 | Metal2 | row 5 |
| L1, L2, L3, L4 | Metal2 | row 6 |

## Sign-off

signoff/captwin_core.toml extracts the core with wire resistance (parasitics = "rc"), so core_tc and the trim law are judged with the straps' resistance. `signoff run signoff/captwin_core.toml` passes whole: zero DRC errors, an LVS match, pex, core_tc at every corner and the fault layout_emitter, which straps the emitter of XQ2_2 to NE and is caught by LVS (npn13g2 in three classes in the layout against two in the schematic, XQ2_2's emitter on NE). Magic extracts no resistance in the wires of a net that reaches an npn13G2, so in the extracted netlist the emitters of the array sit on the E2 and NE pins, and the array's emitter tracks, buses and stripes (a few ohms by estimate) are not simulated.

The figures below come from the core bench on the extracted layout with wire resistance, in that run. The steps and INL are computed from the core_sweep.txt that each corner's run keeps, as the difference of 1.15 VB between neighbouring codes at 27 C and the largest distance of the 32 codes from their least-squares line.

| corner | trim code | VB at 27 C | IC at 27 C | core_tc | 32-code steps | worst step from mean | INL |
|---|---|---|---|---|---|---|---|
| tt_3v3_27c | 16 | 1.04327 V | 4.978 uA | 4.25 ppm/C | 3.372 to 3.507 mV | 2.3 % | 0.095 mV |
| ss_3v0_0c | 14 | 1.04272 V | 4.549 uA | 5.28 ppm/C | 3.362 to 3.486 mV | 2.1 % | 0.087 mV |
| ff_3v6_70c | 17 | 1.04300 V | 5.493 uA | 4.77 ppm/C | 3.382 to 3.531 mV | 2.5 % | 0.105 mV |

The specification's limit on core_tc is 60 ppm/C. The same layout extracted with capacitance only, in `signoff sim` runs of a scratch copy of the configuration without parasitics, gives uniform steps (3.461, 3.444 and 3.481 mV at tt, ss and ff), trim codes 16, 14 and 17, VB at 27 C of 1.0444, 1.0437 and 1.0442 V and core_tc of 4.87, 3.72 and 4.49 ppm/C. The remaining step errors are therefore wire resistance.

Resistance runs, scratch ngspice runs of the extracted core alone at tt with the mode and trim switches as the core bench's 1 mohm shorts and 100 uA driven into one pin, separate the metal from the devices. Compared with the same runs on the schematic netlist, they put 65 ohm of metal in R1 (0.59 %, driven into E2 with NE held at 0 V) and 127 ohm in RE (0.34 %, driven into NE at code 16). Swept over the 32 codes from RE2, they put the tap paths at 2.4 ohm (T1) to 4.6 ohm (T4, 38 um to its pin), which make most of the remaining step errors.

LVS drops the dummies, whose terminals are all on VSS. They stay in the extracted netlist, which the extracted runs simulate at zero bias.

## Failures met

- Design failure, trim law broken by strap resistance (extracted layout with wire resistance). The first drawing joined every pair of units through Metal2 risers, single 0.19 um via2 cuts (about 9 ohm each) and Metal3 tracks, ran each string end to a 0.4 um Metal4 stripe over the full height of the core and labelled every pin at the top. Each trim tap reached its pin over more than 100 um of that stripe, and each link passed two single via2 cuts, against a unit of 300 ohm. `signoff sim` runs of the core bench with parasitics = "rc" gave steps of 2.00 to 4.86 mV at tt (2.10 to 4.73 mV at ss, 1.88 to 5.01 mV at ff), 46 %, 42 % and 50 % from the mean, and an INL of 1.37, 1.26 and 1.51 mV, with trim codes 15, 13 and 16 and VB of 1.0432, 1.0427 and 1.0425 V. Resistance runs put 365 ohm of metal in R1 (3.3 %) and 1,452 ohm in RE (3.9 %). Fix: the strap topology above, with Metal1 bridges between neighbouring units, via arrays wherever a via is needed, wide tracks, the trim string in series and its pins at its rows. The trim law then meets steps within 2.5 % of the mean and an INL under 0.11 mV at every corner.
- Layout script, trim taps on the wrong side: the first cut of the chaining rule took the strings of a row in the order in which they appear in the row, so RT3 was chained before RT2, RT1 and RT0, and the joints between the bits ran along tracks across the row instead of Metal1 bridges between neighbouring heads. A resistance run at tt gave steps up to 5.9 % from the mean, against 2.3 % once fixed. The strings are now chained in the order of the map's [resistors] section.
- DRC EXTB.b, 322 markers: with a poly gap of 0.4 um the units' pSD left 0.04 um gaps at the heads, so the added EXTBlock had notches between units. The gap is now 0.36 um, the pSD edges abut and the EXTBlock of a row merges.
- DRC M2.d, 8 markers: the Metal2 of an rhigh head is 0.133 um², under the 0.144 um² minimum, where no riser enlarges it. Every rhigh head gets a 0.4 um Metal2 pad.
- DRC M2.b, 60 markers: Tcl's integer division (13 / 2 = 6) put the first track of a 13 um rhigh row 0.5 um too close to the heads. Every half is now taken as / 2.0.
- DRC Sal.d, 4 markers: RCX (then l = 1.2 um) between 4 um units had its poly heads 0.16 um from the neighbours' SalBlock, against 0.20 um. RCX has a row of its own, with dummies of its own size.
- LVS: the schematic's estimated wire loads CP1 to CP5 are ideal elements that cannot be drawn. They are removed from the schematic, and the extraction's capacitance takes their place.
- Magic crashes (exit 139) where HOME is unset. The Makefile passes HOME on, empty if need be.
- The extracted netlist does not keep the units' names, so the benches that read Q1's current by device name cannot run on the extracted core (design note "Q1 current on the extracted core").
- The core bench once stopped on the extracted core with "1 points missing ... code_13", because ngspice's gmin-stepping note on standard error split a line of the sweep log. The bench now sweeps from one operating point and keeps standard error apart.
