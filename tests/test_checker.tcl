# test_checker.tcl -- every gate of the checker (tcl/checker.tcl), each shown
# to fail one step past its limit and to pass exactly at it, over three
# corners of which only the planted one moves; then mutants of the checker,
# each with one comparison removed or turned, must each be caught by a case.
#
# Cases (tests/cases/checker/):
#   gates.tcl + gates/   one row of each kind (min, max, band, sweep band,
#                        limit computed from another figure, chi-square band
#                        from a sample count) over tt, ss_hot and ff_cold; the
#                        base result set passes every line with margin.  Each
#                        case copies it to build/tests/checker/results/<case>/
#                        and changes one or two values there (a scripted
#                        change of a copy: the value past a limit is computed
#                        from the limit, so it is not a fixture to keep in step).
#   rc.tcl + rc/         a row marked 'rc none' and one that is not, at
#                        tt, ss_hot and hh_hot_lv (checker -rc needed / all).
#   spec.tcl + ok/ wrong/ missing/, malformed.tcl, nolimit.tcl, open_*.tcl:
#                        result sets that pass or fail as a whole, malformed
#                        tables, the open-figures list (OPEN and stale entries).
# 'Just past' is one step of a double: the nearest value a TSV can hold beyond
# the limit (written with 17 digits, read back exactly).  Any check that
# passes it holds the limit with a tolerance, and a limit has none.  'At the
# limit' is the limit itself, computed as the checker computes it (a
# computed limit written with 17 digits).
# pool: slot 12
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl stats.tcl]
set C [file join $::ROOT tests cases checker]
set W [file join $::ROOT build tests checker]
file delete -force $W
file mkdir $W
# the cases hold three corners: the run names them (the project's short set may grow)
set CORNERS {tt ss_hot ff_cold}
puts "test_checker"

# ---- planted values ---------------------------------------------------------------
# the next double after x toward +inf (dir 1) or -inf (dir -1)
proc ulp {x dir} {
  set x [expr {double($x)}]
  if {$x == 0} { return [expr {$dir*4.9406564584124654e-324}] }
  binary scan [binary format Q $x] W i
  # the bits of a double count its magnitude up: a step away from zero is +1
  if {($x > 0) == ($dir > 0)} { incr i } else { incr i -1 }
  binary scan [binary format W $i] Q y
  return $y
}
proc full {x} { format %.17g $x }
# the value a results file of the base set holds
proc base {dir fig corner} {
  foreach f [glob -directory $dir *.tsv] {
    foreach l [split [util::slurp $f] \n] {
      lassign [split $l \t] b fg c v
      if {$fg eq $fig && $c eq $corner} { return $v }
    }
  }
  error "no $fig at $corner in $dir"
}
# a copy of a result set under build/ with scripted changes:
#   {set FIG CORNER VALUE} {del FIG CORNER} {unit FIG CORNER UNIT}
# each change must hit exactly one line of the copy
proc variant {name from edits} {
  set dir [file join $::W results $name]
  file mkdir $dir
  set hit [dict create]
  foreach f [glob -directory $from *.tsv] {
    set out {}
    foreach l [split [string trimright [util::slurp $f] \n] \n] {
      lassign [split $l \t] b fg c v u
      set keep 1
      foreach e $edits {
        lassign $e op efig ecorner x
        if {$fg ne $efig || $c ne $ecorner} continue
        dict incr hit $e
        switch -- $op {
          set { set v $x }
          unit { set u $x }
          del { set keep 0 }
          default { error "variant $name: unknown change $op" }
        }
      }
      if {$keep} { lappend out [join [list $b $fg $c $v $u] \t] }
    }
    util::spit [file join $dir [file tail $f]] [join $out \n]\n
  }
  foreach e $edits {
    if {![dict exists $hit $e] || [dict get $hit $e] != 1} { error "variant $name: change '$e' does not hit exactly one line of $from" }
  }
  return $dir
}

