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
L 4 -60 200 60 200 {}
L 4 -60 0 -60 200 {}
L 4 60 0 60 200 {}
T {@symname} -30 80 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=VDD dir=inout}
L 4 -20 -20 -20 0 {}
T {VDD} -16 -14 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=VSS dir=inout}
L 4 -20 200 -20 220 {}
T {VSS} -16 202 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
L 4 -80 20 -60 20 {}
T {IBIAS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=r1 dir=in}
L 4 -80 40 -60 40 {}
T {r1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=r2 dir=in}
L 4 -80 60 -60 60 {}
T {r2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=si dir=in}
L 4 -80 80 -60 80 {}
T {si} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=sq dir=in}
L 4 -80 100 -60 100 {}
T {sq} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=g1 dir=in}
L 4 -80 120 -60 120 {}
T {g1} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=g0 dir=in}
L 4 -80 140 -60 140 {}
T {g0} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=inp dir=inout}
L 4 -80 160 -60 160 {}
T {inp} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=inn dir=inout}
L 4 -80 180 -60 180 {}
T {inn} -55 174 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=oip dir=out}
L 4 60 20 80 20 {}
T {oip} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=oin dir=out}
L 4 60 40 80 40 {}
T {oin} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=oqp dir=out}
L 4 60 60 80 60 {}
T {oqp} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=oqn dir=out}
L 4 60 80 80 80 {}
T {oqn} 55 74 0 1 0.2 0.2 {}
