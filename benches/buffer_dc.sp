captwin buffer offset from VREF at a DC load, low-noise mode

.include spice/captwin.spice
.include benches/operating_point.inc
.option sparse noopiter
.include benches/adc_load.inc
.param mode=1

vsupply vdd_source 0 {vdd}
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
xadc vrefbuf adc_load cl_pf=200 idc={load_ua*1e-6} kicks=0

.control
op
let vref_op = v(vref)
let vrefbuf_op = v(vrefbuf)
let offset_signed_mv = (vrefbuf_op - vref_op) * 1000
print vref_op vrefbuf_op offset_signed_mv

* RUNNING STATE
* A buffer held off puts VREFBUF at VSS, and a core that is not running puts VREF far from 1.200 V.
if abs(vref_op - 1.2) < 0.05
  if abs(vrefbuf_op - 1.2) < 0.05
    let offset_mv = abs(offset_signed_mv)
    print offset_mv
  end
end
.endc
.end