# ---- the cases ------------------------------------------------------------------------
# case NAME RESULTS SPEC ARGS EXPECT: the checker over RESULTS with SPEC at
# the three corners (ARGS may add options); EXPECT is a list of
#   {exit N}            exit status
#   {line TEXT}         this exact line of the table is printed
#   {summary TEXT}      the checker's count line is exactly TEXT
#   {match PATTERN}     the whole output matches
#   {nomatch PATTERN}   the whole output does not match
#   {log NPASS NFAIL ?PATTERN?}  the verdict log holds NPASS PASS and NFAIL
#                       FAIL lines, each FAIL line matching PATTERN
#   {tsv FIGURE CORNER COLUMN VALUE}  the machine-readable table's line of
#                       FIGURE at CORNER has VALUE in COLUMN
set cases {}
proc case {name results spec args_ expect} { lappend ::cases [list $name $results $spec $args_ $expect] }
set G [file join $C gates]
set GS [file join $C gates.tcl]
set NG 27
set pass_all [list {exit 0} [list summary "checker: $NG pass, 0 fail or missing"] [list log $NG 0]]
# one line fails and only that one
proc one_fail {line fig corner} {
  list {exit 1} [list line $line] [list summary "checker: [expr {$::NG-1}] pass, 1 fail or missing"] \
      [list log [expr {$::NG-1}] 1 "FAIL spec gates [string map {\[ \\[ \] \\]} $fig] $corner: *"]
}
case gates_base $G $GS {} $pass_all

# R/C placement: with -rc needed the row marked 'rc none' is not held at the
# MOS x R/C corner hh_hot_lv, the other row is; with -rc all both are.  The
# rc-dependent row one step past its limit at hh_hot_lv fails under -rc needed.
set RC [file join $C rc]
set RCS [file join $C rc.tcl]
set RCC [list -corners {tt ss_hot hh_hot_lv}]
case rc_needed $RC $RCS [concat $RCC -rc needed] [list {exit 0} {summary "checker: 5 pass, 0 fail or missing"} \
    {line "| gain error | hh_hot_lv | none | -1 .. 1 | 0.3 | % | pass |"} {nomatch "*| compression | hh_hot_lv |*"}]
case rc_all $RC $RCS [concat $RCC -rc all] [list {exit 0} {summary "checker: 6 pass, 0 fail or missing"} \
    {line "| compression | hh_hot_lv | none | <= 0.5 | 0.3 | % | pass |"}]
case rc_needed_past [variant rc_needed_past $RC [list [list set gain_err hh_hot_lv [full [ulp 1 1]]]]] $RCS [concat $RCC -rc needed] \
    [list {exit 1} {summary "checker: 4 pass, 1 fail or missing"} {line "| gain error | hh_hot_lv | none | -1 .. 1 | 1 | % | FAIL |"}]

# min limit (phase margin >= 45) at ss_hot
case min_past [variant min_past $G [list [list set pm ss_hot [full [ulp 45 -1]]]]] $GS {} \
  [one_fail "| phase margin | ss_hot | none | >= 45 | 45 | deg | FAIL |" pm ss_hot]
case min_at [variant min_at $G {{set pm ss_hot 45}}] $GS {} $pass_all
# max limit (supply current <= 350) at ff_cold
case max_past [variant max_past $G [list [list set idd ff_cold [full [ulp 350 1]]]]] $GS {} \
  [one_fail "| supply current | ff_cold | <= 350 uA | <= 350 | 350 | uA | FAIL |" idd ff_cold]
case max_at [variant max_at $G {{set idd ff_cold 350}}] $GS {} $pass_all
# band (-1 .. 1): each side, at a different corner
case band_lo_past [variant band_lo_past $G [list [list set gain_err tt [full [ulp -1 -1]]]]] $GS {} \
  [one_fail "| gain error | tt | none | -1 .. 1 | -1 | % | FAIL |" gain_err tt]
case band_hi_past [variant band_hi_past $G [list [list set gain_err ss_hot [full [ulp 1 1]]]]] $GS {} \
  [one_fail "| gain error | ss_hot | none | -1 .. 1 | 1 | % | FAIL |" gain_err ss_hot]
case band_at [variant band_at $G {{set gain_err tt -1} {set gain_err ss_hot 1}}] $GS {} $pass_all
# sweep row with a band (0.08 .. 0.5): one point of one corner; the points
# are held in the order ib=8u, ib=10u, ib=12u: the low side at the middle
# point, the high side at the last
case sweep_lo_past [variant sweep_lo_past $G [list [list set {sat[ib=10u]} ff_cold [full [ulp 0.08 -1]]]]] $GS {} \
  [one_fail "| saturation margin (ib=10u) | ff_cold | none | 0.08 .. 0.5 | 0.08 | V | FAIL |" {sat[ib=10u]} ff_cold]
