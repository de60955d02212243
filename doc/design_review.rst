Design review
=============

The plan was read by reviewers who had no part in it, against the requirements. Each fault below was shown with a failing case. A second reading of the plan added five cases (S1 to S5), which are entered here where they held.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A divider of 0.102 forces the bases to 1.089 V, while npn13G2 has its zero-TC base voltage near 1.04 V; box TC 146 to 153 ppm/C, beyond trim.
     - serious
     - Rtop/Rbot = 0.150 and RE sized from a core VBE(T) run at balanced currents (1.0434 V, 4.2 ppm/C box at tt, schematic).
     - ``make ztc``; tc_trim at every corner.
   * - R2
     - A one-unit Q1 gives a VREF sigma near 25 mV; three sigma exceeds the trim range.
     - serious
     - Q1 of four npn13G2 instances, Q2 of 32, each its own instance.
     - vref_trim_mismatch over 30 samples; the trim bench prints untrimmed_err_mv and trim_code beside each sample.
   * - R3
     - A plain Miller capacitor from ng to the bases has a right-half-plane zero near crossover; phase margin 36 to 57 degrees.
     - serious
     - No capacitor reaches the bases. CG (3.75 pF) from ng to VSS sets the dominant pole and Cc (0.2 pF) feeds back through the Q2-side cascode, which has no feedforward path.
     - stability (loop bench, Tian's probe) in both modes at every corner.
   * - R4
     - PSRR at 1 kHz has no margin at ss, 3.0 V, 0 C with a short mirror near triode.
     - serious
     - Mirror of L = 5 um at unit density in both modes; VDD - ng is 0.86 V at ss in the loop bench's .op (schematic).
     - psrr at every corner.
   * - R5
     - READY from the follower current can stay high through a collapse, and ready_us is zero by construction if READY never falls.
     - serious
     - READY forced low while the start-up leg injects (x high, CK lifts it within a supply edge), and held until the comparator node CR has integrated the IC copy's surplus; READY needs ng off the supply rail (MCH); ready_us counts to the later of READY's last rise and Q1 passing half its low-noise current.
     - switch_ready and startup, with the benches' definitions of ready_us.
   * - R6
     - Entering low-power mode overshoots VREF by 150 mV or more.
     - serious
     - One-unit and 99-unit sections of mirror, cascodes and follower, with fingers equal to the unit, drain-side section switches, dummies on switched nodes, and CG on ng.
     - modeswitch prints lp_return_mv and fall_error_mv; own row sleep_entry.
   * - R7
     - A swap of identical units in the core array cannot be seen by LVS.
     - serious
     - The planted layout fault is a connectivity slip (one Q2 emitter on Q1's emitter net).
     - The fault layout_emitter in the core's configuration, caught by lvs.
   * - R8
     - The low-noise divider switched only at its foot pulls low-power VREF down by 110 mV.
     - serious
     - A second switch at the low-noise tap.
     - function and function_tt in low-power mode.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix or reason for none
     - Test or run
   * - The plan counted 100 squares of rppd where about 650 are needed.
     - Area estimate corrected; no circuit change.
     - None needed.
   * - ready_us from VDD's 90 % point can be negative.
     - ready_us counts from the start of the ramp.
     - powerup.
   * - Low-power Q2 runs at 0.45 V to 0.58 V VBE, below the fitted range of the npn13G2 card.
     - None possible; low-power figures are extrapolations and the datasheet says so.
     - None.
   * - Noise gains were slightly low (163 nV/rtHz total).
     - Budget only.
     - noise at every corner (193 nV/rtHz to 198 nV/rtHz on the schematic).
   * - The model's 1.5 mV budget is used up by a constant NF and by a trim law anchored at code 16.
     - The model carries NF(T); see S2 for the trim law.
     - Not built yet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix or status
     - Test or run
   * - S1
     - The plan's trim bench picks and measures at each corner's own VDD, so a part trimmed at 3.3 V and used at 3.0 V or 3.6 V is never measured.
     - The code is picked once at 27 C and 3.3 V and held; VREF is measured at 3.0, 3.3 and 3.6 V and the value farthest from 1.200 V is vref_27c_v.
     - vref_trim, vref_trim_mismatch.
   * - S2
     - A model that learns its trim law from the whole-circuit sweep agrees with a circuit whose TRIM[3] and TRIM[4] are swapped.
     - The model's trim law follows the documented binary weights (bit k inserts 2^k units and opens one bypass switch), with the unit and the switch from block runs of each trim string. The whole-circuit sweep is only compared with it.
     - model row and the fault trim_swap, aimed at it.
   * - S3
     - READY rises at about a third of the nominal current during power-up, and an upper limit on ready_us cannot see it.
     - Held: 34 % in low-power mode at tt. Fixed with MCH and a 0.34 threshold ratio.
     - Own row ready_early (powerup.ready_ic1_pct at least 50 %).
   * - S4
     - VREF may leave 1.200 V for a long time when MODE falls, and no row fails.
     - Held: 298 mV in the first cut. Fixed (see R6). The modeswitch bench withholds settle_us if VREF leaves 1.200 V by more than 45 mV after MODE falls.
     - switch_settle and own row sleep_entry.
   * - S5
     - A model with no supply term can't match transistors at 3.0 V or 3.6 V with one parameter set.
     - The model carries the mirror's ratio against supply and temperature from a block run of the amplifier with the core replaced by two current sinks, and the switches' supply terms from the core and segment runs. Its bench compares 3.0 V, 3.3 V and 3.6 V with one parameter set.
     - model row.

Landed circuit, layout and model
--------------------------------

The landed schematic was run outside its benches, with supply edges faster than the powerup bench's and at corners beyond the locked three, and the changed sections of the plan were read again by a reviewer with no part in them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - H1
     - Low-power mode, VDD from 0 V in 1 us: VREF peaks 631 mV (ss) to 966 mV (ff) above 1.200 V and takes hundreds of microseconds to return, with READY high. A 1 us return from a dip to 1.0 V gives 607 mV to 865 mV; low-noise mode 45 mV to 167 mV.
     - serious
     - The start-up leg injects in proportion to the bases' distance from their working value (x is a mirror gate: MU into the diode MX, MK takes it back, MI pulls six times the rest out of pg), so ng is never charged past its value and VREF comes up from below. READY waits on CR, which integrates the IC copy's surplus. Peaks are now 2.6 mV to 14.6 mV (schematic).
     - Own rows edge_peak, edge_settle and edge_ready on the edges bench: 1 us ramp and 1 us dip return, both modes, every corner.
   * - H2
     - The low-power VREF at the low-noise code runs from 0.8 mV to 94 mV off over the 30 mismatch samples.
     - serious
     - The one-unit mirror sections are 4 x 4 arrays of the 99-unit sections' finger (error sigma 1.07 % against 3.82 %), and a low-power rhigh trim string in RE follows the TRIM bits at 0.77 low-noise steps. Now 0.24 mV to 19.7 mV over the samples (schematic).
     - Own row lp_vref_mismatch (30 samples, at most 45 mV); ``make mirror``; stretch row lp_vref.
   * - H3
     - In low-noise mode at ss and 0 C READY first rises at VDD = 2.91 V, 90 mV inside the range.
     - minor
     - MCH is 10 um wide and the IC copy a third of a mirror unit. READY now works down to 2.70 V at ss and 0 C in low-noise mode and 2.65 V in low-power mode (fixed-supply powerup runs, schematic).
     - powerup prints ready_vdd_v; the fixed-supply runs are in the design note on READY at the bottom of the supply range.
   * - T1
     - A supply-edge requirement of VREF within 45 mV as soon as VDD is in range cannot be met in low-power mode, whose loop time constant is near 64 us.
     - serious
     - VREF may approach from below. It never rises more than 45 mV above 1.200 V, is back within 45 mV inside the start-up row's 1000 us, and READY is low while it is farther away with VDD in range.
     - edge_peak, edge_settle and edge_ready.
   * - T2
     - The RE switch (4 um) is 359 ohm to 367 ohm, 1.08 % of RE at ff, against the 1 % rule; a model fed from ideal stand-ins misses the switches by about 3.5 mV.
     - serious
     - MRE is 16 um (88 ohm to 90 ohm, 0.22 % to 0.27 %) with 8 um charge dummies, and RCX re-centres code 16. MR1 is 0.68 % to 0.77 % of R1. The model's block runs use the real captwin_switch in each mode.
     - ``make switch-on``; the model row.
   * - T3
     - No compensation slip can fail the stability row, since the loop keeps over 90 degrees with CG removed.
     - serious
     - The second circuit fault is the divider's tap switch gated by MODEB, aimed at the function row. At tt it puts low-power VREF 156.5 mV low (extracted core, schematic cells).
     - The fault tap_polarity, caught by function.
   * - T4
     - Ten times the mirror area alone leaves 54 mV to 78 mV of low-power spread, since the HBT ratio and the rhigh ratio act through low-power mode's own gain.
     - serious
     - The mirror was sized from a mismatch run of the mirror alone, the low-power trim string takes the share that tracks the low-noise error, and the PG pole stays at least 15 times above the low-power crossover (39 kHz against 1.5 kHz at ss).
     - ``make mirror``; lp_vref_mismatch; stability in both modes.
   * - T5
     - Extraction is capacitance only and core_tc is a DC sweep, so a core with Q1 in a corner site passes every check; the zero-TC servo is positive feedback at the working point.
     - serious
     - The array is drawn from a placement map that a pytest checks (centroids, Q1 in the centre site, dummies on every side). The core bench servos the bases with negative feedback and refuses an operating point whose currents are not those of the running state.
     - tests/test_placement.py; core_tc in signoff/captwin_core.toml; tests/test_core_bench.py.


Review of the drawn core
------------------------

The core's layout was reviewed by a reviewer with no part in it, from the script, the placement map, its check, the planted fault, the GDS and the core bench run on capacitance-only and wire-resistance extractions. Each finding came with a failing case and was closed as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Single-cut via2 and via3 pads and long Metal4 taps put 28 ohm to 67 ohm into every link between trim units and 66 ohm to 73 ohm into every trim tap. With wire resistance extracted the core bench's steps ran from 2.00 mV to 4.86 mV against 3.46 mV, an INL of 1.37 mV at tt. Capacitance-only extraction hides it.
     - serious
     - Neighbouring units joined in Metal1, via arrays everywhere, wide string-end tracks, the trim and VSS pins beside the trim rows. Steps now 3.36 mV to 3.53 mV, INL 0.09 mV to 0.11 mV at the three corners (least-squares line), and both configurations extract wire resistance on the core.
     - core_tc with ``parasitics = "rc"``; every whole-circuit row on the same extraction.
   * - L2
     - Metal added 365 ohm (3.3 %) to R1 and 1,452 ohm (3.9 %) to RE at code 16, and the picked code moved by one at every corner.
     - minor
     - Shorter straps: now 65 ohm (0.59 %) and 127 ohm (0.34 %).
     - Same as L1.
   * - L3
     - The map check passed a map with one Q1 unit swapped with a Q2 unit (centroids 0.80 steps apart) and one with Q1 spread over the four corners (0.00 steps).
     - minor
     - Q1 must fill exactly the centre site, every other site holds one string, and the centroids agree exactly.
     - tests/test_placement.py with both maps in tests/cases/.
   * - L4
     - The Q1 columns carried five Metal4 tracks and the others three, so every Q1 unit but only 8 of 32 Q2 units lay under the C1 and NE tracks.
     - minor
     - The same five tracks over every column and the same bars on every unit.
     - Layout note; no simulation sees metal coverage.
   * - L5
     - The 28 zero-bias dummy HBTs stay in the extracted netlist, and every fresh operating point of the core alone goes through gmin stepping ("The temperature limiting function received NaN").
     - minor
     - None in the layout, since dummies tied to VSS are the usual practice. The core bench steps its dc sweeps on from one operating point, and the small-signal benches of the whole circuit converge from their node guides.
     - core_tc, noise, psrr and loop at every corner.
   * - L6
     - The estimated wire loads were removed from the core's schematic while captwin.toml still simulated that schematic, so the whole circuit saw no core wiring.
     - minor
     - captwin_core has its layout key in captwin.toml, so every whole-circuit row runs on the extraction.
     - Every row of captwin.toml.
   * - L7
     - The layout note's figures were stale against the drawn core.
     - minor
     - Rewritten from the runs of the mended layout.
     - None needed.


Cost of CI and the supply dip
-----------------------------

A clean clone's .ci/run of the landed circuit was timed, and the landed circuit was run through supply dips outside its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B4
     - .ci/run took 233 CPU-minutes (39 minutes on eight cores), so a build machine with two cores would need nearly two hours. The trim bench alone took 117 core-minutes in 33 transient runs, and the planted fault trim_swap reran the whole model bench at every corner.
     - serious
     - KLU for the whole circuit's transients and DC sweeps, SPARSE from gmin stepping where a deck starts from the operating-point guide and for the core bench; the trim bench and the model bench's whole-circuit points on DC sweeps that start at their nominal point and check the running state at every point; the edges bench at a 1 us maximum step with breakpoints at the edges. Extraction with capacitance alone moved vref_27c_v at tt by 2.1 mV against a tenth of its margin of 0.24 mV, so both configurations keep wire resistance.
     - The CPU and wall times of a clean clone's .ci/run on eight cores and held to two, in the README; design notes on the cost of CI, the trim bench on operating points and the transient time steps.
   * - D1
     - A 1 us supply dip to 1.0 V for 100 us, either mode, every corner: READY stays at 0.999 of VDD while VREF is near 0.28 V, because the comparator node keeps its charge and the start-up leg cannot act at 1.0 V.
     - serious
     - A dip detector in captwin_ready: a level held a threshold below VDD on CH is passed onto MRD, which empties the comparator node, once VDD falls about 1.5 V below it.
     - Own row dip_ready on the edges bench (READY below half of VDD from 5 us into the dip through the return); other depths, lengths and corners in the design note on READY through a supply dip.


Buffered output for the ADC
---------------------------

The plan gained captwin_buffer, which copies VREF to VREFBUF for the ADC while MODE = 1 and BUFEN = 1. The buffer's section of the plan was read by a reviewer with no part in it, who worked each case by hand from the kit's mismatch, oxide and MIM figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A single-stage buffer in unity gain has an output resistance of 1/gm, near 17 kohm at 60 uS, so the ADC's 2 uA leaves 33 mV between VREF and VREFBUF at tt and 42 mV at ss. The load was also defined twice, as 2 uA and as 1.2 pC a conversion.
     - serious
     - An error amplifier with its dominant pole at its own output drives an NMOS source follower at VREFBUF, which carries the load. The load is defined once, in benches/adc_load.inc, and every buffer bench applies all of it: CL, the DC current and the DAC's charge.
     - Own row buffer_offset, at no load and at 2 uA, every corner.
   * - B2
     - At 200 pF a kick is 6 mV, and a 3.3 us recovery leaves 0.31 mV at tt and 0.41 mV at ss after 10 us. A bench at 100 pF would pass it.
     - serious
     - The follower absorbs the kick locally, and the buffer is sized at 200 pF and ss. The kick train runs at 20 pF and at 200 pF with 2 uA drawn.
     - Own rows kick_residue and kick_vref at both loads, every corner.
   * - B3
     - 40 um2 devices with a weakly inverted NMOS load give an offset sigma of 1.86 mV, and VREF's trim residual adds up to 1.55 mV, so VREFBUF can leave 1.196 V to 1.204 V.
     - serious
     - A weakly inverted PMOS pair of 160 um2 a device above strongly inverted NMOS sinks of 360 um2 each, so the sinks add 0.17 mV of sigma at the input.
     - Own rows vrefbuf_trim at every corner and vrefbuf_trim_mismatch over the 30 samples.
   * - B5
     - A copy of the mirror current taken from pg through a drain switch releases about 12 fC a microampere when the switch closes, and 6 fC on ng is 1 mV at VREF, so a 4 uA copy moves VREF by 7 mV at each BUFEN edge.
     - serious
     - One copy of six mirror fingers on pg (0.3 uA) into the NMOS diode NB runs whenever MODE = 1, and BUFEN opens the drains of NB's copies below that diode.
     - Own row bufen_vref on the buffer_wake bench, at BUFEN's rising and falling edges.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix or reason for none
     - Test or run
   * - A class-A stage needs more than 7 uA to bring 200 pF from 0 V within 0.3 mV in 50 us.
     - The follower's gate gets a bounded slew assist.
     - Own rows buffer_wake (BUFEN rising) and buffer_wake_mode (MODE rising with BUFEN high), from VSS at 200 pF with 2 uA.
   * - A DC bench can converge on the balanced point of a buffer with its inputs exchanged and pass.
     - The buffer's planted fault is aimed at a transient row.
     - The fault buffer_cc_return (the compensation capacitor returned to VREFBUF), aimed at kick_residue.
   * - VREFBUF had no figure after MODE rises with BUFEN already high, or at power-up with both high.
     - Both orders are measured.
     - Own rows buffer_wake_mode on the modeswitch bench and buffer_startup on the powerup bench.
   * - A kick of 57 mV at 20 pF couples about 6 fC onto VREF through the input pair's well if the well is tied to the pair's sources.
     - The pair's well is tied to VDD, and 2 pF on the tail keeps it from following SENSE.
     - Own row kick_vref at 20 pF.

Curvature correction
--------------------

The plan gained a curvature-corrected low-noise core. Its section of the plan was read by a reviewer with no part in it, who worked the cases by hand from the kit's resistor, HBT and mismatch models. The starting point was the trim bench of commit a3020f7, with trimmed VREF 320 uV to 350 uV from its chord at every corner and sample.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A share of rhigh in R1 moves 17 % against rppd at res_bcs and 11 % at res_wcs. The slope it adds is zero at 27 C, so the trim cannot see it, and trimmed VREF tilts by about 12 ppm/C at ff.
     - serious
     - The share is rsil in RE, which moves under 5 % against rppd, and one rhigh unit of about 2 % of the low-noise Rtop turns the remaining corner shift into a scale error at 27 C, which the trim converts into an opposite slope.
     - Own row tc_corrected at every corner; the trim bench at res_wcs and res_bcs with tt MOS and HBT (design note on the corner crossings).
   * - C2
     - With rhigh, the correction spans 0.83 to 1.11 of nominal over the passive corners while the bow spans 320 uV to 350 uV, so no single size holds the bow at every corner.
     - serious
     - rsil, whose correction moves far less with the corner, sized from VB(T) runs of the core at tt and at both passive corners.
     - Own row bow at every corner; the same passive crossings.
   * - C3
     - The share's mismatch changes the curvature term and so becomes slope, and the kit draws resistor mismatch as 1 + N(0, 1), so a share of another unit area leaves a slope of one sign in every sample.
     - serious
     - Each share is units of one geometry of at least 25 um2 (rsil 31 um2, rhigh 36 um2), and the divider's top and bottom use one rppd unit.
     - Own row tc_corrected_mismatch over the 30 samples; the mismatch run by block (design note), which puts the core resistors at 0.3 ppm/C of slope sigma.
   * - C4
     - The unit of 2 um by 2.05 um gives 3.22 mV steps today and 3.3 mV to 3.5 mV with the new divider, and half a step of the steeper PTAT term costs up to 5.2 ppm/C after trim.
     - serious
     - Units of 2 um by 1.79 um, 3.10 mV a step with the new divider.
     - The trim bench's code sweep and the model records' step at every code.
   * - C5
     - A closed switch adds its drift to RE, and code 16 closes four switches where code 15 closes one, so a part trimmed to 15 carries 3.4 ppm/C that code 16 did not, and the step between them is 4.05 mV.
     - serious
     - Switches ten times wider (800 um, about 1.7 ohm), so that codes differ by under 0.5 ppm/C. A series switch beside each shunt switch was tried first and dropped, because the code sweeps could not be solved (design note on curvature correction).
     - The model records' TC and step at every code.


Findings on the whole circuit after the corrected core
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - 1 us supply ramp, low-power mode: Q2 reaches 2.20 V collector-emitter at tt.
     - serious
     - VCG follows the bases through two PMOS followers; the start-up leg also pulls C2 while it injects.
     - Own row hbt_vce on the edges bench.
   * - Y1
     - READY at 0 V in low-noise mode on 2 of 30 samples; the threshold followed MF1's 0.6 % to 1.5 % share of the follower current.
     - serious
     - Whole follower current through FD; threshold half the IC copy.
     - Own row ready_mismatch (trim bench).
