* chain.ctl.spice -- control script of the chain bench (tb_sensor_readout: bench sensor
* -> readout).  The runner sets: tperiod (1.5/fc, the I/Q sample period),
* tstop, tmax, tcyc0 (start of the last full I/Q cycle), and the instants of
* the last window: t_samp (50 ns before si falls), t_r1end, t_r2end (50 ns
* before r1 / r2 fall), t_from (after the power-on reset), seed (Monte Carlo
* runs only: 0 = none).
if $seed > 0
  setseed $seed
  reset
end
tran $tperiod $tstop 0 $tmax
* supply current of the readout (bias, CSA, VGA, samplers, their clock
* inverters, and the 10 uA reference) averaged over one full I/Q cycle
meas tran iavg avg i(vdd) from=$tcyc0 to=$tstop
meas tran vddavg avg v(vdd) from=$tcyc0 to=$tstop
* reset residuals at the end of the last reset windows, sampler tracking error
let csad = v(xdut.csap) - v(xdut.csan)
let vgad = v(xdut.vgap) - v(xdut.vgan)
let oid = v(oip) - v(oin)
meas tran vcsa_rst find csad at=$t_r1end
meas tran vvga_rst find vgad at=$t_r2end
meas tran vtrk_vga find vgad at=$t_samp
meas tran vtrk_smp find oid at=$t_samp
* common mode of the held I sample at the end of the run (a multiple of
* tperiod, inside both samplers' hold): the ADC interface
let ocmv = (v(oip) + v(oin))/2
meas tran ocm find ocmv at=$tstop
* input common mode (sets the detection voltage vmid - vcm_in)
meas tran vinp find v(inp) at=$t_samp
meas tran vinn find v(inn) at=$t_samp
* output excursions of every amplifier output after the power-on reset
meas tran csap_max max v(xdut.csap) from=$t_from to=$tstop
meas tran csap_min min v(xdut.csap) from=$t_from to=$tstop
meas tran csan_max max v(xdut.csan) from=$t_from to=$tstop
meas tran csan_min min v(xdut.csan) from=$t_from to=$tstop
meas tran vgap_max max v(xdut.vgap) from=$t_from to=$tstop
meas tran vgap_min min v(xdut.vgap) from=$t_from to=$tstop
meas tran vgan_max max v(xdut.vgan) from=$t_from to=$tstop
meas tran vgan_min min v(xdut.vgan) from=$t_from to=$tstop
echo "iavg=$&iavg" > meas.txt
echo "vddavg=$&vddavg" >> meas.txt
echo "vcsa_rst=$&vcsa_rst" >> meas.txt
echo "vvga_rst=$&vvga_rst" >> meas.txt
echo "vtrk_vga=$&vtrk_vga" >> meas.txt
echo "vtrk_smp=$&vtrk_smp" >> meas.txt
echo "vinp=$&vinp" >> meas.txt
echo "ocm=$&ocm" >> meas.txt
echo "vinn=$&vinn" >> meas.txt
echo "csap_max=$&csap_max" >> meas.txt
echo "csan_max=$&csan_max" >> meas.txt
echo "csap_min=$&csap_min" >> meas.txt
echo "csan_min=$&csan_min" >> meas.txt
echo "vgap_max=$&vgap_max" >> meas.txt
echo "vgan_max=$&vgan_max" >> meas.txt
echo "vgap_min=$&vgap_min" >> meas.txt
echo "vgan_min=$&vgan_min" >> meas.txt
* one I and one Q sample per row at multiples of tperiod
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
linearize vi vq
set wr_singlescale
wrdata samples.txt vi vq
