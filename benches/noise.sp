captwin output noise, low-noise mode

.include benches/low_noise_fixture.inc

.control
op
let vref_op = v(vref)
print vref_op
* an operating point away from the running state has no figure
if abs(vref_op - 1.2) < 0.05
  noise v(vref) vsupply dec 10 100 100k
  setplot noise1
  let at_10k = abs(frequency - 10k) lt 1
  let vn_10k_nv = vecmax(at_10k * onoise_spectrum) * 1e9
  print vn_10k_nv
  set wr_vecnames
  wrdata noise.txt onoise_spectrum
end
.endc
.end
