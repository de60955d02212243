# Low-power VREF at the low-noise trim code

The low-power part of RE holds a second trim string, switched by the same TRIM bits as the rppd string. RD (46 rhigh units of 0.5 um by 34 um, 5.1 Mohm) runs from RE1 to L0, and RL0 to RL4 (1, 2, 4, 8 and 16 rhigh units of 0.5 um by 7.6 um, about 25 kohm each) run from L0 to RE2, each section shorted by its ML switch when its bit is 0. In low-noise mode MRE shorts RE1 to RE2, so the string acts in low-power mode alone. One code step moves the low-power VREF by about 2.5 mV, against 3.24 mV in low-noise mode.

## Results

Trim bench (`signoff sim signoff/captwin.toml trim`), schematic. lp_delta_mv is the low-power VREF at the picked code less the low-noise VREF, lp_err_mv its distance from 1.200 V.

| corner | code | vref_27c_v | lp_delta_mv | lp_err_mv |
|---|---|---|---|---|
| tt | 16 | 1.2005 | 1.50 | 1.38 |
| ss | 14 | 1.1986 | 2.88 | 4.31 |
| ff | 17 | 1.1991 | 2.72 | 2.80 |
| tt, 30 samples | 6 to 29 | 1.1979 to 1.2021 | 0.33 to 18.6 | 0.24 to 19.7 |

The stretch row lp_vref (4 mV) is met at all three corners, and the own row lp_vref_mismatch (45 mV over the 30 samples) has 25 mV in hand. Without the string the same bench gave 2.0, 5.55 and 3.9 mV at the corners and up to 94 mV over the samples. The first cut of the string (RD 44 units, RL units of 13 um, the same share of RE as the low-noise unit) gave 4.0 mV at tt and 0.17 to 51.7 mV over the samples.

## What the low-power error is made of

We ran the whole circuit by .op at code 16 and tt over the 30 fixed seeds, with mismatch on in one group of devices at a time (scratch decks on the schematic netlists, seeds as in signoff). Standard deviations at VREF, in mV:

| group | low-noise | low-power, first cut | low-power, now |
|---|---|---|---|
| all devices | 15.0 | 28.7 | 18.8 |
| one-unit mirror sections | 0.2 | 22.7 | 5.8 |
| HBT array | 15.2 | 19.5 | 19.3 |
| rhigh in R1 and RE | 0 | 1.9 | 1.8 |
| 99-unit sections | 2.1 | 0 | 0 |
| rppd in R1 and RE | 1.1 | 0 | 0 |
| divider | 0.9 | 0.5 | 0.5 |
| one-unit cascodes and follower | below 0.05 | below 0.05 | below 0.05 |

Only the HBT share tracks the low-noise error, with a slope of 1.28 (the residual after the fit is 0.16 mV). The mirror share does not track at all, and it set the spread of the first cut. Its sizing is in the design note "Low-power mirror sizing".

## Choice of the low-power step

A low-power step of 1.28 low-noise steps would remove the HBT share exactly. The corners ask for much less. At code 16 the low-power VREF less the low-noise VREF is -1.5 mV at tt, -4.8 mV at ss and +3.5 mV at ff, while the low-noise error that the code corrects runs from -3.2 mV (ff) to +5.8 mV (ss). A steep string then widens the gap between the modes. With the first cut (1.34 steps) and the wider RE switch, scratch runs gave gaps after trim of +5.0 mV (tt), -0.4 mV (ss) and +11.3 mV (ff), so no offset could bring all three corners within 4 mV.

We set the step to 0.77 low-noise steps (RL of 7.6 um) and RD to 46 units, which puts the three corner gaps between -2.9 mV and +2.7 mV. Over the samples this costs little, because the mirror share dominates: in the scratch runs the low-power error after trim has a sigma of 10.0 mV at 0.77 steps against 8.7 mV at the best slope (about 1.1 steps).

RD and RL are the only knobs here, and a whole RD unit moves the low-power VREF by about 11 mV, so the unit length of RL sets both the step and the fine offset at code 16.

## Remaining corner gap

