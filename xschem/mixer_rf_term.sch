v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 ohm across the pins, 50 ohm
per side to the virtual ground, so the
gates see half of the source EMF} 200 -40 0 0 0.25 0.25 {}
N 230 70 230 50 {lab=RF_P}
N 230 130 230 150 {lab=RF_N}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=RF_P}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=RF_N}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 230 100 0 0 {name=RT
w=4u
l=1.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=108.4
}
C {devices/lab_pin.sym} 230 50 0 1 {name=l1 sig_type=std_logic lab=RF_P}
C {devices/lab_pin.sym} 230 150 0 1 {name=l2 sig_type=std_logic lab=RF_N}
