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
