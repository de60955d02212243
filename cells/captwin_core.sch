v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-power trim string, about 15.5 kohm per unit
about 1.55 mV per step, half the low-noise step; the
corrected core moves the code over the corners while
low-power VREF stays put; bit k has 2^k units} 1880 410 0 0 0.3 0.3 {}
T {Q1 in four units, one area error each
VREF sigma about 12 mV, inside the trim range} 0 -250 0 0 0.3 0.3 {}
T {Q2 32 units
8:1 emitter area} 870 -60 0 0 0.3 0.3 {}
T {R1 low noise, 10 x 1.09 kohm
IC = NF VT ln(8) / R1 = 5 uA at 27 C} 200 410 0 0 0.3 0.3 {}
T {R1 low power, 11 x 110 kohm
about 110 x R1 for 45 nA per branch
shorted in low-noise mode} 200 550 0 0 0.3 0.3 {}
T {RE low noise, 26 rppd units and 3 rsil units
the rsil share (about 7 % of RE) bends the PTAT
term against the VBE bow, sized from VB(T) runs} 200 690 0 0 0.3 0.3 {}
T {RE short unit, l=0.5u
centres the untrimmed VREF at code 16} 200 830 0 0 0.3 0.3 {}
T {RE low power, 5.2 Mohm fixed, 5.5 Mohm at code 16, about 150 x RE
larger PTAT term offsets the lower VBE at 45 nA} 200 970 0 0 0.3 0.3 {}
T {trim string, about 267 ohm per unit
3.1 mV per step at VREF with the 1.17 divider
bit k has 2^k units from Tk to its own pin Sk} 1380 410 0 0 0.3 0.3 {}
N 20 -100 20 -30 {lab=C1}
N 20 30 20 100 {lab=NE}
N 20 0 60 0 {lab=VSS}
N 60 0 60 50 {lab=VSS}
N -420 0 -20 0 {lab=B}
N 180 -100 180 -30 {lab=C1}
N 180 30 180 100 {lab=NE}
N 180 0 220 0 {lab=VSS}
N 220 0 220 50 {lab=VSS}
N 340 -100 340 -30 {lab=C1}
N 340 30 340 100 {lab=NE}
N 340 0 380 0 {lab=VSS}
N 380 0 380 50 {lab=VSS}
N 500 -100 500 -30 {lab=C1}
N 500 30 500 100 {lab=NE}
N 500 0 540 0 {lab=VSS}
N 540 0 540 50 {lab=VSS}
N -420 -100 20 -100 {lab=C1}
N 20 -100 180 -100 {lab=C1}
N 180 -100 340 -100 {lab=C1}
N 340 -100 500 -100 {lab=C1}
N -420 100 20 100 {lab=NE}
N 20 100 180 100 {lab=NE}
N 180 100 340 100 {lab=NE}
N 340 100 500 100 {lab=NE}
N 780 -160 780 -30 {lab=C2}
N -420 -160 780 -160 {lab=C2}
N 780 30 780 160 {lab=E2}
N -420 160 780 160 {lab=E2}
N 780 0 820 0 {lab=VSS}
N 820 0 820 50 {lab=VSS}
C {devices/iopin.sym} -420 -100 0 1 {name=p1 lab=C1}
C {devices/iopin.sym} -420 -160 0 1 {name=p2 lab=C2}
C {devices/iopin.sym} -420 0 0 1 {name=p3 lab=B}
C {devices/iopin.sym} -420 160 0 1 {name=p4 lab=E2}
C {devices/iopin.sym} 2000 400 0 0 {name=p5 lab=R1M}
C {devices/iopin.sym} -420 100 0 1 {name=p6 lab=NE}
C {devices/iopin.sym} 2000 440 0 0 {name=p7 lab=RE1}
C {devices/iopin.sym} 2000 480 0 0 {name=p8 lab=RE2}
C {devices/iopin.sym} 2000 520 0 0 {name=p9 lab=T1}
C {devices/iopin.sym} 2000 560 0 0 {name=p10 lab=T2}
C {devices/iopin.sym} 2000 600 0 0 {name=p11 lab=T3}
C {devices/iopin.sym} 2000 640 0 0 {name=p12 lab=T4}
C {devices/iopin.sym} -420 260 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_0
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 50 2 0 {name=p14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q1_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 220 50 2 0 {name=p15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=p16 sig_type=std_logic lab=B}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q1_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 380 50 2 0 {name=p17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=p18 sig_type=std_logic lab=B}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q1_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 540 50 2 0 {name=p19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=p20 sig_type=std_logic lab=B}
C {sg13g2_pr/npn13G2.sym} 760 0 0 0 {name=Q2[0:31]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 740 0 0 0 {name=p21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 820 50 2 0 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RA[0:9]
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 410 0 0 {name=p23 sig_type=std_logic lab=E2,r1_noise[1:9]}
C {devices/lab_pin.sym} 0 470 0 0 {name=p24 sig_type=std_logic lab=r1_noise[1:9],R1M}
C {sg13g2_pr/rhigh.sym} 0 580 0 0 {name=RB[0:10]
w=0.5u
l=34u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 550 0 0 {name=p25 sig_type=std_logic lab=R1M,r1_power[1:10]}
C {devices/lab_pin.sym} 0 610 0 0 {name=p26 sig_type=std_logic lab=r1_power[1:10],NE}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RC[0:25]
w=1u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 690 0 0 {name=p27 sig_type=std_logic lab=NE,re_noise[1:25]}
C {devices/lab_pin.sym} 0 750 0 0 {name=p28 sig_type=std_logic lab=re_noise[1:25],re_sil}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RD[0:46]
w=0.5u
l=34.26u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 970 0 0 {name=p29 sig_type=std_logic lab=RE1,re_power[1:46]}
C {devices/lab_pin.sym} 0 1030 0 0 {name=p30 sig_type=std_logic lab=re_power[1:46],L0}
C {sg13g2_pr/rppd.sym} 1200 440 0 0 {name=RT0
w=2u
l=1.79u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 410 0 0 {name=p31 sig_type=std_logic lab=RE2}
C {devices/lab_pin.sym} 1200 470 0 0 {name=p32 sig_type=std_logic lab=S0}
C {sg13g2_pr/rppd.sym} 1200 580 0 0 {name=RT1[0:1]
w=2u
l=1.79u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 550 0 0 {name=p33 sig_type=std_logic lab=T1,bit1[1]}
C {devices/lab_pin.sym} 1200 610 0 0 {name=p34 sig_type=std_logic lab=bit1[1],S1}
C {sg13g2_pr/rppd.sym} 1200 720 0 0 {name=RT2[0:3]
w=2u
l=1.79u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 690 0 0 {name=p35 sig_type=std_logic lab=T2,bit2[1:3]}
C {devices/lab_pin.sym} 1200 750 0 0 {name=p36 sig_type=std_logic lab=bit2[1:3],S2}
C {sg13g2_pr/rppd.sym} 1200 860 0 0 {name=RT3[0:7]
w=2u
l=1.79u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 830 0 0 {name=p37 sig_type=std_logic lab=T3,bit3[1:7]}
C {devices/lab_pin.sym} 1200 890 0 0 {name=p38 sig_type=std_logic lab=bit3[1:7],S3}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RT4[0:15]
w=2u
l=1.79u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 970 0 0 {name=p39 sig_type=std_logic lab=T4,bit4[1:15]}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=p40 sig_type=std_logic lab=bit4[1:15],S4}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=RCX
w=1u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 830 0 0 {name=p51 sig_type=std_logic lab=re_short}
C {devices/lab_pin.sym} 0 890 0 0 {name=p52 sig_type=std_logic lab=RE1}
C {devices/iopin.sym} 2000 680 0 0 {name=p100 lab=L0}
C {devices/iopin.sym} 2000 720 0 0 {name=p101 lab=L1}
C {devices/iopin.sym} 2000 760 0 0 {name=p102 lab=L2}
C {devices/iopin.sym} 2000 800 0 0 {name=p103 lab=L3}
C {devices/iopin.sym} 2000 840 0 0 {name=p104 lab=L4}
C {sg13g2_pr/rhigh.sym} 1700 440 0 0 {name=RL0
w=0.5u
l=4.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 410 0 0 {name=p110 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 1700 470 0 0 {name=p111 sig_type=std_logic lab=L1}
C {sg13g2_pr/rhigh.sym} 1700 580 0 0 {name=RL1[0:1]
w=0.5u
l=4.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 550 0 0 {name=p112 sig_type=std_logic lab=L1,lp1[1:1]}
C {devices/lab_pin.sym} 1700 610 0 0 {name=p113 sig_type=std_logic lab=lp1[1:1],L2}
C {sg13g2_pr/rhigh.sym} 1700 720 0 0 {name=RL2[0:3]
w=0.5u
l=4.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 690 0 0 {name=p114 sig_type=std_logic lab=L2,lp2[1:3]}
C {devices/lab_pin.sym} 1700 750 0 0 {name=p115 sig_type=std_logic lab=lp2[1:3],L3}
C {sg13g2_pr/rhigh.sym} 1700 860 0 0 {name=RL3[0:7]
w=0.5u
l=4.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 830 0 0 {name=p116 sig_type=std_logic lab=L3,lp3[1:7]}
C {devices/lab_pin.sym} 1700 890 0 0 {name=p117 sig_type=std_logic lab=lp3[1:7],L4}
C {sg13g2_pr/rhigh.sym} 1700 1000 0 0 {name=RL4[0:15]
w=0.5u
l=4.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 970 0 0 {name=p118 sig_type=std_logic lab=L4,lp4[1:15]}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=p119 sig_type=std_logic lab=lp4[1:15],RE2}
C {sg13g2_pr/rsil.sym} 600 720 0 0 {name=RS[0:2]
w=0.5u
l=62u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 690 0 0 {name=p120 sig_type=std_logic lab=re_sil,sil[1:2]}
C {devices/lab_pin.sym} 600 750 0 0 {name=p121 sig_type=std_logic lab=sil[1:2],re_short}
T {RE curvature share, 3 rsil units of 31 um2
one geometry so that the kit's biased draws
do not tilt the share} 700 690 0 0 0.3 0.3 {}
C {devices/iopin.sym} 2000 880 0 0 {name=p130 lab=S0}
C {devices/iopin.sym} 2000 920 0 0 {name=p131 lab=S1}
C {devices/iopin.sym} 2000 960 0 0 {name=p132 lab=S2}
C {devices/iopin.sym} 2000 1000 0 0 {name=p133 lab=S3}
C {devices/iopin.sym} 2000 1040 0 0 {name=p134 lab=S4}
