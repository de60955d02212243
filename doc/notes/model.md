# Behavioural model

model/captwin.va computes VREF from the core's equations, in both modes:

- NF(T) = NF (1 + TNF dT), and IS(T) of Q1 with EG and XTI as in the Gummel-Poon law.
- dVBE = NF(T) VT ln(8 m), where m = IC1 / IC2 is set by the mirror.
- IC2 = dVBE / R1 times beta / (1 + beta), IC1 = m IC2, and IB = (IC1 + IC2) / beta(T).
- VB = VBE1 + RE (IC1 + IC2 + IB), with RE at code 0 plus the trim strings.
- VREF = gain (VB + IB rth), where gain and rth are the divider's ratio and its resistance seen from the bases.
- White and 1/f noise at VREF.

R1, RE and rth carry first- and second-order temperature terms, and R1, RE and the bypass switches carry a supply term. The trim law follows the documented binary code: bit k inserts 2^k units and opens one bypass switch. In low-power mode both trim strings are in series.

OpenVAF compiles the model into build/captwin.osdi, and signoff loads it for every simulation. It is continuous-time, so MODE and TRIM enter through a smooth threshold at half of VDD.

## Where the parameters come from

benches/model.py fits every parameter at the corner it is given, from block runs of the extracted core and the schematic cells:

| block run | cells | parameters |
|---|---|---|
| core at code 0, collectors at 1.3 V, bases servoed to equal currents, 0 C to 70 C at 3.0, 3.3 and 3.6 V, each mode | captwin_core, captwin_switch | IS, EG, XTI, NF, TNF, beta, XTB, R1 and RE with their terms |
| trim strings with every switch open, then with the first switch closed | captwin_core, captwin_switch | unit and switch of each string |
| divider with and without a test current at the bases, each mode | captwin_divider, captwin_switch | gain, rth |
| amplifier with both collectors replaced by sinks of IC2 and NG swept until VREF is 1.200 V, at 0, 27 and 70 C and three supplies | captwin_amp, captwin_bias, captwin_startup, captwin_ready, captwin_divider, captwin_switch | m and its supply and temperature terms |
| .noise of the core at the bases, of the divider, and of the mirror's output current | as above | white and 1/f coefficients |

The code is picked by the trim bench's own search on the whole circuit. The whole circuit is then swept over temperature by DC analysis at that code, at 3.0, 3.3 and 3.6 V, and compared at 0, 10, 20, 27, 30, 40, 50, 60 and 70 C. In low-power mode it is compared at 0, 27 and 70 C. The bench prints vref_err_mv, the worst low-noise difference, for the row model. It also prints lp_err_mv (low-power mode), code_err_mv and code_end_err_mv (every code, and codes 0 and 31, at 27 C and 3.3 V) and noise_err_pct (10 kHz, against the whole circuit's .noise at code 16), which gate nothing.

## Failures met while building it

- The first mirror block held the Q1-side collector at the Q2-side voltage. The cascode then set its own current, and the block gave a ratio of 0.86. Both collectors now take a current sink, NG is held, and the current that the source at NG takes is the mirror's output less IC2.
- A node called ne in a wrdata line is read by ngspice as the operator "not equal", so the run wrote nothing. The benches call Q1's emitter q1e.
- A lone operating point of the drawn core for the core's .noise run went through gmin stepping, left the self-heating nodes at NaN and stopped the noise run. Every emitter and tap of the core is now guided by a nodeset from the core block's own sweep, and every noise input carries an AC value.
- The first trim law took its unit from the first segment alone (305.7 ohm at tt on the drawn core). That segment carries its own end straps, and the units of the longer segments are 300.7 ohm, so the model's step was 1.8 % steep and it missed the transistors by 0.86 mV at code 16 and 1.84 mV at code 31 (signoff sim at tt). The unit now comes from the whole string with every switch open, divided by 31, and the switch is read across the first segment.
- Under KLU the core block's first operating point (low-noise mode, 0 C and 3.0 V, tt) went through gmin and source stepping into NaN and a failed transient operating point, and the run stopped there (`signoff sim` of the model bench at tt, extracted core). The core block now runs on SPARSE, as every .noise deck must, since KLU returns no noise spectrum.
