# summary.tcl -- count the assertions of a test run (build/tests/log.txt:
# checker rows, test assertions, planted faults, bench runs) and print
# 'N passed, N failed' as the last line; exit 1 if anything failed or if
# nothing was asserted at all.
set f [lindex $argv 0]
set pass 0; set fail 0
if {[file exists $f]} {
  set h [open $f]
  foreach l [split [read $h] \n] {
    if {[string match "PASS *" $l]} { incr pass }
    if {[string match "FAIL *" $l]} { incr fail; puts "  $l" }
  }
  close $h
}
if {$pass + $fail == 0} { puts "no assertions were recorded in $f"; set fail 1 }
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
