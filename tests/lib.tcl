# lib.tcl -- the tests' assertions.  Every assertion writes one verdict line,
# PASS or FAIL, to build/tests/log.txt (util::verdict); tcl/summary.tcl counts them.
# Every test script carries a line '# pool: KIND COST' for make test's job
# pool (tcl/run.tcl, tcl/pool.tcl): KIND 'slot' when the script burns CPU
# itself (it holds one slot of the pool while it runs), 'jobs' when it runs
# bench drivers whose ngspice jobs take their own slots; COST its estimated
# CPU seconds in make test (its stage table), which orders the pool
# (costliest first).
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
set ::testlog [util::testlog]
proc record {ok name {detail ""}} {
  util::verdict $::testlog $ok "test $name[expr {$detail ne "" && !$ok ? ": $detail" : ""}]"
  puts "  [expr {$ok ? "pass" : "FAIL"}] $name[expr {$detail ne "" && !$ok ? ": $detail" : ""}]"
  return $ok
}
proc assert_eq {name got want} { record [expr {$got eq $want}] $name "got '$got', want '$want'" }
proc assert_match {name pattern text} { record [string match $pattern $text] $name "no match for '$pattern'" }
proc assert_true {name cond {detail ""}} { record [expr {$cond ? 1 : 0}] $name $detail }
# Run a command, return {exitcode output}.
proc run {args} {
  set code [catch {exec {*}$args 2>@1} out opts]
  if {$code} {
    set ec [lindex [dict get $opts -errorcode] 0]
    set code [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 99}]
  }
  return [list $code $out]
}
# the blocks a test covers: its arguments after the mode, else every block
proc test_blocks {} {
  source [file join $::ROOT tcl manifest.tcl]
  set b [lrange $::argv 1 end]
  expr {[llength $b] ? $b : [manifest::blocks]}
}
