# READY threshold at half the core current

captwin_ready compares a copy of IC (MCP, a third of a mirror unit) with a threshold taken from the follower current. The follower carries VREF over the divider, so while VREF is at its value the threshold follows IC through resistor ratios. The threshold is copied from the FD diode through MTP, MTD and MTS.

## What failed

The trim bench's operating points over the 30 mismatch samples at tt put READY at 0 V in low-noise mode on samples 23 and 27, at 0 C, with VREF trimmed within 1 mV of 1.200 V (own row ready_mismatch, `signoff sim signoff/captwin.toml trim --corner tt_3v3_27c` on commit 6a05b8f). With the comparator node held at 1.65 V in a scratch copy of the cell, the IC copy stood at 0.97 and 1.00 of the threshold there.

Cause: only the one-unit follower section MF1 drained through FD. In low-noise mode MF1 shares the follower current with the 99 fingers of MF99, which sit behind the switch MSF, in the ratio that their threshold difference sets. A single 1 um by 1 um finger against 99 gives a share of 1.04 % with no mismatch and 0.6 % to 1.5 % over the samples. In low-power mode MF1 carries the whole follower current, so READY held there. Even without mismatch the IC copy was 1.39 times the threshold in low-noise mode and 1.65 times in low-power mode, so READY tripped at 72 % and 61 % of the nominal IC.

## Fix

- MF99 drains into FD as well, through MFD99, a switched diode section beside MFD, so FD measures the whole follower current in both modes. MSFD cuts MFD99 in low-power mode, as MSD cuts MD99. MTP is matched to the average of all the FD units, not to one finger.
- MFD99 has 112 units, not 99. The follower carries 2.35 IC in low-noise mode and 2.05 IC in low-power mode (divider and base currents), so with 113 units in all each unit carries the same share of IC in both modes.
- MTS is 0.41/36 um instead of 0.41/30 um, so the threshold is half the nominal IC copy.
- MPDF ties DF, the drain of the cut section, to VDD in low-power mode. Without it the trim bench's low-power operating point at ss failed under KLU, SPARSE with the guide ran past its 900 s limit, and only SPARSE alone found it, 17 minutes into the run.

With the comparator node held at 1.65 V the IC copy is now 1.98 times the threshold in low-noise mode and 2.00 times in low-power mode at tt and 27 C, and 2.00 and 2.02 times at ss, so the comparator trips at 50 % of the nominal IC in each mode. The ratio moves from 1.89 at 0 C to 2.13 at 70 C, because IC is PTAT and the follower current is not. Over the 30 samples it stays between 1.55 and 2.49 in both modes. These ratios come from scratch runs of the trim bench's held decks on the extracted core, with a 1.65 V source on the comparator node.

## Figures

- ready_mismatch: READY at VDD at every operating point of all 30 samples, in low-noise mode from 0 C to 70 C and from 3.0 V to 3.6 V and in low-power mode at 27 C (`signoff sim signoff/captwin.toml trim --corner tt_3v3_27c`, extracted core, other cells as schematics).
- The READY rows at the three corners stay met, from `signoff sim signoff/captwin.toml powerup modeswitch edges`: startup 253 us to 523 us, switch_ready 0.018 us to 0.023 us, ready_early at least 98.5 %, edge_ready and dip_ready at most 0.0005 % and 0.0035 % of VDD.
- Fixed-supply power-up runs at ss and 0 C (the powerup bench with `--at vdd=2.7,2.65`): READY rises at 2.70 V in low-noise mode (634 us) and at 2.65 V in low-power mode (586 us), and stays low at 2.65 V in low-noise mode, as before.

Adding MFD99 and MSFD moves the kit's mismatch draws of every cell after captwin_amp, so the samples of captwin_bias, captwin_startup, captwin_ready and captwin_buffer are new draws of the same seeds. vrefbuf_trim_mismatch now spans 1.1974 V to 1.2025 V against 1.1980 V to 1.2019 V before.

The trim bench reads low-power READY at 27 C only. A second sweep out of 27 C in low-power mode restarts the operating point, which is what failed at ss. The low-power ratio at 0 C and 70 C comes from the scratch runs above.

## Operating point of the loop bench

With this change, the loop bench's KLU operating point from all nodes at zero failed at tt in low-noise mode. Raising the iteration limits moved the failure to ss in low-power mode, and SPARSE from zero took up to 11 minutes a run. The loop bench now includes the operating-point guide of the small-signal benches and solves it on KLU with direct Newton (up to 500 iterations), which reached the running state at all six corner and mode runs in 11 s to 26 s. The buffer's loop bench lost its operating point at tt in the same way in the CI run of commit 395dd4a, and takes the same remedy (all six runs reached the running state from the guide, 8 s to 19 s each). The guide no longer selects SPARSE itself. The decks that want SPARSE from gmin stepping (the low-noise fixture, buffer_dc and the trim bench's third attempt) add that option beside the include.
