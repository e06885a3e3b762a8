# test_budget.tcl -- the count budget of make test (tcl/budget.tcl): a
# planted jobs table (tests/cases/budget/jobs.tsv) against a planted budget
# (budget.tcl there) passes exactly at its counts; one job more or one step
# of simulated time more in a single stage fails that stage alone; the
# block's total counts ngspice runs, a job answered by a shared run not; a
# budgeted stage without jobs fails.
# pool: slot 2
source [file join [file dirname [info script]] lib.tcl]
puts "test_budget"
set C [file join $::ROOT tests cases budget]
set W [file join $::ROOT build tests budget]
file delete -force $W; file mkdir $W
set bt [list tclsh [file join $::ROOT tcl budget.tcl]]
proc failing_stages {out} {
  set r {}
  foreach l [split $out \n] {
    set f [lmap x [split $l |] { string trim $x }]
    if {[llength $f] == 6 && [string match FAIL* [lindex $f 5]]} { lappend r [lindex $f 1] }
  }
  return $r
}
# a budget file with one stage's entry changed
proc variant {name stage key value} {
  set b [util::slurp [file join $::C budget.tcl]]
  set d [dict get $b readout $stage]
  dict set d $key $value
  dict set b readout $stage $d
  set f [file join $::W $name.tcl]; util::spit $f $b; return $f
}
lassign [run {*}$bt -jobs [file join $C jobs.tsv] -budget [file join $C budget.tcl]] code out
puts $out
record [expr {$code == 0 && ![llength [failing_stages $out]]}] "budget: the planted run at exactly its counts passes (the shared run counted by its stage, not in the block's runs)" "exit $code"
foreach {name stage key value} {
  jobs_over   {readout noise short sch} jobs 1
  tsim_over   {readout noise short sch} tsim 0.35099
  pex_over    {readout noise short pex} tsim 0.3509999
  op_over     {readout op short sch}    jobs 0
  runs_over   total                     runs 3
  total_tsim  total                     tsim 0.45149
} {
  lassign [run {*}$bt -jobs [file join $C jobs.tsv] -budget [variant $name $stage $key $value]] code out
  set fs [failing_stages $out]
  record [expr {$code == 1 && $fs eq [list $stage]}] "budget: $name ($stage $key $value) fails that stage alone" "exit $code, failing: $fs"
}
# a stage of the budget that ran no job
set b [util::slurp [file join $C budget.tcl]]
dict set b readout {readout gone short sch} {jobs 5}
set f [file join $W gone.tcl]; util::spit $f $b
lassign [run {*}$bt -jobs [file join $C jobs.tsv] -budget $f] code out
record [expr {$code == 1 && [failing_stages $out] eq {{readout gone short sch}}}] "budget: a budgeted stage with no job in the run fails" "exit $code"
