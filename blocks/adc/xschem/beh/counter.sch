v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {counter (behavioural view): XSPICE digital. A 5-bit pre-counter runs npre = 16 clocks of ramp, then a 10-bit ripple counter of toggle flip-flops counts until the comparator decides (or 1023); the decision is taken on the falling clock edge and clocks the 10-bit register. clk is the bench clock (digital); track while soc (design note A.4, A.7)} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -80 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 -50 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -20 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -60 10 0 0 {name=p4 lab=soc}
C {devices/ipin.sym} -60 40 0 0 {name=p5 lab=cmp}
C {devices/iopin.sym} -60 70 0 0 {name=p6 lab=trk}
C {devices/iopin.sym} -60 100 0 0 {name=p7 lab=trkt}
C {devices/iopin.sym} -60 130 0 0 {name=p8 lab=cnv}
C {devices/iopin.sym} -60 160 0 0 {name=p9 lab=d0}
C {devices/iopin.sym} -60 190 0 0 {name=p10 lab=d1}
C {devices/iopin.sym} -60 220 0 0 {name=p11 lab=d2}
C {devices/iopin.sym} -60 250 0 0 {name=p12 lab=d3}
C {devices/iopin.sym} -60 280 0 0 {name=p13 lab=d4}
C {devices/iopin.sym} -60 310 0 0 {name=p14 lab=d5}
C {devices/iopin.sym} -60 340 0 0 {name=p15 lab=d6}
C {devices/iopin.sym} -60 370 0 0 {name=p16 lab=d7}
C {devices/iopin.sym} -60 400 0 0 {name=p17 lab=d8}
C {devices/iopin.sym} -60 430 0 0 {name=p18 lab=d9}
C {devices/code_shown.sym} 200 -200 0 0 {name=s1 only_toplevel=false value="* soc and the comparator into the digital domain; track and convert out
Absoc [soc cmp] [socd cmpd] cnt_in
Aout [socd socd cnvd] [trk trkt cnv] cnt_out
Ainv socd socb cnt_inv
Acnv socb cnvd cnt_dly10
Ainc clk clkb cnt_inv
Aone one cnt_one
Azero zero cnt_zero
* pre-run: counts clk while not yet enabled; enables the counter on the falling edge after its 16th
Aprec [clk enb] pclk cnt_and
Ap0 one pclk zero socd p0 p0b cnt_tff
Ap1 one p0b zero socd p1 p1b cnt_tff
Ap2 one p1b zero socd p2 p2b cnt_tff
Ap3 one p2b zero socd p3 p3b cnt_tff
Ap4 one p3b zero socd p4 p4b cnt_tff
Aen p4 clkb zero socd en enb cnt_dff
* the counter: clk while enabled and not stopped
Amc [clk en stopb] mclk cnt_and
At0 one mclk zero socd q0 q0b cnt_tff
At1 one q0b zero socd q1 q1b cnt_tff
At2 one q1b zero socd q2 q2b cnt_tff
At3 one q2b zero socd q3 q3b cnt_tff
At4 one q3b zero socd q4 q4b cnt_tff
At5 one q4b zero socd q5 q5b cnt_tff
At6 one q5b zero socd q6 q6b cnt_tff
At7 one q6b zero socd q7 q7b cnt_tff
At8 one q7b zero socd q8 q8b cnt_tff
At9 one q8b zero socd q9 q9b cnt_tff
* stop: the decision or count 1023, taken on the falling edge (a decision in the pre-run gives code 0)
Afull [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9] full cnt_and
Aend [cmpd full] endd cnt_or
Abuf endd done cnt_buf
Asyn done clkb zero socd stop stopb cnt_dff
* the register: takes the count when stop rises
Ar0 q0 stop zero zero r0 r0b cnt_dff
Ar1 q1 stop zero zero r1 r1b cnt_dff
Ar2 q2 stop zero zero r2 r2b cnt_dff
Ar3 q3 stop zero zero r3 r3b cnt_dff
Ar4 q4 stop zero zero r4 r4b cnt_dff
Ar5 q5 stop zero zero r5 r5b cnt_dff
Ar6 q6 stop zero zero r6 r6b cnt_dff
Ar7 q7 stop zero zero r7 r7b cnt_dff
Ar8 q8 stop zero zero r8 r8b cnt_dff
Ar9 q9 stop zero zero r9 r9b cnt_dff
Ad [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9] cnt_out
.model cnt_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model cnt_out dac_bridge(out_low=0 out_high=\{vdd\} t_rise=1n t_fall=1n)
.model cnt_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model cnt_dly10 d_buffer(rise_delay=10n fall_delay=1e-12)
.model cnt_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model cnt_buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model cnt_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model cnt_tff d_tff(clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 ic=0)
.model cnt_dff d_dff(clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 ic=0)
.model cnt_one d_pullup(load=0)
.model cnt_zero d_pulldown(load=0)"}
