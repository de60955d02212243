# Curvature correction

The low-noise core bends its PTAT term against the bow of VBE with a temperature-dependent RE / R1. RE's low-noise part holds three rsil units (0.5 um by 62 um, 31 um2 each, TC1 +3100 ppm/K) after its 26 rppd units, about 7 % of RE, so the ratio rises with temperature and the PTAT term gains the curvature that cancels the bow. R1, the trim string and the low-power parts keep their materials, so low-power mode keeps its uncorrected curve.

The correction moves the first-order balance as well, so the low-noise divider was re-set. Rtop is four rppd units (0.5 um by 7 um) in series with one rhigh unit RH (12 um by 3 um, about 2 % of Rtop), and Rbot is 24 units of the same rppd geometry, so VREF is near 1.170 VB. RH's sheet moves against rppd's at the passive corners, which turns the rsil share's tilt into a scale error at 27 C that the trim then converts into an opposite slope. Its own TC (-2300 ppm/K) adds a slope that the ratio takes up.

## Sizing

We sized the shares on a scratch deck that holds the core, the real MODE and trim switches and the low-noise divider, with an ideal servo that drives VREF until IC1 = IC2, and read VREF(T) at every code at tt and with res_wcs and res_bcs at tt MOS and HBT. "Ideal" below is the slope of a part trimmed exactly to 1.200 V, interpolated between the two codes around it, so that the quantization of the trim is left out. Figures are from the schematic core.

| step | bow at tt | ideal slope, tt / res_wcs / res_bcs |
|---|---|---|
| uncorrected core, 3 over 20 | 349 uV | |
| 3 rsil units of 55 um, divider 4 over 23 | 38 uV | -4.6 / -1.7 / -8.2 ppm/C |
| RH (8.5 um by 3 um) added, divider 4 over 24 | 26 uV | -4.8 / -4.6 / -5.0 ppm/C |
| rsil units of 58 um | 8 uV | +0.4 / +0.9 / -0.2 ppm/C |

The rhigh share removes the passive corners' tilt (the spread across the three columns falls from 6.5 ppm/C to 0.4 ppm/C), and a longer rsil unit removes the bow and the remaining common slope together. On the extracted core the bow came back (+27 uV at tt, +45 uV at ff) and the slope fell by about 4.6 ppm/C, since the drawn R1 and RE carry metal, so the rsil units were lengthened to 62 um.

## Trim string

The trim unit is rppd 2 um by 1.79 um, which gives 3.10 mV a step at VREF with the new divider (3.22 mV before). The trim bench's code sweep on the extracted core gives steps of 3.13 mV except 2.92 mV from code 15 to 16, where the metal of four tap straps leaves the string at once.

Each closed trim switch adds its drift (about 0.5 %/K) to RE. With 80 um switches (17 ohm) a switch moves the trimmed TC by about 0.8 ppm/C, and code 16 closes four switches where code 15 closes one. We first gave every bit a series switch beside its shunt switch, so that RE held five closed switches at every code. That string could not be simulated reliably:
- KLU's code sweep of the whole circuit stopped with "Transient op failed" at tt on the extracted core, at ss on the schematic, and in 10 of 30 samples, where SPARSE with the operating-point guide also failed.
- The same netlist with the series switches replaced by shorts swept all 32 codes under KLU in 7 s. Ideal gate drives and 100 kohm bleeders across the series switches did not help, and an operating point at each code separately took about 5 s each.

The string therefore keeps one shunt switch a bit, ten times wider (800 um, about 1.7 ohm), so that no two codes differ by more than about 0.4 ppm/C. Each segment still ends at its own pin, and the top level joins it to the next tap.

## Low-power mode

The corrected low-noise core moves its untrimmed VREF more over the corners than the low-power core does (code 13 at ss and 17 at ff), while the low-power VREF at code 16 stays within 3 mV over the corners. A low-power step of 0.77 low-noise steps then left the mode gap at 7 mV at ss. The low-power trim unit is now 4.7 um (about 15.5 kohm, 1.55 mV a step), with RD at 47 units of 34.26 um to keep low-power VREF at code 16, and RP's units are 181.86 um to centre the gap over the corners.

## Sleep entry

When MODE falls, FOOT floats and the rppd divider charges toward VREF on charge taken from VREF (design note on sleep entry). The first re-set divider (units of 0.5 um by 10 um, 28 of them) raised fall_error_mv at ff to 50.4 mV on the extracted core, above the own row's 45 mV. Units of 7 um bring the divider's area below that of the uncorrected divider, and the excursion to 38.8 mV, at 11 uA of divider current.

Figures on the extracted core are from `signoff sim signoff/captwin.toml BENCH --corner CORNER --samples 0 -j 1`, the other cells as schematics.
