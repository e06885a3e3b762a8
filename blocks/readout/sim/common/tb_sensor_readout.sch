v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_sensor_readout: sampled angular-rate and quadrature outputs against the paper's eq. (9)} 0 -700 0 0 0.4 0.4 {}
T {bench sensor -> readout (CSA, R_bw_lim + C2, VGA, I/Q samplers); the view of the leaf blocks is chosen when netlists are included} 0 -660 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -100 0 0 {name=Vdd value="dc \{vdd\} pwl(0 \{vdd*vstart\} \{tramp\} \{vdd\})"}
N 100 -160 100 -130 {lab=vdd0}
C {devices/vsource.sym} 100 -190 0 0 {name=Vrip value="dc 0 sin(0 \{vrip\} \{fc\} \{td\})"}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l2 sig_type=std_logic lab=0}
T {VDD: ideal supply at the corner's vdd (start-up runs: a ramp from vstart x vdd over tramp) with a ripple vrip at fc in series (PSRR runs)} 40 -30 0 0 0.2 0.2 {}
C {devices/isource.sym} 250 -100 0 0 {name=Iref value="\{iref\}"}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
T {IBIAS: bench reference current iref (10 uA)} 200 -30 0 0 0.2 0.2 {}
C {devices/vsource.sym} 400 -100 0 0 {name=Vg1 value="\{vdd*gc1\}"}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -100 0 0 {name=Vg0 value="\{vdd*gc0\}"}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l8 sig_type=std_logic lab=0}
T {gain code (gc1,gc0)} 380 -30 0 0 0.2 0.2 {}
C {clocks.sym} 700 -160 0 0 {name=xclk}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l10 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l11 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l12 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l13 sig_type=std_logic lab=sq}
C {sensor.sym} 100 -450 0 0 {name=xsens}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 180 -430 0 1 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 -410 0 1 {name=l16 sig_type=std_logic lab=inn}
C {readout.sym} 450 -500 0 0 {name=xdut}
C {devices/lab_pin.sym} 430 -520 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -280 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 370 -480 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 370 -460 0 0 {name=l20 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 370 -440 0 0 {name=l21 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 370 -420 0 0 {name=l22 sig_type=std_logic lab=si}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l23 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 370 -380 0 0 {name=l24 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 370 -360 0 0 {name=l25 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 370 -340 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 370 -320 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 530 -480 0 1 {name=l28 sig_type=std_logic lab=oip}
C {devices/lab_pin.sym} 530 -460 0 1 {name=l29 sig_type=std_logic lab=oin}
C {devices/lab_pin.sym} 530 -440 0 1 {name=l30 sig_type=std_logic lab=oqp}
C {devices/lab_pin.sym} 530 -420 0 1 {name=l31 sig_type=std_logic lab=oqn}
