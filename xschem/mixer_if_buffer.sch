v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 pF with 493 kohm,
corner under 1 MHz} 500 -20 0 0 0.25 0.25 {}
T {follower gate biased at VDD} 760 -20 0 0 0.25 0.25 {}
T {follower: wide, low Vov, L=0.13 um
for gm, so less loss into 1 kohm;
bulk on its source in an isolated
p-well, so no body effect} 160 420 0 0 0.25 0.25 {}
T {isolated p-well of each follower, nBuLay
under an N-well ring at VDD, is drawn only:
signoff reads no isolbox} 160 700 0 0 0.25 0.25 {}
T {0.7 mA sink, 14 times MN0 of mixer_bias} 680 420 0 0 0.25 0.25 {}
N 560 70 560 50 {lab=IFL_P}
N 560 130 560 150 {lab=FP}
N 560 220 560 200 {lab=IFL_N}
N 560 280 560 300 {lab=FN}
N 790 50 790 30 {lab=FP}
N 790 110 790 130 {lab=VDD}
N 790 200 790 180 {lab=FN}
N 790 260 790 280 {lab=VDD}
N 230 490 230 470 {lab=VDD}
N 230 550 230 570 {lab=IF_P}
N 230 520 300 520 {lab=IF_P}
N 460 490 460 470 {lab=VDD}
N 460 550 460 570 {lab=IF_N}
N 460 520 530 520 {lab=IF_N}
N 780 490 780 470 {lab=IF_P}
N 780 550 780 570 {lab=VSS}
N 780 520 850 520 {lab=VSS}
N 1020 490 1020 470 {lab=IF_N}
N 1020 550 1020 570 {lab=VSS}
N 1020 520 1090 520 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=IFL_P}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=IFL_N}
C {devices/opin.sym} 0 120 0 0 {name=p5 lab=IF_P}
C {devices/opin.sym} 0 150 0 0 {name=p6 lab=IF_N}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=VB_N}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=CFP
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 50 0 1 {name=l1 sig_type=std_logic lab=IFL_P}
C {devices/lab_pin.sym} 560 150 0 1 {name=l2 sig_type=std_logic lab=FP}
C {sg13g2_pr/cap_cmim.sym} 560 250 0 0 {name=CFN
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 200 0 1 {name=l3 sig_type=std_logic lab=IFL_N}
C {devices/lab_pin.sym} 560 300 0 1 {name=l4 sig_type=std_logic lab=FN}
C {sg13g2_pr/rppd.sym} 790 80 0 0 {name=RFP
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
C {devices/lab_pin.sym} 790 30 0 1 {name=l5 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 790 130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 790 230 0 0 {name=RFN
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
C {devices/lab_pin.sym} 790 180 0 1 {name=l7 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 790 280 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 520 0 0 {name=MFP
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 190 520 0 0 {name=l9 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 230 470 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 570 0 1 {name=l11 sig_type=std_logic lab=IF_P}
C {devices/lab_pin.sym} 300 520 0 1 {name=l12 sig_type=std_logic lab=IF_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=MFN
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 520 0 0 {name=l13 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 460 470 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 570 0 1 {name=l15 sig_type=std_logic lab=IF_N}
C {devices/lab_pin.sym} 530 520 0 1 {name=l16 sig_type=std_logic lab=IF_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 520 0 0 {name=MSP
l=1u
w=70u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 520 0 0 {name=l17 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 780 470 0 1 {name=l18 sig_type=std_logic lab=IF_P}
C {devices/lab_pin.sym} 780 570 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 850 520 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MSN
l=1u
w=70u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 520 0 0 {name=l21 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l22 sig_type=std_logic lab=IF_N}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 520 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 760 0 0 {name=RSF
w=0.5u
l=960u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=493k
}
N 800 730 800 710 {lab=VB_N}
N 800 790 800 810 {lab=SG}
C {devices/lab_pin.sym} 800 710 0 1 {name=l29 sig_type=std_logic lab=VB_N}
C {devices/lab_pin.sym} 800 810 0 1 {name=l30 sig_type=std_logic lab=SG}
T {sink gate filter, 493 kohm with 1 pF (500 ns), so the IF common-mode
step at LO start-up no longer settles on VB_N inside the self-test window} 760 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 760 0 0 {name=CSF
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
N 1040 730 1040 710 {lab=SG}
N 1040 790 1040 810 {lab=VSS}
C {devices/lab_pin.sym} 1040 710 0 1 {name=l31 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l32 sig_type=std_logic lab=VSS}
