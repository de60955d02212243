# MODE switches in R1 and RE

MR1 shorts R1's low-power part and MRE shorts RE's low-power part in low-noise mode. Each switch adds its on-resistance, and its drift with supply and temperature, to the resistor it serves, so the plan holds each under 1 % of that resistor.

`make switch-on` measures both at the three corners. It runs the core with the real captwin_switch at code 16 and MODE high, with the HBTs off and the running state's emitter currents (5 uA each) forced into the emitter nodes, so every switch sits at its working voltages. The figures below are from that run on the schematic cells.

| corner | MR1 | share of R1 | MRE, 4 um | share of RE | MRE, 16 um | share of RE |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 77 ohm | 0.70 % | 359 ohm | 0.96 % | 88 ohm | 0.24 % |
| ss, 3.0 V, 0 C | 82 ohm | 0.68 % | 364 ohm | 0.89 % | 90 ohm | 0.22 % |
| ff, 3.6 V, 70 C | 77 ohm | 0.77 % | 367 ohm | 1.08 % | 90 ohm | 0.27 % |

The 4 um RE switch broke the rule at ff, where the bcs passives make RE smallest, and sat near it elsewhere. MRE is now 16 um (two fingers) and its MODEB charge dummies DREA and DREB are 8 um each, half its width. MR1 (20 um) stays under 0.8 % at every corner and was left as it is.

The wider switch takes about 270 ohm out of RE, which lowered the untrimmed low-noise VREF at code 16 by 3.1 mV at tt. The short RE unit RCX went from l = 1.2 um to 1.9 um to bring it back, and the trim bench now reads untrimmed_err_mv = +0.13 mV at tt.

Side effects seen in the benches at the three corners:
- sleep_entry is 26.1, 19.2 and 36.6 mV at tt, ss and ff (24, 17 and 33 mV before), with the larger dummies and the new mirror.
- PSRR at ss fell from 57.1 dB to 54.5 dB. The switch and core change alone gives 54.5 dB and the amplifier change alone 57.1 dB, so the drop probably comes from the narrow switch's own supply dependence, which had partly offset another supply path. The psrr row has 14.5 dB in hand.
