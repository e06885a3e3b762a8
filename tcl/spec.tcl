# spec.tcl -- the engine's one reader of specification tables and of the
# open-figures list.
# A table (blocks/<block>/spec/<file>.tcl) declares one block and its rows:
#   block NAME {title}
#   row {parameter TEXT bench B figure F required TEXT min EXPR max EXPR unit U
#        corners tt|pvt|mc|{list} cond TEXT reason TEXT ?sweep 1 minpoints N?}
# The open-figures list (spec/open.tcl) holds one 'open' entry per figure not
# yet met:
#   open {block B view V figure F corner C|{C ...} limit TEXT measured TEXT why TEXT issue N}
#   spec::read FILE     -> list of {block title rows}; rows as dicts
#   spec::open FILE     -> list of dicts
if {[info commands util::slurp] eq ""} { source [file join [file dirname [info script]] util.tcl] }
namespace eval spec {
  variable keys {parameter bench figure required min max unit corners cond reason}
  variable open_keys {block view figure corner limit measured why issue}
}
proc spec::malformed {msg} { puts stderr "MALFORMED SPEC: $msg"; exit 2 }
namespace eval spec::dsl {
  proc block {name title} { lappend ::spec::tables [list $name $title {}] }
  proc row {r} {
    if {![llength $::spec::tables]} { ::spec::malformed "row before any 'block'" }
    if {[catch {dict size $r}]} { ::spec::malformed "row is not a key/value list: [string range $r 0 60]" }
    set cur [lindex $::spec::tables end 0]
    foreach k $::spec::keys {
      if {![dict exists $r $k] || [string trim [dict get $r $k]] eq ""} {
        ::spec::malformed "row '[expr {[dict exists $r figure] ? [dict get $r figure] : "?"}]' in block $cur has no '$k'"
      }
    }
    foreach k {min max} {
      set e [dict get $r $k]
      if {$e ne "none" && ![info complete $e]} { ::spec::malformed "row [dict get $r figure]: $k is not an expression" }
    }
    if {[dict get $r min] eq "none" && [dict get $r max] eq "none"} {
      ::spec::malformed "row [dict get $r figure] has neither min nor max: a check that cannot fail"
    }
    lset ::spec::tables end 2 [concat [lindex $::spec::tables end 2] [list $r]]
  }
  proc open {d} {
    foreach k $::spec::open_keys {
      if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { ::spec::malformed "open-figures entry without '$k': $d" }
    }
    lappend ::spec::opens $d
  }
}
proc spec::read {f} {
  variable tables {}
  if {![file exists $f]} { malformed "no specification file $f" }
  # a table may source files beside it (reference figures)
  if {[catch {namespace eval dsl [list source $f]} err]} { malformed "$f: $err" }
  return $tables
}
proc spec::open {f} {
  variable opens {}
  if {![file exists $f]} { malformed "no open-figures list $f" }
  if {[catch {namespace eval dsl [list source $f]} err]} { malformed "$f: $err" }
  return $opens
}
