# Low-power VREF misses the stretch row lp_vref

Seen: the trim bench's lp_delta_mv (low-power VREF at the code picked in low-noise mode, distance from the low-noise VREF at 27 C) is 2.0 mV at tt, 3.9 mV at ff and 5.55 mV at ss, against the stretch limit of 4 mV. Over the 30 fixed-seed mismatch samples at tt it runs from 0.8 mV to 94 mV. Figures from `signoff run signoff/captwin.toml` on the schematic (the trim bench's command logs under build/signoff/captwin/spec/trim/).

Cause: the only trim string is the rppd string at the ground end of RE's low-noise part. In low-power mode RE is about 150 times larger (5.5 Mohm in the core cell), so the string moves the low-power VREF by a small fraction of its low-noise step, and the low-noise code leaves the low-power VREF at its own untrimmed value. At the corners that leaves the systematic gap between the two modes. Over the samples the low-power error does not follow the low-noise error (sample 22 is 10 mV high in low-noise mode and 0.8 mV off in low-power mode; sample 25 is 28 mV high and 94 mV off), which points at mismatch in devices that only low-power mode leans on, such as the one-unit sections of the mirror and cascodes and the rhigh sections of R1 and RE. No run has separated those shares yet.

Fix, not built yet: a second rhigh string in RE's low-power part, switched by the same TRIM bits, as the plan's section on trim and switches says. It would correct the part of the low-power error that tracks the low-noise one; the sample spread would also need the low-power devices sized for matching. The row stays in signoff/pending with its best figure (2.0 to 5.55 mV at the corners). No attempt at the fix has been run yet.
