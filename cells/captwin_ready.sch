v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy of the one-unit follower
100 nA in both modes} -40 -350 0 0 0.3 0.3 {}
T {one mirror unit, copy of IC
50 nA in both modes
MCH keeps READY from rising while NG
is still pinned near VDD in the supply
ramp, when IC2 runs ahead of IC1} 240 -410 0 0 0.3 0.3 {}
T {READY held low while
the start-up leg injects} 740 -350 0 0 0.3 0.3 {}
T {MTS sinks 0.34 of the follower copy
READY trips near half the nominal IC
while VREF is still rising} -40 150 0 0 0.3 0.3 {}
T {long L limits crowbar current
on the slow comparator node} 440 150 0 0 0.3 0.3 {}
N -200 -280 20 -280 {}
N 20 -280 280 -280 {}
N 280 -280 540 -280 {}
N 540 -280 800 -280 {}
N -200 120 20 120 {}
N 20 120 280 120 {}
N 280 120 540 120 {}
N 540 120 800 120 {}
N 800 120 1040 120 {}
N -200 -200 -20 -200 {}
N 20 -280 20 -230 {}
N 20 -200 100 -200 {}
N 20 -170 20 -40 {}
N 20 -40 20 10 {}
N 20 40 -60 40 {}
N 20 70 20 120 {}
N 60 40 100 40 {}
N 100 40 180 40 {}
N 100 40 100 -40 {}
N 100 -40 20 -40 {}
N 240 -200 200 -200 {}
N 240 -110 200 -110 {}
N 280 -280 280 -230 {}
N 280 -170 280 -155 {}
N 280 -155 280 -140 {}
N 280 -155 320 -155 {}
N 280 -200 360 -200 {}
N 280 -110 360 -110 {}
N 280 -80 280 -60 {}
N 280 -60 280 -20 {}
N 280 -20 280 10 {}
N 180 40 240 40 {}
N 280 40 360 40 {}
N 280 70 280 120 {}
N 280 -60 460 -60 {}
N 500 -200 460 -200 {}
N 460 -200 460 -60 {}
N 460 -60 460 40 {}
N 460 40 500 40 {}
N 280 -20 320 -20 {}
N 540 -280 540 -230 {}
N 540 70 540 120 {}
N 540 -170 540 -100 {}
N 540 -100 540 -60 {}
N 540 -60 540 10 {}
N 540 -100 580 -100 {}
N 540 -200 620 -200 {}
N 540 40 620 40 {}
N 540 -60 680 -60 {}
N 760 -200 680 -200 {}
N 680 -200 680 -60 {}
N 680 -60 680 40 {}
N 680 40 760 40 {}
N 800 -280 800 -230 {}
N 800 -170 800 -150 {}
N 800 -150 800 -130 {}
N 800 -150 840 -150 {}
N 800 -70 800 -30 {}
N 800 -30 800 10 {}
N 800 -30 1040 -30 {}
N 1040 -30 1160 -30 {}
N 1040 -30 1040 10 {}
N 800 70 800 120 {}
N 1040 70 1040 120 {}
N 800 -200 880 -200 {}
N 800 -100 880 -100 {}
N 800 40 880 40 {}
N 1040 40 1120 40 {}
C {iopin.sym} -200 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=PG}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=NG}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=FD}
C {ipin.sym} -200 -40 0 0 {name=p6 lab=X}
C {opin.sym} 1160 -30 0 0 {name=p7 lab=READY}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MTP
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 40 0 1 {name=MTD
l=10u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -40 0 1 {name=l3 sig_type=std_logic lab=TD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -200 0 0 {name=MCH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -110 0 0 {name=MCP
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 40 0 0 {name=MTS
l=10u
w=0.41u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -200 0 0 {name=l4 sig_type=std_logic lab=NG}
C {lab_pin.sym} 200 -110 0 0 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 -155 0 1 {name=l6 sig_type=std_logic lab=H}
C {lab_pin.sym} 360 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -110 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 40 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -200 0 0 {name=MI1P
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 40 0 0 {name=MI1N
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -20 0 1 {name=l10 sig_type=std_logic lab=R}
C {lab_pin.sym} 580 -100 0 1 {name=l11 sig_type=std_logic lab=RB}
C {lab_pin.sym} 620 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -200 0 0 {name=MNA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -100 0 0 {name=MNB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 40 0 0 {name=MNC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 40 0 0 {name=MND
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -150 0 1 {name=l14 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 760 -100 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 40 0 0 {name=l16 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 40 0 1 {name=l20 sig_type=std_logic lab=VSS}
