v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MB and MB1 are half a mirror unit each
about 22 nA in both modes} -40 -460 0 0 0.3 0.3 {}
T {MBK keeps VCG up whenever NG is up, so the
cascodes cannot sit off with the mirror dead
VGS -0.35 V (ss) to +0.02 V (ff), far below threshold} 260 -460 0 0 0.3 0.3 {}
T {two PMOS followers put VCG 1.2 V above the bases
collectors 0.17 V (ff) to 0.35 V (ss) above the bases
VCG rises with the bases at a start, not with the
start-up leg's pull on PG, which lifted the collectors
of the still-off HBTs to 2.2 V
each in its own well, 1u/1u for near 0.6 V VSG} 200 -120 0 0 0.3 0.3 {}
C {iopin.sym} -220 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -220 -270 0 0 {name=p3 lab=PG}
C {ipin.sym} -220 -160 0 0 {name=p4 lab=NG}
C {opin.sym} 560 -210 0 0 {name=p5 lab=VCG}
C {ipin.sym} -220 -40 0 0 {name=p6 lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -270 0 0 {name=MB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -270 0 0 {name=l9 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l11 sig_type=std_logic lab=VCG}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -270 0 0 {name=MBK
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -240 0 1 {name=l13 sig_type=std_logic lab=VCG}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MS2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -180 0 1 {name=l15 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 20 -150 0 1 {name=l16 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 20 -120 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MB1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -40 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -70 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -40 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l21 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 70 0 0 {name=MS1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 70 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 40 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 70 0 1 {name=l24 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
