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
L 4 -60 80 60 80 {}
L 4 -60 0 -60 80 {}
L 4 60 0 60 80 {}
T {@symname} -30 20 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=VDD dir=inout}
L 4 -20 -20 -20 0 {}
T {VDD} -16 -14 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
L 4 -20 80 -20 100 {}
T {VSS} -16 82 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ph dir=in}
L 4 -80 20 -60 20 {}
T {ph} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
L 4 -80 40 -60 40 {}
T {inp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
L 4 -80 60 -60 60 {}
T {inn} -55 54 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=outp dir=out}
L 4 60 20 80 20 {}
T {outp} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=outn dir=out}
L 4 60 40 80 40 {}
T {outn} 55 34 0 1 0.2 0.2 {}
