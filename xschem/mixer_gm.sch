v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 pF with 493 kohm gives a
1 us coupling time constant} 790 -20 0 0 0.25 0.25 {}
T {gate bias resistor, 493 kohm} 1080 -20 0 0 0.25 0.25 {}
T {1 pF with 200 kohm, 200 ns} 1660 -20 0 0 0.25 0.25 {}
T {gate bias resistor, 200 kohm} 1930 -20 0 0 0.25 0.25 {}
T {main device: 2 mA at gm/Id near 6.5, negative gm3} 200 420 0 0 0.25 0.25 {}
T {auxiliary device, weak inversion at 10 to 25 uA} 720 420 0 0 0.25 0.25 {}
T {replica of one auxiliary device,
diode fed by IAUX, drawn in the auxiliary array} 960 660 0 0 0.25 0.25 {}
T {bleed, 12 times the 125 uA master: 1.5 mA, so
the switches and load carry a quarter of the
main current; L 0.25 um, so the master's VSG leaves
its sink saturated at 1.08 V and 85 C} 1240 420 0 0 0.25 0.25 {}
N 850 70 850 50 {lab=RF_P}
N 850 130 850 150 {lab=GP}
N 850 220 850 200 {lab=RF_N}
N 850 280 850 300 {lab=GN}
N 1110 50 1110 30 {lab=GP}
N 1110 110 1110 130 {lab=VB_MAIN}
N 1110 200 1110 180 {lab=GN}
N 1110 260 1110 280 {lab=VB_MAIN}
N 1720 50 1720 30 {lab=RF_P}
N 1720 110 1720 130 {lab=AP}
N 1720 200 1720 180 {lab=RF_N}
N 1720 260 1720 280 {lab=AN}
N 1960 50 1960 30 {lab=AP}
N 1960 110 1960 130 {lab=IAUX}
N 1960 200 1960 180 {lab=AN}
N 1960 260 1960 280 {lab=IAUX}
N 270 490 270 470 {lab=GM_P}
N 270 550 270 570 {lab=VSS}
N 270 520 340 520 {lab=VSS}
N 500 490 500 470 {lab=GM_N}
N 500 550 500 570 {lab=VSS}
N 500 520 570 520 {lab=VSS}
N 790 490 790 470 {lab=GM_P}
N 790 550 790 570 {lab=VSS}
N 790 520 860 520 {lab=VSS}
N 1020 490 1020 470 {lab=GM_N}
N 1020 550 1020 570 {lab=VSS}
N 1020 520 1090 520 {lab=VSS}
N 1380 490 1380 470 {lab=VDD}
N 1380 550 1380 570 {lab=GM_P}
N 1380 520 1450 520 {lab=VDD}
N 1680 490 1680 470 {lab=VDD}
N 1680 550 1680 570 {lab=GM_N}
N 1680 520 1750 520 {lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=RF_P}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=RF_N}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=GM_P}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=GM_N}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=VB_MAIN}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=IAUX}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=VB_BLEED}
C {sg13g2_pr/cap_cmim.sym} 850 100 0 0 {name=CMP
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 850 50 0 1 {name=l3 sig_type=std_logic lab=RF_P}
C {devices/lab_pin.sym} 850 150 0 1 {name=l4 sig_type=std_logic lab=GP}
C {sg13g2_pr/cap_cmim.sym} 850 250 0 0 {name=CMN
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 850 200 0 1 {name=l5 sig_type=std_logic lab=RF_N}
C {devices/lab_pin.sym} 850 300 0 1 {name=l6 sig_type=std_logic lab=GN}
C {sg13g2_pr/rppd.sym} 1110 80 0 0 {name=RMP
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
C {devices/lab_pin.sym} 1110 30 0 1 {name=l7 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1110 130 0 1 {name=l8 sig_type=std_logic lab=VB_MAIN}
C {sg13g2_pr/rppd.sym} 1110 230 0 0 {name=RMN
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
C {devices/lab_pin.sym} 1110 180 0 1 {name=l9 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1110 280 0 1 {name=l10 sig_type=std_logic lab=VB_MAIN}
C {sg13g2_pr/cap_cmim.sym} 1720 80 0 0 {name=CAP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l11 sig_type=std_logic lab=RF_P}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l12 sig_type=std_logic lab=AP}
C {sg13g2_pr/cap_cmim.sym} 1720 230 0 0 {name=CAN
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l13 sig_type=std_logic lab=RF_N}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l14 sig_type=std_logic lab=AN}
C {sg13g2_pr/rppd.sym} 1960 80 0 0 {name=RAP
w=0.5u
l=385u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=198k
}
C {devices/lab_pin.sym} 1960 30 0 1 {name=l15 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1960 130 0 1 {name=l16 sig_type=std_logic lab=IAUX}
C {sg13g2_pr/rppd.sym} 1960 230 0 0 {name=RAN
w=0.5u
l=385u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=198k
}
C {devices/lab_pin.sym} 1960 180 0 1 {name=l17 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1960 280 0 1 {name=l18 sig_type=std_logic lab=IAUX}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 520 0 0 {name=MMP
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 520 0 0 {name=l19 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 270 470 0 1 {name=l20 sig_type=std_logic lab=GM_P}
C {devices/lab_pin.sym} 270 570 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 520 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MMN
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 520 0 0 {name=l23 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 500 470 0 1 {name=l24 sig_type=std_logic lab=GM_N}
C {devices/lab_pin.sym} 500 570 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 520 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 520 0 0 {name=MAP
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 750 520 0 0 {name=l27 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 790 470 0 1 {name=l28 sig_type=std_logic lab=GM_P}
C {devices/lab_pin.sym} 790 570 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MAN
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 520 0 0 {name=l31 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l32 sig_type=std_logic lab=GM_N}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=MBP
l=0.25u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l35 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l37 sig_type=std_logic lab=GM_P}
C {devices/lab_pin.sym} 1450 520 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 520 0 0 {name=MBN
l=0.25u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l39 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l41 sig_type=std_logic lab=GM_N}
C {devices/lab_pin.sym} 1750 520 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1360 760 0 0 {name=RBF
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
N 1360 730 1360 710 {lab=VB_BLEED}
N 1360 790 1360 810 {lab=BG}
C {devices/lab_pin.sym} 1360 710 0 1 {name=l1051 sig_type=std_logic lab=VB_BLEED}
C {devices/lab_pin.sym} 1360 810 0 1 {name=l1052 sig_type=std_logic lab=BG}
T {bleed gate filter, 1 us, so the LO ripple on the drains and the start-up kick do not move VB_BLEED inside a run} 1320 670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1600 760 0 0 {name=CBF
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
N 1600 730 1600 710 {lab=BG}
N 1600 790 1600 810 {lab=VDD}
C {devices/lab_pin.sym} 1600 710 0 1 {name=l1053 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 1600 810 0 1 {name=l1054 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=MNX
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 730 1020 710 {lab=IAUX}
N 1020 790 1020 810 {lab=VSS}
N 1020 760 1090 760 {lab=VSS}
C {devices/lab_pin.sym} 980 760 0 0 {name=l2001 sig_type=std_logic lab=IAUX}
C {devices/lab_pin.sym} 1020 710 0 1 {name=l2002 sig_type=std_logic lab=IAUX}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l2003 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 760 0 1 {name=l2004 sig_type=std_logic lab=VSS}
