# test_open.tcl -- the open-figures list (spec/open.tcl) is well formed (every
# entry names a block, a view and a row of its tables) and no release is cut
# while it holds a row: no git tag may point at a commit of this history
# while the list is not empty.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl spec.tcl]
puts "test_open"
set f [file join $::ROOT spec open.tcl]
lassign [run tclsh [file join $::ROOT tcl open.tcl] $f] code out
assert_eq "open-figures list: every entry names a block, view and table row" $code 0
set n [llength [spec::open $f]]
set tags ""
catch {set tags [string trim [exec git -C $::ROOT tag --merged HEAD]]}
assert_true "release: no tag while the open-figures list holds $n row(s)" [expr {$n == 0 || $tags eq ""}] "tags [join $tags {, }] on a history whose list holds $n row(s)"
