captwin output noise, low-noise mode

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
  noise v(vref) vsupply dec 10 100 100k
  setplot noise1
  let at_10k = abs(frequency - 10k) lt 1
  let vn_10k_nv = vecmax(at_10k * onoise_spectrum) * 1e9
  print vn_10k_nv
  set wr_vecnames
  wrdata noise.txt onoise_spectrum

  * VREFBUF
  if $buffer_running > 0
    noise v(vrefbuf) vsupply dec 10 100 100k
    setplot noise3
    let at_10k = abs(frequency - 10k) lt 1
    let vrefbuf_10k_nv = vecmax(at_10k * onoise_spectrum) * 1e9
    print vrefbuf_10k_nv
    wrdata noise_vrefbuf.txt onoise_spectrum
  end
end
.endc
.end
