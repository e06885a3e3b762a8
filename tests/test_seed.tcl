# test_seed.tcl -- transient-noise runs repeat by seed (tcl/bench.tcl,
# pidseed): the same seed gives the same samples twice, another seed other
# samples.  A white trnoise source into an RC, sampled (tests/cases/seed/).
# pool: slot 1
source [file join [file dirname [info script]] lib.tcl]
puts "test_seed"
set deck [util::slurp [file join $::ROOT tests cases seed deck.spice]]
proc run_seed {name seed} {
  set d [file join $::ROOT build tests seed $name]
  file delete -force $d; file mkdir $d
  util::spit [file join $d deck.spice] $::deck
  source [file join $::ROOT tcl bench.tcl]
  set cmd [bench::command $seed]
  set here [pwd]; cd $d
  set rc [catch {exec {*}$cmd 2>@1} out]
  cd $here
  set f [file join $d samples.txt]
  if {$rc || ![file exists $f]} { return "run failed: $out" }
  return [util::slurp $f]
}
set a [run_seed a 3]
set b [run_seed b 3]
set c [run_seed c 4]
assert_true "seed: the run wrote samples" [expr {[llength $a] > 100}] [string range $a 0 200]
assert_true "seed: the same seed (3) gives identical samples twice" [expr {$a eq $b && [llength $a] > 100}]
assert_true "seed: another seed (4) gives other samples" [expr {$a ne $c && [llength $c] > 100}]

# the held values that benches draw themselves (tcl/trnoise.tcl): the same
# seed and stream give the same values, other streams and seeds give
# uncorrelated ones, unit variance, and each step of the source falls inside
# its clock edge
source [file join $::ROOT tcl trnoise.tcl]
set n 4000
set g1 [trnoise::gauss 1 crp $n]
assert_true "held: the same seed and stream repeat" [expr {$g1 eq [trnoise::gauss 1 crp $n]}]
proc ccor {a b} {
  set ab 0.0; set aa 0.0; set bb 0.0
  foreach x $a y $b { set ab [expr {$ab+$x*$y}]; set aa [expr {$aa+$x*$x}]; set bb [expr {$bb+$y*$y}] }
  expr {$ab/sqrt($aa*$bb)}
}
# 4 sigma of a correlation over n samples: 4/sqrt(n) = 0.063
foreach {what other} [list "another stream" [trnoise::gauss 1 crn $n] "another seed" [trnoise::gauss 2 crp $n] \
    "the next value (lag 1)" [concat [lrange $g1 1 end] [lindex $g1 0]]] {
  set r [ccor $g1 $other]
  assert_true "held: $what is uncorrelated (|r| = [format %.4f [expr {abs($r)}]] < 0.063)" [expr {abs($r) < 0.063}]
}
set v [expr {[tcl::mathop::+ {*}[lmap x $g1 {expr {$x*$x}}]]/$n}]
# the variance of n unit-normal values: 1 +- 4 sqrt(2/n) = +-0.089
assert_true "held: unit variance ([format %.4f $v])" [expr {abs($v-1) < 0.089}]
set p [trnoise::held_pwl {1 -2 3} 0.5 10e-6 125e-6 10e-9]
set want "pwl(0 0.5 1.0002e-05 0.5 1.0008e-05 -1 0.000135002 -1 0.000135008 1.5)"
assert_true "held: value k holds until the step inside edge k (from 0.2 to 0.8 of it)" [expr {$p eq $want}] "$p, want $want"
