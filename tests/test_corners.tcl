# test_corners.tcl -- the R/C corners composed at run time (tcl/corners.tcl):
# the composed tt x hh section must give the kit's own hh section's MIM
# capacitance and high-po resistance; a composed ss x hh must have the hh
# capacitance and a resistance above the kit's ss (whose poly CD, a MOS
# parameter, moves the resistor too); ll must move both down.
# pool: slot 11
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl corners.tcl]
puts "test_corners"
set deck [util::slurp [file join $::ROOT tests cases corners rc.spice]]
proc measure {name libline} {
  set d [file join $::ROOT build tests corners $name]
  file delete -force $d; file mkdir $d
  util::spit [file join $d deck.spice] "* $name\n.temp 27\n$libline\n[join [lrange [split $::deck \n] 1 end] \n]"
  set here [pwd]; cd $d
  catch {exec ngspice -b deck.spice -o ngspice.log}
  cd $here
  set f [file join $d rc.txt]
  if {![file exists $f]} { return {nan nan} }
  set v [dict create]
  foreach l [split [util::slurp $f] \n] { if {[regexp {^(\w+)=(\S+)} $l -> k x]} { dict set v $k $x } }
  list [dict get $v r] [dict get $v c]
}
set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
lassign [measure kit_tt ".lib $kit tt"] r0 c0
lassign [measure kit_hh ".lib $kit hh"] r1 c1
lassign [measure hh [corners::lib_line hh]] r2 c2
lassign [measure kit_ss ".lib $kit ss"] r5 c5
lassign [measure ss_hot_hh [corners::lib_line ss_hot_hh]] r3 c3
lassign [measure ll [corners::lib_line ll]] r4 c4
puts [format "  tt: R %.4g C %.4g; kit hh: R %.4g C %.4g; composed hh: R %.4g C %.4g; composed ss x hh: R %.4g C %.4g; composed ll: R %.4g C %.4g" $r0 $c0 $r1 $c1 $r2 $c2 $r3 $c3 $r4 $c4]
assert_true "corners: composed tt x hh equals the kit's hh (R and C within 1e-6)" [expr {abs(double($r2)/$r1-1) < 1e-6 && abs(double($c2)/$c1-1) < 1e-6}] "R $r2 vs $r1, C $c2 vs $c1"
assert_true "corners: hh moves R and C up by more than 5 %" [expr {double($r1)/$r0 > 1.05 && double($c1)/$c0 > 1.05}] "R x[expr {double($r1)/$r0}], C x[expr {double($c1)/$c0}]"
assert_true "corners: composed ss x hh has the hh capacitor and a resistor 5 % above the kit's ss" [expr {abs(double($c3)/$c1-1) < 1e-6 && double($r3)/$r5 > 1.05}] "R $r3 vs ss $r5, C $c3 vs hh $c1"
assert_true "corners: composed ll moves R and C down by more than 5 %" [expr {double($r4)/$r0 < 0.95 && double($c4)/$c0 < 0.95}] "R x[expr {double($r4)/$r0}], C x[expr {double($c4)/$c0}]"
