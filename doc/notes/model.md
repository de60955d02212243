# Behavioural model

model/captwin.va computes VREF from the core's equations, in both modes:

- NF(T) = NF (1 + TNF dT), and IS(T) of Q1 with XTI as in the Gummel-Poon law and a gap that moves with temperature, EG (1 + EG_TC1 dT).
- dVBE = NF(T) VT ln(8 m), where m = IC1 / IC2 is set by the mirror.
- IC2 = dVBE / R1 times beta / (1 + beta), IC1 = m IC2, and IB = (IC1 + IC2) / beta(T), with beta(T) = beta (T/T0)^XTB exp(BETA_EG (1/VT0 - 1/VT)).
- VB = VBE1 + RE (IC1 + IC2 + IB), with RE at code 0 plus the trim strings.
- VREF = gain (VB + IB rth), where gain and rth are the dividers' ratio and their resistance seen from the bases.
- White and 1/f noise at VREF.
- VREFBUF = VREF + offset behind the buffer's output resistance rout while MODE and BUFEN are both high, and VREFBUF pulled to VSS through the pull-down's on-resistance roff otherwise. The offset carries first- and second-order temperature terms and a supply term, and rout and roff a first-order temperature term.

R1 and the low-power RE carry first- and second-order temperature terms and a supply term, as single laws.

In low-noise mode RE is built from its parts, each with its own law:

| part | parameters | law |
|---|---|---|
| rppd part, RC and RCX | ln_re, ln_re_tc1, ln_re_tc2 | R (1 + TC1 dT + TC2 dT^2) |
| rsil part, RS, the curvature share | ln_re_sil, ln_re_sil_tc1, ln_re_sil_tc2 | R (1 + TC1 dT + TC2 dT^2) |
| MODE switch between RE1 and RE2 | ln_re_switch, ln_re_switch_tc1, ln_re_switch_tc2, ln_re_switch_kv | R (1 + TC1 dT + TC2 dT^2)(1 + KV dVDD) |
| trim string | trim_unit, trim_shunt and their terms | below |

The trim law follows the documented binary code. Bit k inserts 2^k units and opens its bypass switch. With n bits at 1,

```
RE_trim = code x unit + (5 - n) x shunt
```

Each switch is R (1 + TC1 dT)(1 + KV dVDD). The low-power string keeps its own law, with one bypass switch a bit that closes where the bit is 0. In low-power mode both strings are in series.

The low-noise divider's ratio comes from its resistors. Rtop is an rppd part (RN, ln_top) and an rhigh part (RH, ln_top_high), and Rbot is the rppd RM (ln_bottom) with the MODE switch at FOOT (ln_foot), each with its own law. In low-noise mode the low-power divider also hangs on B, so B sits between the two dividers' open levels in the share that their resistances seen from B give:

```
1 / gain = (1 - s) / (1 + Rtop / Rbot) + s / lp_gain
s = rth_ln / rth_lp
```

rth_ln is the resistance seen from the bases with both dividers on B, and rth_lp that of the low-power divider alone. In low-power mode the gain is lp_gain (1 + TC1 dT).

OpenVAF compiles the model into build/captwin.osdi, and signoff loads it for every simulation. It is continuous-time, so MODE, TRIM and BUFEN enter through a smooth threshold at half of VDD. VREFBUF follows the potential of VREF, so it carries VREF's noise in .noise, but the buffer's own noise is not modelled.

## Where the parameters come from

benches/model.py fits every parameter at the corner it is given, from block runs of the core (extracted where the configuration draws it) and the schematic cells:

| block run | cells | parameters |
|---|---|---|
| resistors alone at 0, 27 and 70 C, 10 uA through RE's low-noise part and the low-noise divider at 1.2 V, read at the cells' nodes re_sil, re_short and top_high | captwin_core, captwin_divider | value, TC1 and TC2 of RE's rppd and rsil parts and of Rtop's rppd and rhigh parts and Rbot |
| core at code 0, collectors at 1.3 V, bases servoed to equal currents, 0 C to 70 C at 3.0, 3.3 and 3.6 V, each mode | captwin_core, captwin_switch | IS, EG, EG_TC1, XTI, NF, TNF, beta, XTB, BETA_EG, R1, the low-power RE, and the MODE switch in low-noise RE as what RE leaves once its resistors and five shunt switches are taken off |
| low-noise string at code 31 and at code 0, read at RE2, and the FOOT switch; low-power string with every switch open, then with the first switch closed | captwin_core, captwin_switch | unit and bypass switch of the low-noise string, the FOOT switch, unit and bypass switch of the low-power string |
| divider with and without a test current at the bases, each mode | captwin_divider, captwin_switch | rth in each mode and the low-power gain; the low-noise gain from the resistors must agree with it within 20 ppm at every point |
| amplifier with both collectors replaced by sinks of IC2 and NG swept until VREF is 1.200 V, at 0, 27 and 70 C and three supplies | captwin_amp, captwin_bias, captwin_startup, captwin_ready, captwin_divider, captwin_switch | m and its supply and temperature terms |
| .noise of the core at the bases, of the divider, and of the mirror's output current | as above | white and 1/f coefficients |
| buffer with PG from the mirror block (NG held where VREF is 1.200 V) and its VREF input from a source at the whole circuit's VREF at the picked code, VREFBUF at 0 and 2 uA, running at 0, 27 and 70 C at 3.3 V and at 3.0 and 3.6 V at 27 C, and with BUFEN low at 0, 27 and 70 C | captwin_buffer and the cells of the mirror block | offset and rout from the no-load point and the 2 uA step, roff from the 2 uA step with BUFEN low, and their terms |

