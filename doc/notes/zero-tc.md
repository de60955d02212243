# Zero-TC base voltage

`make ztc` runs benches/ztc.sp: the core alone at tt, collectors at 1.3 V, code 16, low-noise mode, with an ideal servo on the bases that holds IC1 = IC2, from 0 C to 70 C. On the schematic (build/captwin_core.spice) it gives

| figure | value |
|---|---|
| VB at 27 C | 1.0434 V |
| box TC of VB, 0 C to 70 C | 4.2 ppm/C |
| IC at 27 C | 4.96 uA |

The peak of VB(T) is at 32 C. So the divider is 3 to 20 units (Rtop / Rbot = 0.150) and VREF = 1.150 VB = 1.200 V. RE is 29 full rppd units, one short unit and the trim string at code 16. The npn13G2 card puts the first-order estimate at 1.04 V, and the run agrees.
