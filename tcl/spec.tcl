# spec.tcl -- the engine's one reader of specification tables and of the
# open-figures list.
# A table (blocks/<block>/spec/<file>.tcl) declares one block and its rows:
#   block NAME {title}
#   row {parameter TEXT bench B figure F required TEXT min EXPR max EXPR unit U
#        corners tt|pvt|mc|{list} cond TEXT reason TEXT ?sweep 1 minpoints N?
#        ?rc none?}
#   rc none: the figure does not depend on the resistors' and capacitors'
#   absolute values (its reason says why, from hand analysis); make test
#   holds it at the corners of its set with nominal R/C only (checker -rc
#   needed), make at every corner
# The open list (spec/open.tcl) holds two kinds of entry: a figure not yet
# met, and an item of the requirements ledger not yet built:
#   open {block B view V figure F corner C|{C ...} limit TEXT measured TEXT why TEXT issue N}
#   unbuilt {block B item ID why TEXT issue N|none}
# The requirements ledger (spec/requirements.tcl): 'item' and 'require'
# entries (see that file); the specification's corners (spec/corners.tcl).
#   spec::read FILE          -> list of {block title rows}; rows as dicts
#   spec::open FILE          -> list of dicts (open entries; kind 'figure' or 'unbuilt')
#   spec::requirements FILE  -> dict: items (ID -> dict, in order), requires (ID -> dict)
#   spec::corners FILE       -> dict: temperatures supplies mos rc corners mc sets
if {[info commands util::slurp] eq ""} { source [file join [file dirname [info script]] util.tcl] }
namespace eval spec {
  variable keys {parameter bench figure required min max unit corners cond reason}
  variable open_keys {block view figure corner limit measured why issue}
  variable unbuilt_keys {block item why issue}
  variable item_keys {block source what holds}
  variable pred_arity {row 4 bench 4 cell 4 fault 3 table 3 ci 2}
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
    lappend ::spec::opens [dict replace $d kind figure]
  }
  proc unbuilt {d} {
    foreach k $::spec::unbuilt_keys {
      if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { ::spec::malformed "open list: unbuilt entry without '$k': $d" }
    }
    lappend ::spec::opens [dict replace $d kind unbuilt]
  }
}
# the requirements ledger
namespace eval spec::req {
  proc item {id d} {
    if {[catch {dict size $d}]} { ::spec::malformed "requirements: item $id is not a key/value list" }
    foreach k $::spec::item_keys {
      if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { ::spec::malformed "requirements: item $id has no '$k'" }
    }
    if {[dict exists $::spec::req_items $id]} { ::spec::malformed "requirements: item $id twice" }
    foreach p [dict get $d holds] {
      set kind [lindex $p 0]
      if {![dict exists $::spec::pred_arity $kind]} { ::spec::malformed "requirements: item $id: no predicate kind '$kind' ([dict keys $::spec::pred_arity])" }
      if {[llength $p] != [dict get $::spec::pred_arity $kind]} { ::spec::malformed "requirements: item $id: '$p' wants [expr {[dict get $::spec::pred_arity $kind]-1}] arguments" }
    }
    dict set ::spec::req_items $id $d
  }
  proc require {id d} {
    if {[catch {dict size $d}]} { ::spec::malformed "requirements: require $id is not a key/value list" }
    foreach k {required rows} {
      if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { ::spec::malformed "requirements: require $id has no '$k'" }
    }
    foreach r [dict get $d rows] {
      if {[llength $r] != 3} { ::spec::malformed "requirements: require $id: row '$r' is not {TABLE FIGURE CORNERS}" }
    }
    if {![dict exists $d min] && ![dict exists $d max] && ![dict exists $d param]} {
      ::spec::malformed "requirements: require $id pins nothing (no min, max or param)"
    }
    dict set ::spec::req_requires $id $d
  }
}
# the specification's corners
namespace eval spec::cs {
  proc temperatures {l} { dict set ::spec::cs_d temperatures $l }
  proc supplies {l} { dict set ::spec::cs_d supplies $l }
  proc mos {l} { dict set ::spec::cs_d mos $l }
  proc rc {name d} { dict set ::spec::cs_d rc $name $d }
  proc corner {name d} { dict set ::spec::cs_d corners $name $d }
  proc mc {name d} { dict set ::spec::cs_d mc $name $d }
  proc cornerset {name l} { dict set ::spec::cs_d sets $name $l }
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
  if {![file exists $f]} { malformed "no open list $f" }
  if {[catch {namespace eval dsl [list source $f]} err]} { malformed "$f: $err" }
  return $opens
}
proc spec::requirements {f} {
  variable req_items [dict create]; variable req_requires [dict create]
  if {![file exists $f]} { malformed "no requirements ledger $f" }
  if {[catch {namespace eval req [list source $f]} err]} { malformed "$f: $err" }
  return [dict create items $req_items requires $req_requires]
}
proc spec::corners {f} {
  variable cs_d [dict create temperatures {} supplies {} mos {} rc {} corners {} mc {} sets {}]
  if {![file exists $f]} { malformed "no corner specification $f" }
  if {[catch {namespace eval cs [list source $f]} err]} { malformed "$f: $err" }
  return $cs_d
}
