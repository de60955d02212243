v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-power trim switches, about 1 kohm at 3.3 V
under 5 % of a 25 kohm unit, near ground in low-power mode} 2180 1180 0 0 0.3 0.3 {}
T {minimum hv length
inputs are static} -20 170 0 0 0.3 0.3 {}
T {minimum hv length
inputs are static} 640 170 0 0 0.3 0.3 {}
T {trim switches, about 1.7 ohm at 3.3 V (tt, 27 C)
each closed switch adds its drift (about 0.5 %/K) to RE, so they are
wide enough that codes differ by under 0.5 ppm/C in trimmed TC} 220 490 0 0 0.3 0.3 {}
T {R1 low-power bypass, about 75 ohm
under 1 % of R1 (10.9 kohm)
small gate charge at a mode change} 740 620 0 0 0.3 0.3 {}
T {RE low-power bypass, about 90 ohm
0.3 % of RE at ff, where the share is largest} 1100 620 0 0 0.3 0.3 {}
T {divider tap
base current only} 1460 620 0 0 0.3 0.3 {}
T {divider foot
10 uA, few mV drop} 1820 620 0 0 0.3 0.3 {}
T {charge dummies, gate MODEB, half the switch width
they cancel the channel charge the switches dump into
the high-impedance low-power nodes when MODE falls} 740 1060 0 0 0.3 0.3 {}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 -60 60 -60 {lab=VDD}
N 60 -120 60 -60 {lab=VDD}
N 20 60 60 60 {lab=VSS}
N 60 60 60 120 {lab=VSS}
N 20 -30 20 0 {lab=MODEB}
N 20 0 20 30 {lab=MODEB}
N -20 -60 -20 0 {lab=MODE}
N -20 0 -20 60 {lab=MODE}
N 20 0 100 0 {lab=MODEB}
N -320 0 -20 0 {lab=MODE}
N 320 -120 320 -90 {lab=VDD}
N 320 90 320 120 {lab=VSS}
N 320 -60 360 -60 {lab=VDD}
N 360 -120 360 -60 {lab=VDD}
N 320 60 360 60 {lab=VSS}
N 360 60 360 120 {lab=VSS}
N 320 -30 320 0 {lab=MODEI}
N 320 0 320 30 {lab=MODEI}
N 280 -60 280 0 {lab=MODEB}
N 280 0 280 60 {lab=MODEB}
N 320 0 400 0 {lab=MODEI}
N 100 0 110 0 {lab=MODEB}
N 110 0 280 0 {lab=MODEB}
N 720 -120 720 -90 {lab=VDD}
N 720 90 720 120 {lab=VSS}
N 720 -60 760 -60 {lab=VDD}
N 760 -120 760 -60 {lab=VDD}
N 720 60 760 60 {lab=VSS}
N 760 60 760 120 {lab=VSS}
N 720 -30 720 0 {lab=bypass0}
N 720 0 720 30 {lab=bypass0}
N 680 -60 680 0 {lab=TRIM0}
N 680 0 680 60 {lab=TRIM0}
N 720 0 800 0 {lab=bypass0}
N 640 0 680 0 {lab=TRIM0}
N 1060 -120 1060 -90 {lab=VDD}
N 1060 90 1060 120 {lab=VSS}
N 1060 -60 1100 -60 {lab=VDD}
N 1100 -120 1100 -60 {lab=VDD}
N 1060 60 1100 60 {lab=VSS}
N 1100 60 1100 120 {lab=VSS}
N 1060 -30 1060 0 {lab=bypass1}
N 1060 0 1060 30 {lab=bypass1}
N 1020 -60 1020 0 {lab=TRIM1}
N 1020 0 1020 60 {lab=TRIM1}
N 1060 0 1140 0 {lab=bypass1}
N 980 0 1020 0 {lab=TRIM1}
N 1400 -120 1400 -90 {lab=VDD}
N 1400 90 1400 120 {lab=VSS}
N 1400 -60 1440 -60 {lab=VDD}
N 1440 -120 1440 -60 {lab=VDD}
N 1400 60 1440 60 {lab=VSS}
N 1440 60 1440 120 {lab=VSS}
N 1400 -30 1400 0 {lab=bypass2}
N 1400 0 1400 30 {lab=bypass2}
N 1360 -60 1360 0 {lab=TRIM2}
N 1360 0 1360 60 {lab=TRIM2}
N 1400 0 1480 0 {lab=bypass2}
N 1320 0 1360 0 {lab=TRIM2}
N 1740 -120 1740 -90 {lab=VDD}
N 1740 90 1740 120 {lab=VSS}
N 1740 -60 1780 -60 {lab=VDD}
N 1780 -120 1780 -60 {lab=VDD}
N 1740 60 1780 60 {lab=VSS}
N 1780 60 1780 120 {lab=VSS}
N 1740 -30 1740 0 {lab=bypass3}
N 1740 0 1740 30 {lab=bypass3}
N 1700 -60 1700 0 {lab=TRIM3}
N 1700 0 1700 60 {lab=TRIM3}
N 1740 0 1820 0 {lab=bypass3}
N 1660 0 1700 0 {lab=TRIM3}
N 2080 -120 2080 -90 {lab=VDD}
N 2080 90 2080 120 {lab=VSS}
N 2080 -60 2120 -60 {lab=VDD}
N 2120 -120 2120 -60 {lab=VDD}
N 2080 60 2120 60 {lab=VSS}
N 2120 60 2120 120 {lab=VSS}
N 2080 -30 2080 0 {lab=bypass4}
N 2080 0 2080 30 {lab=bypass4}
N 2040 -60 2040 0 {lab=TRIM4}
N 2040 0 2040 60 {lab=TRIM4}
N 2080 0 2160 0 {lab=bypass4}
N 2000 0 2040 0 {lab=TRIM4}
N -320 -120 20 -120 {lab=VDD}
N 20 -120 60 -120 {lab=VDD}
N 60 -120 320 -120 {lab=VDD}
N 320 -120 360 -120 {lab=VDD}
N 360 -120 720 -120 {lab=VDD}
N 720 -120 760 -120 {lab=VDD}
N 760 -120 1060 -120 {lab=VDD}
N 1060 -120 1100 -120 {lab=VDD}
N 1100 -120 1400 -120 {lab=VDD}
N 1400 -120 1440 -120 {lab=VDD}
N 1440 -120 1740 -120 {lab=VDD}
N 1740 -120 1780 -120 {lab=VDD}
N 1780 -120 2080 -120 {lab=VDD}
N 2080 -120 2120 -120 {lab=VDD}
N -320 120 20 120 {lab=VSS}
N 20 120 60 120 {lab=VSS}
N 60 120 320 120 {lab=VSS}
N 320 120 360 120 {lab=VSS}
N 360 120 720 120 {lab=VSS}
N 720 120 760 120 {lab=VSS}
N 760 120 1060 120 {lab=VSS}
N 1060 120 1100 120 {lab=VSS}
N 1100 120 1400 120 {lab=VSS}
N 1400 120 1440 120 {lab=VSS}
N 1440 120 1740 120 {lab=VSS}
N 1740 120 1780 120 {lab=VSS}
N 1780 120 2080 120 {lab=VSS}
N 2080 120 2120 120 {lab=VSS}
N 20 460 20 490 {lab=RE2}
N 20 520 100 520 {lab=VSS}
N 20 550 20 580 {lab=T1}
N 20 580 20 610 {lab=T1}
N 20 580 100 580 {lab=T1}
N 20 640 100 640 {lab=VSS}
N 20 670 20 700 {lab=T2}
N 20 700 20 730 {lab=T2}
N 20 700 100 700 {lab=T2}
N 20 760 100 760 {lab=VSS}
N 20 790 20 820 {lab=T3}
N 20 820 20 850 {lab=T3}
N 20 820 100 820 {lab=T3}
N 20 880 100 880 {lab=VSS}
N 20 910 20 940 {lab=T4}
N 20 940 20 970 {lab=T4}
N 20 940 100 940 {lab=T4}
N 20 1000 100 1000 {lab=VSS}
N 20 1030 20 1060 {lab=VSS}
N 820 460 820 490 {lab=R1M}
N 820 550 820 580 {lab=NE}
N 820 520 900 520 {lab=VSS}
N 1180 460 1180 490 {lab=RE1}
N 1180 550 1180 580 {lab=RE2}
N 1180 520 1260 520 {lab=VSS}
N 1540 460 1540 490 {lab=TAP}
N 1540 550 1540 580 {lab=B}
N 1540 520 1620 520 {lab=VSS}
N 1900 460 1900 490 {lab=FOOT}
N 1900 550 1900 580 {lab=VSS}
N 1900 520 1980 520 {lab=VSS}
N 820 720 820 750 {lab=R1M}
N 820 810 820 840 {lab=R1M}
N 820 780 900 780 {lab=VSS}
N 820 900 820 930 {lab=NE}
N 820 990 820 1020 {lab=NE}
N 820 960 900 960 {lab=VSS}
N 1180 720 1180 750 {lab=RE1}
N 1180 810 1180 840 {lab=RE1}
N 1180 780 1260 780 {lab=VSS}
N 1180 900 1180 930 {lab=RE2}
N 1180 990 1180 1020 {lab=RE2}
N 1180 960 1260 960 {lab=VSS}
N 1540 720 1540 750 {lab=TAP}
N 1540 810 1540 840 {lab=TAP}
N 1540 780 1620 780 {lab=VSS}
N 1540 900 1540 930 {lab=B}
N 1540 990 1540 1020 {lab=B}
N 1540 960 1620 960 {lab=VSS}
N 1900 720 1900 750 {lab=FOOT}
N 1900 810 1900 840 {lab=FOOT}
N 1900 780 1980 780 {lab=VSS}
C {devices/iopin.sym} -320 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -320 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -320 0 0 0 {name=p3 lab=MODE}
C {devices/ipin.sym} -320 200 0 0 {name=p4 lab=TRIM4}
C {devices/ipin.sym} -320 240 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -320 280 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -320 320 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -320 360 0 0 {name=p8 lab=TRIM0}
C {devices/opin.sym} 2400 -40 0 0 {name=p9 lab=MODEI}
C {devices/opin.sym} 2400 0 0 0 {name=p10 lab=MODEB}
C {devices/iopin.sym} 2400 80 0 0 {name=p11 lab=R1M}
C {devices/iopin.sym} 2400 120 0 0 {name=p12 lab=NE}
C {devices/iopin.sym} 2400 160 0 0 {name=p13 lab=RE1}
C {devices/iopin.sym} 2400 200 0 0 {name=p14 lab=RE2}
C {devices/iopin.sym} 2400 240 0 0 {name=p15 lab=T1}
C {devices/iopin.sym} 2400 280 0 0 {name=p16 lab=T2}
C {devices/iopin.sym} 2400 320 0 0 {name=p17 lab=T3}
C {devices/iopin.sym} 2400 360 0 0 {name=p18 lab=T4}
C {devices/iopin.sym} 2400 400 0 0 {name=p19 lab=TAP}
C {devices/iopin.sym} 2400 440 0 0 {name=p20 lab=B}
C {devices/iopin.sym} 2400 480 0 0 {name=p21 lab=FOOT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=IM0P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=IM0N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=IM1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=IM1N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 0 2 0 {name=p22 sig_type=std_logic lab=MODEI}
C {devices/lab_pin.sym} 110 0 2 0 {name=p23 sig_type=std_logic lab=MODEB}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 0 {name=IT0P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=IT0N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 0 0 0 {name=p24 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 800 0 2 0 {name=p25 sig_type=std_logic lab=bypass0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=IT1P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 60 0 0 {name=IT1N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=p26 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1140 0 2 0 {name=p27 sig_type=std_logic lab=bypass1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -60 0 0 {name=IT2P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 60 0 0 {name=IT2N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 0 0 0 {name=p28 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1480 0 2 0 {name=p29 sig_type=std_logic lab=bypass2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -60 0 0 {name=IT3P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 60 0 0 {name=IT3N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 0 0 0 {name=p30 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1820 0 2 0 {name=p31 sig_type=std_logic lab=bypass3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -60 0 0 {name=IT4P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 60 0 0 {name=IT4N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 0 0 0 {name=p32 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 2160 0 2 0 {name=p33 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 20 460 0 0 {name=p34 sig_type=std_logic lab=RE2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MT0
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 520 0 0 {name=p35 sig_type=std_logic lab=bypass0}
C {devices/lab_pin.sym} 100 520 2 0 {name=p36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 580 2 0 {name=p37 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MT1
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 640 0 0 {name=p38 sig_type=std_logic lab=bypass1}
C {devices/lab_pin.sym} 100 640 2 0 {name=p39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 700 2 0 {name=p40 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MT2
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 760 0 0 {name=p41 sig_type=std_logic lab=bypass2}
C {devices/lab_pin.sym} 100 760 2 0 {name=p42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 820 2 0 {name=p43 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MT3
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 880 0 0 {name=p44 sig_type=std_logic lab=bypass3}
C {devices/lab_pin.sym} 100 880 2 0 {name=p45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 940 2 0 {name=p46 sig_type=std_logic lab=T4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MT4
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p47 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 100 1000 2 0 {name=p48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1060 0 0 {name=p49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MR1
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 460 0 0 {name=p50 sig_type=std_logic lab=R1M}
C {devices/lab_pin.sym} 820 580 0 0 {name=p51 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 780 520 0 0 {name=p52 sig_type=std_logic lab=MODEI}
C {devices/lab_pin.sym} 900 520 2 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 520 0 0 {name=MRE
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 460 0 0 {name=p54 sig_type=std_logic lab=RE1}
C {devices/lab_pin.sym} 1180 580 0 0 {name=p55 sig_type=std_logic lab=RE2}
C {devices/lab_pin.sym} 1140 520 0 0 {name=p56 sig_type=std_logic lab=MODEI}
C {devices/lab_pin.sym} 1260 520 2 0 {name=p57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 520 0 0 {name=MTAP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 460 0 0 {name=p58 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1540 580 0 0 {name=p59 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1500 520 0 0 {name=p60 sig_type=std_logic lab=MODEI}
C {devices/lab_pin.sym} 1620 520 2 0 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 520 0 0 {name=MFOOT
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 460 0 0 {name=p62 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 1900 580 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 520 0 0 {name=p64 sig_type=std_logic lab=MODEI}
C {devices/lab_pin.sym} 1980 520 2 0 {name=p65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=DR1A
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 720 0 0 {name=p66 sig_type=std_logic lab=R1M}
C {devices/lab_pin.sym} 820 840 0 0 {name=p67 sig_type=std_logic lab=R1M}
C {devices/lab_pin.sym} 780 780 0 0 {name=p68 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 900 780 2 0 {name=p69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 960 0 0 {name=DR1B
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 900 0 0 {name=p70 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 820 1020 0 0 {name=p71 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 780 960 0 0 {name=p72 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 900 960 2 0 {name=p73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 780 0 0 {name=DREA
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 720 0 0 {name=p74 sig_type=std_logic lab=RE1}
C {devices/lab_pin.sym} 1180 840 0 0 {name=p75 sig_type=std_logic lab=RE1}
C {devices/lab_pin.sym} 1140 780 0 0 {name=p76 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1260 780 2 0 {name=p77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 960 0 0 {name=DREB
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 900 0 0 {name=p78 sig_type=std_logic lab=RE2}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=p79 sig_type=std_logic lab=RE2}
C {devices/lab_pin.sym} 1140 960 0 0 {name=p80 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1260 960 2 0 {name=p81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 780 0 0 {name=DTAPA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 720 0 0 {name=p82 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1540 840 0 0 {name=p83 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1500 780 0 0 {name=p84 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1620 780 2 0 {name=p85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 960 0 0 {name=DTAPB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 900 0 0 {name=p86 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1540 1020 0 0 {name=p87 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1500 960 0 0 {name=p88 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1620 960 2 0 {name=p89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 780 0 0 {name=DFOOT
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 720 0 0 {name=p90 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 1900 840 0 0 {name=p91 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 1860 780 0 0 {name=p92 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1980 780 2 0 {name=p93 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 2400 520 0 0 {name=p200 lab=L0}
C {devices/iopin.sym} 2400 560 0 0 {name=p201 lab=L1}
C {devices/iopin.sym} 2400 600 0 0 {name=p202 lab=L2}
C {devices/iopin.sym} 2400 640 0 0 {name=p203 lab=L3}
C {devices/iopin.sym} 2400 680 0 0 {name=p204 lab=L4}
N 2220 1240 2220 1270 {lab=L0}
N 2220 1330 2220 1360 {lab=L1}
N 2220 1300 2300 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1300 0 0 {name=ML0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1240 0 0 {name=p210 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 2220 1360 0 0 {name=p211 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=p212 sig_type=std_logic lab=bypass0}
C {devices/lab_pin.sym} 2300 1300 2 0 {name=p213 sig_type=std_logic lab=VSS}
N 2420 1240 2420 1270 {lab=L1}
N 2420 1330 2420 1360 {lab=L2}
N 2420 1300 2500 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1300 0 0 {name=ML1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=p214 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 2420 1360 0 0 {name=p215 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=p216 sig_type=std_logic lab=bypass1}
C {devices/lab_pin.sym} 2500 1300 2 0 {name=p217 sig_type=std_logic lab=VSS}
N 2620 1240 2620 1270 {lab=L2}
N 2620 1330 2620 1360 {lab=L3}
N 2620 1300 2700 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1300 0 0 {name=ML2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1240 0 0 {name=p218 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 2620 1360 0 0 {name=p219 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=p220 sig_type=std_logic lab=bypass2}
C {devices/lab_pin.sym} 2700 1300 2 0 {name=p221 sig_type=std_logic lab=VSS}
N 2820 1240 2820 1270 {lab=L3}
N 2820 1330 2820 1360 {lab=L4}
N 2820 1300 2900 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1300 0 0 {name=ML3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1240 0 0 {name=p222 sig_type=std_logic lab=L3}
C {devices/lab_pin.sym} 2820 1360 0 0 {name=p223 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=p224 sig_type=std_logic lab=bypass3}
C {devices/lab_pin.sym} 2900 1300 2 0 {name=p225 sig_type=std_logic lab=VSS}
N 3020 1240 3020 1270 {lab=L4}
N 3020 1330 3020 1360 {lab=RE2}
N 3020 1300 3100 1300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1300 0 0 {name=ML4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 1240 0 0 {name=p226 sig_type=std_logic lab=L4}
C {devices/lab_pin.sym} 3020 1360 0 0 {name=p227 sig_type=std_logic lab=RE2}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=p228 sig_type=std_logic lab=bypass4}
C {devices/lab_pin.sym} 3100 1300 2 0 {name=p229 sig_type=std_logic lab=VSS}