case sweep_hi_past [variant sweep_hi_past $G [list [list set {sat[ib=12u]} ss_hot [full [ulp 0.5 1]]]]] $GS {} \
  [one_fail "| saturation margin (ib=12u) | ss_hot | none | 0.08 .. 0.5 | 0.5 | V | FAIL |" {sat[ib=12u]} ss_hot]
case sweep_at [variant sweep_at $G {{set {sat[ib=10u]} ff_cold 0.08} {set {sat[ib=12u]} ss_hot 0.5}}] $GS {} $pass_all
# limit computed from another figure of the same corner: max {$vdd - 0.35}
# (tt 1.8, ss_hot 1.62, ff_cold 1.98 V); the value at each corner's own limit
# passes, one step past it at ss_hot fails
set emax [dict create]
foreach c $CORNERS { dict set emax $c [expr {[base $G vdd $c] - 0.35}] }
case expr_past [variant expr_past $G [list [list set out_max ss_hot [full [ulp [dict get $emax ss_hot] 1]]]]] $GS \
  {} [concat [one_fail "| highest output | ss_hot | tolerate 1 nA | <= [format %.4g [dict get $emax ss_hot]] | 1.27 | V | FAIL |" out_max ss_hot] \
       [list [list tsv out_max ss_hot hi [dict get $emax ss_hot]] {tsv out_max ss_hot limit {<= 1.27}} {tsv out_max ss_hot status FAIL} \
             [list tsv out_max tt hi [dict get $emax tt]] {tsv out_max tt limit {<= 1.45}}]]
case expr_at [variant expr_at $G [lmap c $CORNERS { list set out_max $c [full [dict get $emax $c]] }]] $GS {} $pass_all
# chi-square band from the sample count of the same point and corner:
# low side at ff_cold point b (n = 300), high side at tt point a (n = 1000)
proc chi2 {side c pt} { stats::chi2_${side}_db [base $::G "n\[$pt\]" $c] 0.999 }
set lo_b [chi2 lo ff_cold b]; set hi_b [chi2 hi ff_cold b]
set lo_a [chi2 lo tt a]; set hi_a [chi2 hi tt a]
case chi2_lo_past [variant chi2_lo_past $G [list [list set {dev[b]} ff_cold [full [ulp $lo_b -1]]]]] $GS {} \
  [one_fail "| noise ratio (b) | ff_cold | none | [format %.4g $lo_b] .. [format %.4g $hi_b] | [format %.4g $lo_b] | dB | FAIL |" {dev[b]} ff_cold]
case chi2_hi_past [variant chi2_hi_past $G [list [list set {dev[a]} tt [full [ulp $hi_a 1]]]]] $GS {} \
  [concat [one_fail "| noise ratio (a) | tt | none | [format %.4g $lo_a] .. [format %.4g $hi_a] | [format %.4g $hi_a] | dB | FAIL |" {dev[a]} tt] \
       [list [list tsv {dev[a]} tt hi $hi_a] [list tsv {dev[a]} tt lo $lo_a] [list tsv {dev[a]} tt measured [full [ulp $hi_a 1]]] \
             [list tsv {dev[a]} tt parameter {noise ratio}] [list tsv {dev[a]} tt table gates]]]
case chi2_at [variant chi2_at $G [list [list set {dev[b]} ff_cold [full $lo_b]] [list set {dev[a]} tt [full $hi_a]] \
    [list set {dev[a]} ff_cold [full [chi2 hi ff_cold a]]] [list set {dev[b]} tt [full [chi2 lo tt b]]]]] $GS {} $pass_all
# what a bench writes when a measurement fails (nan), infinities, text
case nan [variant nan $G {{set pm tt nan}}] $GS {} [one_fail "| phase margin | tt | none | >= 45 | nan | deg | FAIL |" pm tt]
case inf [variant inf $G {{set pm ff_cold inf}}] $GS {} [one_fail "| phase margin | ff_cold | none | >= 45 | inf | deg | FAIL |" pm ff_cold]
case neg_inf [variant neg_inf $G {{set idd tt -inf}}] $GS {} [one_fail "| supply current | tt | <= 350 uA | <= 350 | -inf | uA | FAIL |" idd tt]
case text [variant text $G {{set gain_err ff_cold n/a}}] $GS {} [one_fail "| gain error | ff_cold | none | -1 .. 1 | n/a | % | FAIL |" gain_err ff_cold]
# missing figures: a corner, a sweep point, the figure a limit is computed from
case missing_corner [variant missing_corner $G {{del idd ff_cold}}] $GS {} \
  [one_fail "| supply current | ff_cold | <= 350 uA | <= 350 | - | uA | MISSING |" idd ff_cold]
