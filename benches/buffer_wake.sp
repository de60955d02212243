captwin buffer waking by BUFEN with the core running, low-noise mode

.include spice/captwin.spice
.include benches/adc_load.inc

* The supply and every pin rise in 1 us from all nodes at zero, so that KLU solves the run, as in
* the kick bench. BUFEN falls at t_off, once VREF and VREFBUF rest, and rises again at t_on. Each
* BUFEN edge has an extra corner 1 us ahead of it, so that the step is small when the edge comes.
.param t_off=150u t_on=250u t_stop=350u
.csparam t_off_s={t_off} t_on_s={t_on} stop_s={t_stop}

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
vbufen bufen_source 0 pwl(0 0 1u {vdd} {t_off-1u} {vdd} {t_off} {vdd} {t_off+10n} 0 {t_on-1u} 0 {t_on} 0 {t_on+10n} {vdd})
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* The largest decoupling capacitor and the full ADC current are the most charge to bring up.
xadc vrefbuf adc_load cl_pf=200 idc=2u kicks=0

.save v(vref) v(vrefbuf)

.control
tran 0.1u $&stop_s uic

* REST BEFORE BUFEN FALLS
* The running state before the fall is the final state after the rise.
let rest_from = t_off_s - 50u
let rest_to = t_off_s - 1u
meas tran vref_rest avg v(vref) from=$&rest_from to=$&rest_to
meas tran vrefbuf_rest avg v(vrefbuf) from=$&rest_from to=$&rest_to
meas tran vref_early find v(vref) at=$&rest_from
meas tran vrefbuf_early find v(vrefbuf) at=$&rest_from
meas tran vref_late find v(vref) at=$&rest_to
meas tran vrefbuf_late find v(vrefbuf) at=$&rest_to
meas tran vrefbuf_at_wake find v(vrefbuf) at=$&t_on_s
let rest_drift_mv = max(abs(vref_late - vref_early), abs(vrefbuf_late - vrefbuf_early)) * 1000
print vref_rest vrefbuf_rest rest_drift_mv vrefbuf_at_wake

* SETTLING TO 0.3 MV
* A VREFBUF still outside the band at the end of the run counts to the end.
let after_wake = time ge t_on_s
let off_band = abs(v(vrefbuf) - vrefbuf_rest) gt 0.3m
let t_last_off = vecmax(after_wake * off_band * time)
let settle_us = (max(t_last_off, t_on_s) - t_on_s) * 1e6

* VREF AT BOTH BUFEN EDGES
let while_off = (time ge t_off_s) * (time lt t_on_s)
let vref_fall_mv = vecmax(while_off * abs(v(vref) - vref_rest)) * 1000
let vref_rise_mv = vecmax(after_wake * abs(v(vref) - vref_rest)) * 1000
let vref_edge_mv = max(vref_fall_mv, vref_rise_mv)

* A buffer that was not running and at rest before BUFEN fell, or that was not pulled down to
* VSS or below by the time BUFEN rose, has no figure.
let running = (abs(vref_rest - 1.2) lt 0.05) * (abs(vrefbuf_rest - 1.2) lt 0.05) * (rest_drift_mv lt 0.01)
if running * (vrefbuf_at_wake lt 0.05)
  print settle_us
end
if running
  print vref_fall_mv vref_rise_mv vref_edge_mv
end
.endc
.end
