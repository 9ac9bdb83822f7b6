v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 10 uA/um
for the NMOS mirrors} 200 -20 0 0 0.25 0.25 {}
T {feeds the PMOS master with IREF} 520 -20 0 0 0.25 0.25 {}
T {PMOS master near weak
inversion so its mirrors
keep 0.1 V Vsd at 1.08 V} 840 -20 0 0 0.25 0.25 {}
T {VB_N diode: IF follower sink
gate, same density as MN0} 1150 -20 0 0 0.25 0.25 {}
T {125 uA into the main
replica, 1/16 of 2 mA} 200 420 0 0 0.25 0.25 {}
T {switch replica at the quad's
rest density, holds the replica
drain at the Gm drain level} 510 420 0 0 0.25 0.25 {}
T {main replica, 1/16 of
the 40 um main device} 860 420 0 0 0.25 0.25 {}
T {25 uA into the half-on
switch replica} 1220 420 0 0 0.25 0.25 {}
T {half-on switch replica,
0.25 mA x 4/40} 1530 420 0 0 0.25 0.25 {}
T {sets the Gm drain near 0.3 V,
midway between the main device's
and the on switch's limits} 1880 420 0 0 0.25 0.25 {}
T {bleed master, 125 uA; the bleed
devices are 12 times wider: 1.5 mA,
so the switches and load carry 0.5 mA.
L 0.25 um as in mixer_gm: VSG near 0.83 V
leaves MN3 0.25 V of drain at 1.08 V, 85 C.
MN3: five 10 um units of VB_B's density,
2.5 uA/sq, Vdsat under 0.19 V} 200 720 0 0 0.25 0.25 {}
T {PTAT cell for the DAC unit: about 10.6 uA
into the diode MNA at tt, one 19.2 um finger} 570 720 0 0 0.25 0.25 {}
T {weak-inversion diode
of the PTAT pair} 880 720 0 0 0.25 0.25 {}
T {eight times MNA, so the
resistor carries nVt ln 8} 1180 720 0 0 0.25 0.25 {}
T {PTAT resistor} 1480 720 0 0 0.25 0.25 {}
T {takes a flat 4 uA from the PTAT
current to steepen its slope} 1720 720 0 0 0.25 0.25 {}
T {DAC reference diode, sixteen units: the
null sits near code 1 with the main devices
kept out of triode} 2030 720 0 0 0.25 0.25 {}
N 300 70 300 50 {lab=IREF}
N 300 130 300 150 {lab=VSS}
N 300 100 370 100 {lab=VSS}
N 620 50 620 30 {lab=VBP}
N 620 110 620 130 {lab=VSS}
N 620 80 690 80 {lab=VSS}
N 920 80 920 60 {lab=VDD}
N 920 140 920 160 {lab=VBP}
N 920 110 990 110 {lab=VDD}
N 1250 70 1250 50 {lab=VDD}
N 1250 130 1250 150 {lab=VB_N}
N 1250 100 1320 100 {lab=VDD}
N 1250 220 1250 200 {lab=VB_N}
N 1250 280 1250 300 {lab=VSS}
N 1250 250 1320 250 {lab=VSS}
N 280 510 280 490 {lab=VDD}
N 280 570 280 590 {lab=VB_MAIN}
N 280 540 350 540 {lab=VDD}
N 640 520 640 500 {lab=VB_MAIN}
N 640 580 640 600 {lab=DR}
N 640 550 710 550 {lab=VSS}
N 990 510 990 490 {lab=DR}
N 990 570 990 590 {lab=VSS}
N 990 540 1060 540 {lab=VSS}
N 1300 510 1300 490 {lab=VDD}
N 1300 570 1300 590 {lab=VB_QUAD}
N 1300 540 1370 540 {lab=VDD}
N 1660 510 1660 490 {lab=VB_QUAD}
N 1660 570 1660 590 {lab=QS}
N 1660 540 1730 540 {lab=VSS}
N 1910 510 1910 490 {lab=QS}
N 1910 570 1910 590 {lab=VSS}
N 340 810 340 790 {lab=VDD}
N 340 870 340 890 {lab=VB_BLEED}
N 340 840 410 840 {lab=VDD}
N 340 960 340 940 {lab=VB_BLEED}
N 340 1020 340 1040 {lab=VSS}
N 340 990 410 990 {lab=VSS}
N 650 810 650 790 {lab=VDD}
N 650 870 650 890 {lab=NA}
N 650 840 720 840 {lab=VDD}
N 950 810 950 790 {lab=NA}
N 950 870 950 890 {lab=VSS}
N 950 840 1020 840 {lab=VSS}
N 1250 810 1250 790 {lab=VB_DAC}
N 1250 870 1250 890 {lab=NP}
N 1250 840 1320 840 {lab=VSS}
N 1510 790 1510 770 {lab=NP}
N 1510 850 1510 870 {lab=VSS}
N 1800 810 1800 790 {lab=VDD}
N 1800 870 1800 890 {lab=VB_DAC}
N 1800 840 1870 840 {lab=VDD}
N 2150 790 2150 770 {lab=VDD}
N 2150 850 2150 870 {lab=VB_DAC}
N 2150 820 2220 820 {lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 0 90 0 0 {name=p4 lab=VB_MAIN}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=VB_QUAD}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=VB_BLEED}
C {devices/opin.sym} 0 180 0 0 {name=p7 lab=VB_N}
C {devices/opin.sym} 0 210 0 0 {name=p8 lab=VB_DAC}
C {devices/opin.sym} 0 240 0 0 {name=p9 lab=VB_T}
C {devices/opin.sym} 0 270 0 0 {name=p10 lab=IB_LO}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=MN0
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 100 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 50 0 1 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MN1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 80 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 690 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 110 0 0 {name=MP0
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 110 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 920 60 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 160 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 990 110 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 100 0 0 {name=MP1
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1210 100 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1250 50 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1250 150 0 1 {name=l15 sig_type=std_logic lab=VB_N}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 250 0 0 {name=MN2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1210 250 0 0 {name=l17 sig_type=std_logic lab=VB_N}
C {devices/lab_pin.sym} 1250 200 0 1 {name=l18 sig_type=std_logic lab=VB_N}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=MP2
l=1u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 540 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 490 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 590 0 1 {name=l23 sig_type=std_logic lab=VB_MAIN}
C {devices/lab_pin.sym} 350 540 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 550 0 0 {name=MNQ2
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 550 0 0 {name=l25 sig_type=std_logic lab=VB_QUAD}
C {devices/lab_pin.sym} 640 500 0 1 {name=l26 sig_type=std_logic lab=VB_MAIN}
C {devices/lab_pin.sym} 640 600 0 1 {name=l27 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 710 550 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 540 0 0 {name=MNR
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 950 540 0 0 {name=l29 sig_type=std_logic lab=VB_MAIN}
C {devices/lab_pin.sym} 990 490 0 1 {name=l30 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 990 590 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 540 0 0 {name=MP3
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l35 sig_type=std_logic lab=VB_QUAD}
C {devices/lab_pin.sym} 1370 540 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 540 0 0 {name=MNQ
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l37 sig_type=std_logic lab=VB_QUAD}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l38 sig_type=std_logic lab=VB_QUAD}
C {devices/lab_pin.sym} 1660 590 0 1 {name=l39 sig_type=std_logic lab=QS}
C {devices/lab_pin.sym} 1730 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1910 540 0 0 {name=RQ
w=1u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=10.41k
}
C {devices/lab_pin.sym} 1910 490 0 1 {name=l41 sig_type=std_logic lab=QS}
C {devices/lab_pin.sym} 1910 590 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 840 0 0 {name=MP4
l=0.25u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 840 0 0 {name=l43 sig_type=std_logic lab=VB_BLEED}
C {devices/lab_pin.sym} 340 790 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 890 0 1 {name=l45 sig_type=std_logic lab=VB_BLEED}
C {devices/lab_pin.sym} 410 840 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 990 0 0 {name=MN3
l=1u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 990 0 0 {name=l47 sig_type=std_logic lab=VB_B}
C {devices/lab_pin.sym} 340 940 0 1 {name=l48 sig_type=std_logic lab=VB_BLEED}
C {devices/lab_pin.sym} 340 1040 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 410 990 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 840 0 0 {name=MP5
l=1u
w=19.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 840 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 650 790 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 650 890 0 1 {name=l53 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 720 840 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 840 0 0 {name=MNA
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 910 840 0 0 {name=l55 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 950 790 0 1 {name=l56 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 950 890 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 840 0 0 {name=MNB
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1210 840 0 0 {name=l59 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1250 790 0 1 {name=l60 sig_type=std_logic lab=VB_DAC}
C {devices/lab_pin.sym} 1250 890 0 1 {name=l61 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1510 820 0 0 {name=RP
w=1u
l=25u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=6.531k
}
C {devices/lab_pin.sym} 1510 770 0 1 {name=l63 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1510 870 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 840 0 0 {name=MP6
l=1u
w=6.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 840 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1800 790 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l67 sig_type=std_logic lab=VB_DAC}
C {devices/lab_pin.sym} 1870 840 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 820 0 0 {name=MPD
l=1u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 820 0 0 {name=l69 sig_type=std_logic lab=VB_DAC}
C {devices/lab_pin.sym} 2150 770 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2150 870 0 1 {name=l71 sig_type=std_logic lab=VB_DAC}
C {devices/lab_pin.sym} 2220 820 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {LO tail reference: 54 uA from VBP,
as MP1} 200 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1300 0 0 {name=MP9
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1300 0 0 {name=l9001 sig_type=std_logic lab=VBP}
N 300 1270 300 1250 {lab=VDD}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l9002 sig_type=std_logic lab=VDD}
N 300 1330 300 1350 {lab=VB_T}
C {devices/lab_pin.sym} 300 1350 0 1 {name=l9003 sig_type=std_logic lab=VB_T}
N 300 1300 370 1300 {lab=VDD}
C {devices/lab_pin.sym} 370 1300 0 1 {name=l9004 sig_type=std_logic lab=VDD}
T {LO tail diode, one 10u/0.5u unit at
2.5 uA/sq: the tail is 55 such units,
Vdsat under 0.19 V at 85 C} 520 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MN4
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l9005 sig_type=std_logic lab=VB_T}
N 620 1270 620 1250 {lab=VB_T}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l9006 sig_type=std_logic lab=VB_T}
N 620 1330 620 1350 {lab=VSS}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l9007 sig_type=std_logic lab=VSS}
N 620 1300 690 1300 {lab=VSS}
C {devices/lab_pin.sym} 690 1300 0 1 {name=l9008 sig_type=std_logic lab=VSS}
T {27 uA from VBP into the
low-density NMOS reference} 860 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MP10
l=1u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l9009 sig_type=std_logic lab=VBP}
N 920 1270 920 1250 {lab=VDD}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l9010 sig_type=std_logic lab=VDD}
N 920 1330 920 1350 {lab=VB_B}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l9011 sig_type=std_logic lab=VB_B}
N 920 1300 990 1300 {lab=VDD}
C {devices/lab_pin.sym} 990 1300 0 1 {name=l9012 sig_type=std_logic lab=VDD}
T {VB_B diode, one 10u/1u unit
at 2.5 uA/sq, for the sinks
that sit low: MN3 and MN7} 1180 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1300 0 0 {name=MN5
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1210 1300 0 0 {name=l9013 sig_type=std_logic lab=VB_B}
N 1250 1270 1250 1250 {lab=VB_B}
C {devices/lab_pin.sym} 1250 1250 0 1 {name=l9014 sig_type=std_logic lab=VB_B}
N 1250 1330 1250 1350 {lab=VSS}
C {devices/lab_pin.sym} 1250 1350 0 1 {name=l9015 sig_type=std_logic lab=VSS}
N 1250 1300 1320 1300 {lab=VSS}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l9016 sig_type=std_logic lab=VSS}
T {27 uA into the PMOS
feed reference} 200 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1650 0 0 {name=MN7
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1650 0 0 {name=l9017 sig_type=std_logic lab=VB_B}
N 300 1620 300 1600 {lab=VBL}
C {devices/lab_pin.sym} 300 1600 0 1 {name=l9018 sig_type=std_logic lab=VBL}
N 300 1680 300 1700 {lab=VSS}
C {devices/lab_pin.sym} 300 1700 0 1 {name=l9019 sig_type=std_logic lab=VSS}
N 300 1650 370 1650 {lab=VSS}
C {devices/lab_pin.sym} 370 1650 0 1 {name=l9020 sig_type=std_logic lab=VSS}
T {PMOS feed reference at 0.3 uA/sq,
near weak inversion, so its mirror
saturates with 0.14 V of Vsd} 520 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1650 0 0 {name=MP8
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l9021 sig_type=std_logic lab=VBL}
N 620 1620 620 1600 {lab=VDD}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l9022 sig_type=std_logic lab=VDD}
N 620 1680 620 1700 {lab=VBL}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l9023 sig_type=std_logic lab=VBL}
N 620 1650 690 1650 {lab=VDD}
C {devices/lab_pin.sym} 690 1650 0 1 {name=l9024 sig_type=std_logic lab=VDD}
T {feed of the LO gate replica in
mixer_lo_buffer, 38 uA: its drain sits
one LO-pair VGS and 0.2 V above VSS} 860 1570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1650 0 0 {name=MP7
l=1u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l9025 sig_type=std_logic lab=VBL}
N 920 1620 920 1600 {lab=VDD}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l9026 sig_type=std_logic lab=VDD}
N 920 1680 920 1700 {lab=IB_LO}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l9027 sig_type=std_logic lab=IB_LO}
N 920 1650 990 1650 {lab=VDD}
C {devices/lab_pin.sym} 990 1650 0 1 {name=l9028 sig_type=std_logic lab=VDD}
