captwin power-up from all nodes at zero

.include spice/captwin.spice
.include benches/adc_load.inc
.csparam mode_run={mode}

* SUPPLY AND PINS
vsupply vdd_source 0 pwl(0 0 100u {vdd})
rsupply vdd_source vdd 1
vmode mode_source 0 pwl(0 0 100u {vdd*mode})
rmode mode_source mode 1k
vtrim4 trim4_source 0 pwl(0 0 100u {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vbufen bufen_source 0 pwl(0 0 100u {vdd})
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* The largest decoupling capacitor and the full ADC current are the most charge for the buffer to
* deliver, so this is its slowest power-up. The ADC draws nothing in low-power mode, where the
* buffer is held off.
xadc vrefbuf adc_load cl_pf=200 idc={mode*2e-6} kicks=0

.save v(vref) v(ready) v(vdd) v(vrefbuf) i(vsupply)
* Q1's collector current is the drain current of its two cascode sections, because the
* extracted core merges the four parallel Q1 units and their device names are lost.
.save @n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] @n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]

.control
tran 1u 1.5m uic
let ic1 = @n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] + @n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]
meas tran vref_end avg v(vref) from=1.4m to=1.5m
meas tran ic1_end avg ic1 from=1.4m to=1.5m
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran ready_s when v(ready)=$&half rise=last
meas tran ready_first when v(ready)=$&half rise=1
meas tran ready_vdd_v find v(vdd) at=ready_first
meas tran ready_end avg v(ready) from=1.4m to=1.5m
meas tran ic1_at_ready find ic1 at=ready_s
let vref_err_mv = abs(vref_end - 1.2) * 1000
let ready_us = ready_s * 1e6
let ready_ic1_pct = 100 * ic1_at_ready / ic1_end
print vref_err_mv
* READY that ends low has no rise time
if ready_end > half
  print ready_us ready_ic1_pct ready_vdd_v
end

* VREFBUF IN LOW-NOISE MODE
* Counted from the start of the ramp, as ready_us is, to the last sample outside 0.3 mV of
* its final value. A buffer that does not end near 1.200 V has no figure.
meas tran vrefbuf_end avg v(vrefbuf) from=1.4m to=1.5m
let vrefbuf_off = abs(v(vrefbuf) - vrefbuf_end) gt 0.3m
let vrefbuf_us = vecmax(vrefbuf_off * time) * 1e6
print vrefbuf_end
if mode_run > 0.5
  if abs(vrefbuf_end - 1.2) < 0.045
    print vrefbuf_us
  end
end

* WAVEFORMS
* Resampled onto a 2 us grid in a plot of their own, to keep the text file small.
set run_plot = $curplot
setplot new
compose time start=0 stop=1.5m step=2u
setscale time
let vdd = interpolate({$run_plot}.v(vdd))
let vref = interpolate({$run_plot}.v(vref))
let ready = interpolate({$run_plot}.v(ready))
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vdd vref ready
.endc
.end
