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
T {@symname} -30 30 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=r1 dir=out}
L 4 60 20 80 20 {}
T {r1} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=r2 dir=out}
L 4 60 40 80 40 {}
T {r2} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=si dir=out}
L 4 60 60 80 60 {}
T {si} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=sq dir=out}
L 4 60 80 80 80 {}
T {sq} 55 74 0 1 0.2 0.2 {}
