# Mismatch by block through the trim

captwin trims once at 27 C by moving RE, which adds or removes a share of VREF that grows with absolute temperature. An error of that shape, such as an HBT area error, leaves no slope once it is trimmed. An error that does not scale with absolute temperature is nulled at 27 C only, and leaves a slope of about 2.8 ppm/C for each millivolt it had at VREF (1 mV over 1.2 V and 300 K). We ran the mismatch samples with one block's devices drawing at a time, to see which block makes that second kind of error.

## What was run

- Design at commit f7e3336, extracted core (Magic, with wire RC) and the other cells as schematics, corner tt_3v3_27c, fixed seeds 1 to 30.
- `signoff sim signoff/captwin.toml trim --corner tt_3v3_27c --samples 30 -j 3 --out build/mismatch_signoff`, then `make mismatch-blocks MISMATCH_FROM=build/mismatch_signoff`. The amp_pmos group was added afterwards and run by the same target with `MISMATCH_OPTIONS=--reuse`, which simulated only that group and read the others again from their run folders.
- benches/mismatch_blocks.py takes each sample's header and netlist from the signoff run, sets `mm_ok=0` on every kit device outside the group, and runs the trim bench's code sweep and its temperature sweep at the picked code, with the signoff run's simulator start-up file. The supply and low-power decks of the trim bench are left out.
- The all group is the signoff netlist unchanged. Its trim code, untrimmed error and box TC equal the signoff samples' printed figures in all 30 seeds.
- The two load capacitors and the ADC load of the bench deck keep their draws in every group. The none group shows that they move VREF by a few nanovolts at most.

## The kit's mismatch switch

We checked mm_ok on a small deck with two devices each of rppd, npn13G2, sg13_hv_nmos and cap_cmim:

- A device with `mm_ok=0` takes no random numbers. With the first device of each pair off, the second one got the draws that the first had in the full deck. Plain `mm_ok=0` therefore hands every later device another draw than it had in the signoff sample. The spread of a group would still be right, but not its per-seed values.
- The script puts a copy of each device it turns off in front of it, with every pin on ground and mm_ok left on. The copy takes the same draws and carries no current. In the probe deck the remaining devices then kept their full-deck values exactly.
- HBT and MOS devices with `mm_ok=0` equal the typical libraries. Resistors do not. The mismatch library switches the R3 model's manual mismatch on and draws its deviations as `gauss(1, 1, 1)`, that is 1 + N(0,1), and with `mm_ok=0` the draw is left at 1. Every resistor then sits one sigma off, in the same direction for all. An rppd of 2 um by 4 um came out 0.43 % above res_typ.
- In the whole circuit the one-sided offset moves VREF very little. The none group gives an untrimmed error of -1.130 mV against -1.116 mV at tt, and a box TC of 8.015 against 8.011 ppm/C.
- Within the whole circuit the draws add up. The untrimmed error of each full sample, less the sum of the six partition groups' shares, has a sigma of 0.021 mV against 12.35 mV for the full samples.

## Figures

Every figure is taken at the trim code that the sample picks at 27 C.

- slope_vs_tt is the least-squares slope from 0 to 70 C of the sample's VREF minus the typical corner's VREF, in ppm/C of the sample's VREF at 27 C. It removes the typical corner's own bow.
- residue is the sample's VREF at 27 C minus the typical corner's. It is set by the trim step.
- block slope is slope_vs_tt once a residue-sized share that grows with absolute temperature has been taken off. It is the slope the block would leave with an ideal, continuous trim, so it separates the block's term from the quantization term.

## Results

The block groups leave the start-up, READY and buffer cells without mismatch. The rest group draws in those three cells alone. Units are mV for the untrimmed error and ppm/C for the TC and the slopes. "Worst" is the value farthest from zero, or the largest box TC.

| group | devices | untrimmed error sigma | code range | box TC worst | slope_vs_tt sigma | block slope sigma | block slope worst |
|---|---|---|---|---|---|---|---|
| all | 451 | 12.353 | 8 to 24 | 13.764 | 6.141 | 6.989 | 14.754 |
| core HBTs | 64 | 13.342 | 8 to 25 | 9.605 | 3.045 | 0.940 | -2.334 |
| core resistors | 171 | 1.115 | 16 to 17 | 8.382 | 2.143 | 0.324 | -0.602 |
| divider | 46 | 0.897 | 16 to 17 | 8.037 | 4.108 | 2.386 | -6.284 |
| mirror, amplifier and bias | 56 | 1.923 | 15 to 17 | 21.079 | 5.506 | 5.666 | -15.363 |
| PMOS of captwin_amp alone | 41 | 1.923 | 15 to 17 | 21.076 | 5.507 | 5.665 | -15.364 |
| switches | 35 | 0.021 | 16 | 8.190 | 0.167 | 0.107 | 0.273 |
| start-up, READY and buffer | 79 | 0.000 | 16 | 8.015 | 0.000 | 0.000 | 0.031 |
| none | 0 | 0.000 | 16 | 8.015 | 0.000 | 0.000 | 0.031 |

