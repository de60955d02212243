# Core layout

captwin_core is drawn by layout/captwin_core.tcl, a Magic script that places the kit's devices and draws the straps, from the placement map layout/captwin_core.map. `make layout` checks the map with scripts/placement.py, writes it out as Tcl variables, runs Magic and adds the resistor layers that Magic leaves out, giving build/layout/captwin_core.gds. `make picture` redraws doc/captwin_core.png from that GDS.

![captwin_core](../captwin_core.png)

The core measures 78.3 um by 174.4 um, 13,650 um² (figure captwin_core.area_um2 of the lvs check).

## Map

The map holds every device count and size once:

- [array] is the HBT array, one npn13G2 unit a key, with the dummy ring as its outer rows and columns.
- [units] gives each resistor unit's device, w and l. R1 and RE share their units (ln, rppd 1 um by 4 um, and lp, rhigh 0.5 um by 34 um), so a change of size is one line.
- [resistors] gives each string its unit, its end nets and whether it belongs to R1 or RE.
- [rows] is the resistor block, one line a row, so a change of count (RD, for example) is one line.

scripts/placement.py refuses a missing or garbled map. It fails the build where Q1 and Q2, or the R1 and RE units of one size within a row, have centroids more than one grid step apart, where a unit size that R1 and RE share stands in a row without the other part, or where a dummy is missing from a side. Neither LVS nor the kit's mismatch model, which has no gradient, would see a misplaced unit, so tests/test_placement.py holds these checks to cases with Q1 in a corner site, R1 units gathered or in a row of their own, and missing dummies.

## HBT array

The array has 8 by 8 npn13G2 units from sg13g2_pr.gds at a pitch of 6.7 um by 7.11 um, where the units' pSD edges abut. Q1 is the centre site of 2 by 2 units and Q2 the eight sites around it, so both centroids sit on the array's centre. The 28 dummies around them have collector, base and emitter shorted in Metal1 and tied to a substrate ring around the array.

Each terminal of an active unit goes up a via stack to a Metal3 stub, and the stub joins that net's Metal4 track in the unit's column (C1, C2, B, NE and E2 each have a fixed place in a column). The column tracks end on one Metal3 bus a net under the array, and the buses run to the spine, a Metal4 stripe a net at the right of the core, where every port is labelled. Each unit is its own instance (XQ1_0 to XQ1_3, XQ2_0 to XQ2_31).

## Resistor block

Each row holds units of one device and width, with the poly bars 0.36 um apart so that their pSD edges abut, and a dummy at each end, drawn like its neighbour, with both heads on the block's substrate ring. The resistors come from Magic's generators (guard 0, bar 0).

| row | units | contents |
|---|---|---|
| 1 | rppd 1 x 4 um | RA (10, R1) interleaved with RC (29, RE), symmetric about the centre |
| 2 | rppd 1 x 1.2 um | RCX alone |
| 3 | rhigh 0.5 x 34 um | RB (11, R1) interleaved with RD (44, RE), symmetric about the centre |
| 4 | rhigh 0.5 x 13 um | RL0 to RL4, common centroid (RL0 in the middle) |
| 5 | rppd 2 x 2.05 um | RT4 |
| 6 | rppd 2 x 2.05 um | RT0 to RT3, common centroid (RT0 in the middle) |

The units of a string are chained from left to right, and each link is on the other head from the one before. The links of one string on one side therefore never overlap, and one Metal3 track a string and side carries them. Each string's end nets have their own tracks, which run to the spine. The R1 and RE centroids agree exactly in rows 1 and 3. RT4 has a row of its own, so the five low-noise trim bits are not common-centroid with each other.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0). layout/resistor_layers.py adds them in the build step, as the kit's own cells have them: EXTBlock over the device's pSD and SalBlock, and nSD equal to an rhigh's pSD.

VSS is the only substrate net. The two rings reach the VSS stripe in Metal1 along their bottom sides.

## Sign-off

Runs of `signoff run signoff/captwin_core.toml --only drc,lvs` on the GDS that `make layout` builds give zero DRC errors and an LVS match, in about 6 s, and lock and pex pass. `make layout` takes about 1.3 s from a clean clone (with HOME set to an empty folder, to the empty string, or unset). The fault layout_emitter (tests/faults/layout_emitter.patch) straps the emitter of XQ2_2 to NE, and `signoff run signoff/captwin_core.toml --only faults` reports it caught by LVS (npn13g2 in three classes in the layout against two in the schematic).

The core bench was run on the extracted core with `signoff sim` at each corner, from a scratch copy of the bench that keeps ngspice's standard error out of its sweep log (see the last failure below). These are figures of the extracted layout, not a sign-off:

| corner | trim code | VB at 27 C | IC at 27 C | core_tc |
|---|---|---|---|---|
| tt_3v3_27c | 16 | 1.0426 V | 5.008 uA | 5.89 ppm/C |
| ss_3v0_0c | 15 | 1.0449 V | 4.574 uA | 5.74 ppm/C |
| ff_3v6_70c | 17 | 1.0424 V | 5.529 uA | 6.44 ppm/C |

The specification's limit is 60 ppm/C.

LVS drops the dummies, whose terminals are all on VSS. They stay in build/extracted/captwin_core.spice (28 npn13G2 and 12 resistors with every terminal on VSS), which the extracted runs simulate at zero bias.

## Failures met

- DRC EXTB.b, 322 markers: with a poly gap of 0.4 um the units' pSD left 0.04 um gaps at the heads, so the added EXTBlock had notches between units. The gap is now 0.36 um, the pSD edges abut and the EXTBlock of a row merges.
- DRC M2.d, 8 markers: the Metal2 of a dummy rhigh head is 0.133 um², under the 0.144 um² minimum, where an active unit's riser enlarges it. Every dummy head gets a 0.4 um Metal2 pad.
- DRC M2.b, 60 markers: Tcl's integer division (13 / 2 = 6) put the first track of the 13 um rhigh row 0.5 um too close to the heads. Every half is now taken as / 2.0.
- DRC Sal.d, 4 markers: RCX (l = 1.2 um) between 4 um units had its poly heads 0.16 um from the neighbours' SalBlock, against 0.20 um. RCX has a row of its own, with dummies of its own size.
- LVS: the schematic's estimated wire loads CP1 to CP5 are ideal elements that cannot be drawn. They are removed from the schematic, and the extraction's capacitance takes their place.
- Magic crashes (exit 139) where HOME is unset. The Makefile passes HOME on, empty if need be.
- The extracted netlist does not keep the units' names: the Q1 units come out as X197 to X200, not XQ1_0 to XQ1_3, although each is drawn as one instance of the kit's npn13G2 with its name in the GDS. A powerup run at tt, from a scratch copy of the whole-circuit configuration that gives the core its layout, stopped at "vector @q.xdut.xopen.xcore.xq1_0.qnpn13g2[ic] is not available". The benches that read Q1's current by device name (powerup, modeswitch) cannot run on the extracted core until the names are kept or they read a sense source.
- The core bench as committed stops at tt on the extracted core with "1 points missing ... code_13". ngspice needs gmin stepping for that point and writes its note to standard error, which the bench's runner sends into the same log, so the note splits the line that the bench reads. The figures above come from a copy that discards standard error, and the committed bench is unchanged.
