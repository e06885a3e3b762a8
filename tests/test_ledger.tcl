# test_ledger.tcl -- the requirements ledger (tcl/ledger.tcl): on a small
# ledger and a planted run log (tests/cases/ledger/), each state is found:
# built, not built but listed, neither built nor listed (fails), listed while
# built (fails), built but for listed figures; an item holds only when every
# predicate does.  On the real ledger and open list (no run: nothing is
# built), every item of a block that does not exist yet is listed, and taking
# one entry out of a copy of the open list fails that item by name.
# pool: slot 1
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl spec.tcl]
puts "test_ledger"
set c [file join $::ROOT tests cases ledger]
set led [list tclsh [file join $::ROOT tcl ledger.tcl]]
lassign [run {*}$led -log $c/log.txt -open $c/open.tcl -req $c/requirements.tcl] code out
assert_eq "ledger: an item neither built nor listed fails the run (exit 1)" $code 1
assert_match "ledger: a row passing at every corner is built" "*\n   passes | readout | built |*" $out
assert_match "ledger: a failing row listed as not built is open" "*\n   failing | readout | not built, listed (issue 1) |*" $out
assert_match "ledger: an item of a block that does not exist, not listed, fails" "*\n   missing | absent | FAIL: neither built nor listed |*no block holds a table 'absent'*" $out
assert_match "ledger: a built item still listed as not built fails" "*\n   stale | readout | FAIL: built, but listed as not built |*" $out
assert_match "ledger: a bench that ran is built" "*\n   ran | readout | built |*" $out
assert_match "ledger: a row failing only at a listed figure is built but for it" "*\n   openfig | readout | built but for figures on the open list |*" $out
assert_match "ledger: an item holds only when every predicate does" "*\n   mixed | readout | FAIL: neither built nor listed |*bench readout/loop (pex): not in this run*" $out
assert_match "ledger: the count names the three failures" "*ledger: 3 item(s) neither built nor listed*" $out

# the real ledger and open list, judged on an empty run
set d [file join $::ROOT build tests ledger]
file delete -force $d; file mkdir $d
util::spit $d/empty.txt ""
set real [file join $::ROOT spec open.tcl]
lassign [run {*}$led -log $d/empty.txt -open $real] code out
set ids {}
foreach o [spec::open $real] { if {[dict get $o kind] eq "unbuilt"} { lappend ids [dict get $o item] } }
set notlisted {}
foreach id $ids { if {![string match "*\n   $id | * | not built, listed *" $out]} { lappend notlisted $id } }
assert_true "ledger: every unbuilt entry of spec/open.tcl names an item the ledger finds not built ([llength $ids] entries)" \
  [expr {[llength $ids] && ![llength $notlisted]}] "not found as listed: $notlisted"
# every item of a block that has no folder yet must be on the list
set items [dict get [spec::requirements [file join $::ROOT spec requirements.tcl]] items]
set blocks [lmap f [glob -nocomplain [file join $::ROOT blocks * manifest.tcl]] { file tail [file dirname $f] }]
set absent {}
dict for {id it} $items {
  if {[dict get $it block] ni [concat $blocks all] && $id ni $ids} { lappend absent $id }
}
assert_true "ledger: every item of a block not yet begun is listed as not built" [expr {![llength $absent]}] "not listed: $absent"
# one entry taken out of a copy of the list (the first one-line entry of a
# block not begun): that item fails by name
set txt [util::slurp $real]
set victim ""; set cut 0
foreach id $ids {
  if {[dict get $items $id block] in $blocks} continue
  set cut [regsub -line "^unbuilt \\{block \\S+ item $id .*\\}$" $txt "" txt2]
  if {$cut == 1} { set victim $id; break }
}
util::spit $d/open_cut.tcl $txt2
lassign [run {*}$led -log $d/empty.txt -open $d/open_cut.tcl] code2 out2
assert_true "ledger: with '$victim' taken out of the open list, the ledger fails that item" \
  [expr {$cut == 1 && $code2 == 1 && [string match "*\n   $victim | * | FAIL: neither built nor listed |*" $out2]}] "cut $cut, exit $code2"
