captwin core base voltage against temperature at balanced collector currents

* The core is held at IC1 = IC2 by an ideal servo on the bases that belongs to this bench alone.
* Collectors sit at 1.3 V as the cascodes hold them. Low-noise mode, code 16.

.include build/captwin_core.spice

.param mode=1
vcollector1 c1_source 0 1.3
vcollector2 c2_source 0 1.3
vsense1 c1_source c1 0
vsense2 c2_source c2 0
xcore c1 c2 b e2 r1m ne re1 re2 t1 t2 t3 t4 0 l0 l1 l2 l3 l4 t1 t2 t3 t4 0 captwin_core

* MODE SWITCHES AND TRIM CODE 16, as closed switches of 1.7 ohm where the switch cell puts them
rr1 r1m ne {100 + (1-mode)*1e12}
rre re1 re2 {100 + (1-mode)*1e12}
rt0 re2 t1 1.7
rt1 t1 t2 1.7
rt2 t2 t3 1.7
rt3 t3 t4 1.7

* SERVO: pushes current into the base node until both collector currents agree
gservo 0 b cur='(i(vsense1) - i(vsense2)) * 1e3'
rservo b 0 1e9

.control
dc temp 0 70 1
let vb = v(b)
let ic1 = i(vsense1)
meas dc vb_0c find vb at=0
meas dc vb_27c find vb at=27
meas dc vb_70c find vb at=70
meas dc vb_max max vb
meas dc vb_min min vb
meas dc ic_27c find ic1 at=27
let vb_27c_v = vb_27c
let vb_box_ppm = (vb_max - vb_min) / (vb_27c * 70) * 1e6
let ic_27c_ua = ic_27c * 1e6
print vb_27c_v vb_box_ppm ic_27c_ua
.endc
.end
