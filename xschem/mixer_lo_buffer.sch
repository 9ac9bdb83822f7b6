v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 pF with 200 kohm, 200 ns} 450 -20 0 0 0.25 0.25 {}
T {LO gates biased at IB_LO, the replica's gate} 720 -20 0 0 0.25 0.25 {}
T {275 ohm: the LO at the quad gates
stays near 0.33 V peak per side where it
is least, because more only pushes the
on switch out of saturation} 980 -20 0 0 0.25 0.25 {}
T {LO pair, fully steered by 0.3 V per side;
64 um so that its VGS at 1.5 mA leaves the
tail and the replica feed saturated at 1.08 V} 160 420 0 0 0.25 0.25 {}
T {2.8 mA tail, 55 units of MN4 in
mixer_bias at 2.5 uA/sq: Vdsat under
0.19 V at 85 C. The fingers stay at MN4's
10 um: the model gives wider fingers more
current per um, and ten 55 um fingers
draw 4.5 mA at tt} 700 420 0 0 0.25 0.25 {}
N 510 50 510 30 {lab=LO_P}
N 510 110 510 130 {lab=LGP}
N 510 200 510 180 {lab=LO_N}
N 510 260 510 280 {lab=LGN}
N 750 50 750 30 {lab=LGP}
N 750 110 750 130 {lab=IB_LO}
N 750 200 750 180 {lab=LGN}
N 750 260 750 280 {lab=IB_LO}
N 1010 70 1010 50 {lab=VDD}
N 1010 130 1010 150 {lab=LOB_P}
N 1010 220 1010 200 {lab=VDD}
N 1010 280 1010 300 {lab=LOB_N}
N 240 490 240 470 {lab=LOB_N}
N 240 550 240 570 {lab=TAIL}
N 240 520 310 520 {lab=VSS}
N 480 490 480 470 {lab=LOB_P}
N 480 550 480 570 {lab=TAIL}
N 480 520 550 520 {lab=VSS}
N 800 510 800 490 {lab=TAIL}
N 800 570 800 590 {lab=VSS}
N 800 540 870 540 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=LO_P}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=LO_N}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=LOB_P}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=LOB_N}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=VB_T}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=IB_LO}
C {sg13g2_pr/cap_cmim.sym} 510 80 0 0 {name=CIP
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 510 30 0 1 {name=l1 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 510 130 0 1 {name=l2 sig_type=std_logic lab=LGP}
C {sg13g2_pr/cap_cmim.sym} 510 230 0 0 {name=CIN
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 510 180 0 1 {name=l3 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 510 280 0 1 {name=l4 sig_type=std_logic lab=LGN}
C {sg13g2_pr/rppd.sym} 750 80 0 0 {name=RIP
w=0.5u
l=385u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=198k
}
C {devices/lab_pin.sym} 750 30 0 1 {name=l5 sig_type=std_logic lab=LGP}
C {devices/lab_pin.sym} 750 130 0 1 {name=l6 sig_type=std_logic lab=IB_LO}
C {sg13g2_pr/rppd.sym} 750 230 0 0 {name=RIN
w=0.5u
l=385u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=198k
}
C {devices/lab_pin.sym} 750 180 0 1 {name=l7 sig_type=std_logic lab=LGN}
C {devices/lab_pin.sym} 750 280 0 1 {name=l8 sig_type=std_logic lab=IB_LO}
C {sg13g2_pr/rppd.sym} 1010 100 0 0 {name=RLP
w=4u
l=4.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=308
}
C {devices/lab_pin.sym} 1010 50 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1010 150 0 1 {name=l10 sig_type=std_logic lab=LOB_P}
C {sg13g2_pr/rppd.sym} 1010 250 0 0 {name=RLN
w=4u
l=4.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=308
}
C {devices/lab_pin.sym} 1010 200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1010 300 0 1 {name=l12 sig_type=std_logic lab=LOB_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M1
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 520 0 0 {name=l13 sig_type=std_logic lab=LGP}
C {devices/lab_pin.sym} 240 470 0 1 {name=l14 sig_type=std_logic lab=LOB_N}
C {devices/lab_pin.sym} 240 570 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 310 520 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=M2
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 520 0 0 {name=l17 sig_type=std_logic lab=LGN}
C {devices/lab_pin.sym} 480 470 0 1 {name=l18 sig_type=std_logic lab=LOB_P}
C {devices/lab_pin.sym} 480 570 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 550 520 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MT
l=0.5u
w=550u
ng=55
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 540 0 0 {name=l21 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 800 490 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 800 590 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 540 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 760 0 0 {name=RTF
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
N 800 730 800 710 {lab=VB_T}
N 800 790 800 810 {lab=TG}
C {devices/lab_pin.sym} 800 710 0 1 {name=l1029 sig_type=std_logic lab=VB_T}
C {devices/lab_pin.sym} 800 810 0 1 {name=l1030 sig_type=std_logic lab=TG}
T {tail gate filter, 1 us, so the LO ripple on TAIL and the start-up kick do not move VB_T inside a run} 760 670 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 760 0 0 {name=CTF
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
N 1040 730 1040 710 {lab=TG}
N 1040 790 1040 810 {lab=VSS}
C {devices/lab_pin.sym} 1040 710 0 1 {name=l1031 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l1032 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 230 0 0 {name=CDB
model=cap_cmim
w=20u
l=20u
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l307 sig_type=std_logic lab=IB_LO}
C {devices/lab_pin.sym} 1560 260 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {gate bias IB_LO: a replica of one LO device at the pair's
density, 1.3 um at the 38 uA that MP7 of mixer_bias feeds,
over RS, 0.2 V: the tail keeps that much Vds whatever the
pair's VGS, and the feed keeps its own Vsd at 1.08 V} 1320 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 0 {name=MR
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 160 0 0 {name=l9001 sig_type=std_logic lab=IB_LO}
N 1400 130 1400 110 {lab=IB_LO}
C {devices/lab_pin.sym} 1400 110 0 1 {name=l9002 sig_type=std_logic lab=IB_LO}
N 1400 190 1400 210 {lab=RS}
C {devices/lab_pin.sym} 1400 210 0 1 {name=l9003 sig_type=std_logic lab=RS}
N 1400 160 1470 160 {lab=VSS}
C {devices/lab_pin.sym} 1470 160 0 1 {name=l9004 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 160 0 0 {name=RS
w=0.5u
l=12u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=5.2k
}
N 1600 130 1600 110 {lab=RS}
C {devices/lab_pin.sym} 1600 110 0 1 {name=l9005 sig_type=std_logic lab=RS}
N 1600 190 1600 210 {lab=VSS}
C {devices/lab_pin.sym} 1600 210 0 1 {name=l9006 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l9007 sig_type=std_logic lab=VSS}
