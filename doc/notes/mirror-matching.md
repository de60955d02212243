# Low-power mirror sizing

In low-power mode the one-unit sections of the PMOS mirror (MD1 on Q2's side, MO1 on Q1's side) carry the whole matching of the loop. Each is now a 4 x 4 array of the 0.3 um by 5 um finger that the 99-unit sections use: four strings of four fingers in series, in parallel. The array has the W/L of one finger, so both sections keep the same current density and the same VSG, with 16 times the gate area of the first cut.

`make mirror` runs captwin_amp alone at the tt running state over the 30 fixed seeds (mismatch libraries, `setseed` and `mc_source` for each sample). Ideal sinks stand for the collectors and NG is held where the loop puts it, so the current into the NG source is the error between the halves. It also reads the PG pole from an AC run of the first sample.

## Results

Mirror bench at tt, schematic cell. The VREF figure uses 0.56 V for each unit of error, which the whole-circuit runs in the design note "Low-power VREF at the low-noise trim code" confirm within 10 %.

| one-unit section | gate area | error sigma, low-power | VREF sigma | PG pole, low-power | PG pole, low-noise |
|---|---|---|---|---|---|
| 0.3/5 um, first cut | 1.5 um2 | 3.82 % | 21.4 mV | 47.8 kHz | 7.77 MHz |
| 0.6/10 um, both sections scaled | 6 um2 | 1.88 % | 10.5 mV | 11.6 kHz | 1.87 MHz |
| 4 x 4 of 0.3/5 um, now | 24 um2 | 1.07 % | 6.0 mV | 43.9 kHz | 6.49 MHz |

The low-noise error sigma is 0.40 %, which the trim removes. The cascodes and the follower were checked in the whole circuit and add less than 0.05 mV.

## Why not scale the finger

Scaling W and L together keeps W/L but not VSG. At 45 nA per unit (tt) a 0.3/5 finger needs 832.6 mV, 0.6/10 needs 862.0 mV and 1.2/20 needs 875.4 mV, while the 2 x 2 and 4 x 4 arrays of the 0.3/5 finger need 831.6 mV and 831.1 mV (scratch .op runs, same offsets at ss and ff). With both sections scaled to 0.6/10 the density stayed equal, but two things broke:
- PG moved 29 mV, and the READY and bias copies, which are 0.3/5 and 0.3/10 devices on PG, moved with it. ready_ic1_pct in low-power mode rose to 145 % to 163 %, from 82 % to 100 % before.
- The 99-unit sections had four times the area. When MODE falls their drains rise to VDD and their channel charge kicks PG up by about 70 mV, the same in both designs, but four times the PG capacitance took four times as long to recover, so VREF sagged to 63 mV below 1.200 V at ff against 32 mV before (modeswitch bench, ff, the amplifier change alone). The sleep_entry row failed.

Keeping the 99-unit sections as they were and building the one-unit section from the same finger avoids both. sleep_entry is now 26.1 mV at tt, 19.2 mV at ss and 36.6 mV at ff.

## PG pole against the loop crossover

The crossovers are from the loop bench, the poles from the mirror deck run at each corner's libraries, temperature and supply with that corner's collector current (30.5 nA at ss, 75.8 nA at ff), as scratch runs.

| corner | low-power pole | low-power crossover | low-noise pole | low-noise crossover |
|---|---|---|---|---|
| tt | 43.9 kHz | 2.14 kHz | 6.49 MHz | 304 kHz |
| ss | 39.3 kHz | 1.48 kHz | 6.47 MHz | 253 kHz |
| ff | 51.0 kHz | 3.46 kHz | 6.49 MHz | 368 kHz |

The pole stays at least 15 times above the crossover, and the phase margin is 90.9 to 92.2 degrees in both modes.
