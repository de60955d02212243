* ADC reference load on VREFBUF
* cl_pf sets the decoupling MIM, idc the ADC's DC current, and kicks the number of DAC
* charges, the first at t_kick and then one every 10 us. A charge is 1 pF at 0 V joined
* to VREFBUF through 1 kohm for 1 us, then emptied to 0 V until the next one.
.subckt adc_load out cl_pf=20 idc=0 kicks=0 t_kick=0
.param side={sqrt(cl_pf * 1e-12 / 1.5e-3)}

* DECOUPLING
xcl out 0 cap_cmim w={side} l={side} m=1

* DC CURRENT
* The ADC's current is a kit NMOS mirror, so it collapses near VSS as a real load does and
* cannot pull a VREFBUF that is switched off below VSS.
iref 0 sink_gate {idc}
xreference sink_gate sink_gate 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
rreference sink_gate 0 1g
xsink out sink_gate 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* DAC CHARGE
xconnect out charge share 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
rshare share dac 1k
xdac dac 0 cap_cmim w=25.8u l=25.8u m=1
xempty dac empty 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* SWITCH DRIVE, 10 ns edges through 1 kohm
* With kicks = 0 both gates hold their idle level: connect open, empty closed.
vcharge charge_source 0 pulse(0 {vdd*(kicks > 0)} {t_kick} 10n 10n 1u 10u {max(kicks, 1)})
rcharge charge_source charge 1k
vempty empty_source 0 pulse({vdd} {vdd*(kicks == 0)} {t_kick - 0.5u} 10n 10n 2.5u 10u {max(kicks, 1)})
rempty empty_source empty 1k
.ends adc_load
