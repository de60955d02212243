captwin MODE switches in R1 and RE against the resistors they serve, low-noise mode

* The core with the real captwin_switch at code 16 and MODE high. The bases are held
* low, so the HBTs are off and the emitter currents of the running state are forced
* into the two emitter nodes instead. Every node then sits near its running voltage.

.include build/captwin_core.spice
.include build/captwin_switch.spice

vsupply vdd 0 {vdd}
vmode mode 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vbase b 0 0
ie2 0 e2 5u
ie1 0 q1_emitter 5u

xcore 0 0 b e2 r1m q1_emitter re1 re2 t1 t2 t3 t4 0 l0 l1 l2 l3 l4 t1 t2 t3 t4 0 captwin_core
xswitch vdd 0 mode trim4 trim3 trim2 trim1 trim0 modei modeb r1m q1_emitter re1 re2 t1 t2 t3 t4 tap b foot l0 l1 l2 l3 l4 captwin_switch

.control
op
let r1_kohm = (v(e2) - v(r1m)) / 5u / 1k
let mr1_ohm = (v(r1m) - v(q1_emitter)) / 5u
let re_kohm = v(q1_emitter) / 10u / 1k
let mre_ohm = (v(re1) - v(re2)) / 10u
let mr1_pct = mr1_ohm / (r1_kohm * 1k) * 100
let mre_pct = mre_ohm / (re_kohm * 1k) * 100
print r1_kohm mr1_ohm mr1_pct
print re_kohm mre_ohm mre_pct
.endc
.end
