v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy of the one-unit follower
100 nA in both modes} -60 -400 0 0 0.3 0.3 {}
T {a third of one mirror unit, copy of IC
about 15 nA in both modes at tt
MCH keeps the copy off while NG is pinned
near VDD in the supply ramp, when IC2 runs
ahead of IC1; 10 um wide so that READY
still works at 2.7 V at ss and 0 C} 220 -470 0 0 0.3 0.3 {}
T {MTS sinks 0.095 of the follower copy, so the
comparator trips at half the nominal IC in both modes
(IC copy twice the threshold at 27 C, tt and ss)} -60 170 0 0 0.3 0.3 {}
T {CR integrates the surplus of the IC copy, so
READY waits out the low-power loop's approach
from below after a start (64 us time constant)
MRX empties CR while the start-up leg injects} 220 170 0 0 0.3 0.3 {}
T {trips near 0.65 VDD, so an R held up
through a supply dip reads low on return
long L limits crowbar current
on the slow comparator node} 540 170 0 0 0.3 0.3 {}
T {READY held low while
the start-up leg injects} 800 -400 0 0 0.3 0.3 {}
T {K holds VDD less an NMOS threshold (2.4 V at tt)
so that a dip can be told from the level before it
3 um wide to lift K for shallower dips} 1260 -470 0 0 0.3 0.3 {}
T {CH 0.38 pF keeps G up for a millisecond
and feeds its charge to G at once} 1260 -330 0 0 0.3 0.3 {}
T {MHS turns on only once VDD falls well below
the level K held, so nothing within 3.0 V to 3.6 V
fires it; well on K; 3 um wide so that it outruns
MHP early in the fall, also at ss and 0 C} 1260 -230 0 0 0.3 0.3 {}
T {MHP, a copy of the follower current near 0.8 nA, holds G
low while the core runs and lets go of it when the core
current collapses, so K is kept for a long dip and a
slow supply fall still fires; G is at 0 V in normal
operation and no current flows} 1260 110 0 0 0.3 0.3 {}
T {MHK, a copy of the follower current near 0.8 nA,
gives K a defined DC level; with leakage alone the
operating point of the whole circuit fell into the
all-off state; it lets go of K with the core current} 1260 -40 0 0 0.3 0.3 {}
T {MRD empties CR through the dip
and until the follower current is back} 1560 -60 0 0 0.3 0.3 {}
C {iopin.sym} -220 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -220 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -220 -120 0 0 {name=p3 lab=PG}
C {ipin.sym} -220 -160 0 0 {name=p4 lab=NG}
C {ipin.sym} -220 -200 0 0 {name=p5 lab=FD}
C {ipin.sym} -220 -40 0 0 {name=p6 lab=X}
C {opin.sym} 1180 -30 0 0 {name=p7 lab=READY}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MTP
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=FD}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=TD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MTD
l=10u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=TD}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=TD}
C {lab_pin.sym} 20 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -200 0 0 {name=MCH
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -200 0 0 {name=l9 sig_type=std_logic lab=NG}
C {lab_pin.sym} 280 -230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -170 0 1 {name=l12 sig_type=std_logic lab=H}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -80 0 0 {name=MCP
l=15u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -80 0 0 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 -110 0 1 {name=l14 sig_type=std_logic lab=H}
C {lab_pin.sym} 280 -80 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -50 0 1 {name=l16 sig_type=std_logic lab=R}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 40 0 0 {name=MTS
l=36u
w=0.41u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 40 0 0 {name=l17 sig_type=std_logic lab=TD}
C {lab_pin.sym} 280 10 0 1 {name=l18 sig_type=std_logic lab=R}
C {lab_pin.sym} 280 40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 70 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MRX
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 40 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 10 0 1 {name=l22 sig_type=std_logic lab=R}
C {lab_pin.sym} 420 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 40 0 0 {name=CR
model=cap_cmim
w=23u
l=23u
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 10 0 1 {name=l25 sig_type=std_logic lab=R}
C {lab_pin.sym} 500 70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MI1P
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=R}
C {lab_pin.sym} 620 -230 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l30 sig_type=std_logic lab=RB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 0 {name=MI1N
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 40 0 0 {name=l31 sig_type=std_logic lab=R}
C {lab_pin.sym} 620 10 0 1 {name=l32 sig_type=std_logic lab=RB}
C {lab_pin.sym} 620 40 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 70 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -200 0 0 {name=MNA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -200 0 0 {name=l35 sig_type=std_logic lab=RB}
C {lab_pin.sym} 860 -230 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -200 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -170 0 1 {name=l38 sig_type=std_logic lab=NOR1}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -100 0 0 {name=MNB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -100 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 -130 0 1 {name=l40 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 860 -100 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -70 0 1 {name=l42 sig_type=std_logic lab=READY}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 40 0 0 {name=MNC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 40 0 0 {name=l43 sig_type=std_logic lab=RB}
C {lab_pin.sym} 860 10 0 1 {name=l44 sig_type=std_logic lab=READY}
C {lab_pin.sym} 860 40 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 70 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 40 0 0 {name=MND
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 40 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 10 0 1 {name=l48 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1060 40 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 70 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=MHD
l=1u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -400 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -430 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -400 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -370 0 1 {name=l54 sig_type=std_logic lab=K}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=CH
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -430 0 1 {name=l55 sig_type=std_logic lab=K}
C {lab_pin.sym} 1500 -370 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -160 0 0 {name=MHS
l=1u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -160 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -190 0 1 {name=l58 sig_type=std_logic lab=K}
C {lab_pin.sym} 1320 -160 0 1 {name=l59 sig_type=std_logic lab=K}
C {lab_pin.sym} 1320 -130 0 1 {name=l60 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 40 0 0 {name=MHP
l=300u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 40 0 0 {name=l61 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1320 10 0 1 {name=l62 sig_type=std_logic lab=G}
C {lab_pin.sym} 1320 40 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 70 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 40 0 0 {name=MRD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 40 0 0 {name=l65 sig_type=std_logic lab=G}
C {lab_pin.sym} 1620 10 0 1 {name=l66 sig_type=std_logic lab=R}
C {lab_pin.sym} 1620 40 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 70 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 -260 0 0 {name=MHK
l=300u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1430 -260 0 0 {name=l69 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1470 -290 0 1 {name=l70 sig_type=std_logic lab=K}
C {lab_pin.sym} 1470 -260 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -230 0 1 {name=l72 sig_type=std_logic lab=VSS}
