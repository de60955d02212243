captwin mirror matching between the Q1 and Q2 halves over mismatch samples

* captwin_amp alone at the running state of tt, 3.3 V, 27 C, code 16, read off the
* whole circuit's operating point. Ideal sinks stand for the collectors and NG is held
* where the loop puts it, so the current into vng is the mirror's error.

.include build/captwin_amp.spice

vsupply vdd 0 3.3
vmodei modei 0 0
vmodeb modeb 0 3.3
vcg vcg 0 2.212
vng ng 0 2.058
vvref vref 0 1.199
isink1 c1 0 44.8n
isink2 c2 0 dc 44.8n ac 1
xamp vdd 0 pg ng vcg c1 c2 vref fd modei modeb captwin_amp

.control
let samples = 30
let ic_lp = 44.8n
let ic_ln = 4.98u
let error_lp = vector(samples)
let error_ln = vector(samples)
let poles = vector(2)

* The first parse draws an unseeded sample, so every sample, the first included, is
* drawn again from its own seed.
let sample = 0
while sample < samples
  let seed = sample + 1
  setseed $&seed
  mc_source

  * LOW-POWER MODE, one-unit sections only
  op
  let error_lp[sample] = i(vng) / ic_lp * 100

  * PG POLE, first sample
  if sample = 0
    ac dec 50 10 100meg
    let gain = mag(i(vng))
    let gain_dc = gain[0]
    meas ac pole_hz when gain=gain_dc/sqrt(2) fall=1
    let poles[0] = pole_hz
  end

  * LOW-NOISE MODE, both sections
  alter vmodei dc=3.3
  alter vmodeb dc=0
  alter vcg dc=2.211
  alter vng dc=2.064
  alter vvref dc=1.200
  alter isink1 dc=4.98u
  alter isink2 dc=4.98u
  op
  let error_ln[sample] = i(vng) / ic_ln * 100

  if sample = 0
    ac dec 50 10 100meg
    let gain = mag(i(vng))
    let gain_dc = gain[0]
    meas ac pole_hz when gain=gain_dc/sqrt(2) fall=1
    let poles[1] = pole_hz
  end
  destroy all
  let sample = sample + 1
end

* SPREAD OF THE CURRENT ERROR, percent of IC
let mirror_lp_mean_pct = mean(error_lp)
let mirror_lp_sigma_pct = sqrt(mean((error_lp - mirror_lp_mean_pct)^2) * samples / (samples - 1))
let mirror_lp_worst_pct = vecmax(abs(error_lp))
let mirror_ln_mean_pct = mean(error_ln)
let mirror_ln_sigma_pct = sqrt(mean((error_ln - mirror_ln_mean_pct)^2) * samples / (samples - 1))

* VREF moves about 0.56 V for each unit of error in low-power mode
let vref_lp_sigma_mv = mirror_lp_sigma_pct / 100 * 0.56 * 1e3
let pg_pole_lp_khz = poles[0] / 1e3
let pg_pole_ln_khz = poles[1] / 1e3
print error_lp
print mirror_lp_mean_pct mirror_lp_sigma_pct mirror_lp_worst_pct vref_lp_sigma_mv
print mirror_ln_mean_pct mirror_ln_sigma_pct
print pg_pole_lp_khz pg_pole_ln_khz
.endc
.end
