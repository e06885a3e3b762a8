# checker.tcl -- holds every measured figure against the specification tables.
#
#   tclsh tcl/checker.tcl ?-corners SET|LIST? ?-results DIR? ?-view V? ?-open FILE?
#                         ?-narrow {BENCH CORNERS ...}? ?-rc all|needed? ?-md FILE? ?-tsv FILE? ?-log FILE? SPEC.tcl ...
#
# Tables: see tcl/spec.tcl.  min/max are Tcl expressions (either may be
# "none"); they may use the other figures of the same bench, corner and sweep
# point as variables, and the functions chi2_lo_db(N, conf) and
# chi2_hi_db(N, conf).  Row corners: 'pvt' = the run's corners without the
# Monte Carlo, 'tt', 'mc' or a list; a row is held at those of its corners
# that the run has (-corners: a set of tcl/corners.tcl or a list; default
# short); -narrow holds the rows of a bench to fewer corners (a bench the run
# made at fewer corners, as the manifest's pex_corners); -rc needed (make
# test) holds a row marked 'rc none' at the corners with nominal R/C only
# (the MOS x R/C corners go to the rows that depend on R and C).  With 'sweep 1' the figure is measured at several points, named
# F[tag] in the results, and every point is a line.
# Results: DIR/*.tsv (tcl/results.tcl).  -view names the view the results
# belong to (the table heading, the log lines and the open-figures list).
# -open: the open-figures list (spec/open.tcl): a failing row it names is
# reported OPEN (known, with the issue that closes it), a row it names that
# passes is a failure (the list must be brought up to date).
# Output: one Markdown table per block,
#   parameter | corner | required | limit | measured | unit | status
# (-md writes it to FILE) and the same lines as a machine-readable table
# (-tsv FILE; with -md alone, FILE.md -> FILE.tsv beside it), tab-separated
# with a heading line:
#   table figure parameter corner required limit lo hi measured unit status
# table: the block of the specification; figure with its sweep tag (F[tag]);
# parameter as the row names it (without the tag); limit: the text exactly as
# printed; lo, hi: the evaluated limits at full precision ('none', or the
# text of a limit that did not evaluate to a number); measured: the value as
# the results hold it ('-' when missing); status as printed.
# Exit status: 0 all pass (or open), 1 a figure fails or is missing, 2 a malformed spec.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl stats.tcl]
source [file join $::ROOT tcl corners.tcl]
source [file join $::ROOT tcl results.tcl]
source [file join $::ROOT tcl spec.tcl]
namespace eval ::ctx {}
# functions a limit expression may call
proc ::tcl::mathfunc::chi2_lo_db {k conf} { stats::chi2_lo_db $k $conf }
proc ::tcl::mathfunc::chi2_hi_db {k conf} { stats::chi2_hi_db $k $conf }

array set opt [list -corners short -results [file join $::ROOT build results] -md "" -tsv "" -log "" -view "" -open "" -narrow {} -rc all]
set specs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  if {[info exists opt($a)]} { set opt($a) [lindex $argv [incr i]] } elseif {[string match -* $a]} {
    puts stderr "checker: unknown option $a"; exit 2
  } else { lappend specs $a }
}
if {![llength $specs]} { puts stderr "usage: checker.tcl ?-corners SET|LIST? ?-results DIR? ?-view V? ?-open FILE? ?-md FILE? ?-tsv FILE? ?-log FILE? SPEC.tcl ..."; exit 2 }
if {$opt(-rc) ni {all needed}} { puts stderr "checker: -rc takes all or needed, not '$opt(-rc)'"; exit 2 }
if {$opt(-tsv) eq "" && $opt(-md) ne ""} { set opt(-tsv) [file rootname $opt(-md)].tsv }
set run_corners [corners::resolve $opt(-corners)]
set meas [results::read $opt(-results)]
# the figure entries of the open list (its unbuilt items are the ledger's)
set opens [expr {$opt(-open) ne "" ? [lmap o [spec::open $opt(-open)] { expr {[dict get $o kind] eq "figure" ? $o : [continue]} }] : {}}]
set tables {}
foreach s $specs { lappend tables {*}[spec::read $s] }

# a measured value or an evaluated limit that is a finite number: not text,
# not NaN, not infinite (each test on its own line)
proc finite {v} {
  if {![string is double -strict $v]} { return 0 }
  if {$v != $v} { return 0 }
  if {abs($v) == Inf} { return 0 }
  return 1
}
# a number as the table prints it (4 digits); anything else as it is
proc fmt {v} {
  if {![string is double -strict $v] || $v != $v} { return $v }
  if {$v == 0} { return 0 }
  return [format %.4g $v]
}
# Evaluate a limit expression in a context holding the figures of one
# bench / corner / sweep tag.
proc limit {expr bench corner tag} {
  if {$expr eq "none"} { return none }
  namespace delete ::ctx
  namespace eval ::ctx {}
  dict for {key vu} $::meas {
    lassign [split $key |] b fig c
    if {$b ne $bench || $c ne $corner} continue
    set v [lindex $vu 0]
    if {[regexp {^(\w+)\[(.*)\]$} $fig -> base t]} {
      if {$t eq $tag} { set ::ctx::$base $v }
    } elseif {![info exists ::ctx::$fig]} { set ::ctx::$fig $v }
  }
  if {[catch {namespace eval ::ctx [list expr $expr]} v]} { return "error: $v" }
  return $v
}
# the open-figures entry naming this line, if any
proc open_entry {block fig corner} {
  foreach o $::opens {
    if {[dict get $o block] eq $block && [dict get $o figure] eq $fig && $corner in [dict get $o corner]
        && [dict get $o view] eq $::opt(-view)} { return $o }
  }
  return ""
}

