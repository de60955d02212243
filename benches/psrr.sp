captwin supply rejection, low-noise mode

.include benches/low_noise_fixture.inc

.control
op
let vref_op = v(vref)
let vrefbuf_op = v(vrefbuf)
print vref_op vrefbuf_op
* VREFBUF's figure needs a running buffer, read here because the analyses change the plot
set buffer_running = 0
if abs(vrefbuf_op - 1.2) < 0.05
  set buffer_running = 1
end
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

  * VREFBUF
  if $buffer_running > 0
    let buffer_gain_1k = vecmax(at_1k * mag(v(vrefbuf)))
    let vrefbuf_1k_db = -20 * log10(buffer_gain_1k)
    print vrefbuf_1k_db
    let vrefbuf_psrr_db = -20 * log10(mag(v(vrefbuf)))
    wrdata psrr_vrefbuf.txt vrefbuf_psrr_db
  end
end
.endc
.end
