captwin supply rejection, low-noise mode

.include benches/low_noise_fixture.inc

.control
op
let vref_op = v(vref)
print vref_op
* an operating point away from the running state has no figure
if abs(vref_op - 1.2) < 0.05
  ac dec 10 10 10meg
  let at_1k = abs(frequency - 1k) lt 0.01
  let gain_1k = vecmax(at_1k * mag(v(vref)))
  let psrr_1k_db = -20 * log10(gain_1k)
  print psrr_1k_db
  let psrr_db = -20 * log10(mag(v(vref)))
  set wr_vecnames
  wrdata psrr.txt psrr_db
end
.endc
.end
