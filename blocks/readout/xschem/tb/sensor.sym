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
L 4 -60 60 60 60 {}
L 4 -60 0 -60 60 {}
L 4 60 0 60 60 {}
T {@symname} -30 10 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=inp dir=inout}
L 4 60 20 80 20 {}
T {inp} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=inn dir=inout}
L 4 60 40 80 40 {}
T {inn} 55 34 0 1 0.2 0.2 {}
