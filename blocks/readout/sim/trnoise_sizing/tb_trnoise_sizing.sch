v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_trnoise_sizing: trnoise sources sized by tcl/trnoise.tcl, alone, through known filters} 0 -600 0 0 0.4 0.4 {}
T {white: RC low-pass (tau_w); white + 1/f: RC high-pass (tau_h), ideal buffer, RC low-pass (tau_l)} 0 -560 0 0 0.25 0.25 {}
T {the filter outputs are sampled far apart (10 time constants) so that the samples are independent} 0 -535 0 0 0.25 0.25 {}
C {devices/vsource.sym} 100 -350 0 0 {name=Vw value="0 trnoise(\{w_na\} \{w_nt\} 0 0)"}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l1 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/res.sym} 200 -400 0 0 {name=Rw value=10k m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l3 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l4 sig_type=std_logic lab=ow}
C {devices/capa.sym} 300 -350 0 0 {name=Cw value="\{tau_w/10k\}" m=1}
C {devices/lab_pin.sym} 300 -380 0 0 {name=l5 sig_type=std_logic lab=ow}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 -150 0 0 {name=Vf value="0 trnoise(\{f_na\} \{f_nt\} \{f_alpha\} \{f_amp\})"}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l7 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 -200 0 0 {name=Ch value="\{tau_h/10k\}" m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l9 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l10 sig_type=std_logic lab=hb}
C {devices/res.sym} 300 -150 0 0 {name=Rh value=10k m=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l11 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 420 -150 0 0 {name=Eb value=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l13 sig_type=std_logic lab=hc}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l15 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/res.sym} 520 -200 0 0 {name=Rl value=10k m=1}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l17 sig_type=std_logic lab=hc}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l18 sig_type=std_logic lab=of}
C {devices/capa.sym} 620 -150 0 0 {name=Cl value="\{tau_l/10k\}" m=1}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l19 sig_type=std_logic lab=of}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l20 sig_type=std_logic lab=0}
