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
L 4 -60 40 60 40 {}
L 4 -60 0 -60 40 {}
L 4 60 0 60 40 {}
T {@symname} -40 10 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=clk dir=inout}
L 4 60 20 80 20 {}
T {clk} 55 14 0 1 0.2 0.2 {}
