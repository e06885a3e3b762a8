* passives.ctl.spice -- the readout's C1, C2, C3 (G = 1), the sampling capacitor and R_bw_lim as drawn,
* at the deck's corner (sim/common/passives.tcl copies the element lines):
* each capacitor from its ac current at the carrier (1 V), the resistor from
* its operating point with 50 mV across it.  The runner sets fc.
op
let rbw = abs(0.05/i(va))
echo "rbw=$&rbw" > passives.txt
ac lin 1 $fc $fc
let c1 = mag(i(vc1))/(2*pi*$fc)
let c2 = mag(i(vc2))/(2*pi*$fc)
let c3 = mag(i(vc3))/(2*pi*$fc)
let cs = mag(i(vcs))/(2*pi*$fc)
echo "c1=$&c1" >> passives.txt
echo "c2=$&c2" >> passives.txt
echo "c3=$&c3" >> passives.txt
echo "cs=$&cs" >> passives.txt