case missing_point [variant missing_point $G {{del {sat[ib=10u]} ss_hot}}] $GS {} \
  [one_fail "| saturation margin (missing point) | ss_hot | none | 0.08 .. 0.5 | - | V | MISSING |" {sat[(missing point)]} ss_hot]
case limit_nofig [variant limit_nofig $G {{del vdd ff_cold}}] $GS {} \
  [one_fail "| highest output | ff_cold | tolerate 1 nA | none error: can't read \"vdd\": no such variable | 1.5 | V | FAIL |" out_max ff_cold]
case unit [variant unit $G {{unit idd tt mA}}] $GS {} {{exit 2} {match "*MALFORMED SPEC: gates/idd: spec unit 'uA' but measured in 'mA'*"}}

# whole result sets, malformed tables, the open-figures list (spec.tcl: 6 lines)
case ok $C/ok $C/spec.tcl {} {{exit 0} {summary "checker: 6 pass, 0 fail or missing"} {log 6 0}}
case wrong $C/wrong $C/spec.tcl {} {
  {exit 1} {line "| current | ss_hot | <= 350 uA | <= 350 | 351 | uA | FAIL |"}
  {line "| noise ratio (b) | tt | none | -0.6583 .. 0.6212 | -0.7 | dB | FAIL |"}
  {summary "checker: 4 pass, 2 fail or missing"} {log 4 2}
}
case missing $C/missing $C/spec.tcl {} {
  {exit 1} {line "| current | ff_cold | <= 350 uA | <= 350 | - | uA | MISSING |"}
  {line "| noise ratio (missing point) | tt | none | error: can't read \"n\": no such variable .. error: can't read \"n\": no such variable | - | dB | MISSING |"}
  {summary "checker: 4 pass, 2 fail or missing"}
}
case malformed $C/ok $C/malformed.tcl {} {{exit 2} {match "*MALFORMED SPEC: row 'idd' in block bad has no 'reason'*"}}
case nolimit $C/ok $C/nolimit.tcl {} {{exit 2} {match "*MALFORMED SPEC: row gain has neither min nor max*"}}
case full_set $C/ok $C/spec.tcl {-corners full} {{exit 1} {line "| current | ss_cold_hh | <= 350 uA | <= 350 | - | uA | MISSING |"}}
case open_ok $C/wrong $C/spec.tcl [list -view test -open $C/open_ok.tcl] {
  {exit 1} {line "| current | ss_hot | <= 350 uA | <= 350 | 351 | uA | OPEN (issue 0) |"}
  {line "| current | tt | <= 350 uA | <= 350 | 300 | uA | pass |"}
  {summary "checker: 4 pass, 1 fail or missing, 1 open (listed)"} {log 4 1 "FAIL spec demo/test dev\\\[b\\\] tt: *"}
  {tsv idd ss_hot status {OPEN (issue 0)}}
}
case open_stale $C/ok $C/spec.tcl [list -view test -open $C/open_stale.tcl] {
  {exit 1} {line "| gain | tt | 1 +- 1 % | 0.99 .. 1.01 | 1.002 | 1 | FAIL (passes, but the open-figures list names it) |"}
  {summary "checker: 5 pass, 1 fail or missing"} {log 5 1 "FAIL spec demo/test gain tt: *passes, but spec/open.tcl still lists it*"}
}
# an entry of the list names its view: the same failures of another view stay failures
case open_other_view $C/wrong $C/spec.tcl [list -view other -open $C/open_ok.tcl] {
  {exit 1} {line "| current | ss_hot | <= 350 uA | <= 350 | 351 | uA | FAIL |"}
  {summary "checker: 4 pass, 2 fail or missing"} {nomatch "*OPEN*"}
}

