# Buffer benches and the ADC load

Every whole-circuit bench now carries BUFEN and VREFBUF, and VREFBUF carries the ADC load of benches/adc_load.inc: the decoupling MIM, the ADC's DC current and, in the kick bench alone, the DAC's charges. BUFEN is driven through 1 kohm with 10 ns edges and is high in every low-noise case. The buffer's own rows run on their own decks and on three figures added to existing decks.

| bench | what it runs | CL | DC load | figures |
|---|---|---|---|---|
| buffer_dc | .op from the guide, one run for each load | 200 pF | 0 and 2 uA (`load_ua`) | offset_mv |
| buffer_kick | start-up from zero, then 5 kicks | 20 pF and 200 pF (`cl_pf`) | 2 uA | residue_mv, vref_move_mv |
| buffer_loop | Tian's probe between VREFBUF and VREFBUF_SENSE of captwin_open | 20 pF and 200 pF (`cl_pf`) | none | pm_deg |
| buffer_wake | start-up from zero, BUFEN falls at 150 us and rises at 250 us | 200 pF | 2 uA | settle_us, vref_edge_mv |
| noise, psrr | the same operating point, a second .noise and the same .ac read at VREFBUF | 20 pF | 2 uA | vrefbuf_10k_nv, vrefbuf_1k_db |
| modeswitch | MODE rises at 1.5 ms with BUFEN high from power-up | 200 pF | 2 uA | vrefbuf_us |
| powerup | MODE and BUFEN rise with the supply | 200 pF | 2 uA in low-noise mode | vrefbuf_us |
| supply | BUFEN high until 2.0 ms, MODE high from 1.6 ms | 200 pF | none | idd_ln_buf_ua |

## Loads