The resistor block reads RE's parts at the core's own nets re_sil and re_short. When the core is drawn again, its layout must carry those two labels, or the bench stops with no such vector rather than fit RE as one part.

The code is picked by the trim bench's own search on the whole circuit. The whole circuit is then swept over temperature by DC analysis at that code, at 3.0, 3.3 and 3.6 V, and compared at 0, 10, 20, 27, 30, 40, 50, 60 and 70 C. In low-power mode it is compared at 0, 27 and 70 C, each point averaged over the last 100 us of a 1.5 ms power-up transient, because DC sweeps in low-power mode lost the running state at ss (design note on simulator options). The whole-circuit decks are those of the trim bench, with BUFEN high in both modes and the ADC's static load on VREFBUF (200 pF, 2 uA in low-noise mode and none in low-power mode, no kicks), and the model's VREFBUF carries the same load. The bench prints vref_err_mv, the worst low-noise difference, for the row model. It also prints the following figures, which gate nothing:

| figure | compares |
|---|---|
| lp_err_mv | VREF in low-power mode |
| code_err_mv, code_end_err_mv | VREF at every code, and at codes 0 and 31, at 27 C and 3.3 V |
| vrefbuf_err_mv | VREFBUF with the buffer running, at the same points as vref_err_mv |
| vrefbuf_off_err_mv | VREFBUF in low-power mode (BUFEN high, MODE low), at the low-power points |
| noise_err_pct | noise at 10 kHz against the whole circuit's .noise at code 16 |
| model_bow_uv, circuit_bow_uv | largest distance of low-noise VREF from the straight line through its 0 C and 70 C values, at the picked code and the corner's supply, over 0 C to 70 C in 1 C steps, for the model and for the whole circuit |

## Figures

The curvature-corrected core has no layout yet, so these figures come from the schematics of every cell. Each corner was run alone at commit 5de7b1b as `signoff sim build/captwin_sch.toml model --corner CORNER --samples 0 -j 1 --out build/work_model/CORNER`, where build/captwin_sch.toml is signoff/captwin.toml without the core's layout.

| figure | tt | ss | ff |
|---|---|---|---|
| trim code | 16 | 13 | 18 |
| vref_err_mv (row model, at most 1.5 mV) | 0.151 | 0.203 | 0.126 |
| model_bow_uv | 7.92 | 16.30 | 31.81 |
| circuit_bow_uv | 1.51 | 13.59 | 15.86 |
| vrefbuf_err_mv | 0.160 | 0.212 | 0.134 |
| vrefbuf_off_err_mv | 0.002 | 0.001 | 0.006 |
| lp_err_mv | 0.090 | 0.123 | 0.062 |
| code_err_mv, code_end_err_mv | 0.135, 0.135 | 0.186, 0.186 | 0.084, 0.084 |
| noise_err_pct | 0.51 | 1.50 | 0.30 |
| CPU time of the bench | 4.6 min | 3.3 min | 5.5 min |

The CPU times were taken on a machine shared with other simulations, and an earlier run of the same bench at tt took 2.6 min. At ff the code sweep and the 3.3 V temperature sweep each ran a second time with gmin at 1e-12 S (failures below).

