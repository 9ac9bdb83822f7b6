v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {341 ohm: 0.2 V drop at
0.5 mA with wcs at -40 C, so an on
switch stays saturated} 160 -20 0 0 0.25 0.25 {}
T {0.5 pF, IF pole near 0.85 GHz} 890 -20 0 0 0.25 0.25 {}
N 190 70 190 50 {lab=VDD}
N 190 130 190 150 {lab=IFL_P}
N 370 70 370 50 {lab=VDD}
N 370 130 370 150 {lab=IFL_N}
N 950 50 950 30 {lab=IFL_P}
N 950 110 950 130 {lab=VDD}
N 950 200 950 180 {lab=IFL_N}
N 950 260 950 280 {lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=IFL_P}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=IFL_N}
C {sg13g2_pr/rppd.sym} 190 100 0 0 {name=RLP
w=4u
l=5.0u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=374.5
}
C {devices/lab_pin.sym} 190 50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 190 150 0 1 {name=l2 sig_type=std_logic lab=IFL_P}
C {sg13g2_pr/rppd.sym} 370 100 0 0 {name=RLN
w=4u
l=5.0u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=374.5
}
C {devices/lab_pin.sym} 370 50 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 150 0 1 {name=l4 sig_type=std_logic lab=IFL_N}
C {sg13g2_pr/cap_cmim.sym} 950 80 0 0 {name=CLP
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 30 0 1 {name=l5 sig_type=std_logic lab=IFL_P}
C {devices/lab_pin.sym} 950 130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 950 230 0 0 {name=CLN
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 180 0 1 {name=l7 sig_type=std_logic lab=IFL_N}
C {devices/lab_pin.sym} 950 280 0 1 {name=l8 sig_type=std_logic lab=VDD}
