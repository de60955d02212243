captwin buffer under the ADC's kick train, low-noise mode

.include spice/captwin.spice
.include benches/adc_load.inc

* The supply and every pin rise in 1 us from all nodes at zero, and the kicks start once VREF
* and VREFBUF rest. Starting this way lets KLU solve the run, which is several times faster on
* the extracted core than an operating point from the guide, since that needs SPARSE.
.param train_kicks=5 train_start=150u
.csparam kicks_run={train_kicks} t_kick_s={train_start}
.csparam stop_s={train_start + train_kicks*10u}

vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
vmode mode_source 0 pwl(0 0 1u {vdd})
rmode mode_source mode 1k
vtrim4 trim4_source 0 pwl(0 0 1u {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vbufen bufen_source 0 pwl(0 0 1u {vdd})
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
xadc vrefbuf adc_load cl_pf={cl_pf} idc=2u kicks={train_kicks} t_kick={train_start}

.save v(vref) v(vrefbuf)

.control
tran 0.2u $&stop_s uic

* REST BEFORE THE TRAIN
let rest_from = t_kick_s - 50u
let rest_to = t_kick_s - 1u
meas tran vref_rest avg v(vref) from=$&rest_from to=$&rest_to
meas tran vrefbuf_rest avg v(vrefbuf) from=$&rest_from to=$&rest_to
meas tran vref_early find v(vref) at=$&rest_from
meas tran vrefbuf_early find v(vrefbuf) at=$&rest_from
meas tran vref_late find v(vref) at=$&rest_to
meas tran vrefbuf_late find v(vrefbuf) at=$&rest_to
let rest_drift_mv = max(abs(vref_late - vref_early), abs(vrefbuf_late - vrefbuf_early)) * 1000
print vref_rest vrefbuf_rest rest_drift_mv

* RESIDUE AT THE END OF EACH PERIOD
* Read 20 ns ahead of the next connection, or of the end of the run after the last kick.
let residue_mv = 0
let last_mv = 0
let last_change_mv = 0
let kick = 1
while kick le kicks_run
  let period_end = t_kick_s + kick * 10u - 20n
  meas tran vrefbuf_end find v(vrefbuf) at=$&period_end
  let now_mv = (vrefbuf_end - vrefbuf_rest) * 1000
  echo kick $&kick residue $&now_mv mV
  let residue_mv = max(residue_mv, abs(now_mv))
  let last_change_mv = abs(now_mv - last_mv)
  let last_mv = now_mv
  let kick = kick + 1
end

* VREF DURING THE TRAIN
let in_train = time ge (t_kick_s - 0.5u)
let vref_move_mv = vecmax(in_train * abs(v(vref) - vref_rest)) * 1000
print last_mv last_change_mv

* A buffer that is not running or not at rest before the train, or a train that has not reached
* its repeating state by the last kick, has no figure.
let running = (abs(vref_rest - 1.2) lt 0.05) * (abs(vrefbuf_rest - 1.2) lt 0.05) * (rest_drift_mv lt 0.01)
if running
  if last_change_mv < 0.03
    print residue_mv
  end
  print vref_move_mv
end

* WAVEFORMS
* The first three periods of the train from 150 us, resampled onto a 20 ns grid in a plot of
* their own.
set run_plot = $curplot
setplot new
compose time start=148u stop=180u step=20n
setscale time
let vrefbuf = interpolate({$run_plot}.v(vrefbuf))
let vref = interpolate({$run_plot}.v(vref))
set wr_singlescale
set wr_vecnames
wrdata buffer_kick.txt vrefbuf vref
.endc
.end
