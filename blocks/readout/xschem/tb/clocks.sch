v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocks (bench model, ideal pulse sources): timing of the paper's Fig. 6, parameterised by fc} -40 -600 0 0 0.4 0.4 {}
T {VGA cycle tv = 3/(4 fc): integration Tp/2 (r2 low), then r2 for the rest; r1 (CSA reset) inside r2 for Tp/8 - 2 dnov} -40 -560 0 0 0.25 0.25 {}
T {integration starts alternate by Tp/4 (3Tp/4 mod Tp): even windows -> si (angular rate), odd -> sq (quadrature), each at 2fc/3} -40 -535 0 0 0.25 0.25 {}
T {edges tedge (10 ns, on-chip logic), non-overlap dnov (200 ns); every window edge time is a mid-edge time; amplitude vdd} -40 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} -20 -460 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} -20 -430 0 0 {name=p2 lab=r1}
C {devices/opin.sym} -20 -400 0 0 {name=p3 lab=r2}
C {devices/opin.sym} -20 -370 0 0 {name=p4 lab=si}
C {devices/opin.sym} -20 -340 0 0 {name=p5 lab=sq}
T {power-on: r1 high until td/2 and r2 until td, so the first window (k = 0, at td) starts from reset} -40 -485 0 0 0.25 0.25 {}
C {devices/vsource.sym} 200 -250 0 0 {name=Vr1 value="pulse(0 \{vdd\} \{td+0.5/fc+2*dnov-tedge/2\} \{tedge\} \{tedge\} \{0.125/fc-2*dnov-tedge\} \{0.75/fc\})"}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l6 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 350 -250 0 0 {name=Vr2 value="pulse(0 \{vdd\} \{td+0.5/fc+dnov-tedge/2\} \{tedge\} \{tedge\} \{0.25/fc-dnov-tedge\} \{0.75/fc\})"}
C {devices/lab_pin.sym} 350 -280 0 0 {name=l8 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 350 -220 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 500 -250 0 0 {name=Vsi value="pulse(0 \{vdd\} \{td+dnov-tedge/2\} \{tedge\} \{tedge\} \{0.5/fc-dnov-tedge\} \{1.5/fc\})"}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l10 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 650 -250 0 0 {name=Vsq value="pulse(0 \{vdd\} \{td+0.75/fc+dnov-tedge/2\} \{tedge\} \{tedge\} \{0.5/fc-dnov-tedge\} \{1.5/fc\})"}
C {devices/lab_pin.sym} 650 -280 0 0 {name=l12 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 650 -220 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 200 -100 0 0 {name=Vpr1 value="pulse(\{vdd\} 0 \{td/2-tedge/2\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l14 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 350 -100 0 0 {name=Vpr2 value="pulse(\{vdd\} 0 \{td-tedge/2\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 350 -130 0 0 {name=l16 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 500 -100 0 0 {name=Br1 VAR=V FUNC="max(v(p1,VSS), v(q1,VSS))"}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l18 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/bsource.sym} 650 -100 0 0 {name=Br2 VAR=V FUNC="max(v(p2,VSS), v(q2,VSS))"}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l20 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l21 sig_type=std_logic lab=VSS}
