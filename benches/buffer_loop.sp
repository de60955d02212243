captwin buffer loop gain with Tian's probe between VREFBUF and its feedback input

.include spice/captwin.spice
.include benches/adc_load.inc

.subckt buffer_loop_fixture VDD VSS VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN DRIVE SENSE
xopen VDD VSS VREF VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN DRIVE SENSE captwin_open
.ends buffer_loop_fixture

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

xdut vdd 0 vref mode trim4 trim3 trim2 trim1 trim0 ready bufen vrefbuf sense buffer_loop_fixture
xload vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xready_load ready 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1
* With no DC load the follower runs at its least current, so its pole at VREFBUF is lowest.
xadc vrefbuf adc_load cl_pf={cl_pf} idc=0 kicks=0

* KLU from all nodes at zero lost the operating point at tt once VCG was taken from the bases and the
* follower's whole current ran through FD, so the deck starts from the small-signal benches' guide.
.param mode=1
.include benches/operating_point.inc
.option itl1=500

* PROBE
vprobe vrefbuf sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
* The operating point is solved on KLU from the guide, with direct Newton.
op
let vref_op = v(vref)
let vrefbuf_op = v(vrefbuf)
print vref_op vrefbuf_op
if abs(vref_op - 1.2) < 0.05
  if abs(vrefbuf_op - 1.2) < 0.05
    ac dec 20 1 100meg
    let voltage_loop = -v(vrefbuf) / v(sense)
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
end
.endc
.end
