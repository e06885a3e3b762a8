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
L 4 -60 160 60 160 {}
L 4 -60 0 -60 160 {}
L 4 60 0 60 160 {}
T {@symname} -40 70 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VDD dir=inout}
L 4 -40 -20 -40 0 {}
T {VDD} -36 -14 0 0 0.2 0.2 {}
B 5 -42.5 177.5 -37.5 182.5 {name=VSS dir=inout}
L 4 -40 160 -40 180 {}
T {VSS} -36 162 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trk dir=in}
L 4 -80 20 -60 20 {}
T {trk} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trkt dir=in}
L 4 -80 40 -60 40 {}
T {trkt} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cnv dir=in}
L 4 -80 60 -60 60 {}
T {cnv} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inp dir=in}
L 4 -80 80 -60 80 {}
T {inp} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=inn dir=in}
L 4 -80 100 -60 100 {}
T {inn} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rp dir=in}
L 4 -80 120 -60 120 {}
T {rp} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=rn dir=in}
L 4 -80 140 -60 140 {}
T {rn} -55 134 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=cp dir=out}
L 4 60 20 80 20 {}
T {cp} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=cn dir=out}
L 4 60 40 80 40 {}
T {cn} 55 34 0 1 0.2 0.2 {}
