# test_checker.tcl -- the checker must pass a good result set and fail a
# figure out of limit, a missing figure or sweep point, a malformed row and a
# row that cannot fail; a failing row on the open-figures list is OPEN, a
# passing one on it fails (tests/cases/checker/).
source [file join [file dirname [info script]] lib.tcl]
set c [file join $::ROOT tests cases checker]
# the cases hold three corners: the run names them (the project's short set may grow)
set chk [list tclsh [file join $::ROOT tcl checker.tcl] -corners {tt ss_hot ff_cold}]
puts "test_checker"

lassign [run {*}$chk -results $c/ok $c/spec.tcl] code out
assert_eq "checker: good results pass (exit 0)" $code 0
assert_match "checker: good results, every line pass" "*checker: 6 pass, 0 fail or missing*" $out

lassign [run {*}$chk -results $c/wrong $c/spec.tcl] code out
assert_eq "checker: a figure out of limit exits 1" $code 1
assert_match "checker: current 351 uA at ss_hot fails" "*| current | ss_hot | <= 350 uA | <= 350 | 351 | uA | FAIL |*" $out
assert_match "checker: point outside its chi-square band fails" "*| noise ratio (b) | tt |*| -0.7 | dB | FAIL |*" $out
assert_match "checker: only the two wrong figures fail" "*checker: 4 pass, 2 fail or missing*" $out

lassign [run {*}$chk -results $c/missing $c/spec.tcl] code out
assert_eq "checker: a missing figure exits 1" $code 1
assert_match "checker: missing corner reported" "*| current | ff_cold |*| - | uA | MISSING |*" $out
assert_match "checker: missing sweep point reported" "*(missing point)*MISSING*" $out

lassign [run {*}$chk -results $c/ok $c/malformed.tcl] code out
assert_eq "checker: a row without a reason is malformed (exit 2)" $code 2
assert_match "checker: malformed row named" "*MALFORMED SPEC: row 'idd' in block bad has no 'reason'*" $out

lassign [run {*}$chk -results $c/ok $c/nolimit.tcl] code out
assert_eq "checker: a row without limits is refused (exit 2)" $code 2

lassign [run {*}$chk -corners full -results $c/ok $c/spec.tcl] code out
assert_eq "checker: the full corner set asks for every corner" $code 1

lassign [run {*}$chk -results $c/wrong -view test -open $c/open_ok.tcl $c/spec.tcl] code out
assert_match "checker: a failing row on the open-figures list is OPEN" "*| current | ss_hot |*| 351 | uA | OPEN (issue 0) |*" $out
assert_match "checker: the other wrong figure still fails" "*checker: 4 pass, 1 fail or missing, 1 open (listed)*" $out

lassign [run {*}$chk -results $c/ok -view test -open $c/open_stale.tcl $c/spec.tcl] code out
assert_eq "checker: a passing row on the open-figures list exits 1" $code 1
assert_match "checker: the stale entry is named" "*| gain | tt |*FAIL (passes, but the open-figures list names it)*" $out
