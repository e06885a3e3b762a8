# lib.tcl -- the tests' assertions.  Every assertion writes one line,
# PASS or FAIL, to build/tests/log.txt; tcl/summary.tcl counts them.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $::ROOT build tests]
set ::testlog [file join $::ROOT build tests log.txt]
proc record {ok name {detail ""}} {
  set h [open $::testlog a]
  puts $h "[expr {$ok ? "PASS" : "FAIL"}] test $name[expr {$detail ne "" && !$ok ? ": $detail" : ""}]"
  close $h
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
