captwin poly resistor noise against 4kTR

* One rppd and one rhigh divider unit, each fed by a 1 uA current source, at 27 C.

.temp 27
irppd 0 a dc 1u ac 1
xrppd a 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
irhigh 0 b dc 1u ac 1
xrhigh b 0 0 rhigh w=0.5e-6 l=176e-6 m=1 b=0

.control
op
let rppd_kohm = v(a) / 1u / 1k
let rhigh_kohm = v(b) / 1u / 1k
let rppd_4ktr_nv = sqrt(4 * 1.380649e-23 * 300.15 * rppd_kohm * 1k) * 1e9
let rhigh_4ktr_nv = sqrt(4 * 1.380649e-23 * 300.15 * rhigh_kohm * 1k) * 1e9
print rppd_kohm
print rppd_4ktr_nv
print rhigh_kohm
print rhigh_4ktr_nv

* NOISE AT 100 KHZ
noise v(a) irppd dec 2 10k 100k
let rppd_noise_nv = noise1.onoise_spectrum[2] * 1e9
print rppd_noise_nv
noise v(b) irhigh dec 2 10k 100k
let rhigh_noise_nv = noise3.onoise_spectrum[2] * 1e9
print rhigh_noise_nv
.endc
.end