- The largest CL and the full 2 uA are used wherever VREFBUF must be brought up or held, because they are the most charge for the buffer to deliver.
- The loop bench runs with no DC load, because the follower then carries its least current and its pole at VREFBUF is lowest. At 200 pF on the schematic the margin was 62.7 deg at ss and 60.1 deg at ff with no load, and 68.0 deg and 64.0 deg with 2 uA.
- The noise and psrr decks take 20 pF, which filters the buffer's own noise and supply ripple least.
- The supply bench draws no DC current from VREFBUF, because the ADC's current passes through the buffer and is not captwin's.
- In low-power mode the ADC draws nothing (loop, powerup, edges and the trim bench's low-power deck), since the buffer is held off.
- The ADC's DC current is a 1:1 mirror of kit NMOS devices fed from an ideal reference current, so it draws its full current once VREFBUF is about 0.3 V above VSS and collapses below that, as a real load does.

## Kicks and windows

The kick train starts at 150 us, once VREF and VREFBUF have rested for 50 us. Their rest values are the averages over the last 49 us before the first kick, and the deck prints no figure unless both moved by less than 10 uV across that window. The residue is read 20 ns before each following connection, and after the last kick at the end of the run.

Five kicks are enough. In 30-kick runs at every corner (20 pF at tt, 200 pF at each corner), the residue after the second kick differed from the first by at most 4 uV and from every later kick by less than 1 uV. Each kick therefore recovers within its own period, and nothing slower builds up. The deck still checks that the last two residues agree within 30 uV (a tenth of the limit) and prints no residue otherwise, so a later cut with a slow tail has no figure until the count is raised. A maximum step of 0.2 us gives the same residue within 1 uV and the same VREF move within 0.1 uV as 20 ns, at a third of the time.

The waking bench takes the final value of VREFBUF from its rest before BUFEN falls, because the state after BUFEN rises must be that same state. A VREFBUF still outside 0.3 mV at the end of the run counts to the end (100 us), so a slow wake fails instead of passing. The figure is withheld unless VREFBUF was at or below 50 mV when BUFEN rose. The order in which MODE rises with BUFEN high is the modeswitch bench itself, so its figure needs no run of its own. Power-up with both high is read on the powerup bench in low-noise mode, counted from the start of the ramp as ready_us is.

## Figures

From `signoff sim signoff/captwin.toml BENCH` on the working tree before commit b0c1183, outside CI, with the extracted core and the other cells as schematics, at the three corners (the trim samples at tt). The CI run of commit 08e89df gave the same figures for every row, and the README and the datasheet quote that run.

| row | figure | limit | worst | range |
|---|---|---|---|---|
| buffer_offset | buffer_dc.offset_mv | at most 1 mV | 0.035 mV, ss, 2 uA | 0.002 to 0.035 mV |
| kick_residue | buffer_kick.residue_mv | at most 0.3 mV | 0.135 mV, ss, 200 pF | 0.009 to 0.135 mV |
| kick_vref | buffer_kick.vref_move_mv | at most 1 mV | 0.252 mV, ff, 20 pF | 0.013 to 0.252 mV |
| buffer_stability | buffer_loop.pm_deg | at least 45 deg | 59.8 deg, ff, 200 pF | 59.8 to 80.2 deg |
| buffer_noise | noise.vrefbuf_10k_nv | at most 300 nV/rtHz | 209.6 nV/rtHz, ff | 202.4 to 209.6 nV/rtHz |
| buffer_psrr | psrr.vrefbuf_1k_db | at least 40 dB | 53.9 dB, ss | 53.9 to 56.2 dB |
| buffer_wake | buffer_wake.settle_us | at most 50 us | 38.3 us, ss | 24.9 to 38.3 us |
| buffer_wake_mode | modeswitch.vrefbuf_us | at most 50 us | 43.2 us, ss | 29.6 to 43.2 us |
| buffer_startup | powerup.vrefbuf_us | at most 1000 us | 150.6 us, ss | 109.7 to 150.6 us |
| bufen_vref | buffer_wake.vref_edge_mv | at most 1 mV | 0.206 mV, ff | 0.105 to 0.206 mV |
| idd_ln_buf | supply.idd_ln_buf_ua | at most 35 uA | 27.8 uA, tt | tt only |
| vrefbuf_trim | trim.vrefbuf_27c_v | 1.196 V to 1.204 V | 1.1978 V, ff | 1.1978 to 1.2017 V |
| vrefbuf_trim_mismatch | trim.vrefbuf_27c_v | 1.196 V to 1.204 V | 1.1965 V, sample 3 | 1.1965 to 1.2023 V |

Over the 30 samples VREFBUF sits 1.24 mV below VREF to 0.91 mV above it (samples 10 and 2), so the mismatch offset, which no row holds, is several times the corners' 0.035 mV. With the buffer in place idd_lp is 322 nA and idd_ln 20.46 uA (310 nA and 20.1 uA in the README), and sleep_entry is 42.9 mV at ff (41.1 mV before).

## Failures met

**The waking bench at a 1 us step.** settle_us was 33.8 us at a 1 us maximum step and 29.3 us at 0.1 us (tt, schematic), a difference larger than a tenth of the margin. The figure is the last sample outside the band, so it moves with the sample spacing. Fix: a 0.1 us maximum step, which cost 14.4 s against 13.0 s on the schematic.

**Transients from the operating-point guide cost minutes.** The first waking and kick decks started from .op with the guide, which selects SPARSE. On the extracted core the transients then ran on SPARSE too, and the six waking runs took 1,469 s of user time (105 s to 324 s a run) and the kick runs 90 s to more than 4 minutes each. Fix: both decks start from all nodes at zero with the supply and pins rising in 1 us, which KLU solves, and wait until VREF and VREFBUF rest. The kick bench's six runs then took 138 s and the waking bench's three runs 85 s (`signoff sim signoff/captwin.toml BENCH -j 2`).

**The loop bench at ss in low-power mode fell into the all-off state.** With captwin_buffer added, `signoff sim signoff/captwin.toml loop` gave VREF = 0.27 V at ss in low-power mode and no phase margin, after 178 s to 217 s of gmin and source stepping. The same deck without the xbuffer instance reached the running state. Two causes were found:
- the ADC's ideal 2 uA sink on the gated VREFBUF. With it, the schematic at ss failed with or without the buffer's nodesets, and with no sink or no load instance it ran.
- nets of the gated buffer that only leakage holds (nb, vcn, tail and top). With 1 Gohm from nb and vcn to VSS and from tail and top to VDD, in a scratch copy of the cell, the schematic at ss reached the running state on KLU without the guide, where it otherwise failed.

Fix in the benches: the ADC draws nothing in low-power mode, and its current is now a kit NMOS mirror that cannot pull VREFBUF below VSS (an ideal sink left VREFBUF at -0.27 V through the pull-down while the buffer was off), and the loop and buffer_loop decks solve their operating point on KLU without the guide. On the extracted core this reached the running state in all six loop runs with the same phase margins as the guide wherever both ran (91.18 deg at ss in low-power mode, against 91.2 deg in the README), and the six runs took 34 s of user time against 311 s with the guide. The buffer_loop runs went from 338 s to 42 s. The schematic behaves the other way round at ss in low-power mode: SPARSE with the guide reaches the running state there, and KLU without the guide, KLU with it and KLU after a 1 ms start-up transient do not, so a `--schematic` run of that case gives no figure. The operating point of that case therefore rests on which solver is used, and a defined level on those four nets while the buffer is off would remove the cause.

**Nodesets inside captwin_buffer.** The guide first set every net of the cell in both modes. A nodeset on a net that the next cut of the cell renamed stopped every deck with ".nodeset syntax error", and a nodeset on any one of nb, vcn, tail, top, fg, comp, fd, run, runb or stack, each at its own low-power level, sent the ss low-power operating point of the schematic into the all-off state. In low-noise mode the nodesets saved no time (8.1 s against 8.0 s for the ss operating point on the extracted core). Fix: the guide sets only VREFBUF.

**First cuts of captwin_buffer.** These are the cell's, seen by the benches on earlier cuts, and are kept for the record:
- VREF moved 1.08 mV during the kick train at 20 pF and ff (0.87 mV at tt) on the schematic, against 1 mV. The 57 mV kick on SENSE reaches VREF through the input pair's gate capacitance by way of the tail.
- VREF moved 1.0 mV to 2.0 mV at BUFEN's edges on the schematic, and 0.92 mV to 1.68 mV on the extracted core.
- With the weak pull-down of a later cut, VREFBUF sat at 71 mV, not at VSS, 50 us after BUFEN fell at ss, and about 0.27 V below VSS in low-power mode with the 2 uA sink.

## Cost

Core-minutes are the user and system time of `signoff sim signoff/captwin.toml BENCH -j 2` over every corner and case, on the extracted core with the other cells as schematics, on a machine shared with other simulations. The same bench varied by up to half between runs there (buffer_dc took 59 s and 89 s).

| bench | runs | core-minutes |
|---|---|---|
| buffer_dc | 6 | 1.5 |
| buffer_kick | 6 | 2.8 |
| buffer_loop | 6 | 0.7 |
| buffer_wake | 3 | 1.5 |
| noise and psrr, the reading at VREFBUF (171 s against 108 s in the README's run) | 6 | 1.0 |
| buffer rows in all | 27 | 7.5 |

The existing benches took, in the same way: trim 14.8 (33 runs), modeswitch 6.8, edges 4.2, supply 1.8, powerup 1.4 and loop 0.6 core-minutes. The loop bench is five times cheaper than before because its operating point no longer runs on SPARSE.
