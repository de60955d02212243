captwin supply current in each mode, from a transient

.include spice/captwin.spice
.include benches/adc_load.inc

vsupply vdd_source 0 pwl(0 0 100u {vdd})
rsupply vdd_source vdd 1
* low-power mode through power-up, low-noise mode from 1.6 ms
vmode mode_source 0 pwl(0 0 1.6m 0 1.60001m {vdd})
rmode mode_source mode 1k
vtrim4 trim4_source 0 pwl(0 0 100u {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
* BUFEN high from power-up, so MODE alone holds the buffer off in low-power mode, and low
* from 2.0 ms for the low-noise current without the buffer
vbufen bufen_source 0 pwl(0 0 100u {vdd} 2m {vdd} 2.00001m 0)
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* No DC load, because the ADC's own current flows through the buffer and is not captwin's.
xadc vrefbuf adc_load cl_pf=200 idc=0 kicks=0

.save v(vref) v(vrefbuf) v(ready) i(vsupply)

.control
tran 1u 2.2m 0 0.1u uic
meas tran vref_lp avg v(vref) from=1.4m to=1.6m
meas tran vref_buf avg v(vref) from=1.9m to=2m
meas tran vrefbuf_buf avg v(vrefbuf) from=1.9m to=2m
meas tran vref_ln avg v(vref) from=2.1m to=2.2m
meas tran idd_lp avg i(vsupply) from=1.4m to=1.6m
meas tran idd_ln_buf avg i(vsupply) from=1.9m to=2m
meas tran idd_ln avg i(vsupply) from=2.1m to=2.2m
let idd_lp_na = -idd_lp * 1e9
let idd_ln_buf_ua = -idd_ln_buf * 1e6
let idd_ln_ua = -idd_ln * 1e6
* currents of a reference that is not running are not idle currents
if abs(vref_lp - 1.2) < 0.05
  print idd_lp_na
end
if abs(vref_ln - 1.2) < 0.05
  print idd_ln_ua
end
if abs(vref_buf - 1.2) < 0.05
  if abs(vrefbuf_buf - 1.2) < 0.05
    print idd_ln_buf_ua
  end
end
.endc
.end