set nfail 0; set npass 0; set nopen 0
set md {}
set tsv [list [join {table figure parameter corner required limit lo hi measured unit status} \t]]
set log {}
set vtag [expr {$opt(-view) ne "" ? "/$opt(-view)" : ""}]
foreach tbl $tables {
  lassign $tbl b title rows
  lappend md "### $b[expr {$opt(-view) ne "" ? " (view $opt(-view))" : ""}]: $title" "" \
      "| parameter | corner | required | limit | measured | unit | status |" \
      "|---|---|---|---|---|---|---|"
  foreach r $rows {
    set bench [dict get $r bench]; set fig [dict get $r figure]
    set cs [dict get $r corners]
    switch -- $cs {
      pvt { set cs [corners::pvt $run_corners] }
      default { set cs [lmap c $cs { expr {$c in $run_corners ? $c : [continue]} }] }
    }
    if {[dict exists $opt(-narrow) $bench]} {
      set cs [lmap c $cs { expr {$c in [dict get $opt(-narrow) $bench] ? $c : [continue]} }]
    }
    if {$opt(-rc) eq "needed" && [dict exists $r rc] && [dict get $r rc] eq "none"} {
      set cs [lmap c $cs { expr {[corners::rc $c] eq "nom" ? $c : [continue]} }]
    }
    set sweep [expr {[dict exists $r sweep] && [dict get $r sweep]}]
    foreach c $cs {
      set inst {}
      if {$sweep} {
        foreach key [lsort -dictionary [dict keys $meas "$bench|$fig\\\[*\\\]|$c"]] {
          regexp {\[(.*)\]} [lindex [split $key |] 1] -> t
          lappend inst $t
        }
        set minp [expr {[dict exists $r minpoints] ? [dict get $r minpoints] : 1}]
        if {[llength $inst] < $minp} {
          lappend inst {*}[lrepeat [expr {$minp-[llength $inst]}] "(missing point)"]
        }
      } else { set inst [list ""] }
      foreach t $inst {
        set key [expr {$t eq "" ? "$bench|$fig|$c" : "$bench|$fig\[$t\]|$c"}]
        set figt [expr {$t eq "" ? $fig : "$fig\[$t\]"}]
        set p [dict get $r parameter]
        if {$t ne ""} { append p [expr {$t eq "(missing point)" ? " $t" : " ($t)"}] }
        set lo [limit [dict get $r min] $bench $c $t]
        set hi [limit [dict get $r max] $bench $c $t]
        if {$lo eq "none"} { set ltxt "<= [fmt $hi]" } elseif {$hi eq "none"} { set ltxt ">= [fmt $lo]" } else { set ltxt "[fmt $lo] .. [fmt $hi]" }
        if {![dict exists $meas $key]} {
          set v "-"; set status MISSING
        } else {
          lassign [dict get $meas $key] v u
          if {[dict get $r unit] ne $u} {
            spec::malformed "$b/$fig: spec unit '[dict get $r unit]' but measured in '$u'"
          }
          set badlim 0
          foreach l [list $lo $hi] {
            if {$l ne "none" && ![finite $l]} { set badlim 1 }
          }
          if {$badlim} {
            set status FAIL; set ltxt "$lo $hi"
          } elseif {![finite $v]} {
            set status FAIL
          } else {
            set ok 1
            if {$lo ne "none" && $v < $lo} { set ok 0 }
            if {$hi ne "none" && $v > $hi} { set ok 0 }
            set status [expr {$ok ? "pass" : "FAIL"}]
          }
        }
        set o [open_entry $b $figt $c]
        set what "spec $b$vtag $figt $c: [fmt $v] [dict get $r unit] limit $ltxt"
        if {$o ne "" && $status ne "pass"} {
          set status "OPEN (issue [dict get $o issue])"
          incr nopen
          lappend log [list open "$what (open-figures list, issue [dict get $o issue])"]
        } elseif {$o ne ""} {
          set status "FAIL (passes, but the open-figures list names it)"
          incr nfail
          lappend log [list 0 "$what: passes, but spec/open.tcl still lists it as open (issue [dict get $o issue]): remove the entry"]
        } else {
          if {$status eq "pass"} { incr npass } else { incr nfail }
          lappend log [list [expr {$status eq "pass"}] "$what ($status)"]
        }
        lappend md "| $p | $c | [dict get $r required] | $ltxt | [fmt $v] | [dict get $r unit] | $status |"
        lappend tsv [join [lmap x [list $b $figt [dict get $r parameter] $c [dict get $r required] $ltxt $lo $hi $v [dict get $r unit] $status] {
          string map {\t " " \n " " \r " "} $x
        }] \t]
      }
    }
  }
  lappend md ""
}
puts [join $md \n]
puts "checker: $npass pass, $nfail fail or missing[expr {$nopen ? ", $nopen open (listed)" : ""}]"
if {$opt(-md) ne ""} { util::spit $opt(-md) [join $md \n]\n }
if {$opt(-tsv) ne ""} { util::spit $opt(-tsv) [join $tsv \n]\n }
# the log: a verdict line per row (util::verdict), OPEN for a listed failing row
if {$opt(-log) ne ""} {
  foreach l $log {
    lassign $l ok text
    if {$ok eq "open"} { util::append_to $opt(-log) "OPEN $text" } else { util::verdict $opt(-log) $ok $text }
  }
}
exit [expr {$nfail ? 1 : 0}]
