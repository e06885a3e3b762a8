v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sensor (bench model, ideal): capacitive gyro sense electrodes seen by the CSA} -40 -560 0 0 0.4 0.4 {}
T {C(t) = c0s +- (csi cos(2 pi fc (t-td)) + csq sin(2 pi fc (t-td))) per side, biased by vmid = kcmi vddnom + vdet, fixed (vdet = 9.1 V at 1.8 V, paper Table III)} -40 -520 0 0 0.25 0.25 {}
T {csi: Coriolis (angular-rate) amplitude, 3.9 fF at 300 deg/s full scale (paper Table III); csq: quadrature; c0s: static 2 pF per side (stated assumption)} -40 -495 0 0 0.25 0.25 {}
T {current = v(mid,in) dC/dt (analytic) + C(t) dv(mid,in)/dt: an analytic derivative keeps the signal phase exact at any time step} -40 -445 0 0 0.25 0.25 {}
T {ileak: common-mode leakage into each input (the paper's 1 nA tolerance); vcmrip: a ripple of the proof-mass bias at fc (CMRR runs: it reaches both inputs through c0s, common mode)} -40 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -20 -420 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -20 -390 0 0 {name=p2 lab=inp}
C {devices/iopin.sym} -20 -360 0 0 {name=p3 lab=inn}
C {devices/vsource.sym} 200 -250 0 0 {name=Vmid value="dc \{vmid\} sin(\{vmid\} \{vcmrip\} \{fc\} \{td\})"}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 320 -300 0 0 {name=C0p value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/capa.sym} 320 -150 0 0 {name=C0n value="\{c0s\}" m=1}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/bsource.sym} 450 -300 0 0 {name=Bsp VAR=I FUNC="6.283185307*fc*(csq*cos(6.283185307*fc*(time-td))-csi*sin(6.283185307*fc*(time-td)))*v(mid,inp) + (csi*cos(6.283185307*fc*(time-td))+csq*sin(6.283185307*fc*(time-td)))*ddt(v(mid,inp))"}
C {devices/lab_pin.sym} 450 -330 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 450 -270 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/bsource.sym} 450 -150 0 0 {name=Bsn VAR=I FUNC="-6.283185307*fc*(csq*cos(6.283185307*fc*(time-td))-csi*sin(6.283185307*fc*(time-td)))*v(mid,inn) - (csi*cos(6.283185307*fc*(time-td))+csq*sin(6.283185307*fc*(time-td)))*ddt(v(mid,inn))"}
C {devices/lab_pin.sym} 450 -180 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 450 -120 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/isource.sym} 580 -300 0 0 {name=Ilp value="\{ileak\}"}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/isource.sym} 580 -150 0 0 {name=Iln value="\{ileak\}"}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l17 sig_type=std_logic lab=inn}