The typical corner without mismatch libraries picks code 16 and gives a box TC of 8.011 ppm/C. The residue has a sigma of 0.84 to 1.09 mV in every group whose code moves. The block slopes add up too. The full samples' block slope less the sum of the groups' has a sigma of 0.73 ppm/C, against 6.99 ppm/C for the full samples. The whole table, with the means, is in build/mismatch_blocks/table.txt, and each seed's figures are in results.csv beside it.

## Which block sets the slope

- The PMOS of captwin_amp set it. They give 5.67 ppm/C of the 6.99 ppm/C block slope sigma, about two thirds of the variance. The group with every device of captwin_amp and captwin_bias gives the same figures within 0.005 mV and 0.005 ppm/C, so the cascodes, the follower and the bias add nothing that shows.
- Their error does not scale with absolute temperature. A straight-line fit over the seeds gives -2.86 ppm/C of block slope for each millivolt of untrimmed error, close to the -2.8 ppm/C that a constant error gives. In seed 7 they give 3.25 mV of error, a block slope of -15.4 ppm/C and a box TC of 21.1 ppm/C alone. That is the draw behind the worst signoff sample, 13.76 ppm/C in seed 7, where the other blocks' residue offsets part of it.
- The divider comes second with 2.39 ppm/C, about an eighth of the variance. A ratio error scales the whole VREF, and at 27 C the trim turns it into a slope.
- The HBTs make almost all of the untrimmed error (13.3 mV sigma) and move the code by up to 8 steps, but their error grows with absolute temperature and the trim takes it out. What they leave is 0.94 ppm/C. Their slope_vs_tt of 3.05 ppm/C is mostly the quantization residue.
- The core resistors, the switches and the rest stay below 0.35 ppm/C.

## Sizing estimate

The trim leaves up to half a step at 27 C. With the 3.1 mV step that is 1.55 mV, or 4.3 ppm/C of slope at worst. Over a uniform residue its sigma is 2.5 ppm/C signed, and 1.2 ppm/C for its size alone. The measured residue sigma of about 1.0 mV gives 2.8 ppm/C.

In the kit both MOS mismatch terms, delvto (4.5 mV um for sg13_hv_pmos) and factuo (0.4 % um), scale as 1/sqrt(m w l), so the block slope goes as 1/sqrt(area) of the mirror PMOS:

| bar for the mirror's block slope sigma | area factor | 99-unit section, now 148.5 um2 |
|---|---|---|
| 2.5 ppm/C, the quantization sigma | (5.67 / 2.5)^2 = 5.2 | about 770 um2 |
| 1.3 ppm/C, the sigma of the quantization's size | (5.67 / 1.3)^2 = 19 | about 2800 um2 |

We did not split the PMOS group further. By the kit's law each 99-unit section (99 fingers of 0.3/5 um) has a delvto sigma of 0.37 mV, and the pair 0.52 mV. As a fixed offset in the loop, amplified to VREF by the core's gain, that is of the order of the 1.9 mV seen. The one-unit sections carry 1 % of the current in low-noise mode. We expect the 99-unit pair to hold most of the term, but that is a check still to run.

Two points from the design note "Low-power mirror sizing" apply to the larger area:

- It must come as more fingers of the same 0.3/5 um finger. Scaling W and L together moves VSG, and with it PG and the READY and bias copies.
- Four times the area of the 99-unit sections made PG recover four times slower after MODE falls, and sleep_entry failed at ff (63 mV against 45 mV). Five times the area needs that recovery handled first.

The divider's 2.39 ppm/C already sits at the quantization sigma. Its units are rppd of 0.5 um by 10 um, about 0.93 % each (rsh term 1.5 % um over sqrt(w l), width term 0.01 um^1.5 over sqrt(l), taken over w). Halving its term would take about four times the area, and the width term falls faster with w than with l. Its top and bottom units share one geometry, so the one-sided resistor draw cancels in the ratio. A resize that gives the two parts different units would shift the ratio by the difference of the two geometries' one-sigma offsets in every sample, and the trim would turn that fixed error into slope as well.

## Cost

| run | CPU minutes |
|---|---|
| signoff trim run, 31 samples | 10.4 |
| eight groups, 240 samples | 153.4 |
| amp_pmos group, 30 samples | 23.8 |
| probe decks and a six-sample trial | about 7 |

A sample costs 10 to 15 CPU seconds with no devices off. With shadow copies it costs about twice that. In 20 of the 270 samples KLU found no operating point and the bench's SPARSE retry ran, at about 4.5 minutes each.
