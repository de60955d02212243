captwin loop gain with Tian's probe between vref_drive and vref_sense

.include spice/captwin.spice
.include benches/adc_load.inc

.subckt loop_fixture VDD VSS DRIVE SENSE MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF
xopen VDD VSS DRIVE SENSE MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF VREFBUF captwin_open
.ends loop_fixture

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vmode mode_source 0 {vdd*mode}
rmode mode_source mode 1k
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vbufen bufen_source 0 {vdd}
rbufen bufen_source bufen 1k

xdut vdd 0 vref sense mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf loop_fixture
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* The largest decoupling capacitor, and the ADC's full current while the buffer runs. The ADC
* draws nothing in low-power mode, where the buffer is held off.
xadc vrefbuf adc_load cl_pf=200 idc={mode*2e-6} kicks=0

* KLU's operating point of the corrected core at ss in low-noise mode ends in "Transient op failed"
* at the sign-off gmin of 1e-14 S and is found at 1e-12 S, which draws 1 pA a volt. With VCG taken
* from the bases and the follower's whole current through FD, KLU from all nodes at zero failed at
* one corner or another whatever the iteration limits, so the small-signal benches' guide is
* included, and direct Newton from it is given up to 500 iterations.
.include benches/operating_point.inc
.option gmin=1e-12 itl1=500

* PROBE
vprobe vref sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
* The operating point is solved on KLU from the guide. On SPARSE, from the same guide, the low-power
* operating point at ss fell into the all-off state once captwin_buffer was added.
op
let vref_op = v(vref)
print vref_op
if abs(vref_op - 1.2) < 0.05
  ac dec 20 1 100meg
  let voltage_loop = -v(vref) / v(sense)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100meg
  let current_loop = -i(vprobe) / (1 + i(vprobe))
  let t = (ac1.voltage_loop * current_loop - 1) / (ac1.voltage_loop + current_loop + 2)
  let t_mag = mag(t)
  let t_phase = cph(t) * 180 / pi
  meas ac crossover_hz when t_mag=1 fall=1
  meas ac phase_deg find t_phase at=crossover_hz
  let dc_gain_db = 20 * log10(t_mag[0])
  let pm_deg = 180 + phase_deg
  let phase_1hz = t_phase[0]
  print dc_gain_db phase_1hz crossover_hz pm_deg
end
.endc
.end
