v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -2520 -620 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -2520 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -2500 -260 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -2500 340 0 0 {name=p4 lab=r1}
C {devices/iopin.sym} -2500 510 0 1 {name=p5 lab=inp}
C {devices/iopin.sym} -2500 470 0 1 {name=p6 lab=inn}
C {devices/opin.sym} 1120 -210 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 1120 -290 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} -2380 -120 0 1 {name=MNB0 L=2 W=36 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2200 -120 0 0 {name=MNB1 L=2 W=36 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2200 -500 0 0 {name=MPB0 L=2 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -500 0 0 {name=MPB4 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2000 -120 0 0 {name=MNB3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -1980 -300 0 0 {name=l1 sig_type=std_logic lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} -1800 -120 0 0 {name=MNB2 L=2 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -500 0 0 {name=MPB3 L=4 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -1780 -300 0 0 {name=l2 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1580 -440 2 1 {name=RDT L=78.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1580 -130 2 1 {name=RDB L=78.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1690 -440 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1380 -200 0 0 {name=CREF W=20 L=20 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} -1460 -280 0 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/lab_wire.sym} -1900 -40 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_wire.sym} -2120 -575 0 0 {name=l7 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} -560 -480 0 1 {name=M3 L=2 W=138 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -560 -350 0 1 {name=M5 L=1 W=64 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -230 0 1 {name=M7 L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -110 0 1 {name=M11 L=6 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -670 -350 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -670 -230 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 -350 0 1 {name=l10 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -540 -230 0 1 {name=l11 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -540 -110 0 1 {name=l12 sig_type=std_logic lab=ncm}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -220 0 0 {name=COP W=25 L=25 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} -700 -290 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} -330 -415 0 0 {name=l14 sig_type=std_logic lab=f1}
C {devices/lab_wire.sym} -580 -165 0 0 {name=l15 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 560 -480 0 0 {name=M4 L=2 W=138 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -350 0 0 {name=M6 L=1 W=64 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -230 0 0 {name=M8 L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -110 0 0 {name=M12 L=6 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l19 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l20 sig_type=std_logic lab=ncm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -220 0 0 {name=CON W=25 L=25 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_wire.sym} 760 -290 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 390 -415 0 0 {name=l22 sig_type=std_logic lab=f2}
C {devices/lab_wire.sym} 580 -165 0 0 {name=l23 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 60 -480 0 0 {name=l24 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} -260 -250 0 0 {name=M1 L=0.5 W=800 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -250 0 1 {name=M2 L=0.5 W=800 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -150 -250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 150 -250 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l27 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l28 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} -20 -110 0 0 {name=M0 L=2 W=360 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -110 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {devices/lab_wire.sym} -100 -170 0 0 {name=l30 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -2300 300 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2300 380 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2280 420 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -2180 340 0 1 {name=l32 sig_type=std_logic lab=r1b}
C {sky130_fd_pr/nfet_01v8.sym} -2020 620 0 1 {name=MS1 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1880 620 2 1 {name=MS2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2300 620 0 0 {name=C1P W=15.615 L=15.615 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} -2130 620 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1770 620 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2000 620 0 1 {name=l35 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -1900 620 0 0 {name=l36 sig_type=std_logic lab=r1b}
C {devices/lab_wire.sym} -2200 680 0 0 {name=l37 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -780 620 0 0 {name=MS3 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 620 2 0 {name=MS4 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 620 0 0 {name=C1N W=15.615 L=15.615 MF=1 m=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} -670 620 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1030 620 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -800 620 0 0 {name=l40 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -900 620 0 1 {name=l41 sig_type=std_logic lab=r1b}
C {devices/lab_wire.sym} -560 680 0 0 {name=l42 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} -1490 740 0 1 {name=MS5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1310 740 2 1 {name=MS6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1600 740 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1200 740 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1470 740 0 1 {name=l45 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -1330 740 0 0 {name=l46 sig_type=std_logic lab=r1b}
C {sky130_fd_pr/nfet_01v8.sym} -20 600 0 0 {name=MC1 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MC2 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 1 {name=MC3 L=1 W=40 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 740 0 0 {name=MC0 L=2 W=36 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 600 0 0 {name=l47 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 600 0 1 {name=l49 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 360 740 0 0 {name=l50 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 90 600 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 600 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 540 660 0 0 {name=l54 sig_type=std_logic lab=ctail}
C {sky130_fd_pr/pfet_01v8.sym} 130 350 0 0 {name=MC4 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -150 350 0 1 {name=MC5 L=2 W=32 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 600 0 1 {name=MC6 L=6 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 1 {name=MC7 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 150 500 0 0 {name=l55 sig_type=std_logic lab=cmd}
C {devices/lab_wire.sym} -170 470 0 0 {name=l56 sig_type=std_logic lab=ncm}
C {devices/lab_wire.sym} 580 500 0 0 {name=l57 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} -2520 200 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -2520 920 0 0 {name=l59 sig_type=std_logic lab=VSS}
N -2500 -260 -2400 -260 {lab=IBIAS}
N -2400 -260 -2400 -150 {lab=IBIAS}
N -2400 -220 -2340 -220 {lab=IBIAS}
N -2340 -220 -2340 -120 {lab=IBIAS}
N -2340 -120 -2340 -40 {lab=IBIAS}
N -2360 -120 -2340 -120 {lab=IBIAS}
N -2400 -120 -2400 -90 {lab=VSS}
N -2400 -90 -2400 0 {lab=VSS}
N -2220 -120 -2240 -120 {lab=IBIAS}
N -2240 -120 -2240 -40 {lab=IBIAS}
N -2180 -120 -2180 -90 {lab=VSS}
N -2180 -90 -2180 0 {lab=VSS}
N -2180 -500 -2180 -530 {lab=VDD}
N -2180 -530 -2180 -620 {lab=VDD}
N -2180 -150 -2180 -420 {lab=pb}
N -2180 -420 -2180 -470 {lab=pb}
N -2180 -420 -2240 -420 {lab=pb}
N -2240 -420 -2240 -500 {lab=pb}
N -2240 -500 -2240 -575 {lab=pb}
N -2220 -500 -2240 -500 {lab=pb}
N -2020 -500 -2040 -500 {lab=pb}
N -2040 -500 -2040 -575 {lab=pb}
N -1980 -500 -1980 -530 {lab=VDD}
N -1980 -530 -1980 -620 {lab=VDD}
N -1980 -470 -1980 -200 {lab=vbnc}
N -1980 -200 -1980 -150 {lab=vbnc}
N -1980 -200 -2040 -200 {lab=vbnc}
N -2040 -200 -2040 -120 {lab=vbnc}
N -2040 -120 -2020 -120 {lab=vbnc}
N -1980 -120 -1980 -90 {lab=VSS}
N -1980 -90 -1980 0 {lab=VSS}
N -1820 -120 -1840 -120 {lab=IBIAS}
N -1840 -120 -1840 -40 {lab=IBIAS}
N -1780 -120 -1780 -90 {lab=VSS}
N -1780 -90 -1780 0 {lab=VSS}
N -1780 -500 -1780 -530 {lab=VDD}
N -1780 -530 -1780 -620 {lab=VDD}
N -1780 -150 -1780 -420 {lab=vbpc}
N -1780 -420 -1780 -470 {lab=vbpc}
N -1780 -420 -1840 -420 {lab=vbpc}
N -1840 -420 -1840 -500 {lab=vbpc}
N -1840 -500 -1820 -500 {lab=vbpc}
N -1580 -470 -1580 -620 {lab=VDD}
N -1600 -440 -1690 -440 {lab=VSS}
N -1580 -410 -1580 -280 {lab=vref}
N -1580 -280 -1580 -160 {lab=vref}
N -1580 -280 -1380 -280 {lab=vref}
N -1380 -280 -1380 -230 {lab=vref}
N -1580 -100 -1580 0 {lab=VSS}
N -1600 -130 -1600 -70 {lab=VSS}
N -1600 -70 -1580 -70 {lab=VSS}
N -1380 -170 -1380 0 {lab=VSS}
N -2340 -40 -2240 -40 {lab=IBIAS}
N -2240 -40 -1840 -40 {lab=IBIAS}
N -2240 -575 -2040 -575 {lab=pb}
N -2520 -620 -1580 -620 {lab=VDD}
N -2520 0 -1380 0 {lab=VSS}
N -580 -480 -580 -510 {lab=VDD}
N -580 -510 -580 -620 {lab=VDD}
N -580 -450 -580 -415 {lab=f1}
N -580 -415 -580 -380 {lab=f1}
N -580 -350 -670 -350 {lab=VDD}
N -580 -320 -580 -290 {lab=outp}
N -580 -290 -580 -260 {lab=outp}
N -580 -230 -670 -230 {lab=VSS}
N -580 -200 -580 -140 {lab=s1}
N -580 -110 -580 -80 {lab=VSS}
N -580 -80 -580 0 {lab=VSS}
N -580 -290 -880 -290 {lab=outp}
N -880 -290 -880 -250 {lab=outp}
N -880 -190 -880 0 {lab=VSS}
N 580 -480 580 -510 {lab=VDD}
N 580 -510 580 -620 {lab=VDD}
N 580 -450 580 -415 {lab=f2}
N 580 -415 580 -380 {lab=f2}
N 580 -350 670 -350 {lab=VDD}
N 580 -320 580 -290 {lab=outn}
N 580 -290 580 -260 {lab=outn}
N 580 -230 670 -230 {lab=VSS}
N 580 -200 580 -140 {lab=s2}
N 580 -110 580 -80 {lab=VSS}
N 580 -80 580 0 {lab=VSS}
N 580 -290 880 -290 {lab=outn}
N 880 -290 880 -250 {lab=outn}
N 880 -190 880 0 {lab=VSS}
N -540 -480 540 -480 {lab=pb}
N -240 -280 -240 -415 {lab=f1}
N -240 -415 -580 -415 {lab=f1}
N -240 -220 -240 -170 {lab=tail}
N -240 -170 0 -170 {lab=tail}
N -240 -250 -150 -250 {lab=VSS}
N 240 -280 240 -415 {lab=f2}
N 240 -415 580 -415 {lab=f2}
N 240 -220 240 -170 {lab=tail}
N 240 -170 0 -170 {lab=tail}
N 240 -250 150 -250 {lab=VSS}
N 0 -170 0 -140 {lab=tail}
N 0 -110 0 -80 {lab=VSS}
N 0 -80 0 0 {lab=VSS}
N -1380 0 880 0 {lab=VSS}
N -1580 -620 580 -620 {lab=VDD}
N 880 -290 1120 -290 {lab=outn}
N -2280 300 -2280 270 {lab=VDD}
N -2280 270 -2280 200 {lab=VDD}
N -2280 380 -2280 410 {lab=VSS}
N -2280 410 -2280 420 {lab=VSS}
N -2500 340 -2340 340 {lab=r1}
N -2320 300 -2340 300 {lab=r1}
N -2340 300 -2340 340 {lab=r1}
N -2340 340 -2340 380 {lab=r1}
N -2340 380 -2320 380 {lab=r1}
N -2280 330 -2280 340 {lab=r1b}
N -2280 340 -2280 350 {lab=r1b}
N -2280 340 -2180 340 {lab=r1b}
N -2300 590 -2300 560 {lab=inp}
N -2300 560 -2040 560 {lab=inp}
N -2040 560 -1950 560 {lab=inp}
N -1950 560 -1860 560 {lab=inp}
N -1860 560 -1860 590 {lab=inp}
N -2040 590 -2040 560 {lab=inp}
N -2300 650 -2300 680 {lab=outp}
N -2300 680 -2040 680 {lab=outp}
N -2040 680 -1950 680 {lab=outp}
N -1950 680 -1860 680 {lab=outp}
N -1860 680 -1860 650 {lab=outp}
N -2040 650 -2040 680 {lab=outp}
N -2040 620 -2130 620 {lab=VSS}
N -1860 620 -1770 620 {lab=VDD}
N -2500 510 -1950 510 {lab=inp}
N -1950 510 -1950 560 {lab=inp}
N -500 590 -500 560 {lab=inn}
N -500 560 -760 560 {lab=inn}
N -760 560 -850 560 {lab=inn}
N -850 560 -940 560 {lab=inn}
N -940 560 -940 590 {lab=inn}
N -760 590 -760 560 {lab=inn}
N -500 650 -500 680 {lab=outn}
N -500 680 -760 680 {lab=outn}
N -760 680 -850 680 {lab=outn}
N -850 680 -940 680 {lab=outn}
N -940 680 -940 650 {lab=outn}
N -760 650 -760 680 {lab=outn}
N -760 620 -670 620 {lab=VSS}
N -940 620 -1030 620 {lab=VDD}
N -2500 470 -850 470 {lab=inn}
N -850 470 -850 560 {lab=inn}
N -1860 680 -1510 680 {lab=outp}
N -1510 680 -1510 710 {lab=outp}
N -1510 680 -1290 680 {lab=outp}
N -1290 680 -1290 710 {lab=outp}
N -1510 770 -1510 800 {lab=outn}
N -1510 800 -1290 800 {lab=outn}
N -1290 800 -1290 770 {lab=outn}
N -1290 800 -850 800 {lab=outn}
N -850 800 -850 680 {lab=outn}
N -1510 740 -1600 740 {lab=VSS}
N -1290 740 -1200 740 {lab=VDD}
N 0 600 90 600 {lab=VSS}
N 260 600 350 600 {lab=VSS}
N 580 600 490 600 {lab=VSS}
N 0 570 0 540 {lab=cmd}
N 0 540 150 540 {lab=cmd}
N 150 540 260 540 {lab=cmd}
N 260 540 260 570 {lab=cmd}
N 0 630 0 660 {lab=ctail}
N 0 660 260 660 {lab=ctail}
N 260 660 400 660 {lab=ctail}
N 400 660 580 660 {lab=ctail}
N 580 660 580 630 {lab=ctail}
N 260 630 260 660 {lab=ctail}
N 400 660 400 710 {lab=ctail}
N 400 740 400 770 {lab=VSS}
N 400 770 400 920 {lab=VSS}
N 150 380 150 420 {lab=cmd}
N 150 420 150 540 {lab=cmd}
N -130 350 60 350 {lab=cmd}
N 60 350 110 350 {lab=cmd}
N 60 350 60 420 {lab=cmd}
N 60 420 150 420 {lab=cmd}
N -170 380 -170 520 {lab=ncm}
N -170 520 -170 570 {lab=ncm}
N -170 520 -110 520 {lab=ncm}
N -110 520 -110 600 {lab=ncm}
N -110 600 -130 600 {lab=ncm}
N -170 600 -170 630 {lab=VSS}
N -170 630 -170 920 {lab=VSS}
N 580 570 580 420 {lab=cmr}
N 580 420 580 380 {lab=cmr}
N 580 420 640 420 {lab=cmr}
N 640 420 640 350 {lab=cmr}
N 640 350 620 350 {lab=cmr}
N 150 350 150 320 {lab=VDD}
N 150 320 150 200 {lab=VDD}
N -170 350 -170 320 {lab=VDD}
N -170 320 -170 200 {lab=VDD}
N 580 350 580 320 {lab=VDD}
N 580 320 580 200 {lab=VDD}
N -2520 200 580 200 {lab=VDD}
N -2520 920 400 920 {lab=VSS}
T {CSA: NMOS-input folded cascode, CMFB senses the INPUT common mode, reset r1: C1 shorted, outputs shorted} -2520 -860 0 0 0.45 0.45 {}
T {bias, cascode references, vref = VDD/2 (RDT/RDB divider)} -2520 -720 0 0 0.35 0.35 {}
T {input pair and folded cascode (mirrored about the axis), output load caps} -900 -720 0 0 0.35 0.35 {}
T {C1 feedback caps and reset switches (r1)} -2520 80 0 0 0.35 0.35 {}
T {CMFB (senses the input common mode)} -300 80 0 0 0.35 0.35 {}
