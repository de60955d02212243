captwin mode change from low-power to low-noise and back

.include spice/captwin.spice
.include benches/adc_load.inc

.param t_rise=1.5m t_fall=2.0m
vsupply vdd_source 0 pwl(0 0 100u {vdd})
rsupply vdd_source vdd 1
vmode mode_source 0 pwl(0 0 {t_rise} 0 {t_rise+10n} {vdd} {t_fall} {vdd} {t_fall+10n} 0)
rmode mode_source mode 1k
vtrim4 trim4_source 0 pwl(0 0 100u {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
* BUFEN is high throughout, so the buffer wakes when MODE rises, and MODE alone holds it off
vbufen bufen_source 0 pwl(0 0 100u {vdd})
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* The largest decoupling capacitor and the full ADC current make the buffer's largest pull on
* its bias while VREF settles.
xadc vrefbuf adc_load cl_pf=200 idc=2u kicks=0

.save v(vref) v(ready) v(vdd) v(mode) v(vrefbuf)
* Q1's collector current is the drain current of its two cascode sections, because the
* extracted core merges the four parallel Q1 units and their device names are lost.
.save @n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] @n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]

.control
tran 0.1u 3m uic
let t_rise = 1.5m
let t_fall = 2.0m
let ic1 = @n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] + @n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran vref_lp avg v(vref) from=1.4m to=1.5m
meas tran vref_ln avg v(vref) from=1.95m to=2.0m
meas tran ic1_ln avg ic1 from=1.95m to=2.0m
meas tran vref_back avg v(vref) from=2.9m to=3.0m
meas tran vrefbuf_ln avg v(vrefbuf) from=1.95m to=2.0m
meas tran vrefbuf_at_rise find v(vrefbuf) at=1.5m

* WINDOWS
let after_rise = (time gt t_rise) * (time lt t_fall)
let after_fall = time gt t_fall

* SETTLING TO 1 MV
let off_band = abs(v(vref) - vref_ln) gt 1m
let t_last_off = vecmax(after_rise * off_band * time)
let settle_us = (max(t_last_off, t_rise) - t_rise) * 1e6

* READY AND Q1 CURRENT
let ready_low = v(ready) lt half
let t_ready = max(vecmax(after_rise * ready_low * time), t_rise)
let ic1_low = ic1 lt (0.5 * ic1_ln)
let t_ic1 = max(vecmax(after_rise * ic1_low * time), t_rise)
let ready_us = (max(t_ready, t_ic1) - t_rise) * 1e6
let ready_end = v(ready)[length(v(ready))-1]

* RETURN TO LOW-POWER MODE
let lp_return_mv = vecmax(after_fall * abs(v(vref) - vref_ln)) * 1000
let fall_error_mv = vecmax(after_fall * abs(v(vref) - 1.2)) * 1000

* VREFBUF SETTLING TO 0.3 MV
let vrefbuf_off = abs(v(vrefbuf) - vrefbuf_ln) gt 0.3m
let t_vrefbuf = vecmax(after_rise * vrefbuf_off * time)
let vrefbuf_us = (max(t_vrefbuf, t_rise) - t_rise) * 1e6

print vref_lp vref_ln vref_back lp_return_mv fall_error_mv vrefbuf_ln vrefbuf_at_rise
* a reference that was not running before the change, or that leaves 1.200 V by more than
* the function row's 45 mV after MODE falls, has no settling figure
if abs(vref_lp - 1.2) < 0.045
  if fall_error_mv < 45
    print settle_us
  end
  print ready_us
  * the buffer must have been held off before MODE rose and run after it
  if (vrefbuf_at_rise < 0.05) * (abs(vrefbuf_ln - 1.2) < 0.045)
    print vrefbuf_us
  end
end

* WAVEFORMS
* Resampled in a plot of their own, the whole run on a 5 us grid and the change to
* low-noise mode on a 50 ns grid, to keep the text files small.
set run_plot = $curplot
set wr_singlescale
set wr_vecnames
setplot new
compose time start=0 stop=3m step=5u
setscale time
let mode = interpolate({$run_plot}.v(mode))
let vref = interpolate({$run_plot}.v(vref))
let ready = interpolate({$run_plot}.v(ready))
wrdata modeswitch.txt mode vref ready
setplot new
compose time start=1.498m stop=1.51m step=50n
setscale time
let mode = interpolate({$run_plot}.v(mode))
let vref = interpolate({$run_plot}.v(vref))
let ready = interpolate({$run_plot}.v(ready))
wrdata modeswitch_rise.txt mode vref ready
.endc
.end
