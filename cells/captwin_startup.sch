v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up, fades once NG is up
0.7 nA (ss) to 14 nA (ff) while the core runs
narrow gate couples less of a supply step into NG} -200 -330 0 0 0.3 0.3 {}
T {takes MU's current once the bases are up
hands over near 0.82 V on B in low-power mode,
and carries 5 times MU's current while running
even at sf, 0 C, 3.6 V (X under 35 mV)} -200 110 0 0 0.3 0.3 {}
T {X is a mirror gate, not a logic node
MI injects 6 times what MU gives and MK leaves,
so the injection fades as the bases come up
and NG is never charged past its working value} 260 110 0 0 0.3 0.3 {}
T {MI2 holds the Q2 collector down while the leg
injects and Q2 is still off, against the rise of NG
through Cc; 3 times MX, so VCG need not be up
for the leg to start the mirror through MI} 680 110 0 0 0.3 0.3 {}
T {0.1 pF lifts X at a supply step, against the
channel charge MU draws from X as it turns on,
so READY is forced low within the edge} 260 -330 0 0 0.3 0.3 {}
C {iopin.sym} -220 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 620 -60 0 0 {name=p3 lab=PG}
C {ipin.sym} -220 -200 0 0 {name=p4 lab=NG}
C {ipin.sym} -220 -40 0 0 {name=p5 lab=B}
C {opin.sym} 620 -110 0 0 {name=p6 lab=X}
C {iopin.sym} 620 -10 0 0 {name=p7 lab=C2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MU
l=200u
w=0.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MK
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -40 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -10 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=MX
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -40 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -70 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -40 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -10 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -40 0 0 {name=MI
l=20u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -40 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -70 0 1 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 -40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CK
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -170 0 1 {name=l18 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MI2
l=20u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -40 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 -70 0 1 {name=l20 sig_type=std_logic lab=C2}
C {lab_pin.sym} 720 -40 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -10 0 1 {name=l22 sig_type=std_logic lab=VSS}
