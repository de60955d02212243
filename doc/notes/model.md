# Behavioural model

model/captwin.va computes VREF from the core's equations, in both modes:

- NF(T) = NF (1 + TNF dT), and IS(T) of Q1 with EG and XTI as in the Gummel-Poon law.
- dVBE = NF(T) VT ln(8 m), where m = IC1 / IC2 is set by the mirror.
- IC2 = dVBE / R1 times beta / (1 + beta), IC1 = m IC2, and IB = (IC1 + IC2) / beta(T).
- VB = VBE1 + RE (IC1 + IC2 + IB), with RE at code 0 plus the trim strings.
- VREF = gain (VB + IB rth), where gain and rth are the divider's ratio and its resistance seen from the bases.
- White and 1/f noise at VREF.
- VREFBUF = VREF + offset behind the buffer's output resistance rout while MODE and BUFEN are both high, and VREFBUF pulled to VSS through the pull-down's on-resistance roff otherwise. The offset carries first- and second-order temperature terms and a supply term, and rout and roff a first-order temperature term.

R1, RE and rth carry first- and second-order temperature terms, and R1, RE and the bypass switches carry a supply term. The trim law follows the documented binary code: bit k inserts 2^k units and opens one bypass switch. In low-power mode both trim strings are in series.

OpenVAF compiles the model into build/captwin.osdi, and signoff loads it for every simulation. It is continuous-time, so MODE, TRIM and BUFEN enter through a smooth threshold at half of VDD. VREFBUF follows the potential of VREF, so it carries VREF's noise in .noise, but the buffer's own noise is not modelled.

## Where the parameters come from

benches/model.py fits every parameter at the corner it is given, from block runs of the extracted core and the schematic cells:

| block run | cells | parameters |
|---|---|---|
| core at code 0, collectors at 1.3 V, bases servoed to equal currents, 0 C to 70 C at 3.0, 3.3 and 3.6 V, each mode | captwin_core, captwin_switch | IS, EG, XTI, NF, TNF, beta, XTB, R1 and RE with their terms |
| trim strings with every switch open, then with the first switch closed | captwin_core, captwin_switch | unit and switch of each string |
| divider with and without a test current at the bases, each mode | captwin_divider, captwin_switch | gain, rth |
| amplifier with both collectors replaced by sinks of IC2 and NG swept until VREF is 1.200 V, at 0, 27 and 70 C and three supplies | captwin_amp, captwin_bias, captwin_startup, captwin_ready, captwin_divider, captwin_switch | m and its supply and temperature terms |
| .noise of the core at the bases, of the divider, and of the mirror's output current | as above | white and 1/f coefficients |
| buffer with PG from the mirror block (NG held where VREF is 1.200 V) and its VREF input from a source at the whole circuit's VREF at the picked code, VREFBUF at 0 and 2 uA, running at 0, 27 and 70 C at 3.3 V and at 3.0 and 3.6 V at 27 C, and with BUFEN low at 0, 27 and 70 C | captwin_buffer and the cells of the mirror block | offset and rout from the no-load point and the 2 uA step, roff from the 2 uA step with BUFEN low, and their terms |

The code is picked by the trim bench's own search on the whole circuit. The whole circuit is then swept over temperature by DC analysis at that code, at 3.0, 3.3 and 3.6 V, and compared at 0, 10, 20, 27, 30, 40, 50, 60 and 70 C. In low-power mode it is compared at 0, 27 and 70 C, each point averaged over the last 100 us of a 1.5 ms power-up transient, because DC sweeps in low-power mode lost the running state at ss (design note on simulator options). The whole-circuit decks are those of the trim bench, with BUFEN high in both modes and the ADC's static load on VREFBUF (200 pF, 2 uA in low-noise mode and none in low-power mode, no kicks), and the model's VREFBUF carries the same load. The bench prints vref_err_mv, the worst low-noise difference, for the row model. It also prints the following figures, which gate nothing:

| figure | compares |
|---|---|
| lp_err_mv | VREF in low-power mode |
| code_err_mv, code_end_err_mv | VREF at every code, and at codes 0 and 31, at 27 C and 3.3 V |
| vrefbuf_err_mv | VREFBUF with the buffer running, at the same points as vref_err_mv |
| vrefbuf_off_err_mv | VREFBUF in low-power mode (BUFEN high, MODE low), at the low-power points |
| noise_err_pct | noise at 10 kHz against the whole circuit's .noise at code 16 |

## Figures

The model bench in the CI run of commit 08e89df (extracted core, the other cells as schematics) gave:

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