# ---- running a case -------------------------------------------------------------------
# the machine-readable table's line of FIG at CORNER, as a dict by column
proc tsv_line {f fig corner} {
  if {![file exists $f]} { return "" }
  set ls [split [string trimright [util::slurp $f] \n] \n]
  set head [split [lindex $ls 0] \t]
  foreach l [lrange $ls 1 end] {
    set d [dict create]
    foreach k $head x [split $l \t] { dict set d $k $x }
    if {[dict get $d figure] eq $fig && [dict get $d corner] eq $corner} { return $d }
  }
  return ""
}
# run case K with the checker CHK; returns {name ok detail} per expectation
proc eval_case {chk k} {
  lassign $k name results spec args_ expect
  set out [file join $::W out $name]
  file delete -force $out
  file mkdir $out
  set log [file join $out log.txt]
  lassign [run tclsh $chk -corners $::CORNERS -results $results -md [file join $out table.md] -log $log {*}$args_ $spec] code text
  set lines [split $text \n]
  set logl [expr {[file exists $log] ? [split [string trim [util::slurp $log]] \n] : {}}]
  set r {}
  foreach e $expect {
    set a [lassign $e kind]
    if {$kind ni {log tsv}} { set a [lindex $a 0] }
    switch -- $kind {
      exit { lappend r [list "exit $a" [expr {$code == $a}] "exit $code"] }
      line { lappend r [list "prints '$a'" [expr {$a in $lines}] "not printed"] }
      summary {
        set s [lsearch -inline -glob $lines "checker: *"]
        lappend r [list "counts '$a'" [expr {$s eq $a}] "printed '$s'"]
      }
      match { lappend r [list "output matches '$a'" [string match $a $text] "no match"] }
      nomatch { lappend r [list "output does not match '$a'" [expr {![string match $a $text]}] "it does"] }
      log {
        lassign $a np nf pat
        set p [llength [lsearch -all -glob $logl "PASS *"]]
        set fl [lsearch -all -inline -glob $logl "FAIL *"]
        set ok [expr {$p == $np && [llength $fl] == $nf}]
        if {$pat ne ""} { foreach l $fl { if {![string match $pat $l]} { set ok 0 } } }
        lappend r [list "log holds $np PASS and $nf FAIL lines[expr {$pat ne "" ? " ($pat)" : ""}]" $ok "$p PASS, [llength $fl] FAIL: [join $fl { / }]"]
      }
      tsv {
        lassign $a fig corner col want
        set d [tsv_line [file join $out table.tsv] $fig $corner]
        # (not through expr, which would rewrite a number's text)
        if {$d ne "" && [dict exists $d $col]} { set got [dict get $d $col] } else { set got "(no line)" }
        lappend r [list "table.tsv $fig $corner $col = '$want'" [expr {$got eq $want}] "got '$got'"]
      }
      default { error "case $name: unknown expectation $kind" }
    }
  }
  return $r
}

# ---- the checker as it is: every expectation is a verdict -------------------------------
set CHK [file join $::ROOT tcl checker.tcl]
foreach k $cases {
  foreach a [eval_case $CHK $k] {
    lassign $a what ok detail
    record $ok "checker [lindex $k 0]: $what" $detail
  }
}

