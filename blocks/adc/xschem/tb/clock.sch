v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock: the bench clock, a digital oscillator at the counter clock} -40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -80 0 0 {name=p1 lab=clk}
C {devices/code_shown.sym} 100 0 0 0 {name=s1 only_toplevel=false value="Aclk clkctl clk adc_clk
Vclkctl clkctl 0 0
.model adc_clk d_osc(cntl_array=[-1 1] freq_array=[\{fclk\} \{fclk\}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"}
