v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VDD dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VSS dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=IFL_P dir=inout}
B 5 -92.5 27.5 -87.5 32.5 {name=IFL_N dir=inout}
L 7 -90 -30 -70 -30 {}
T {VDD} -65 -34 0 0 0.2 0.2 {}
L 7 -90 -10 -70 -10 {}
T {VSS} -65 -14 0 0 0.2 0.2 {}
L 7 -90 10 -70 10 {}
T {IFL_P} -65 6 0 0 0.2 0.2 {}
L 7 -90 30 -70 30 {}
T {IFL_N} -65 26 0 0 0.2 0.2 {}
T {@symname} -70 55 0 0 0.3 0.3 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