# ---- mutants: copies of the checker under build/ with one comparison removed or
# turned; each must be caught by at least one case (an expectation it breaks)
set src [util::slurp $CHK]
# the copy's root is the repository's (the only change a control copy has)
set rootline {set ::ROOT [file normalize [file join [file dirname [info script]] ..]]}
set mutants {}
proc mutant {name desc from to} { lappend ::mutants $name $desc $from $to }
mutant rc_ignored        "'rc none' rows held at R/C corners"   {$opt(-rc) eq "needed" && [dict exists} {0 && [dict exists}
mutant rc_every_row      "every row taken off the R/C corners"   {[dict exists $r rc] && [dict get $r rc] eq "none"} {1}
mutant lo_dropped        "v < lo test removed"                 {if {$lo ne "none" && $v < $lo} { set ok 0 }} {}
mutant lo_inverted       "v < lo turned to v > lo"             {$v < $lo} {$v > $lo}
mutant lo_inclusive      "v < lo turned to v <= lo"            {$v < $lo} {$v <= $lo}
mutant hi_dropped        "v > hi test removed"                 {if {$hi ne "none" && $v > $hi} { set ok 0 }} {}
mutant hi_inverted       "v > hi turned to v < hi"             {$v > $hi} {$v < $hi}
mutant hi_inclusive      "v > hi turned to v >= hi"            {$v > $hi} {$v >= $hi}
mutant sweep_first_only  "sweep: only the first point held"    "foreach t \$inst \{" "foreach t \[lrange \$inst 0 0\] \{"
mutant sweep_last_only   "sweep: only the last point held"     "foreach t \$inst \{" "foreach t \[lrange \$inst end end\] \{"
mutant sweep_ignored     "sweep rows read as plain rows"       {set sweep [expr {[dict exists $r sweep] && [dict get $r sweep]}]} {set sweep 0}
mutant expr_unevaluated  "limit expression not evaluated"      {[catch {namespace eval ::ctx [list expr $expr]} v]} {[catch {expr {$expr}} v]}
mutant expr_skipped      "limits using a figure dropped"       {if {$expr eq "none"} { return none }} {if {$expr eq "none" || [string match {*$*} $expr]} { return none }}
mutant expr_any_corner   "limit takes figures of any corner"   {if {$b ne $bench || $c ne $corner} continue} {if {$b ne $bench} continue}
mutant expr_any_point    "limit takes figures of any point"    {if {$t eq $tag} { set ::ctx::$base $v }} {set ::ctx::$base $v}
mutant nonnumber_dropped "non-number test removed"             {if {![string is double -strict $v]} { return 0 }} {}
mutant nan_dropped       "NaN test removed"                    {if {$v != $v} { return 0 }} {}
mutant inf_dropped       "infinity test removed"               {if {abs($v) == Inf} { return 0 }} {}
mutant value_unchecked   "measured value not tested a number"  "\} elseif \{!\[finite \$v\]\} \{" "\} elseif \{0\} \{"
mutant badlim_dropped    "a limit that is no number accepted"  "if \{\$badlim\} \{" "if \{0\} \{"
mutant missing_as_pass   "missing figure passes"               {set v "-"; set status MISSING} {set v "-"; set status pass}
mutant points_not_padded "missing sweep points not counted"    "if \{\[llength \$inst\] < \$minp\} \{" "if \{0\} \{"
mutant unit_unchecked    "unit mismatch not refused"           "if \{\[dict get \$r unit\] ne \$u\} \{" "if \{0\} \{"
mutant open_ignored      "open-figures list ignored"           {set o [open_entry $b $figt $c]} {set o ""}
mutant open_not_open     "listed failing row not OPEN"         "if \{\$o ne \"\" && \$status ne \"pass\"\} \{" "if \{\$o ne \"\" && 0\} \{"
mutant stale_ignored     "listed passing row not stale"        "\} elseif \{\$o ne \"\"\} \{" "\} elseif \{0\} \{"
mutant open_any_view     "open entry of any view applies"      { && [dict get $o view] eq $::opt(-view)} {}
mutant open_any_corner   "open entry of any corner applies"    {$corner in [dict get $o corner]} {1}
mutant fail_as_pass      "a failing line counted as pass"      {if {$status eq "pass"} { incr npass } else { incr nfail }} {incr npass}
mutant exit_zero         "exit status 0 whatever fails"        {exit [expr {$nfail ? 1 : 0}]} {exit 0}
proc mutant_file {name text} {
  set f [file join $::W mutants $name checker.tcl]
  util::spit $f [string map [list $::rootline [list set ::ROOT $::ROOT]] $text]
  return $f
}
# control: the copy with only its root set must pass every case
set ctl [mutant_file control $src]
set bad {}
foreach k $cases {
  foreach a [eval_case $ctl $k] { if {![lindex $a 1]} { lappend bad "[lindex $k 0]: [lindex $a 0]" } }
}
record [expr {![llength $bad]}] "checker mutants: the unmutated copy passes every case" [join $bad "; "]
puts "  mutants of tcl/checker.tcl ([llength $cases] cases each):"
foreach {name desc from to} $mutants {
  set n [llength [regexp -all -inline -indices ***=$from $src]]
  if {$n != 1} {
    record 0 "checker mutant $name ($desc)" "its text occurs $n times in tcl/checker.tcl, not once: the mutant no longer applies"
    continue
  }
  set f [mutant_file $name [string map [list $from $to] $src]]
  set by {}
  foreach k $cases {
    foreach a [eval_case $f $k] { if {![lindex $a 1]} { lappend by [lindex $k 0]; break } }
  }
  if {[llength $by]} { set who [join $by {, }] } else { set who NOTHING }
  puts [format "    %-18s %-38s caught by: %s" $name $desc $who]
  record [expr {[llength $by] > 0}] "checker mutant $name ($desc) is caught by a case" "no case fails with it"
}
