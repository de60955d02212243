captwin supply rejection, low-noise mode

.include spice/captwin.spice
.include benches/operating_point.inc
.param mode=1

vsupply vdd_source 0 dc {vdd} ac 1
rsupply vdd_source vdd 1
vmode mode_source 0 {vdd}
rmode mode_source mode 1k
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1

.control
op
let vref_op = v(vref)
print vref_op
* a run that settled in the zero-current state has no figure
if abs(vref_op - 1.2) < 0.05
  ac dec 10 10 10meg
  let at_1k = abs(frequency - 1k) lt 0.01
  let gain_1k = vecmax(at_1k * mag(v(vref)))
  let psrr_1k_db = -20 * log10(gain_1k)
  print psrr_1k_db
end
.endc
.end
