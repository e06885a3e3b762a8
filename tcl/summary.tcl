# summary.tcl -- the end of a test run: the verdicts of build/tests/log.txt
# (checker rows, test assertions, planted faults, bench runs, layout checks,
# the requirements ledger) counted, the failures listed, the open list printed
# in full (figures not met, items not built), and
# 'N passed, N failed' as the last line; exit 1 if anything failed or if
# nothing was asserted at all.
#   tclsh tcl/summary.tcl LOG ?OPEN?
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
lassign $argv f open
if {$open ne ""} { catch {exec tclsh [file join $::ROOT tcl open.tcl] $open $f >@stdout 2>@stdout} }
set pass 0; set fail 0; set nopen 0
if {[file exists $f]} {
  foreach l [split [util::slurp $f] \n] {
    if {[string match "PASS *" $l]} { incr pass }
    if {[string match "FAIL *" $l]} { incr fail; puts "  $l" }
    if {[string match "OPEN *" $l]} { incr nopen; puts "  $l" }
  }
}
if {$nopen} { puts "$nopen line(s) open: figures not met or ledger items not built, each named by the open list" }
if {$pass + $fail == 0} { puts "no assertions were recorded in $f"; set fail 1 }
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
