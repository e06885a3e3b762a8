* loop.ctl.spice -- Tian's loop-gain measurement (the runner adds .control/.endc).
* The bench has, per side, a voltage probe V<t><s> from the opened core drain
* a<o><s> to the network node out<s> and a current probe I<t><s> into a<o><s>
* (tb_loop_*.sch: Vtp aop outp, Itp 0 aop, Vtn aon outn, Itn 0 aon).
* Four AC runs: differential voltage / current injection (+1 / -1 on the two
* sides), then common-mode voltage / current injection (+1 / +1).  Each run
* keeps v(aop) and i(vtp) of the p side; tcl (sim/loop/loop.tcl) forms
*   T = -1 / (1 - 1 / (2 (B C - A D) + A + D))
* with A = v, B = i of the voltage run and C = v, D = i of the current run.
* Vars: fmin fmax ppd (points per decade).
op
let vop = v(outp)
let von = v(outn)
let vap = v(aop)
echo "vop=$&vop" > op.txt
echo "von=$&von" >> op.txt
echo "vap=$&vap" >> op.txt
alter vtp ac = 1
alter vtn ac = -1
ac dec $ppd $fmin $fmax
let vx = v(aop)
let ii = i(vtp)
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec $ppd $fmin $fmax
let vx = v(aop)
let ii = i(vtp)
alter itp ac = 0
alter itn ac = 0
alter vtp ac = 1
alter vtn ac = 1
ac dec $ppd $fmin $fmax
let vx = v(aop)
let ii = i(vtp)
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = 1
ac dec $ppd $fmin $fmax
let vx = v(aop)
let ii = i(vtp)
* real columns: frequency, then re/im of A B C D for DM (ac1, ac2) and CM (ac3, ac4)
let dar = real(ac1.vx)
let dai = imag(ac1.vx)
let dbr = real(ac1.ii)
let dbi = imag(ac1.ii)
let dcr = real(ac2.vx)
let dci = imag(ac2.vx)
let ddr = real(ac2.ii)
let ddi = imag(ac2.ii)
let car = real(ac3.vx)
let cai = imag(ac3.vx)
let cbr = real(ac3.ii)
let cbi = imag(ac3.ii)
let ccr = real(ac4.vx)
let cci = imag(ac4.vx)
let cdr = real(ac4.ii)
let cdi = imag(ac4.ii)
set wr_singlescale
set wr_vecnames
wrdata tian.txt dar dai dbr dbi dcr dci ddr ddi car cai cbr cbi ccr cci cdr cdi
