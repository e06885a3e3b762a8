# lvs_terms.tcl -- what a Netgen LVS report says, sorted into the terms of its
# verdict (sourced by tcl/layout/flow.tcl; plain Tcl).
#   lvs::terms REPORT-TEXT OWN-CELLS  ->  dict term -> list of report lines
# Terms (a term is in the dict only if the report states it):
#   devices     a device count differs: "Number of devices: a **Mismatch** | b"
#               or a device class line marked **Mismatch** / "(no matching element)"
#   nets        a net count differs ("Number of nets: a **Mismatch** | b"), or a
#               circuit does not match although its device and net counts agree
#               (a wiring difference, shown by its NET/DEVICE fragments).  When a
#               count differs, Netgen lists as fragments every net and device
#               around the difference: those fragments belong to the count's term.
#   pins        a pin table line marked **Mismatch**, "(no pin ...)" or
#               "(no matching pin)", "Cell pin lists ... altered to match",
#               "with port errors", "failed pin matching"
#   properties  "property errors" (with the property lines, e.g. "w circuit1: a
#               circuit2: b (delta=..%, cutoff=1%)")
#   blackbox    one of OWN-CELLS treated as a black box / placeholder, or never
#               compared (no "Subcircuit summary" of it)
#   unclassified  the final result is not "Circuits match uniquely." and no
#               term above explains it (the parser does not know the report)
# Netgen exits 0 whatever it finds: the report is the only verdict.
namespace eval lvs {}

proc lvs::norm {l} {
  # one table row "left |right" -> "left | right", spaces squeezed
  regsub -all {\s+} [string trim $l] " " l
  regsub {\s*\|\s*} $l " | " l
  return $l
}

proc lvs::terms {r own} {
  set t [dict create]
  set sec ""; set cur ""
  array set compared {}
  array set nomatch {}
  array set counted {}
  array set frag {}
  set final ""
  foreach l [split $r \n] {
    if {[string match "Subcircuit summary:*" $l]} { set sec summary; set cur ""; continue }
    if {[string match "Subcircuit pins:*" $l]} { set sec pins; set cur ""; continue }
    if {[regexp {^Circuit 1: (\S+)\s*\|\s*Circuit 2: (\S+)} $l -> c1 c2]} {
      set cur $c1
      if {$sec eq "summary"} { set compared($c1) 1 }
      continue
    }
    if {[regexp {^Final result: (.*)$} $l -> final]} {
      if {[string match "*failed pin matching*" $final]} { dict lappend t pins [norm $l] }
      continue
    }
    # black boxes: the kit's device primitives are black boxes by design, the
    # project's own cells must never be
    if {[regexp {Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes} $l -> a b] ||
        [regexp {cell (\S+) is a placeholder} $l -> a]} {
      if {$a in $own} { dict lappend t blackbox [norm $l] }
      continue
    }
    if {[regexp -nocase {property errors|delta=.*cutoff=} $l]} {
      if {![string match "*Resolving symmetries by property value*" $l]} { dict lappend t properties [norm $l] }
    }
    if {[string match "*with port*errors*" $l] || [string match "*disagree on pin connections*" $l]} {
      dict lappend t pins [norm $l]
    }
    switch -- $sec {
      summary {
        if {[string match "Number of devices:*" $l]} {
          if {[string match "*Mismatch*" $l]} { dict lappend t devices "$cur: [norm $l]"; set counted($cur) 1 }
        } elseif {[string match "Number of nets:*" $l]} {
          if {[string match "*Mismatch*" $l]} { dict lappend t nets "$cur: [norm $l]"; set counted($cur) 1 }
        } elseif {[regexp {^(NET|DEVICE) mismatches} $l]} {
          set frag($cur) 1
        } elseif {[regexp {^(Net|Instance): } [string trim $l]] || [string match "*(no matching net)*" $l]} {
          if {![info exists frag($cur,first)]} { set frag($cur,first) [norm $l] }
        } elseif {[string match "Netlists do not match*" $l]} {
          set nomatch($cur) 1
        } elseif {[regexp {\(no matching element\)|\*\*Mismatch\*\*} $l]} {
          # a device class line (before the counts)
          dict lappend t devices "$cur: [norm $l]"; set counted($cur) 1
        }
      }
      pins {
        if {[regexp {\*\*Mismatch\*\*|\(no pin|\(no matching pin\)} $l]} { dict lappend t pins "$cur: [norm $l]" }
        if {[string match "Cell pin lists for * altered to match*" $l]} { dict lappend t pins [norm $l] }
      }
    }
  }
  foreach c [array names nomatch] {
    if {![info exists counted($c)]} {
      set ev "$c: Netlists do not match (device and net counts agree)"
      if {[info exists frag($c,first)]} { append ev "; $frag($c,first)" }
      dict lappend t nets $ev
    }
  }
  foreach c $own {
    if {![info exists compared($c)]} { dict lappend t blackbox "$c: not compared (no subcircuit summary)" }
  }
  if {![dict size $t] && $final ne "Circuits match uniquely."} {
    dict lappend t unclassified "Final result: [expr {$final eq "" ? "(none)" : $final}]"
  }
  return $t
}

# one line for a verdict: the terms found, each with its key report line
proc lvs::describe {t} {
  if {![dict size $t]} { return "no term (Circuits match uniquely.)" }
  set s {}
  dict for {k v} $t { lappend s "$k ([keyline $k $v][expr {[llength $v] > 1 ? "; +[expr {[llength $v]-1}] more lines" : ""}])" }
  return [join $s ", "]
}

# the line that best states a term: the count line, the property line
proc lvs::keyline {term lines} {
  set pat [dict get {devices "*Number of devices*" nets "*Number of nets*" pins "*" properties "*delta=*" blackbox "*" unclassified "*"} $term]
  foreach l $lines { if {[string match $pat $l]} { return $l } }
  return [lindex $lines 0]
}
