# test_open.tcl -- the open list (spec/open.tcl) is well formed (every figure
# entry names a block, a view and a row of its tables; every unbuilt entry an
# item of the requirements ledger with its block) and no release is cut while
# it holds an entry: no git tag may point at a commit of this history while
# the list is not empty, except where every entry it holds is a figure that
# analysis and three recorded attempts show out of reach (keys 'attempts', a
# list of three or more, and 'best', the best figure reached).
# pool: slot 1
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl spec.tcl]
puts "test_open"
set f [file join $::ROOT spec open.tcl]
lassign [run tclsh [file join $::ROOT tcl open.tcl] $f] code out
assert_eq "open list: every entry names a block, view and table row, or a ledger item" $code 0
set all [spec::open $f]
set blocking [lmap o $all {
  expr {[dict get $o kind] eq "figure" && [dict exists $o attempts] && [llength [dict get $o attempts]] >= 3 && [dict exists $o best] ? [continue] : $o}
}]
set n [llength $blocking]
set tags ""
catch {set tags [string trim [exec git -C $::ROOT tag --merged HEAD]]}
assert_true "release: no tag while the open list holds $n entry(ies) that bar one" [expr {$n == 0 || $tags eq ""}] "tags [join $tags {, }] on a history whose list holds $n entry(ies)"
# the planted open lists: an unbuilt entry naming no ledger item, or the
# wrong block, is malformed
set c [file join $::ROOT tests cases open]
foreach {case what} {bad_item "an item the ledger does not hold" bad_block "an item of another block"} {
  lassign [run tclsh [file join $::ROOT tcl open.tcl] $c/$case.tcl] code out
  assert_true "open list: an unbuilt entry naming $what is malformed" [expr {$code == 1 && [string match "*MALFORMED*" $out]}] "exit $code"
}
