# Trim step was short and uneven

The first trim string used rppd units of w = 2 um, l = 1.81 um and 40 um switches. The trim bench's sweep gave a least significant step of 2.73 mV against the 3.1 mV planned, bit weights of 2.73, 5.80, 11.97, 24.33 and 49.05 mV, and a step of 4.2 mV to 4.4 mV from code 15 to 16. Each switch measured about 35 ohm, where the plan allows 25 ohm, and every closed switch adds its resistance to RE.

Fix: units of l = 2.05 um for about 3.1 mV, switches of w = 80 um (ng = 8, about 17 ohm), and one short RE unit (w = 1 um, l = 1.2 um) in place of a full one to bring the untrimmed VREF at code 16 back near 1.200 V (1.2 mV high at tt).

The figures before the fix are from the trim bench at tt on the first schematics; those after it from the same bench and from an operating-point run of the core and switch cells at tt.
