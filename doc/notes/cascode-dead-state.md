# Cascode bias could settle in a dead state

captwin_bias then made VCG from three NMOS diodes on a PMOS copy of pg. After the amplifier sections were refingered (ng = 99), the low-noise power-up at tt and later at ss settled with VCG near 0.4 V, both cascodes off, the HBTs saturated with their collectors near 0.3 V, pg near VDD and ng floating at 2.2 V to 2.6 V. VREF sat at 1.3 V to 1.6 V with the start-up leg off, because the bases were high.

Cause: the cascode bias needs mirror current, and the mirror needs the cascodes on. The start-up leg, which senses the bases, cannot see this state.

Attempts:
- Bias from a copy of the follower current (fd). The dead state went away, but the follower current surges while VREF is pulled up, VCG followed to 3 V, and low-power mode fell into a 450 us relaxation oscillation. Reverted.
- Start-up sense on the Q2 collector. The collector floats up through Cc while the cascode is off, so the leg never injected. Reverted.

Fix: MBK, an NMOS follower from VDD with its gate on ng and its source on VCG, in captwin_bias. Whenever ng is up it holds VCG at least a threshold below ng, so the cascodes conduct. In normal operation its VGS runs from -0.35 V at ss to +0.02 V at ff, far below threshold, and the .op of the loop bench puts its current under 1e-18 A at every corner. Power-up then reaches the running state at every corner in both modes.

The failing runs were power-up transients of the powerup stimulus on SPICE netlists of the cells written before the schematics, at tt, ss and ff. The fixed circuit is checked by the powerup bench at every corner.

VCG now sits about 1.2 V above the bases, through two PMOS followers on copies of pg (design note on the collector-emitter voltage after a fast supply edge). Those copies are still dead while the mirror is, so MBK keeps its job.
