v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long L sets the output resistance for 40 dB PSRR
99-unit sections use ng=99, one finger per unit, so the unit
and the section run at the same VGS and PG holds at a mode change
each one-unit section is 4 x 4 of the same finger, the W/L of one
finger with 16 times its area, for matching in low-power mode} 0 -720 0 0 0.3 0.3 {}
T {cascodes hold both collectors near 1.3 V at every corner
section switches sit in the drains and open in low-power mode
a switch in the source would leave a floating node that
dumps its charge into PG or NG when the section is cut} 0 40 0 0 0.3 0.3 {}
T {DPG, DNG and DVR cancel the channel charge the
section switches dump at a mode change
each is half the switch width on its node} 0 440 0 0 0.3 0.3 {}
T {both follower sections drain through the FD diode
which READY copies
MSF sits between FS and VREF, so the cut section
leaves no floating node on VREF} 820 -720 0 0 0.3 0.3 {}
T {MFD99 is 112 units, not 99: the follower carries 2.35 IC in
low-noise mode and 2.05 IC in low-power mode, so each FD unit
carries the same share of IC in both modes
MSFD cuts it in low-power mode, as MSD cuts MD99
MPDF ties DF to VDD in low-power mode; without it KLU lost
the low-power operating point at ss; minimum size, it carries
no current} 1200 -720 0 0 0.3 0.3 {}
T {Cc about 0.22 pF from NG to C2, fed back through the
Q2-side cascode, so there is no right-half-plane zero
CG about 3.8 pF to VSS sets the dominant pole and keeps
NG still when the core current steps at a mode change
30 fF parasitic load on NG and PG} 820 440 0 0 0.3 0.3 {}
N -160 -520 80 -520 {}
N 80 -520 220 -520 {}
N 220 -520 480 -520 {}
N 480 -520 620 -520 {}
N 620 -520 880 -520 {}
N 220 -520 220 -470 {}
N 150 -440 180 -440 {}
N 150 -440 150 -400 {}
N 220 -440 300 -440 {}
N 220 -410 220 -390 {}
N 220 -390 220 -370 {}
N 220 -390 260 -390 {}
N 220 -340 300 -340 {}
N 80 -270 80 -120 {}
N 220 -310 220 -270 {}
N 220 -270 220 -220 {}
N 80 -270 220 -270 {}
N 80 -270 40 -270 {}
N 220 -190 300 -190 {}
N 220 -160 220 -140 {}
N 220 -140 220 -120 {}
N 220 -140 260 -140 {}
N 120 -90 150 -90 {}
N 150 -90 180 -90 {}
N 150 -90 150 -50 {}
N 80 -90 0 -90 {}
N 220 -90 300 -90 {}
N 80 -60 80 0 {}
N 80 0 220 0 {}
N 220 0 220 -60 {}
N 80 0 40 0 {}
N 620 -520 620 -470 {}
N 550 -440 580 -440 {}
N 550 -440 550 -400 {}
N 620 -440 700 -440 {}
N 620 -410 620 -390 {}
N 620 -390 620 -370 {}
N 620 -390 660 -390 {}
N 620 -340 700 -340 {}
N 480 -270 480 -120 {}
N 620 -310 620 -270 {}
N 620 -270 620 -220 {}
N 480 -270 620 -270 {}
N 480 -270 440 -270 {}
N 620 -190 700 -190 {}
N 620 -160 620 -140 {}
N 620 -140 620 -120 {}
N 620 -140 660 -140 {}
N 520 -90 550 -90 {}
N 550 -90 580 -90 {}
N 550 -90 550 -50 {}
N 480 -90 400 -90 {}
N 620 -90 700 -90 {}
N 480 -60 480 0 {}
N 480 0 620 0 {}
N 620 0 620 -60 {}
N 480 0 440 0 {}
N 880 -520 880 -370 {}
N 880 -310 880 -290 {}
N 880 -290 880 -220 {}
N 920 -340 950 -340 {}
N 950 -340 950 -290 {}
N 950 -290 880 -290 {}
N 920 -190 950 -190 {}
N 950 -190 980 -190 {}
N 950 -190 950 -150 {}
N 1020 -160 1020 -140 {}
N 1020 -140 1020 -120 {}
N 1020 -140 1060 -140 {}
N 880 -160 880 -20 {}
N 880 -20 1020 -20 {}
N 1020 -20 1300 -20 {}
N 1020 -60 1020 -20 {}
N 880 -340 800 -340 {}
N 880 -190 800 -190 {}
N 1020 -190 1100 -190 {}
N 1020 -90 1100 -90 {}
N 120 290 120 260 {}
N 120 350 120 380 {}
N 120 320 200 320 {}
N 380 290 380 260 {}
N 380 350 380 380 {}
N 380 320 460 320 {}
N 640 290 640 260 {}
N 640 350 640 380 {}
N 640 320 720 320 {}
N 1100 90 1100 70 {}
N 1100 150 1100 170 {}
N 1100 290 1100 270 {}
N 1100 350 1100 370 {}
N 1200 90 1200 70 {}
N 1200 150 1200 170 {}
N 1300 90 1300 70 {}
N 1300 150 1300 170 {}
C {iopin.sym} -160 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1300 -320 0 0 {name=p3 lab=PG}
C {opin.sym} 1300 -280 0 0 {name=p4 lab=NG}
C {ipin.sym} -160 -90 0 0 {name=p5 lab=VCG}
C {iopin.sym} 1300 -240 0 0 {name=p6 lab=C1}
C {iopin.sym} 1300 -200 0 0 {name=p7 lab=C2}
C {opin.sym} 1300 -20 0 0 {name=p8 lab=VREF}
C {opin.sym} 1300 -360 0 0 {name=p9 lab=FD}
C {ipin.sym} -160 -190 0 0 {name=p10 lab=MODEI}
C {ipin.sym} -160 -340 0 0 {name=p11 lab=MODEB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -440 0 0 {name=MD99
l=5u
w=29.7u
ng=99
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -340 0 0 {name=MSD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -190 2 1 {name=MSK2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -90 0 1 {name=MC2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -90 0 0 {name=MC2S
l=1u
w=29.7u
ng=99
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 150 -400 0 1 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 300 -440 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -390 0 1 {name=l4 sig_type=std_logic lab=DD}
C {lab_pin.sym} 180 -340 0 0 {name=l5 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 300 -340 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -270 0 0 {name=l7 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 -190 0 0 {name=l8 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 300 -190 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -140 0 1 {name=l10 sig_type=std_logic lab=K2}
C {lab_pin.sym} 150 -50 0 1 {name=l11 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 0 -90 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -90 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 0 0 0 {name=l14 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -440 0 0 {name=MO99
l=5u
w=29.7u
ng=99
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -340 0 0 {name=MSO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -190 2 1 {name=MSK1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -90 0 1 {name=MC1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -90 0 0 {name=MC1S
l=1u
w=29.7u
ng=99
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 550 -400 0 1 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 700 -440 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -390 0 1 {name=l18 sig_type=std_logic lab=DO}
C {lab_pin.sym} 580 -340 0 0 {name=l19 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 700 -340 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -270 0 0 {name=l21 sig_type=std_logic lab=NG}
C {lab_pin.sym} 580 -190 0 0 {name=l22 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 700 -190 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -140 0 1 {name=l24 sig_type=std_logic lab=K1}
C {lab_pin.sym} 550 -50 0 1 {name=l25 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 400 -90 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l28 sig_type=std_logic lab=C1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -340 0 1 {name=MFD
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -190 0 1 {name=MF1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -190 0 0 {name=MF99
l=1u
w=99u
ng=99
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -90 2 1 {name=MSF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 950 -290 0 1 {name=l29 sig_type=std_logic lab=FD}
C {lab_pin.sym} 950 -150 0 1 {name=l30 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1060 -140 0 1 {name=l31 sig_type=std_logic lab=FS}
C {lab_pin.sym} 980 -90 0 0 {name=l32 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 800 -340 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -190 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -190 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -90 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=DPG
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 260 0 1 {name=l37 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 380 0 1 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 80 320 0 0 {name=l39 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 200 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 320 0 0 {name=DNG
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 260 0 1 {name=l41 sig_type=std_logic lab=NG}
C {lab_pin.sym} 380 380 0 1 {name=l42 sig_type=std_logic lab=NG}
C {lab_pin.sym} 340 320 0 0 {name=l43 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 460 320 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=DVR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 260 0 1 {name=l45 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 380 0 1 {name=l46 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 320 0 0 {name=l47 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 720 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 120 0 0 {name=CC
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 70 0 1 {name=l49 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1100 170 0 1 {name=l50 sig_type=std_logic lab=C2}
C {sg13g2_pr/cap_cmim.sym} 1100 320 0 0 {name=CG
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 270 0 1 {name=l51 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1100 370 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=CP1
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1200 70 0 1 {name=l53 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1200 170 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 120 0 0 {name=CP2
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1300 70 0 1 {name=l55 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1300 170 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=MD1A[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l100 sig_type=std_logic lab=VDD,md1a[1:3]}
C {lab_pin.sym} 20 -870 0 1 {name=l101 sig_type=std_logic lab=md1a[1:3],PG}
C {lab_pin.sym} -20 -900 0 0 {name=l102 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -900 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 -900 0 0 {name=MD1B[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 150 -930 0 1 {name=l104 sig_type=std_logic lab=VDD,md1b[1:3]}
C {lab_pin.sym} 150 -870 0 1 {name=l105 sig_type=std_logic lab=md1b[1:3],PG}
C {lab_pin.sym} 110 -900 0 0 {name=l106 sig_type=std_logic lab=PG}
C {lab_pin.sym} 150 -900 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -900 0 0 {name=MD1C[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -930 0 1 {name=l108 sig_type=std_logic lab=VDD,md1c[1:3]}
C {lab_pin.sym} 280 -870 0 1 {name=l109 sig_type=std_logic lab=md1c[1:3],PG}
C {lab_pin.sym} 240 -900 0 0 {name=l110 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 -900 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 390 -900 0 0 {name=MD1D[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 410 -930 0 1 {name=l112 sig_type=std_logic lab=VDD,md1d[1:3]}
C {lab_pin.sym} 410 -870 0 1 {name=l113 sig_type=std_logic lab=md1d[1:3],PG}
C {lab_pin.sym} 370 -900 0 0 {name=l114 sig_type=std_logic lab=PG}
C {lab_pin.sym} 410 -900 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -900 0 0 {name=MO1A[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -930 0 1 {name=l116 sig_type=std_logic lab=VDD,mo1a[1:3]}
C {lab_pin.sym} 580 -870 0 1 {name=l117 sig_type=std_logic lab=mo1a[1:3],NG}
C {lab_pin.sym} 540 -900 0 0 {name=l118 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 -900 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 690 -900 0 0 {name=MO1B[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 710 -930 0 1 {name=l120 sig_type=std_logic lab=VDD,mo1b[1:3]}
C {lab_pin.sym} 710 -870 0 1 {name=l121 sig_type=std_logic lab=mo1b[1:3],NG}
C {lab_pin.sym} 670 -900 0 0 {name=l122 sig_type=std_logic lab=PG}
C {lab_pin.sym} 710 -900 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -900 0 0 {name=MO1C[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -930 0 1 {name=l124 sig_type=std_logic lab=VDD,mo1c[1:3]}
C {lab_pin.sym} 840 -870 0 1 {name=l125 sig_type=std_logic lab=mo1c[1:3],NG}
C {lab_pin.sym} 800 -900 0 0 {name=l126 sig_type=std_logic lab=PG}
C {lab_pin.sym} 840 -900 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -900 0 0 {name=MO1D[0:3]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 970 -930 0 1 {name=l128 sig_type=std_logic lab=VDD,mo1d[1:3]}
C {lab_pin.sym} 970 -870 0 1 {name=l129 sig_type=std_logic lab=mo1d[1:3],NG}
C {lab_pin.sym} 930 -900 0 0 {name=l130 sig_type=std_logic lab=PG}
C {lab_pin.sym} 970 -900 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -220 0 1 {name=l60 sig_type=std_logic lab=FD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -560 0 0 {name=MFD99
l=2u
w=112u
ng=112
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -560 0 0 {name=l61 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1220 -590 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -530 0 1 {name=l64 sig_type=std_logic lab=DF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 0 {name=MSFD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -440 0 0 {name=l65 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 1220 -470 0 1 {name=l66 sig_type=std_logic lab=DF}
C {lab_pin.sym} 1220 -440 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -410 0 1 {name=l68 sig_type=std_logic lab=FD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -560 0 0 {name=MPDF
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -560 0 0 {name=l69 sig_type=std_logic lab=MODEI}
C {lab_pin.sym} 1420 -590 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -560 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -530 0 1 {name=l72 sig_type=std_logic lab=DF}
