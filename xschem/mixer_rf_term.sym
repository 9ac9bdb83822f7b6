v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=RF_P dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=RF_N dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=VSS dir=inout}
L 7 -90 -20 -70 -20 {}
T {RF_P} -65 -24 0 0 0.2 0.2 {}
L 7 -90 0 -70 0 {}
T {RF_N} -65 -4 0 0 0.2 0.2 {}
L 7 -90 20 -70 20 {}
T {VSS} -65 16 0 0 0.2 0.2 {}
T {@symname} -70 45 0 0 0.3 0.3 {}
T {@name} -70 -60 0 0 0.2 0.2 {}