The gap at code 16 swings by 8 mV between ss and ff because the core current ratio between the modes is set by rhigh (R1's low-power part) against rppd (R1). With bcs passives rhigh falls 25 % and rppd 10 %, so the low-power current rises about 20 % against the low-noise one and VBE1 rises about 4.7 mV. An rppd share of about 6 % in R1's low-power part would cancel this through the low-power PTAT gain, but that changes R1's structure and is not part of this change.

## On the extracted core

With the drawn core and its wire resistance in every whole-circuit run (`signoff run signoff/captwin.toml` in the CI run of commit 81b7dcf), lp_vref is 0.30 mV at tt, 2.49 mV at ss and 4.001 mV at ff, so the stretch row misses by 1 uV at ff and stands in signoff/pending. Over the 30 samples lp_err_mv runs from 0.15 mV to 34.7 mV and lp_delta_mv from 0.24 mV to 35.7 mV, within the own row's 45 mV. Attempts before the one below: the first string (13 um units, 4.0 mV at tt, schematic), the tuned string (7.6 um units, 2.9 mV worst, schematic), and the same string on the extracted core (4.001 mV at ff).

## Centring the gap on the extracted core

The trim bench's held run gives the gap (low-power VREF less low-noise VREF at 27 C and the corner's supply) as -2.48 mV at ss, -0.30 mV at tt and +4.00 mV at ff. The three span 6.5 mV, so a shift of the low-power VREF alone, the same at every corner, can bring them within 4 mV. The low-power divider gives such a shift. Because RP and RQ are both rhigh, a change in their ratio moves low-power VREF by the same share at every corner. In low-noise mode the rhigh divider sits beside the rppd divider through MTAP and carries about 1 % of the current, so low-noise VREF moves by only about 1 % as much.

RP's three units were shortened from 176 um to 175.15 um, 0.48 % of RP, which lowers low-power VREF by 0.76 mV. The core and the trim strings are unchanged.

| corner | code | low-noise VREF (V) | low-power VREF (V) | gap before (mV) | gap after (mV) |
|---|---|---|---|---|---|
| ss | 15 | 1.200662 | 1.197428 | -2.484 | -3.234 |
| tt | 16 | 1.198884 | 1.197835 | -0.300 | -1.049 |
| ff | 17 | 1.198748 | 1.202000 | +4.001 | +3.252 |

lp_vref is now 3.25 mV at worst (ff), so the stretch row is met on the extracted core with 0.75 mV in hand. Low-noise VREF moved by 7 uV to 9 uV. vref_27c_v is 1.2017 V, 1.1984 V and 1.1978 V at ss, tt and ff, and tc_ppm 5.72, 8.02 and 8.82 ppm/C (5.71, 8.00 and 8.80 before).

Over the 30 samples at tt, lp_err_mv runs from 0.14 mV to 33.9 mV (34.7 mV before), within the own row lp_vref_mismatch (45 mV), and lp_delta_mv from 0.07 mV to 35.0 mV. The samples keep vref_27c_v between 1.1975 V and 1.2020 V, tc_ppm between 4.2 and 13.7 ppm/C, and codes from 8 to 24.

The function row still holds. Untrimmed low-power VREF at code 16 after power-up is 2.01 mV, 2.17 mV and 2.90 mV from 1.200 V at ss, tt and ff, and the worst case of both modes stays at 5.75 mV (ff, low-noise). READY in low-power mode rises at 675 us (ss), 471 us (tt) and 304 us (ff), as before.

The corner swing itself remains, because R1's low-power part is still rhigh only, so the 0.75 mV margin rests on the passive corners as modelled. An rppd share in R1's low-power part would remove the swing.

Figures from `signoff sim signoff/captwin.toml trim --corner CORNER --samples 0 -j 1` at each corner, the same with `--corner tt_3v3_27c --samples 30 -j 4`, and `signoff sim signoff/captwin.toml powerup` at each corner, all on the extracted core with the other cells as schematics.

In the CI run of commit a3020f7, with the dip detector of the note on READY through a supply dip also in place, lp_vref is 1.06 mV to 3.25 mV over the three corners, and lp_err_mv over the 30 samples reaches 33.9 mV. The detector adds devices with mismatch, so each seed draws a partly different sample than in the runs above.
