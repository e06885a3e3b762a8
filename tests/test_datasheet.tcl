# test_datasheet.tcl -- the datasheet procedures (tcl/datasheet.tcl, sheet::)
# read the checker's machine-readable lines: on a planted table and result
# set (tests/cases/datasheet/) the checker writes its lines, and 'worst' must
# return the value nearest its own evaluated limit (the smallest for a min
# limit, the largest for a max limit, the one nearest the nearer bound of a
# band, whichever is nearest for a limit computed per corner), 'limit' the
# text the checker printed (an expression shown evaluated).  Every block's
# datasheet generators must parse and keep no picking or typed-limit
# procedure of their own.
# pool: slot 1
source [file join [file dirname [info script]] lib.tcl]
puts "test_datasheet"
set C [file join $::ROOT tests cases datasheet]
set W [file join $::ROOT build tests datasheet]
file delete -force $W
file mkdir [file join $W tables]

# the checker's lines of the planted table (it fails some lines on purpose: a
# corner past its limit, a nan, a missing corner)
lassign [run tclsh [file join $::ROOT tcl checker.tcl] -corners {tt ss_hot ff_cold mc} -view sch \
    -results [file join $C results] -md [file join $W tables spec_sch.md] [file join $C spec.tcl]] code out
assert_eq "datasheet: the checker fails the planted failing lines (exit 1)" $code 1
assert_match "datasheet: the checker counts them" "*checker: 32 pass, 3 fail or missing*" $out
assert_true "datasheet: the checker writes its lines beside the Markdown" [file exists [file join $W tables spec_sch.tsv]]

# the procedures, without writing any datasheet
source [file join $::ROOT tcl datasheet.tcl]
set ::BLD $W
set ::BLOCK sheet
array unset results::res
results::load [file join $C results]
proc w {fig args} { sheet::worst spec.tcl sch $fig {*}$args }
proc check {name got want} { assert_eq "datasheet: $name" $got $want }

check "max limit: the worst is the largest (340 at ss_hot, not the Monte Carlo's 349.5)" [w idd] {340 ss_hot {<= 350} idd}
check "max limit with -mc: the Monte Carlo's 349.5" [w idd -mc] {349.5 mc {<= 350} idd}
check "min limit: the worst is the smallest (48 at ff_cold)" [w pm] {48 ff_cold {>= 45} pm}
check "band -13.5 .. 16.5: -12 at ss_hot (1.5 from -13.5), not the largest 14 (2.5 from 16.5)" [w sens_err] {-12 ss_hot {-13.5 .. 16.5} sens_err}
check "band with a corner past it: 1.2 at ss_hot (margin -0.2)" [w gain_err] {1.2 ss_hot {-1 .. 1} gain_err}
check "limit from the corner's supply: 1.25 at ss_hot (0.02 below 1.27), not the largest 1.55 (0.08 below 1.63)" \
  [w out_max] {1.25 ss_hot {<= 1.27 (at ss_hot)} out_max}
check "sweep row, every point: 345 at ff_cold, ib=12u" [w idd_q] {345 ff_cold {<= 350} {idd_q[ib=12u]}}
check "sweep row, one point: ib=8u, 280 at ff_cold" [w {idd_q[ib=8u]}] {280 ff_cold {<= 350} {idd_q[ib=8u]}}
check "a corner whose value is no number is the worst" [w t_startup] {nan ss_hot {<= 500} t_startup}
check "a missing corner is left out" [w leak] {0.3 ss_hot {<= 0.5} leak}
check "one figure in two rows: 0.0029 at tt against the typical row's 0.003" [w rate] {0.0029 tt {<= 0.003 (at tt)} rate}

check "expression limit shown evaluated, at the worst corner" [sheet::limit spec.tcl sch out_max] {<= 1.27 (at ss_hot)}
check "expression limit at tt" [sheet::limit spec.tcl sch out_max tt] {<= 1.45}
check "expression limit at ff_cold" [sheet::limit spec.tcl sch out_max ff_cold] {<= 1.63}
check "a limit the same at every corner is shown once" [sheet::limit spec.tcl sch idd] {<= 350}
check "the evaluated limits at full precision" [dict get [sheet::line spec.tcl sch out_max tt] hi] [expr {1.8 - 0.35}]
check "the requirements' figure of a row" [sheet::required spec.tcl sch idd] {<= 350 uA}
check "no requirements' figure: empty" [sheet::required spec.tcl sch pm] {}
check "a figure no row holds: the largest, the Monte Carlo apart" [sheet::largest d dens] {1.3e-6 ss_hot}
assert_true "datasheet: a figure the table does not hold is an error" [catch {w nosuch}]

# every block's generators: they parse, and keep no 'worst' or typed-limit proc of their own
foreach b [test_blocks] {
  foreach f [lsort [glob -nocomplain [file join $::ROOT blocks $b docs src datasheet_*.tcl]]] {
    set t [util::slurp $f]
    set n "blocks/$b/docs/src/[file tail $f]"
    assert_true "datasheet generator $n parses" [info complete $t]
    assert_true "datasheet generator $n picks no worst value and types no limit itself" \
      [expr {![regexp {proc\s+(worst|limit_of)\M} $t]}] "it defines its own worst or limit_of"
  }
}
