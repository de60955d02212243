# ADC buffer

captwin_buffer copies VREF onto VREFBUF for the ADC. A folded-cascode error amplifier with its dominant pole at its own output (FG, about 21 pF to VSS) drives an NMOS source follower (MF) whose source is VREFBUF. The follower runs near 4.5 uA in weak inversion and carries the ADC's DC current and its DAC kicks, so the amplifier only trims the follower's gate. We chose the folded cascode because its output sits at the top of the stack, next to the PMOS mirror from VDD, and so reaches the follower's gate (2.12 V at ss, 3.0 V, 0 C with 2 uA) with 0.88 V left across the mirror output, where a PMOS pair with its output at its own drain cannot rise above about 1 V.

The input pair (MIR on VREF, MIS on SENSE) runs in weak inversion at 0.4 uA a side for the most gm per microampere, and its well is on VDD, so a kick on SENSE does not reach VREF through the well. The NMOS sinks below the pair are strongly inverted, and each carries 0.9 uA, more than the 0.8 uA tail, so the pair never starves a cascode while it slews. A small PMOS mirror (MM1, MM2) at the top closes the fold. The open-loop gain at 1 Hz is 80 dB (tt), so the systematic offset stays within 0.04 mV at every corner.

## Bias and enable

The bias comes from six fingers of the core mirror's own unit on PG (MBC), 0.3 uA at tt, into the NMOS diode MNB. MBC's drain is switched by MODEB only, so it runs whenever MODE = 1 and BUFEN never switches a PG copy. Every current in the buffer is a copy of NB, so the pair's gm and the follower's gm track 1/R1 through PG at every corner.

