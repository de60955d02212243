* captwin top level

* OPEN LOOP VIEW
* vref_drive is the follower output and vref_sense the divider input, and vrefbuf_sense is the
* buffer's feedback input beside its output VREFBUF. captwin ties each pair.
.subckt captwin_open VDD VSS VREF_DRIVE VREF_SENSE MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF VREFBUF_SENSE
* Each trim segment ends at its own pin, and the string is closed here, at the next tap.
xcore c1 c2 b e2 r1m ne re1 re2 t1 t2 t3 t4 VSS l0 l1 l2 l3 l4 t1 t2 t3 t4 VSS captwin_core
xdivider VREF_SENSE b tap foot VSS captwin_divider
xswitch VDD VSS MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 modei modeb r1m ne re1 re2 t1 t2 t3 t4 tap b foot l0 l1 l2 l3 l4 captwin_switch
xamp VDD VSS pg ng vcg c1 c2 VREF_DRIVE fd modei modeb captwin_amp
xbias VDD VSS pg ng vcg b captwin_bias
xstartup VDD VSS pg ng b x c2 captwin_startup
xready VDD VSS pg ng fd x READY captwin_ready
xbuffer VDD VSS pg VREF_DRIVE modei modeb BUFEN VREFBUF VREFBUF_SENSE captwin_buffer
.ends captwin_open

* CLOSED LOOP
.subckt captwin VDD VSS VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF
xopen VDD VSS VREF VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF VREFBUF captwin_open
.ends captwin
