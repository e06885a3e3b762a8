v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
T {@symname} -40 40 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VDD dir=inout}
L 4 -40 -20 -40 0 {}
T {VDD} -36 -14 0 0 0.2 0.2 {}
B 5 -42.5 117.5 -37.5 122.5 {name=VSS dir=inout}
L 4 -40 100 -40 120 {}
T {VSS} -36 102 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
L 4 -80 20 -60 20 {}
T {IBIAS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cp dir=in}
L 4 -80 60 -60 60 {}
T {cp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=cn dir=in}
L 4 -80 80 -60 80 {}
T {cn} -55 74 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=out dir=inout}
L 4 60 20 80 20 {}
T {out} 55 14 0 1 0.2 0.2 {}
