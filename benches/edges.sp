captwin fast supply edges, a 1 us ramp from zero or a 1 us return from a dip

.include spice/captwin.spice
.include benches/adc_load.inc

* dip = 0 ramps VDD from zero in 1 us. dip = 1 ramps it in 100 us as powerup does, drops it to
* 1.0 V in 1 us at 1.5 ms, holds it there for 100 us and returns it in 1 us.
.param t_ramp={1u + 99u*dip} t_dip=1.5m low={vdd - dip*(vdd - 1.0)}
.csparam edge_s={dip*(t_dip + 101u)}
.csparam stop_s={dip*(t_dip + 101u) + 1.5m}
.csparam mode_run={mode} dip_run={dip} t_dip_s={t_dip}

* SUPPLY AND PINS
vsupply vdd_source 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip+1u} {low} {t_dip+101u} {low} {t_dip+102u} {vdd})
rsupply vdd_source vdd 1
vmode mode_source 0 pwl(0 0 {t_ramp} {vdd*mode} {t_dip} {vdd*mode} {t_dip+1u} {low*mode} {t_dip+101u} {low*mode} {t_dip+102u} {vdd*mode})
rmode mode_source mode 1k
vtrim4 trim4_source 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip+1u} {low} {t_dip+101u} {low} {t_dip+102u} {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
* BUFEN is high with the supply, so the buffer wakes with the core in low-noise mode
vbufen bufen_source 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip+1u} {low} {t_dip+101u} {low} {t_dip+102u} {vdd})
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* The largest decoupling capacitor and the full ADC current draw the most charge from the
* buffer and so through the bias on pg while the core comes up. The ADC draws nothing in
* low-power mode, where the buffer is held off.
xadc vrefbuf adc_load cl_pf=200 idc={mode*2e-6} kicks=0

.save v(vref) v(ready) v(vdd)
* Collector and emitter nets of the core are ports of its instance, so they keep their names
* when the core is extracted.
.save v(xdut.xopen.c1) v(xdut.xopen.ne) v(xdut.xopen.c2) v(xdut.xopen.e2)
* Q1's collector current is the drain current of its two cascode sections, which keep their
* names when the core is extracted.
.save @n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] @n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]

.control
* A 1 us step serves, because the PWL corners and the truncation error control resolve the edges.
tran 1u $&stop_s uic
let ic1 = @n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids] + @n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]
let stop = stop_s
let edge = edge_s
let vdd_end = v(vdd)[length(v(vdd))-1]

* STATE AT THE END
let end_from = stop - 100u
meas tran vref_end avg v(vref) from=$&end_from to=$&stop
meas tran ready_end avg v(ready) from=$&end_from to=$&stop
meas tran ic1_end avg ic1 from=$&end_from to=$&stop
print vref_end ready_end ic1_end

* STATE BEFORE THE DIP
let ran_before = 1
if dip_run > 0
  let before_from = t_dip_s - 100u
  meas tran vref_before avg v(vref) from=$&before_from to=$&t_dip_s
  meas tran ready_before avg v(ready) from=$&before_from to=$&t_dip_s
  print vref_before ready_before
  let ran_before = (abs(vref_before - 1.2) lt 45m) * (ready_before gt vdd_end / 2)
end

* WINDOWS
* Every figure is taken from the edge on, with VDD back inside the supply range. The range
* starts 1 mV below 3.0 V so that the drop on the supply resistor keeps the 3.0 V corner in it.
let after_edge = time ge edge
let in_range = v(vdd) ge 2.999
let window = after_edge * in_range
let away = abs(v(vref) - 1.2) gt 45m

* PEAK ABOVE 1.200 V
* A VREF that only approaches from below has no excursion above 1.200 V.
let peak_mv = max(vecmax(window * (v(vref) - 1.2)) * 1000, 0)

* SETTLING TO 45 MV
let t_last_away = vecmax(after_edge * away * time)
let settle_us = (max(t_last_away, edge) - edge) * 1e6

* READY WHILE VREF IS AWAY
let ready_share = v(ready) / max(v(vdd), 0.1)
let ready_pct = vecmax(window * away * ready_share) * 100

* HBT COLLECTOR-EMITTER VOLTAGE
* Over the whole run, edges and dip included, for Q1 and Q2.
let vce1 = v(xdut.xopen.c1) - v(xdut.xopen.ne)
let vce2 = v(xdut.xopen.c2) - v(xdut.xopen.e2)
let vce1_max_v = vecmax(vce1)
let vce2_max_v = vecmax(vce2)
let vce_max_v = max(vce1_max_v, vce2_max_v)
print vce1_max_v vce2_max_v vce_max_v

* A core that is not running at the end, or was not running before the dip, gives no figure.
* Low-power Q1 runs near 45 nA and low-noise Q1 near 5 uA.
let ic1_floor = 0.5 * (mode_run * 5u + (1 - mode_run) * 45n)
let started = (vdd_end ge 2.999) * (abs(vref_end - 1.2) lt 45m) * (ready_end gt vdd_end / 2) * (ic1_end gt ic1_floor)
if started * ran_before
  print peak_mv settle_us ready_pct
end

* READY INSIDE THE DIP
* From 5 us after the dip starts through the return edge, while VREF cannot be valid.
if dip_run > 0
  let dip_from = t_dip_s + 5u
  let dip_to = t_dip_s + 102u
  let in_dip = (time ge dip_from) * (time le dip_to)
  let dip_ready_pct = vecmax(in_dip * ready_share) * 100
  if started * ran_before
    print dip_ready_pct
  end
end
.endc
.end
