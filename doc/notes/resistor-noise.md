# Poly resistors make noise

A .noise run of one rppd unit (w = 0.5 um, l = 10 um) and one rhigh unit (w = 0.5 um, l = 176 um) alone, each fed by a current source, at tt and 27 C, gave:

| unit | R from .op | 4kTR, computed | .noise at 100 kHz |
|---|---|---|---|
| rppd | 5.218 kohm | 9.300 nV/rtHz | 9.301 nV/rtHz |
| rhigh | 570.2 kohm | 97.2 nV/rtHz | 97.9 nV/rtHz |

Both models make thermal noise, and rhigh adds its 1/f term on top, so the noise bench counts R1, RE and the divider. The rhigh units come out near 570 kohm rather than the 520 kohm first estimated, so R1 and RE in low-power mode are about 10 % above the plan's values and each branch runs near 45 nA.
