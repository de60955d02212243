v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-noise divider, 3.8 kohm units, 11 uA at 1.2 V
short units keep small the charge that FOOT takes
from VREF when MODE falls
4 units and the rhigh share over 24 units, VREF = 1.17 VB
a core trimmed to 1.200 V then has zero slope at 35 C} 180 -30 0 0 0.3 0.3 {}
T {low-power divider, 570 kohm units
3 over 20 at 92 nA, the top units 5.86 um long
so that low-power VREF sits 5.2 mV higher and the
mode gap at the trim code centres over the corners} 1180 -30 0 0 0.3 0.3 {}
T {TAP routing estimate} 100 300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -60 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} 1900 0 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 1900 40 0 0 {name=p3 lab=TAP}
C {devices/iopin.sym} 1900 80 0 0 {name=p4 lab=FOOT}
C {devices/iopin.sym} -400 0 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RN[0:3]
w=0.5u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p6 sig_type=std_logic lab=top_high,top_noise[1:3]}
C {devices/lab_pin.sym} 0 30 0 0 {name=p7 sig_type=std_logic lab=top_noise[1:3],TAP}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RM[0:23]
w=0.5u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 110 0 0 {name=p8 sig_type=std_logic lab=TAP,bottom_noise[1:23]}
C {devices/lab_pin.sym} 0 170 0 0 {name=p9 sig_type=std_logic lab=bottom_noise[1:23],FOOT}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RP[0:2]
w=0.5u
l=181.86u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=p10 sig_type=std_logic lab=VREF,top_power[1:2]}
C {devices/lab_pin.sym} 1000 30 0 0 {name=p11 sig_type=std_logic lab=top_power[1:2],B}
C {sg13g2_pr/rhigh.sym} 1000 140 0 0 {name=RQ[0:19]
w=0.5u
l=176u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 110 0 0 {name=p12 sig_type=std_logic lab=B,bottom_power[1:19]}
C {devices/lab_pin.sym} 1000 170 0 0 {name=p13 sig_type=std_logic lab=bottom_power[1:19],VSS}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=CP1
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 0 290 0 0 {name=p14 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 350 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 -140 0 0 {name=RH
w=12u
l=3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -170 0 0 {name=p16 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 400 -110 0 0 {name=p17 sig_type=std_logic lab=top_high}
T {rhigh share of Rtop, about 2 %, one unit of 36 um2
its sheet moves against rppd at the passive corners, which
the trim turns into a slope that cancels the rsil share's tilt} 500 -170 0 0 0.3 0.3 {}
