v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 100 70 100 {}
L 4 -70 -60 -70 100 {}
L 4 70 -60 70 100 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VDD dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VSS dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=IREF dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=VB_MAIN dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=VB_QUAD dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=VB_BLEED dir=out}
B 5 87.5 17.5 92.5 22.5 {name=VB_N dir=out}
B 5 87.5 37.5 92.5 42.5 {name=VB_DAC dir=out}
B 5 87.5 57.5 92.5 62.5 {name=VB_T dir=out}
B 5 87.5 77.5 92.5 82.5 {name=IB_LO dir=out}
L 7 -90 -40 -70 -40 {}
T {VDD} -65 -44 0 0 0.2 0.2 {}
L 7 -90 -20 -70 -20 {}
T {VSS} -65 -24 0 0 0.2 0.2 {}
L 7 -90 0 -70 0 {}
T {IREF} -65 -4 0 0 0.2 0.2 {}
L 7 70 -40 90 -40 {}
T {VB_MAIN} 65 -44 0 1 0.2 0.2 {}
L 7 70 -20 90 -20 {}
T {VB_QUAD} 65 -24 0 1 0.2 0.2 {}
L 7 70 0 90 0 {}
T {VB_BLEED} 65 -4 0 1 0.2 0.2 {}
L 7 70 20 90 20 {}
T {VB_N} 65 16 0 1 0.2 0.2 {}
L 7 70 40 90 40 {}
T {VB_DAC} 65 36 0 1 0.2 0.2 {}
L 7 70 60 90 60 {}
T {VB_T} 65 56 0 1 0.2 0.2 {}
L 7 70 80 90 80 {}
T {IB_LO} 65 76 0 1 0.2 0.2 {}
T {@symname} -70 105 0 0 0.3 0.3 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
