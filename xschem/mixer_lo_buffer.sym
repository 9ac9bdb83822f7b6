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
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VDD dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VSS dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=LO_P dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=LO_N dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=LOB_P dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=LOB_N dir=out}
B 5 -92.5 37.5 -87.5 42.5 {name=VB_T dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=IB_LO dir=in}
L 7 -90 -40 -70 -40 {}
T {VDD} -65 -44 0 0 0.2 0.2 {}
L 7 -90 -20 -70 -20 {}
T {VSS} -65 -24 0 0 0.2 0.2 {}
L 7 -90 0 -70 0 {}
T {LO_P} -65 -4 0 0 0.2 0.2 {}
L 7 -90 20 -70 20 {}
T {LO_N} -65 16 0 0 0.2 0.2 {}
L 7 70 -40 90 -40 {}
T {LOB_P} 65 -44 0 1 0.2 0.2 {}
L 7 70 -20 90 -20 {}
T {LOB_N} 65 -24 0 1 0.2 0.2 {}
L 7 -90 40 -70 40 {}
T {VB_T} -65 36 0 0 0.2 0.2 {}
L 7 70 0 90 0 {}
T {IB_LO} 65 -4 0 1 0.2 0.2 {}
T {@symname} -70 65 0 0 0.3 0.3 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
