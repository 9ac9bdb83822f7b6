v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VSS dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=LOB_P dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=LOB_N dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=GM_P dir=inout}
B 5 -92.5 27.5 -87.5 32.5 {name=GM_N dir=inout}
B 5 87.5 -52.5 92.5 -47.5 {name=IFL_P dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=IFL_N dir=out}
B 5 -92.5 47.5 -87.5 52.5 {name=VB_QUAD dir=in}
L 7 -90 -50 -70 -50 {}
T {VSS} -65 -54 0 0 0.2 0.2 {}
L 7 -90 -30 -70 -30 {}
T {LOB_P} -65 -34 0 0 0.2 0.2 {}
L 7 -90 -10 -70 -10 {}
T {LOB_N} -65 -14 0 0 0.2 0.2 {}
L 7 -90 10 -70 10 {}
T {GM_P} -65 6 0 0 0.2 0.2 {}
L 7 -90 30 -70 30 {}
T {GM_N} -65 26 0 0 0.2 0.2 {}
L 7 70 -50 90 -50 {}
T {IFL_P} 65 -54 0 1 0.2 0.2 {}
L 7 70 -30 90 -30 {}
T {IFL_N} 65 -34 0 1 0.2 0.2 {}
L 7 -90 50 -70 50 {}
T {VB_QUAD} -65 46 0 0 0.2 0.2 {}
T {@symname} -70 75 0 0 0.3 0.3 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
