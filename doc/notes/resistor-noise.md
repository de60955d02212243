# Poly resistors make noise

`make resistor-noise` runs benches/resistor_noise.sp at tt and 27 C: one rppd divider unit (w = 0.5 um, l = 10 um) and one rhigh divider unit (w = 0.5 um, l = 176 um), each alone and fed by a current source. The kit's device models alone give:

| unit | R from .op | 4kTR, computed | .noise at 100 kHz |
|---|---|---|---|
| rppd | 5.218 kohm | 9.300 nV/rtHz | 9.301 nV/rtHz |
| rhigh | 570.2 kohm | 97.2 nV/rtHz | 97.9 nV/rtHz |

Both models make thermal noise, and rhigh adds its 1/f term on top, so the noise bench counts R1, RE and the divider. The rhigh units come out near 570 kohm rather than the 520 kohm first estimated. In low-power mode R1 is then about 12 % and RE about 20 % above the plan's values, and each branch runs near 45 nA.
