v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MB is half a mirror unit
about 25 nA in both modes} -40 -460 0 0 0.3 0.3 {}
T {MBK keeps VCG up whenever NG is up, so the
cascodes cannot sit off with the mirror dead
VGS -0.35 V (ss) to +0.02 V (ff), far below threshold} 260 -460 0 0 0.3 0.3 {}
T {three diodes in series
VCG 2.0 V (ff) to 2.5 V (ss), collectors 1.16 V to 1.48 V
independent of VDD} 200 -120 0 0 0.3 0.3 {}
N -220 -340 20 -340 {}
N 20 -340 20 -300 {}
N -220 -270 -20 -270 {}
N 20 -270 100 -270 {}
N 20 -340 320 -340 {}
N 320 -340 320 -300 {}
N 320 -240 320 -210 {}
N 320 -270 400 -270 {}
N 20 -240 20 -210 {}
N 20 -210 20 -190 {}
N 20 -190 20 -180 {}
N 20 -210 320 -210 {}
N 320 -210 560 -210 {}
N -20 -150 -40 -150 {}
N -40 -150 -40 -190 {}
N -40 -190 20 -190 {}
N 20 -150 100 -150 {}
N -20 -60 -40 -60 {}
N -40 -60 -40 -110 {}
N -40 -110 20 -110 {}
N 20 -60 100 -60 {}
N -20 30 -40 30 {}
N -40 30 -40 -20 {}
N -40 -20 20 -20 {}
N 20 30 100 30 {}
N 20 -120 20 -110 {}
N 20 -110 20 -90 {}
N 20 -30 20 -20 {}
N 20 -20 20 0 {}
N 20 60 20 100 {}
N 20 100 -220 100 {}
C {iopin.sym} -220 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -220 -270 0 0 {name=p3 lab=PG}
C {ipin.sym} -220 -160 0 0 {name=p4 lab=NG}
C {opin.sym} 560 -210 0 0 {name=p5 lab=VCG}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -270 0 0 {name=MB
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -270 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -270 0 0 {name=MBK
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 400 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MN1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MN2
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 30 0 0 {name=MN3
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -110 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 100 -60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -20 0 0 {name=l7 sig_type=std_logic lab=N2}
C {lab_pin.sym} 100 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
