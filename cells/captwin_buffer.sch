v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE LOGIC
run is BUFEN and MODEI, hv CMOS with static inputs} 0 0 0 0 0.3 0.3 {}
T {minimum hv inverters} 100 140 0 0 0.2 0.2 {}
T {NAND of bufi and MODEI} 100 280 0 0 0.2 0.2 {}
T {BIAS COPY ON PG
six fingers of the core mirror, 0.3 uA at tt
cut by MODEB only, so BUFEN never switches a PG copy} 0 580 0 0 0.3 0.3 {}
T {6 x 0.3u/5u, the mirror's own finger} 100 760 0 0 0.2 0.2 {}
T {mode switch, as the mirror's section switches} 500 760 0 0 0.2 0.2 {}
T {two 1u/60u units, strong inversion} 900 760 0 0 0.2 0.2 {}
T {12 nA in both modes, keeps NB near threshold
so MODE's rise starts the buffer sooner} 1300 760 0 0 0.2 0.2 {}
T {0.3 pF, MODE's rise lifts NB most of the way
at once, and MBC supplies the rest} 1700 760 0 0 0.2 0.2 {}
T {GATED BIAS
BUFEN opens the drains of the NB copies and lifts PB
NB stays charged, so BUFEN costs no settling of the bias} 0 920 0 0 0.3 0.3 {}
T {two units, 0.3 uA into the PMOS diode} 100 1100 0 0 0.2 0.2 {}
T {three 1u/5u units, 0.1 uA each} 900 1100 0 0 0.2 0.2 {}
T {weak, lifts PB in about 1 us} 1300 1100 0 0 0.2 0.2 {}
T {1 pF, so the tail turns on and off slowly
a fast tail edge reaches VREF through the pair's gate capacitance} 100 1240 0 0 0.2 0.2 {}
T {0.2 uA for the cascode bias} 500 1240 0 0 0.2 0.2 {}
T {long diode, fold nodes near 0.5 V} 900 1240 0 0 0.2 0.2 {}
T {INPUT PAIR AND FOLD
pair in weak inversion, sinks strongly inverted for offset
sinks carry more than the tail, so the pair never starves a cascode when slewing
pair well on VDD, so a kick on SENSE cannot reach VREF through it} 0 1400 0 0 0.3 0.3 {}
T {eight units, 0.8 uA} 100 1620 0 0 0.2 0.2 {}
T {2 pF, the tail cannot follow a kick on SENSE
and so cannot carry it to VREF through the pair's gate capacitance} 500 1620 0 0 0.2 0.2 {}
T {160 um2, weak inversion} 900 1620 0 0 0.2 0.2 {}
T {160 um2, weak inversion} 1300 1620 0 0 0.2 0.2 {}
T {six units, 0.9 uA, 360 um2} 100 1760 0 0 0.2 0.2 {}
T {six units, 0.9 uA, 360 um2} 500 1760 0 0 0.2 0.2 {}
T {drain switches, a few mV} 900 1760 0 0 0.2 0.2 {}
T {weak, gives the off fold nodes a DC level} 100 1900 0 0 0.2 0.2 {}
T {wide cascodes, weak inversion} 900 1900 0 0 0.2 0.2 {}
T {0.5 uA, strong inversion, 160 um2} 100 2040 0 0 0.2 0.2 {}
T {about 21 pF, crossover near 50 kHz} 900 2040 0 0 0.2 0.2 {}
T {0.5 pF, holds the fold nodes still at the BUFEN edges} 1300 2040 0 0 0.2 0.2 {}
T {0.5 pF as CF1, fold pole stays above 3 MHz} 100 2180 0 0 0.2 0.2 {}
T {minimum inverter for run} 100 420 0 0 0.2 0.2 {}
T {minimum inverter for run} 500 420 0 0 0.2 0.2 {}
T {drain switch} 500 1100 0 0 0.2 0.2 {}
T {as MSS1} 1300 1760 0 0 0.2 0.2 {}
T {as MFR1} 500 1900 0 0 0.2 0.2 {}
T {as MC1} 1300 1900 0 0 0.2 0.2 {}
T {same as MM1, the fold's output side} 500 2040 0 0 0.2 0.2 {}
T {drain switch of the threshold} 900 2520 0 0 0.2 0.2 {}
T {diode of the assist mirror, 1u/10u} 1300 2660 0 0 0.2 0.2 {}
T {holds AG at VDD while off} 500 2800 0 0 0.2 0.2 {}
T {drain switch of the follower's sink} 900 3100 0 0 0.2 0.2 {}
T {SLEW ASSIST
the top mirror's current above 1.65 times its idle value drives a current into FG
it fades out as SENSE comes within about 65 mV of VREF} 0 2340 0 0 0.3 0.3 {}
T {half the top mirror} 100 2520 0 0 0.2 0.2 {}
T {about 0.41 uA threshold} 500 2520 0 0 0.2 0.2 {}
T {holds the assist off} 1300 2520 0 0 0.2 0.2 {}
T {takes the excess} 100 2660 0 0 0.2 0.2 {}
T {four times the excess} 500 2660 0 0 0.2 0.2 {}
T {0.1 uA bleed, cuts the assist's tail} 900 2660 0 0 0.2 0.2 {}
T {about 20 times, ratio uncritical} 100 2800 0 0 0.2 0.2 {}
T {FOLLOWER AND OUTPUT
source follower in weak inversion carries the load and the kicks} 0 2960 0 0 0.3 0.3 {}
T {drain switch} 100 3100 0 0 0.2 0.2 {}
T {weak inversion at 4.5 uA} 500 3100 0 0 0.2 0.2 {}
T {about 4.5 uA, short for a small load on NB} 1300 3100 0 0 0.2 0.2 {}
T {holds the follower off} 100 3240 0 0 0.2 0.2 {}
T {pulls VREFBUF to VSS in tens of us, so SENSE falls too slowly to kick VREF} 500 3240 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 3400 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PG}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 160 0 0 {name=p5 lab=MODEI}
C {ipin.sym} -400 200 0 0 {name=p6 lab=MODEB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=BUFEN}
C {opin.sym} -400 280 0 0 {name=p8 lab=VREFBUF}
C {ipin.sym} -400 320 0 0 {name=p9 lab=SENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 160 0 0 {name=IB0P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l2 sig_type=std_logic lab=BUFEN}
C {lab_pin.sym} 60 190 0 1 {name=l3 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 60 160 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 160 0 0 {name=IB0N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 130 0 1 {name=l5 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 420 160 0 0 {name=l6 sig_type=std_logic lab=BUFEN}
C {lab_pin.sym} 460 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=IB1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l10 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 860 190 0 1 {name=l11 sig_type=std_logic lab=bufi}
C {lab_pin.sym} 860 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=IB1N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 130 0 1 {name=l13 sig_type=std_logic lab=bufi}
C {lab_pin.sym} 1220 160 0 0 {name=l14 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 1260 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 300 0 0 {name=IRAP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l18 sig_type=std_logic lab=bufi}
C {lab_pin.sym} 60 330 0 1 {name=l19 sig_type=std_logic lab=runb}
C {lab_pin.sym} 60 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 300 0 0 {name=IRBP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l22 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 460 330 0 1 {name=l23 sig_type=std_logic lab=runb}
C {lab_pin.sym} 460 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=IRAN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 270 0 1 {name=l25 sig_type=std_logic lab=runb}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=bufi}
C {lab_pin.sym} 860 330 0 1 {name=l27 sig_type=std_logic lab=stack}
C {lab_pin.sym} 860 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 300 0 0 {name=IRBN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 270 0 1 {name=l29 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1220 300 0 0 {name=l30 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 1260 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 440 0 0 {name=IR1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 410 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l34 sig_type=std_logic lab=runb}
C {lab_pin.sym} 60 470 0 1 {name=l35 sig_type=std_logic lab=run}
C {lab_pin.sym} 60 440 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 440 0 0 {name=IR1N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 410 0 1 {name=l37 sig_type=std_logic lab=run}
C {lab_pin.sym} 420 440 0 0 {name=l38 sig_type=std_logic lab=runb}
C {lab_pin.sym} 460 470 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 780 0 0 {name=MBC
l=5u
w=1.8u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 750 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 60 810 0 1 {name=l43 sig_type=std_logic lab=cd}
C {lab_pin.sym} 60 780 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 780 0 0 {name=MBS
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 750 0 1 {name=l45 sig_type=std_logic lab=cd}
C {lab_pin.sym} 420 780 0 0 {name=l46 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 460 810 0 1 {name=l47 sig_type=std_logic lab=nb}
C {lab_pin.sym} 460 780 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MNB
l=60u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 750 0 1 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 780 0 0 {name=l50 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 810 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1120 0 0 {name=MNF
l=60u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 1090 0 1 {name=l53 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 20 1120 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 60 1150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1120 0 0 {name=MNFS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1090 0 1 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 1120 0 0 {name=l58 sig_type=std_logic lab=run}
C {lab_pin.sym} 460 1150 0 1 {name=l59 sig_type=std_logic lab=nfd}
C {lab_pin.sym} 460 1120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1120 0 0 {name=MPB
l=5u
w=3u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1090 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1120 0 0 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 1150 0 1 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 1120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1120 0 0 {name=MPU
l=40u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1090 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1120 0 0 {name=l66 sig_type=std_logic lab=run}
C {lab_pin.sym} 1260 1150 0 1 {name=l67 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 1120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 40 1260 0 0 {name=CPB
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 1230 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 40 1290 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1260 0 0 {name=MPC
l=5u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 1230 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1260 0 0 {name=l72 sig_type=std_logic lab=pb}
C {lab_pin.sym} 460 1290 0 1 {name=l73 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 460 1260 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1260 0 0 {name=MCB
l=40u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1230 0 1 {name=l75 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 1260 0 0 {name=l76 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 1290 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1260 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1640 0 0 {name=MT
l=5u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 1610 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1640 0 0 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 60 1670 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 1640 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 440 1640 0 0 {name=CT
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 1610 0 0 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1670 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1640 0 0 {name=MIR
l=4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1610 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1640 0 0 {name=l86 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 1670 0 1 {name=l87 sig_type=std_logic lab=f1}
C {lab_pin.sym} 860 1640 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1640 0 0 {name=MIS
l=4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1610 0 1 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 1640 0 0 {name=l90 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1260 1670 0 1 {name=l91 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1260 1640 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1780 0 0 {name=MS1
l=60u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 1750 0 1 {name=l93 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1780 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 60 1810 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1780 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1780 0 0 {name=MS2
l=60u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1750 0 1 {name=l97 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 1780 0 0 {name=l98 sig_type=std_logic lab=nb}
C {lab_pin.sym} 460 1810 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1780 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1780 0 0 {name=MSS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1750 0 1 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 820 1780 0 0 {name=l102 sig_type=std_logic lab=run}
C {lab_pin.sym} 860 1810 0 1 {name=l103 sig_type=std_logic lab=s1}
C {lab_pin.sym} 860 1780 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1780 0 0 {name=MSS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1750 0 1 {name=l105 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1220 1780 0 0 {name=l106 sig_type=std_logic lab=run}
C {lab_pin.sym} 1260 1810 0 1 {name=l107 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 1780 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1920 0 0 {name=MFR1
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 1890 0 1 {name=l109 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 1920 0 0 {name=l110 sig_type=std_logic lab=runb}
C {lab_pin.sym} 60 1950 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1920 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1920 0 0 {name=MFR2
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1890 0 1 {name=l113 sig_type=std_logic lab=f2}
C {lab_pin.sym} 420 1920 0 0 {name=l114 sig_type=std_logic lab=runb}
C {lab_pin.sym} 460 1950 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1920 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1920 0 0 {name=MC1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1890 0 1 {name=l117 sig_type=std_logic lab=top}
C {lab_pin.sym} 820 1920 0 0 {name=l118 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 1950 0 1 {name=l119 sig_type=std_logic lab=f1}
C {lab_pin.sym} 860 1920 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1920 0 0 {name=MC2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 1890 0 1 {name=l121 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1220 1920 0 0 {name=l122 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1260 1950 0 1 {name=l123 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1260 1920 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2060 0 0 {name=MM1
l=40u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 2030 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2060 0 0 {name=l126 sig_type=std_logic lab=top}
C {lab_pin.sym} 60 2090 0 1 {name=l127 sig_type=std_logic lab=top}
C {lab_pin.sym} 60 2060 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2060 0 0 {name=MM2
l=40u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 2030 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2060 0 0 {name=l130 sig_type=std_logic lab=top}
C {lab_pin.sym} 460 2090 0 1 {name=l131 sig_type=std_logic lab=fg}
C {lab_pin.sym} 460 2060 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 840 2060 0 0 {name=CC
model=cap_cmim
w=118u
l=118u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 2030 0 0 {name=l133 sig_type=std_logic lab=fg}
C {lab_pin.sym} 840 2090 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 2060 0 0 {name=CF1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1240 2030 0 0 {name=l135 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1240 2090 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 2200 0 0 {name=CF2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 2170 0 0 {name=l137 sig_type=std_logic lab=f2}
C {lab_pin.sym} 40 2230 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2540 0 0 {name=MM3
l=40u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 2510 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2540 0 0 {name=l140 sig_type=std_logic lab=top}
C {lab_pin.sym} 60 2570 0 1 {name=l141 sig_type=std_logic lab=comp}
C {lab_pin.sym} 60 2540 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2540 0 0 {name=MNC
l=22u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 2510 0 1 {name=l143 sig_type=std_logic lab=cs}
C {lab_pin.sym} 420 2540 0 0 {name=l144 sig_type=std_logic lab=nb}
C {lab_pin.sym} 460 2570 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 2540 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2540 0 0 {name=MNCS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2510 0 1 {name=l147 sig_type=std_logic lab=comp}
C {lab_pin.sym} 820 2540 0 0 {name=l148 sig_type=std_logic lab=run}
C {lab_pin.sym} 860 2570 0 1 {name=l149 sig_type=std_logic lab=cs}
C {lab_pin.sym} 860 2540 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2540 0 0 {name=MCR
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 2510 0 1 {name=l151 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1220 2540 0 0 {name=l152 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1260 2570 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2540 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2680 0 0 {name=MDA
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 2650 0 1 {name=l155 sig_type=std_logic lab=comp}
C {lab_pin.sym} 20 2680 0 0 {name=l156 sig_type=std_logic lab=comp}
C {lab_pin.sym} 60 2710 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 2680 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2680 0 0 {name=MDB
l=10u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 2650 0 1 {name=l159 sig_type=std_logic lab=ag}
C {lab_pin.sym} 420 2680 0 0 {name=l160 sig_type=std_logic lab=comp}
C {lab_pin.sym} 460 2710 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 2680 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2680 0 0 {name=MPL
l=5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2650 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2680 0 0 {name=l164 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 2710 0 1 {name=l165 sig_type=std_logic lab=ag}
C {lab_pin.sym} 860 2680 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 2680 0 0 {name=MPA
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 2650 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2680 0 0 {name=l168 sig_type=std_logic lab=ag}
C {lab_pin.sym} 1260 2710 0 1 {name=l169 sig_type=std_logic lab=ag}
C {lab_pin.sym} 1260 2680 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2820 0 0 {name=MPA2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 2790 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2820 0 0 {name=l172 sig_type=std_logic lab=ag}
C {lab_pin.sym} 60 2850 0 1 {name=l173 sig_type=std_logic lab=fg}
C {lab_pin.sym} 60 2820 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2820 0 0 {name=MAU
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 2790 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2820 0 0 {name=l176 sig_type=std_logic lab=run}
C {lab_pin.sym} 460 2850 0 1 {name=l177 sig_type=std_logic lab=ag}
C {lab_pin.sym} 460 2820 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 3120 0 0 {name=MDS
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 3090 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3120 0 0 {name=l180 sig_type=std_logic lab=runb}
C {lab_pin.sym} 60 3150 0 1 {name=l181 sig_type=std_logic lab=fd}
C {lab_pin.sym} 60 3120 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3120 0 0 {name=MF
l=1u
w=100u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 3090 0 1 {name=l183 sig_type=std_logic lab=fd}
C {lab_pin.sym} 420 3120 0 0 {name=l184 sig_type=std_logic lab=fg}
C {lab_pin.sym} 460 3150 0 1 {name=l185 sig_type=std_logic lab=VREFBUF}
C {lab_pin.sym} 460 3120 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3120 0 0 {name=MKS
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3090 0 1 {name=l187 sig_type=std_logic lab=VREFBUF}
C {lab_pin.sym} 820 3120 0 0 {name=l188 sig_type=std_logic lab=run}
C {lab_pin.sym} 860 3150 0 1 {name=l189 sig_type=std_logic lab=kd}
C {lab_pin.sym} 860 3120 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 3120 0 0 {name=MK
l=10u
w=5u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 3090 0 1 {name=l191 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1220 3120 0 0 {name=l192 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 3150 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 3120 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 3260 0 0 {name=MGD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 3230 0 1 {name=l195 sig_type=std_logic lab=fg}
C {lab_pin.sym} 20 3260 0 0 {name=l196 sig_type=std_logic lab=runb}
C {lab_pin.sym} 60 3290 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 3260 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3260 0 0 {name=MPD
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 3230 0 1 {name=l199 sig_type=std_logic lab=VREFBUF}
C {lab_pin.sym} 420 3260 0 0 {name=l200 sig_type=std_logic lab=runb}
C {lab_pin.sym} 460 3290 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 3260 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 3520 0 0 {name=CPNB
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 40 3490 0 0 {name=l203 sig_type=std_logic lab=nb}
C {lab_pin.sym} 40 3550 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 3520 0 0 {name=CPPB
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 440 3490 0 0 {name=l205 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 3550 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 3520 0 0 {name=CPVCN
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 840 3490 0 0 {name=l207 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 840 3550 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 3520 0 0 {name=CPTAIL
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1240 3490 0 0 {name=l209 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 3550 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 3660 0 0 {name=CPF1
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 40 3630 0 0 {name=l211 sig_type=std_logic lab=f1}
C {lab_pin.sym} 40 3690 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 3660 0 0 {name=CPF2
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 440 3630 0 0 {name=l213 sig_type=std_logic lab=f2}
C {lab_pin.sym} 440 3690 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 3660 0 0 {name=CPTOP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 840 3630 0 0 {name=l215 sig_type=std_logic lab=top}
C {lab_pin.sym} 840 3690 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 3660 0 0 {name=CPFG
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1240 3630 0 0 {name=l217 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1240 3690 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 3800 0 0 {name=CPFD
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 40 3770 0 0 {name=l219 sig_type=std_logic lab=fd}
C {lab_pin.sym} 40 3830 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 780 0 0 {name=MBL
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 750 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 780 0 0 {name=l301 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1260 810 0 1 {name=l302 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 780 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1640 780 0 0 {name=CK
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1640 750 0 0 {name=l304 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 1640 810 0 0 {name=l305 sig_type=std_logic lab=nb}
