captwin buffer alone with the ADC load at 20 pF and 200 pF

* VREF comes from an ideal source, and PG from a diode built like the core mirror's input
* (99 fingers and one, 0.3u/5u each) carrying the core's 5 uA, so the bias copy sees the
* PG it will see in low-noise mode. The figures are the buffer's own, without the core.

.include build/captwin_buffer.spice
.include ../../benches/adc_load.inc

.param vdd=3.3

* SUPPLY, BIAS AND PINS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
ipg pg 0 5u
xpg99 pg pg vdd vdd sg13_hv_pmos w=29.7u l=5u ng=99 m=1
xpg1 pg pg vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1 m=1
vvref vref 0 1.2
vmodei modei 0 {vdd}
vmodeb modeb 0 0
vbufen bufen_source 0 {vdd}
rbufen bufen_source bufen 1k

* BUFFER AT 20 PF
xbuffer20 vdd 0 pg vref modei modeb bufen vrefbuf20 sense20 captwin_buffer
xadc20 vrefbuf20 adc_load cl_pf=20 kicks=10 t_kick=60u
iload20 vrefbuf20 0 0
vprobe20 vrefbuf20 sense20 dc 0 ac 1
iprobe20 0 sense20 dc 0 ac 0

* BUFFER AT 200 PF
xbuffer200 vdd 0 pg vref modei modeb bufen vrefbuf200 sense200 captwin_buffer
xadc200 vrefbuf200 adc_load cl_pf=200 kicks=10 t_kick=60u
iload200 vrefbuf200 0 0
vprobe200 vrefbuf200 sense200 dc 0 ac 1
iprobe200 0 sense200 dc 0 ac 0

.nodeset v(vrefbuf20)=1.2 v(vrefbuf200)=1.2 v(xbuffer20.fg)=2.05 v(xbuffer200.fg)=2.05
.options method=gear reltol=1e-4

.control
* OFFSET AND SUPPLY CURRENT, no load and 2 uA
op
let offset_mv = (v(vrefbuf200) - v(vref)) * 1000
let idd_ua = (-i(vsupply) - 5u) / 2 * 1e6
print offset_mv idd_ua
alter iload20 dc=2u
alter iload200 dc=2u
op
let offset_2u_mv = (v(vrefbuf200) - v(vref)) * 1000
print offset_2u_mv

* LOOP GAIN, Tian's probe at both loads
ac dec 20 1 100meg
let voltage_loop20 = -v(vrefbuf20) / v(sense20)
let voltage_loop200 = -v(vrefbuf200) / v(sense200)
set voltage_plot = $curplot
alter vprobe20 acmag=0
alter vprobe200 acmag=0
alter iprobe20 acmag=1
alter iprobe200 acmag=1
ac dec 20 1 100meg
let current_loop20 = -i(vprobe20) / (1 + i(vprobe20))
let current_loop200 = -i(vprobe200) / (1 + i(vprobe200))
let t20 = ({$voltage_plot}.voltage_loop20 * current_loop20 - 1) / ({$voltage_plot}.voltage_loop20 + current_loop20 + 2)
let t200 = ({$voltage_plot}.voltage_loop200 * current_loop200 - 1) / ({$voltage_plot}.voltage_loop200 + current_loop200 + 2)
let t20_mag = mag(t20)
let t200_mag = mag(t200)
let t20_phase = cph(t20) * 180 / pi
let t200_phase = cph(t200) * 180 / pi
meas ac crossover20_hz when t20_mag=1 fall=1
meas ac phase20_deg find t20_phase at=crossover20_hz
meas ac crossover200_hz when t200_mag=1 fall=1
meas ac phase200_deg find t200_phase at=crossover200_hz
let pm_20_deg = 180 + phase20_deg
let pm_200_deg = 180 + phase200_deg
let gain_1hz_db = 20 * log10(t200_mag[0])
print gain_1hz_db pm_20_deg pm_200_deg

* WAKING FROM BUFEN, then the kick train with 2 uA
* BUFEN rises at 10 us and the first kick comes at 60 us.
alter @vbufen[pwl] = [ 0 0 10u 0 10.01u 3.3 ]
tran 5n 160u
meas tran base20 avg v(vrefbuf20) from=50u to=59.9u
meas tran base200 avg v(vrefbuf200) from=50u to=59.9u
let wake_window = (time gt 10u) * (time lt 60u)
let wake_off = (abs(v(vrefbuf200) - base200) gt 0.3m) * wake_window
let wake_us = vecmax(wake_off * time) * 1e6 - 10
let worst20 = 0
let worst200 = 0
let k = 1
while k <= 10
  let at = 60u + k * 10u - 20n
  meas tran v20 find v(vrefbuf20) at=$&at
  meas tran v200 find v(vrefbuf200) at=$&at
  let worst20 = max(worst20, abs(v20 - base20))
  let worst200 = max(worst200, abs(v200 - base200))
  let k = k + 1
end
let kick_20_mv = worst20 * 1000
let kick_200_mv = worst200 * 1000
print wake_us kick_20_mv kick_200_mv
.endc
.end