In that run the resistor block gave, at tt, 28.74 kohm of rppd (TC1 96 ppm/K) and 2.40 kohm of rsil (TC1 3100 ppm/K, TC2 0.30e-6/K^2) in RE, 84.4 ohm for its MODE switch, and an Rtop of 20.87 kohm of rppd and 503 ohm of rhigh (TC1 -2300 ppm/K, TC2 2.1e-6/K^2) over 125.24 kohm of rppd and a 139.5 ohm FOOT switch. The trim unit was 266.3 ohm, the series switch 17.89 ohm and the shunt switch 17.44 ohm (a first cut of the string, with a series switch beside each bit's shunt switch, which the design note on curvature correction describes and which was dropped). The low-noise gain from the resistors met the divider block within 0.2 ppm at 3.3 V and within 5 ppm at 3.0 V, where the TAP switch moves rth_ln, which the law holds at 3.3 V. With that card the model's steps were 3.09 mV to 3.11 mV at every code at 27 C and 3.3 V (scripts/model_records.py on the tt card, records not kept).

### Bow

The model follows the sign and the size of the corrected core's bow at ss and ff, but not its finer shape:

| corner | circuit, deviation from the chord at 10, 30, 50 C (uV) | model (uV) |
|---|---|---|
| tt, code 16, 3.3 V | +1.2, +0.2, -1.4 | +4.9, +7.9, +5.3 |
| ss, code 13, 3.0 V | -5.7, -12.9, -11.7 | -6.9, -15.5, -14.0 |
| ff, code 18, 3.6 V | +9.3, +15.9, +11.3 | +16.8, +31.5, +24.9 |

The whole circuit's curvature moves with the supply, and the model's does not. In the tt run the circuit bowed by +9.0 uV at 3.0 V, by under 1.5 uV at 3.3 V and by -7.3 uV at 3.6 V, against +6.9, +7.9 and +9.0 uV for the model. The core block holds both collectors at 1.3 V, while in the loop they fall from 1.387 V at 0 C to 1.255 V at 70 C, and C2 sits 1 mV above C1 at 3.0 V and 8 mV above it at 3.6 V (the model bench's whole-circuit deck at tt and code 16 run again with the collectors saved, schematics of commit cd38625). The Early effect of those levels reaches VB through VBE1 and dVBE, and no block run of the model holds it. The model's bow error is at most 16 uV, a hundredth of the model row's limit, but the bow figures at the trim code say little about the circuit's curvature until the model holds the collector levels.

### Before the curvature correction

The model bench in the CI run of commit 08e89df (the first core, extracted, with the other cells as schematics) gave:

| figure | tt | ss | ff |
|---|---|---|---|
| trim code | 16 | 15 | 17 |
| vref_err_mv (row model, at most 1.5 mV) | 0.095 | 0.088 | 0.193 |
| vrefbuf_err_mv | 0.104 | 0.098 | 0.193 |
| vrefbuf_off_err_mv | 0.002 | 0.001 | 0.006 |
| lp_err_mv | 0.076 | 0.114 | 0.060 |
| code_err_mv, code_end_err_mv | 0.170, 0.076 | 0.128, 0.115 | 0.214, 0.082 |
| noise_err_pct | 0.49 | 0.95 | 0.01 |

At 27 C and tt the buffer block gave an offset of -2.1 uV and rout of 0.49 ohm, so VREFBUF follows VREF within a few microvolts and vrefbuf_err_mv is VREF's own error. roff (135 kohm at tt) is read with the block's own 2 uA test current. In the whole circuit the ADC draws nothing in low-power mode, so VREFBUF sits within microvolts of VSS in both.

A first run at tt, before the low-power points moved to transients and while the ADC's current was an ideal sink, gave vrefbuf_off_err_mv of 0.900 mV, because the sink pulled the switched-off VREFBUF about 0.3 V below VSS through a pull-down whose resistance is not linear in temperature. That run took 214 s against 204 s for the bench of 55b2fd2 at tt on the same machine, and dropping the op before every .noise saved about 45 s of the core's noise run. The model bench took 11.2 core-minutes over the three corners in the CI run (README).

## The card

The bench writes its parameters to captwin_model.lib in its run folder. The cards that a CI run fits at tt, ss and ff are kept in model/cards/ for users who run no sign-off, so a card names its origin in its first three lines and never a folder:

```
* fitted at CORNER, trim code N
* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit COMMIT
* run: RUN
```

RUN is taken from the environment variable MODEL_RUN, for example `MODEL_RUN="the CI run of commit $(git rev-parse --short HEAD)" signoff run signoff/captwin.toml`. Without it the third line reads `* run: unnamed (MODEL_RUN was not set)`. The commit comes from `git describe --always --dirty`, and reads "no git" outside a clone.

The cards now in model/cards/ were fitted to the first core and name ln_gain, ln_gain_tc1, ln_re_kv and trim_switch, which this model no longer declares. ngspice drops such a parameter with a warning, and scripts/model_records.py refuses the card, so they stay unused until a CI run fits new ones.

A deck loads the compiled model and includes a card, and the instance is an N device with the ports of captwin less READY:

```
.control
pre_osdi captwin.osdi
.endc
.include captwin_tt_3v3_27c.lib
ncaptwin vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 bufen vrefbuf captwin_fit
```

## Failures met while building it

- The first mirror block held the Q1-side collector at the Q2-side voltage. The cascode then set its own current, and the block gave a ratio of 0.86. Both collectors now take a current sink, NG is held, and the current that the source at NG takes is the mirror's output less IC2.
- A node called ne in a wrdata line is read by ngspice as the operator "not equal", so the run wrote nothing. The benches call Q1's emitter q1e.
- A lone operating point of the drawn core for the core's .noise run went through gmin stepping, left the self-heating nodes at NaN and stopped the noise run. Every emitter and tap of the core is now guided by a nodeset from the core block's own sweep, and every noise input carries an AC value.
- The first trim law took its unit from the first segment alone (305.7 ohm at tt on the drawn core). That segment carries its own end straps, and the units of the longer segments are 300.7 ohm, so the model's step was 1.8 % steep and it missed the transistors by 0.86 mV at code 16 and 1.84 mV at code 31 (signoff sim at tt). The unit now comes from the whole string with every switch open, divided by 31, and the switch is read across the first segment.
- Under KLU the core block's first operating point (low-noise mode, 0 C and 3.0 V, tt) went through gmin and source stepping into NaN and a failed transient operating point, and the run stopped there (`signoff sim` of the model bench at tt, extracted core). The core block now runs on SPARSE, as every .noise deck must, since KLU returns no noise spectrum.
- The off-state check first required VREFBUF within 50 mV of VSS. The second cut of captwin_buffer has a 0.5 um by 20 um pull-down, and with the ADC's 2 uA drawn VREFBUF sat at -241 mV in the buffer block, so the bench stopped (`signoff sim` of the model bench at tt). The check now allows 0.4 V, short of the junctions at VREFBUF conducting, and roff is read as the secant at 2 uA. The pull-down alone gives -271 mV at tt, -276 mV at ss and -277 mV at ff.
- With the same cut the whole circuit in low-power mode found no operating point under KLU (gmin and source stepping failed, then the transient operating point), and the fall-back on SPARSE with the guide ran past the bench's 900 s limit, so the bench failed at tt. The buffer alone in low-power mode showed the cause: several of its nodes (f1, f2, tail, top, the inverter stack) had no defined level with the buffer off. The next cut pulls f1 and f2 to VSS while off, and the buffer alone then solves directly.
- Every .noise deck of the bench ran an op before its .noise, and .noise solves the operating point again from the nodesets, so the gmin stepping ran twice. The core's noise run took 108 s at tt and 56 s without the op, with the same spectrum to every printed digit. The op is gone from the noise decks.
- The first cut of the curvature-corrected model kept the Gummel-Poon laws for IS(T) and beta(T). Against the core block at tt they left a VBE1 residual of 10 uV at 0 C and 70 C and of 6.7 uV with the other sign near 20 C and 50 C, and a beta residual of 0.8 %, and the model bowed by 18.16 uV against the circuit's 1.51 uV (`signoff sim build/captwin_sch.toml model` at tt, schematics). A gap that moves with temperature (EG_TC1) takes the VBE1 residual under 0.02 uV, and an activation term in beta (BETA_EG) takes the beta residual under 0.03 %. The model then bowed by 7.92 uV. A quadratic NF(T) and a mirror law with square and cross terms in supply and temperature were tried in a calculation on the same block data and left the model further from the whole circuit (30 uV worst at 3.3 V before, 53 uV after), so neither was kept.
- At ff the trim bench's code sweep of the curvature-corrected schematics failed under KLU from code 17 to 18 and under SPARSE with the guide at code 11, so the model bench stopped (`signoff sim build/captwin_sch.toml model` at ff). SPARSE alone ran the sweep through in 5 min on a shared machine, and KLU with gmin at 1e-12 S in 40 s, within 3.1 uV of SPARSE alone at every code. The trim bench's solver now tries KLU at gmin 1e-12 S after KLU in low-noise mode, then SPARSE with the guide, then SPARSE alone. Low-power decks skip the relaxed gmin, since their base currents are near 100 pA.

## On the extracted core, one bypass switch a bit

With the string back at one 800 um bypass switch a bit (design note on curvature correction), the model bench at tt on the extracted core (`signoff sim signoff/captwin.toml model --corner tt_3v3_27c --samples 0 -j 1`, merge commit 0ed9526 before its commit) gave vref_err_mv 0.313, model_bow_uv 12.47 against circuit_bow_uv 5.98, code_err_mv 0.190 and noise_err_pct 0.47.