BUFEN is buffered by two hv inverters and ANDed with MODEI. While the buffer runs, NB stays charged whether BUFEN is high or low. BUFEN opens the drains of the NB copies (the sinks, the PMOS bias feed, the assist threshold and the follower's sink) and lifts PB, which cuts the tail and every PMOS copy. The follower's drain is opened, FG is held at VSS, and VREFBUF is pulled to VSS by MPD. MPD is weak on purpose. It empties 200 pF in tens of microseconds, and a fast pull-down dragged SENSE down within nanoseconds and put 1.4 mV onto VREF through the pair.

## Waking

From 0 V at 200 pF the amplifier alone would slew FG at about 20 V/ms. A slew assist adds current into FG while the top mirror carries more than about 1.65 times its idle current, that is while SENSE is more than about 65 mV below VREF. MM3 copies half the top mirror against the threshold MNC, the excess goes to the diode MDA, and MDB, MPA and MPA2 return it into FG multiplied about 80 times. The excess cannot exceed half the sink current less the threshold, so the assist is bounded. MPL bleeds 0.1 uA into the PMOS diode node AG, so the assist switches off completely instead of decaying through a diode in subthreshold.

## Sizes that matter

| device | size | reason |
|---|---|---|
| MIR, MIS | 40/4 um, ng = 4 (160 um2) | weak inversion, sigma 0.36 mV a device |
| MS1, MS2 | 6 x 1/60 um (360 um2) | 0.9 uA, gm 0.47 of the pair's, sigma 0.17 mV at the input |
| MM1, MM2 | 4/40 um | 0.5 uA in strong inversion, gm 0.2 of the pair's |
| MT | 8 x 1/5 um | 0.8 uA tail |
| MF | 100/1 um, ng = 20 | weak inversion at 4.5 uA, 126 uS to 131 uS |
| MK | 5/10 um, ng = 5 | 4.2 uA to 5.1 uA, short so that NB carries less gate |
| MBL | 0.3/20 um on PG | 12 nA into NB in both modes, so NB rests near threshold |
| CK | 14 x 14 um cap_cmim (0.3 pF) | MODEI lifts NB at MODE's rise |
| CC | 118 x 118 um cap_cmim (21 pF) | crossover 43 kHz to 55 kHz |
| CT | 2 pF on the tail | the tail cannot follow a kick on SENSE |
| CF1, CF2 | 0.5 pF on the fold nodes | they hold still at the BUFEN edges |
| CPB, MPU | 1 pF on PB, 0.5/40 um pull-up | the tail turns on and off over about 1 us |

## Figures

The table holds the figures of the design runs. The rows as signed off, from the CI run of commit 08e89df, are in the README and the datasheet, where waking after MODE rises takes 29.6 us to 43.2 us and after BUFEN rises 24.9 us to 38.3 us.

Block runs use VREF from a source and PG from a diode built like the core mirror's input (99 fingers and one) at 5 uA (4.5 uA at ss, 5.5 uA at ff), with the ADC load of benches/adc_load.inc. `make buffer` runs the tt case. The corners and the whole-circuit runs were scratch decks outside the repository. The whole circuit is on the schematic netlists of every cell, the core included (not its extracted layout), in low-noise mode at code 16, and starts from the operating point guide.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| offset, no load (mV) | -0.001 | -0.032 | 0.026 | whole circuit |
| offset, 2 uA (mV) | -0.002 | -0.034 | 0.026 | whole circuit |
| offset over 30 samples, sigma and worst (mV) | 0.62, 1.50 | | | block, tt mismatch libraries |
| phase margin at 20 pF and 200 pF (deg) | 79.8, 65.7 | 80.8, 67.2 | 78.7, 64.2 | block, Tian's probe, 2 uA |
| kick residue at 20 pF (mV) | 0.041 | 0.087 | 0.012 | whole circuit, 2 uA |
| kick residue at 200 pF (mV) | 0.022 | 0.159 | 0.025 | whole circuit at ss, block at tt and ff |
| VREF move in the kick train at 20 pF (mV) | 0.19 | 0.14 | 0.25 | whole circuit |
| VREF move at BUFEN's fall and rise (mV) | 0.10, 0.16 | 0.08, 0.11 | 0.13, 0.22 | whole circuit, 200 pF |
| waking after BUFEN rises (us) | 35.5 | 45.3 | 26.5 | whole circuit, 200 pF, no DC load |
| waking after MODE rises, BUFEN high (us), before MBL and CK | 45.8 | 56.5 | 35.4 | whole circuit, 200 pF, no DC load |
| noise at VREFBUF, 10 kHz (nV/rtHz) | 204 | 203 | 210 | whole circuit .noise, 20 pF |
| PSRR at VREFBUF, 1 kHz (dB) | 55.8 | 53.9 | 56.1 | whole circuit .ac, 20 pF |
| buffer supply current with its bias copy (uA) | 7.50 | | | block, `make buffer` |

VREF at the same points gave 193, 192 and 197 nV/rtHz and 56.4, 54.5 and 56.7 dB. In the whole circuit at tt the supply rose from 20.53 uA with BUFEN = 0 to 27.66 uA with BUFEN = 1. In the block runs, waking from BUFEN overshot by up to 24 mV (ff, 200 pF) before it settled.

The operating points at ss with 2 uA leave the sinks 0.13 V above their saturation voltage (0.49 V against 0.35 V), the top mirror output 0.51 V (0.88 V against 0.37 V) and the tail 0.60 V. The follower is in weak inversion at every corner, and every device sees at most VDD.

With VREF's trim residual of up to 1.55 mV, the worst sample's 1.50 mV leaves VREFBUF within 3.1 mV of 1.200 V. The trim bench in the CI run of commit 08e89df put VREFBUF at 1.1965 V to 1.2023 V over the 30 samples (row vrefbuf_trim_mismatch), so that row has 0.5 mV in hand.

## Waking after MODE rises

Waking after MODE rises with BUFEN high first took 56.5 us at ss against 50 us (whole circuit on the schematic netlists, 200 pF and 2 uA). NB started from 0 V, and the 0.27 uA copy took about 12 us to charge the 2.4 pF of gate on it before the fold could run. Two parts now start NB sooner:

- MBL, a 0.3/20 um copy on PG, feeds NB about 12 nA in both modes, so NB rests near one threshold (0.55 V to 0.70 V) in low-power mode.
- CK, 0.3 pF from MODEI to NB, lifts NB most of the rest of the way at MODE's rise.

NB now reaches 95 % of its final value 4 us after the edge instead of 12 us. The whole circuit on the schematic netlists at ss took 43.0 us (a copy of the modeswitch deck stopped at 1.6 ms), and the block deck 39.1 us at ss, 35.7 us at tt and 32.6 us at ff. MBL adds 12 nA to the low-power supply current.

Doubling the slew assist (MPA2 at 8 um) was tried as well. It cut waking at ss by only 4 us and overshot VREFBUF by 37 mV to 132 mV, because the follower's gate runs ahead of VREFBUF by the extra VGS of the charging current and the fold can pull it back only slowly once the assist lets go. MPA2 went back to 4 um.

## Open

- Waking at power-up with both BUFEN and MODE high was not run in this note's decks. The powerup bench measures it (row buffer_startup, 110 us to 151 us in the CI run of commit 08e89df).
- Nets of the switched-off buffer (its tail, the top of the fold, the cascode bias, the follower's drain) rest on subthreshold currents. In low-power mode at ss this leaves DC sweeps of the whole circuit sensitive to the solver's path (design note on simulator options). Minimum switches that hold three of them at a rail were tried and did not change that, so they were not kept.

## Failures met

- Gating the NB copies at their gates through a pass switch delayed the first stage by 16 us, because the 0.3 uA copy had to charge about 4 pF of gate at every BUFEN edge (block waking deck, tt). The copies now keep their gates on NB and BUFEN opens their drains.
- With 0.6 uA sinks below a 1.0 uA tail, MIS took more than its sink while slewing, the tail rose and MIR conducted, so the assist let go with VREFBUF at 0.39 V and waking took 140 us (block, tt). The sinks now carry 0.9 uA against a 0.8 uA tail.
- A comparator-driven assist switched off about 1 us late and overshot VREFBUF by 215 mV to 315 mV (block, 200 pF, all corners). The assist is now proportional to the excess current, and its PMOS diode decayed in subthreshold and left a slow tail until the bleed MPL was added.
- BUFEN's fall moved VREF by 1.41 mV (whole circuit, tt, 200 pF). The fast pull-down of VREFBUF dragged SENSE down within nanoseconds, and then PB, lifted within 10 ns, stepped the tail through MT's gate-drain capacitance. MPD was made weak and PB was slowed with CPB and a weak MPU, which brought the move to 0.5 mV.
- A kick at 20 pF moved VREF by 1.03 mV at tt and 1.11 mV at ff (block, VREF behind 5 kohm and 2 pF), because the tail followed SENSE and coupled through MIR's gate capacitance. CT (2 pF) on the tail brought it to 0.22 mV and 0.25 mV.
- In low-power mode the whole circuit's operating point failed with the buffer off, since the fold nodes had no DC path once CF1 and CF2 were added (tt, MODE-rise deck). MFR1 and MFR2 now pull them weakly to VSS while the buffer is off.

## Planted fault

tests/faults/buffer_cc_return.patch returns CC to VREFBUF instead of VSS. The offset stays as it was (-0.001 mV, -0.034 mV and 0.030 mV at tt, ss and ff), while the phase margin at 200 pF falls to about 10 degrees (8.5 at tt, 10.2 at ss) and the kick residue at 200 pF becomes 3.85 mV, 1.64 mV and 7.85 mV (block kick deck, 2 uA), against 0.3 mV. In the CI run of commit 08e89df it failed kick_residue at every corner of the whole circuit (design note on the planted faults).
