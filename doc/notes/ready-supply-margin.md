# READY at the bottom of the supply range

READY needs the IC copy to reach the comparator node through MCH, whose gate is ng. ng sits near 2.14 V in low-noise mode at ss and 0 C, so MCH has only VDD - ng to work with, 0.86 V at 3.0 V. The design review (second round, H3) found READY first rising at VDD = 2.91 V in the powerup ramp at ss, 90 mV inside the supply range.

MCH is now 10 um wide instead of 1 um, so it passes the copy with about 75 mV less gate drive, and the copy itself is now a third of a mirror unit, which saves about 35 mV more. MCH still holds the copy off while ng is pinned near VDD early in the supply ramp.

The powerup bench prints ready_vdd_v, the supply at which READY first rises. It now equals the final supply at every corner, because READY waits for CR and first rises 296 us to 660 us into the run, after the 100 us ramp has ended. The margin is therefore shown by powerup runs at a fixed lower supply at ss and 0 C. The landed schematic's column came from the powerup deck in ngspice with the ss corner header; the last two columns are from `signoff sim signoff/captwin.toml powerup --corner ss_3v0_0c --at vdd=2.7,2.65` with the READY threshold at half the nominal IC (design note on the READY threshold), on the extracted core with the other cells as schematics:

| supply | landed schematic, low-noise | now, low-noise | now, low-power |
|---|---|---|---|
| 2.85 V | READY rises | | |
| 2.80 V | READY stays low | | |
| 2.70 V | | READY rises at 634 us | READY rises at 527 us |
| 2.65 V | | READY stays low | READY rises at 586 us |

READY works about 0.3 V below the bottom of the range at ss and 0 C. Near its floor READY is slow, because the surplus that charges CR shrinks with the drop across MCH.
