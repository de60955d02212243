v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up, fades once NG is up
2 nA (ss) to 47 nA (ff) while the core runs} 160 -270 0 0 0.3 0.3 {}
T {pulls X low once
the bases are up} 150 -30 0 0 0.3 0.3 {}
T {kick, 0.1 pF against 14 fF on X otherwise:
X rides 87 % of the ramp before MU can charge it} 230 -150 0 0 0.3 0.3 {}
T {injector into PG
long L keeps the kick gentle} 370 -190 0 0 0.3 0.3 {}
N -220 -280 20 -280 {}
N 20 -280 20 -230 {}
N -220 -200 -20 -200 {}
N -220 -40 -20 -40 {}
N 20 -170 20 -110 {}
N 20 -110 20 -70 {}
N 20 -200 100 -200 {}
N 20 -40 100 -40 {}
N 20 -10 20 80 {}
N 20 -110 340 -110 {}
N 340 -110 600 -110 {}
N 340 -110 340 0 {}
N 340 0 380 0 {}
N 420 -30 420 -60 {}
N 420 -60 600 -60 {}
N 420 0 500 0 {}
N 420 30 420 80 {}
N 420 80 20 80 {}
N 20 80 -220 80 {}
C {iopin.sym} -220 -280 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 80 0 1 {name=p2 lab=VSS}
C {iopin.sym} 600 -60 0 0 {name=p3 lab=PG}
C {ipin.sym} -220 -200 0 0 {name=p4 lab=NG}
C {ipin.sym} -220 -40 0 0 {name=p5 lab=B}
C {opin.sym} 600 -110 0 0 {name=p6 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MU
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MK
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -40 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MI
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -170 0 0 {name=CK
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -140 0 1 {name=l5 sig_type=std_logic lab=X}
