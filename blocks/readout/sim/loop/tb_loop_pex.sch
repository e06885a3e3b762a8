v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_loop_pex: loop gains of the CSA or VGA of the EXTRACTED readout (Tian), differential and common mode} 0 -960 0 0 0.4 0.4 {}
T {readout_loop: a copy of build/netlist/pex/readout.spice with the core drains of the block under test opened onto pins aop/aon and its outputs brought out as outp/outn (sim/loop/loop.tcl)} 0 -920 0 0 0.25 0.25 {}
T {the other block is held in reset (rst1 / rst2 = 1): CSA in reset = low-impedance source at its input CM; VGA in reset = real virtual ground behind R_bw_lim + C2} 0 -890 0 0 0.25 0.25 {}
T {sampler I tracks (trk = 1: its csamp loads the VGA as in tb_loop_vga), sampler Q holds} 0 -860 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=0}
T {VDD: ideal supply at the corner's vdd} 40 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 400 -100 0 0 {name=Vr1 value="\{vdd*rst1\}"}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l3 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l4 sig_type=std_logic lab=0}
T {r1 = vdd*rst1 (CSA reset)} 340 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 500 -100 0 0 {name=Vr2 value="\{vdd*rst2\}"}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l6 sig_type=std_logic lab=0}
T {r2 = vdd*rst2 (VGA reset)} 440 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 600 -100 0 0 {name=Vg1 value="\{vdd*gc1\}"}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l8 sig_type=std_logic lab=0}
T {gain code} 540 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 700 -100 0 0 {name=Vg0 value="\{vdd*gc0\}"}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l9 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 -100 0 0 {name=Vsi value="\{vdd*trk\}"}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l11 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l12 sig_type=std_logic lab=0}
T {si = vdd*trk, sq = 0} 740 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 900 -100 0 0 {name=Vsq value="0"}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l13 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l14 sig_type=std_logic lab=0}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 1 {name=l16 sig_type=std_logic lab=IBIAS}
T {IBIAS: iref (10 uA) into the readout's bias block} 200 -10 0 0 0.2 0.2 {}
C {devices/vsource.sym} 100 -450 0 0 {name=Vmid value="\{vmid\}"}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l17 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 -450 0 0 {name=CSP value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l19 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l20 sig_type=std_logic lab=inp}
C {devices/capa.sym} 280 -450 0 0 {name=CSN value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l21 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l22 sig_type=std_logic lab=inn}
T {bench sensor: static c0s per side from vmid (as tb_loop_csa)} 40 -370 0 0 0.2 0.2 {}
C {readout_loop.sym} 550 -750 0 0 {name=xdut embed=true}
[
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist readout_loop"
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
T {readout_loop} -45 90 0 0 0.25 0.25 {}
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
B 5 77.5 97.5 82.5 102.5 {name=outp dir=out}
L 4 60 100 80 100 {}
T {outp} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=outn dir=out}
L 4 60 120 80 120 {}
T {outn} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=aop dir=inout}
L 4 60 140 80 140 {}
T {aop} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=aon dir=inout}
L 4 60 160 80 160 {}
T {aon} 55 154 0 1 0.2 0.2 {}
]
C {devices/lab_pin.sym} 530 -770 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 530 -530 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 470 -730 0 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 470 -710 0 0 {name=l26 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 470 -690 0 0 {name=l27 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 470 -670 0 0 {name=l28 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 470 -650 0 0 {name=l29 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 470 -630 0 0 {name=l30 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 470 -610 0 0 {name=l31 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 470 -590 0 0 {name=l32 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 630 -730 0 1 {name=l34 sig_type=std_logic lab=oip}
C {devices/lab_pin.sym} 630 -710 0 1 {name=l35 sig_type=std_logic lab=oin}
C {devices/lab_pin.sym} 630 -690 0 1 {name=l36 sig_type=std_logic lab=oqp}
C {devices/lab_pin.sym} 630 -670 0 1 {name=l37 sig_type=std_logic lab=oqn}
C {devices/lab_pin.sym} 630 -650 0 1 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 630 -630 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 630 -610 0 1 {name=l40 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 630 -590 0 1 {name=l41 sig_type=std_logic lab=aon}
T {no bench load: the extracted readout carries the real ones (VGA input network, sampler I)} 700 -700 0 0 0.2 0.2 {}
T {Tian probes between the opened core drains (aop/aon) and the output nodes} 1000 -240 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1000 -150 0 0 {name=Vtp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l42 sig_type=std_logic lab=aop}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/isource.sym} 1100 -150 0 0 {name=Itp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l44 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l45 sig_type=std_logic lab=aop}
C {devices/vsource.sym} 1200 -150 0 0 {name=Vtn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l46 sig_type=std_logic lab=aon}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=l47 sig_type=std_logic lab=outn}
C {devices/isource.sym} 1300 -150 0 0 {name=Itn value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l48 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l49 sig_type=std_logic lab=aon}
