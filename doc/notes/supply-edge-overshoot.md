# VREF overshoot after a fast supply edge

The start-up leg now injects in proportion to how far the bases are from their working value. x is the gate of a mirror: MU pulls current into the diode MX, MK takes it away once the bases come up, and MI pulls six times what is left out of pg. MU fades as ng rises and MK grows as the bases rise, so the injection falls away smoothly and ng is never charged past its working value. VREF reaches 1.200 V from below. READY waits for the low-power loop to finish that approach, because the comparator node R now integrates the surplus of the IC copy on CR, and MRX empties CR while x is up.

## What failed

With the landed leg a 1 us supply edge overshot VREF by hundreds of millivolts, with READY high. Figures from the edges bench deck run on the landed schematic (tt from `signoff sim`, ss and ff from the same deck in ngspice with the signoff corner header):

| case | tt | ss | ff |
|---|---|---|---|
| low-power, ramp from 0 V, peak above 1.200 V | 838 mV | 631 mV | 966 mV |
| low-power, return from 1.0 V, peak | 798 mV | 606 mV | 865 mV |
| low-noise, ramp from 0 V, peak | 167 mV | 149 mV | 161 mV |
| low-noise, return from 1.0 V, peak | 66 mV | 51 mV | 45 mV |
| READY while VREF was away, share of VDD | 100 % | 96 to 100 % | 89 to 100 % |

Cause: CK kicked x to near VDD at the edge, and MI, a switch with its gate at x, pulled about 2.3 uA out of pg. The mirror put the same current into ng, which rose at 0.6 V/us to 3.1 V against a working value of 2.06 V before the bases came up and MK could pull x down against CK. In low-power mode only the imbalance of the two collector currents, tens of nanoamperes, pulls ng back against CG, so VREF took about 200 us to return. READY looked only at x and at the comparator, and both let it rise once x fell.

## Attempts

| step | change | result (schematic, edges deck in ngspice) |
|---|---|---|
| 1 | x as a mirror gate (MX diode, MI equal to MX), MU 0.3/300 um, MK 0.3/10 um, CK removed, CR 1 pF on R with MRX | peak 3.2 mV at tt, but READY rose with VREF still 90 mV low (100 % at tt and ff), settling 355 us at tt |
| 2 | MI four times MX, MK 0.3/50 um, IC copy and threshold at a third | met at every corner except the return from a dip at ss: CR held R at 1.3 V through the dip, R read high on return while x was still below ground, and READY sat at VDD for 3 us |
| 3 | inverter on R made to trip near 0.65 VDD | READY low through the return at ss |
| 4 | CK (0.1 pF) back on x | x rises within the edge, also after a 10 us dip |
| 5 | MI eight times MX, MK 0.3/100 um | low-power settling 13 us (ff) to 186 us (ss), but a 35 mV peak at ff after a dip |
| 6 | MI four times MX, MK 0.3/100 um | every case met, but at sf, 0 C, 3.6 V MK carried only 1.5 times MU's current and x sat at 142 mV while running; with MU three times stronger the leg took over again after a step to 3.6 V at ss and held VREF 80 mV high |
| 7 | MK 0.3/30 um, MI six times MX, CR 0.79 pF, MCH 10 um, MU 0.15/200 um | the figures below |

MU's gate sits on ng, and a long gate couples VDD into ng. A 0.6 V supply step in 1 us while running in low-power mode at ss moved VREF up 23.6 mV on the landed schematic, 43.9 mV with MU at 0.3/300 um and 26.4 mV with MU at 0.15/200 um, which carries the same current with a third of the gate area. No row covers this step; it was run once with a copy of the edges deck.

The edges bench first counted VDD in range from exactly 3.0 V. At ss the supply sits a few microvolts below 3.0 V behind its 1 ohm resistor, so the window was empty and ready_pct read 0 in step 2. The bench now counts from 2.999 V and prints nothing when VDD ends outside that range.

## Figures

From `signoff sim signoff/captwin.toml edges` on the schematic:

| corner | case | peak_mv | settle_us | ready_pct |
|---|---|---|---|---|
| tt | low-power, ramp | 3.2 | 187.3 | 0.0004 |
| tt | low-noise, ramp | 9.6 | 18.0 | 0.0004 |
| tt | low-power, dip | 3.2 | 160.3 | 0.0003 |
| tt | low-noise, dip | 8.9 | 8.6 | 0.0003 |
| ss | low-power, ramp | 2.6 | 291.0 | 0.0003 |
| ss | low-noise, ramp | 14.6 | 31.6 | 0.0003 |
| ss | low-power, dip | 2.6 | 268.5 | 0.0003 |
| ss | low-noise, dip | 14.3 | 18.5 | 0.0003 |
| ff | low-power, ramp | 9.1 | 105.1 | 0.0005 |
| ff | low-noise, ramp | 4.7 | 11.4 | 0.0005 |
| ff | low-power, dip | 9.1 | 91.7 | 0.0004 |
| ff | low-noise, dip | 3.2 | 3.5 | 0.0004 |

The peaks are the untrimmed offset of the settled VREF and the low-noise loop's own small overshoot. The crossings ff at 3.0 V and ss at 3.6 V (`--at vdd=...`) give at most 15.3 mV and 211 us. In scratch runs of the same deck READY first rises 115 us (ff, low-power) to 362 us after VREF has entered the 45 mV band for good, about twice the settling time in low-power mode.

Once the core runs, the leg draws 0.7 nA (ss) to 13.7 nA (ff, low-noise), and 12.8 nA at sf, 0 C, 3.6 V. x stays at about 30 mV or less, and MI's leakage into pg is at most 0.39 pA at ff and 70 C, 0.0005 % of the 75.9 nA in Q1. These come from the end of powerup transients with 0 V sense sources added in a scratch copy of the cell.

These rows judged READY only with VDD back in range. Inside the dip itself READY stayed at VDD, because CR held R up and the start-up leg cannot act at 1.0 V. captwin_ready now empties CR when VDD falls well below its earlier level (note "READY through a supply dip").

The price is start-up time: powerup.ready_us is now 296 us to 660 us (67 us to 97 us before), against the start-up row's 1000 us. The low-power supply current at tt fell from 342.2 nA to 310.3 nA, because MU and the IC copy draw less. Stability (90.7 degrees at worst), PSRR (57.0 dB at ss), noise, the trim figures and the modeswitch figures moved by less than 1 %.
