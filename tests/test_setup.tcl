# test_setup.tcl -- a wrong process kit stops the build with a clear error
# that names it: tcl/setup.tcl (what make and make test run first) and every
# bench driver of every block, with PDK set to the made-up name 'nokit'.
# pool: slot 1  (its bench drivers stop before any ngspice job)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl manifest.tcl]
puts "test_setup"
set saved $::env(PDK)
set ::env(PDK) nokit
lassign [run tclsh [file join $::ROOT tcl setup.tcl]] code out
assert_true "setup: PDK=nokit stops with an error naming the kit" \
  [expr {$code != 0 && [string match "*no process kit 'nokit'*" $out]}] "exit $code: $out"
foreach b [test_blocks] {
  manifest::load $b
  foreach bench [manifest::benches] {
    lassign [run tclsh [file join [manifest::dir $b] sim $bench $bench.tcl] short -corners tt] code out
    assert_true "setup: bench $b/$bench with PDK=nokit stops before any job, naming the kit" \
      [expr {$code != 0 && [string match "*no process kit 'nokit'*" $out] && ![string match "*ngspice jobs*" $out]}] "exit $code: [string range $out 0 300]"
  }
}
set ::env(PDK) $saved
