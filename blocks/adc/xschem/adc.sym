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
L 4 -60 220 60 220 {}
L 4 -60 0 -60 220 {}
L 4 60 0 60 220 {}
T {@symname} -40 100 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VDD dir=inout}
L 4 -40 -20 -40 0 {}
T {VDD} -36 -14 0 0 0.2 0.2 {}
B 5 -42.5 237.5 -37.5 242.5 {name=VSS dir=inout}
L 4 -40 220 -40 240 {}
T {VSS} -36 222 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
L 4 -80 20 -60 20 {}
T {IBIAS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VREF dir=in}
L 4 -80 40 -60 40 {}
T {VREF} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=clk dir=in}
L 4 -80 60 -60 60 {}
T {clk} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=soc dir=in}
L 4 -80 80 -60 80 {}
T {soc} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=inp dir=in}
L 4 -80 100 -60 100 {}
T {inp} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=inn dir=in}
L 4 -80 120 -60 120 {}
T {inn} -55 114 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=d0 dir=out}
L 4 60 20 80 20 {}
T {d0} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=d1 dir=out}
L 4 60 40 80 40 {}
T {d1} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=d2 dir=out}
L 4 60 60 80 60 {}
T {d2} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=d3 dir=out}
L 4 60 80 80 80 {}
T {d3} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=d4 dir=out}
L 4 60 100 80 100 {}
T {d4} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=d5 dir=out}
L 4 60 120 80 120 {}
T {d5} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=d6 dir=out}
L 4 60 140 80 140 {}
T {d6} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=d7 dir=out}
L 4 60 160 80 160 {}
T {d7} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=d8 dir=out}
L 4 60 180 80 180 {}
T {d8} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=d9 dir=out}
L 4 60 200 80 200 {}
T {d9} 55 194 0 1 0.2 0.2 {}
