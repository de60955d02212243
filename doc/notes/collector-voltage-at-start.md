# Collector-emitter voltage after a fast supply edge

The edges bench prints vce_max_v, the largest collector-emitter voltage of Q1 and Q2 over the whole run, read from the core's collector and emitter nets. The own row hbt_vce holds it to the specification's 1.5 V after a 1 us ramp from 0 V and after the 1 us return from a 100 us dip to 1.0 V, in both modes at every corner. The kit's npn13G2 card gives vce_max = 1.6 V.

## What failed

With VCG from three NMOS diodes on a PMOS copy of pg, a 1 us ramp in low-power mode took Q2 to 2.20 V at tt, 2.06 V at ss and 2.00 V at ff, and the return from a dip to 1.68 V, 1.81 V and 1.50 V. Low-noise mode stayed at or below 1.17 V, and every operating point at or below 1.17 V. Figures from `signoff sim signoff/captwin.toml edges` on commit bad3d02 with the bench's new reading (extracted core, other cells as schematics).

Read off the nodes at tt, low-power ramp:
- While the start-up leg injects, pg sits at 1.8 V to 2.0 V against 2.47 V running. MB's current rises about thirteen times and VCG peaks at 2.89 V (2.24 V running).
- With VCG that high the Q2-side cascode is in triode, so C2 follows pg up to 1.8 V while the bases are still at 0.3 V and Q2 carries nothing.
- NG then rises from 0.6 V to 1.7 V, and Cc lifts C2 further, to 2.29 V at 15 us. A cascode can only feed current into C2, so only Q2 can take that charge away, and Q2 is still off.

In low-noise mode the core current is a hundred times larger and pulls C2 down before VCG peaks.

## Fix

- captwin_bias takes VCG from the bases through two PMOS source followers (MS1 and MS2, 1u/1u, each in its own well, fed by MB and MB1, half a mirror unit each). VCG sits about 1.2 V above the bases, so it comes up with the bases instead of with the start-up leg's pull on pg. MBK still holds VCG a threshold below ng, so the cascodes cannot sit off with the mirror dead.
- captwin_startup gains MI2, three times MX, which pulls C2 down while the leg injects, so the charge that Cc puts on C2 has a path while Q2 is off. MI keeps its six times MX into pg, so the leg starts the mirror through MI even before VCG is up. At running X sits below 30 mV and MI2 is off.

Running, the collectors now sit 0.17 V (ff) to 0.35 V (ss) above the bases, 1.19 V to 1.39 V, where the diodes gave 1.16 V to 1.48 V.

## Attempts

Scratch runs of the edges bench's decks at tt, low-power ramp, unless noted:

| step | change | Q2 | Q1 | result |
|---|---|---|---|---|
| 1 | MI2 (six times MX) at C2 beside MI | 1.65 V | 1.50 V | VCG still surged to 2.91 V, and C2 followed pg through the cascode in triode |
| 2 | the whole injection moved from pg to C2 | | | the core never started: VCG needs pg's current, and the injection needs VCG |
| 3 | VCG from the bases, diodes removed | 1.50 V | 1.06 V | no margin; Cc lifted C2 0.3 V above the cascode's own level |
| 4 | step 3 with MI and MI2 at three times MX each | 0.92 V | 1.04 V | 1.12 V at ss, but the low-noise start took 57 us to settle at ss (32 us before), and buffer_wake at ss printed no figure, since VREFBUF still drifted 45 uV before BUFEN fell |
| 5 | step 3 with MI at six times MX and MI2 at three | | | the figures below |

## Figures

From `signoff sim signoff/captwin.toml edges` on the changed circuit before it was committed (extracted core, other cells as schematics), largest collector-emitter voltage of either HBT:

| corner | low-power ramp | low-power dip | low-noise ramp | low-noise dip |
|---|---|---|---|---|
| tt | 1.09 V | 1.08 V | 0.95 V | 0.96 V |
| ss | 1.15 V | 1.15 V | 1.07 V | 1.07 V |
| ff | 0.98 V | 0.91 V | 0.78 V | 0.86 V |

Outside the bench, on the same decks changed by hand, the largest was 1.23 V: a dip to 0 V for 100 us at every corner (1.16 V at ss, low-power), a 5 ms ramp (1.07 V), ss at 3.6 V (1.22 V), ff at 3.0 V (0.91 V), sf at 0 C and 3.6 V (1.12 V), fs at 70 C and 3.0 V (1.00 V), and the modeswitch bench's MODE edges at each corner (1.23 V at ss). The low-power start is faster than before (settle_us 212 us at ss against 305 us), the low-noise start settles in 28 us at ss against 32 us, and edge_peak, edge_ready and dip_ready moved by under 2 mV and 0.0001 %.

The loop bench's operating point at ss in low-power mode, and the model bench's buffer block at tt, now need more than the default 100 direct Newton iterations; both decks set itl1 = 500 (gmin and source stepping after a failed Newton end in NaN or a singular matrix).
