* static low-noise operation at code 16, shared by the small-signal benches on VDD
.include spice/captwin.spice
.include benches/operating_point.inc
.option sparse noopiter
.include benches/adc_load.inc
.param mode=1

vsupply vdd_source 0 dc {vdd} ac 1
rsupply vdd_source vdd 1
vmode mode_source 0 {vdd}
rmode mode_source mode 1k
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vbufen bufen_source 0 {vdd}
rbufen bufen_source bufen 1k

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf captwin
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* The smallest decoupling capacitor filters the buffer's own noise and supply ripple least,
* and the ADC's full current sets the follower's loaded bias.
xadc vrefbuf adc_load cl_pf=20 idc=2u kicks=0
