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
L 4 -60 280 60 280 {}
L 4 -60 0 -60 280 {}
L 4 60 0 60 280 {}
T {@symname} -40 130 0 0 0.3 0.3 {}
T {@name} 40 -20 0 0 0.2 0.2 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VDD dir=inout}
L 4 -40 -20 -40 0 {}
T {VDD} -36 -14 0 0 0.2 0.2 {}
B 5 -42.5 297.5 -37.5 302.5 {name=VSS dir=inout}
L 4 -40 280 -40 300 {}
T {VSS} -36 282 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 4 -80 20 -60 20 {}
T {clk} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=soc dir=in}
L 4 -80 40 -60 40 {}
T {soc} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cmp dir=in}
L 4 -80 60 -60 60 {}
T {cmp} -55 54 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=trk dir=inout}
L 4 60 20 80 20 {}
T {trk} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=trkt dir=inout}
L 4 60 40 80 40 {}
T {trkt} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=cnv dir=inout}
L 4 60 60 80 60 {}
T {cnv} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=d0 dir=inout}
L 4 60 80 80 80 {}
T {d0} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=d1 dir=inout}
L 4 60 100 80 100 {}
T {d1} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=d2 dir=inout}
L 4 60 120 80 120 {}
T {d2} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=d3 dir=inout}
L 4 60 140 80 140 {}
T {d3} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=d4 dir=inout}
L 4 60 160 80 160 {}
T {d4} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=d5 dir=inout}
L 4 60 180 80 180 {}
T {d5} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=d6 dir=inout}
L 4 60 200 80 200 {}
T {d6} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=d7 dir=inout}
L 4 60 220 80 220 {}
T {d7} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=d8 dir=inout}
L 4 60 240 80 240 {}
T {d8} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=d9 dir=inout}
L 4 60 260 80 260 {}
T {d9} 55 254 0 1 0.2 0.2 {}
