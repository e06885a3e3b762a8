# netedit.tcl -- scripted edits of a COPY of a SPICE netlist (under build/):
# the benches use them to open a loop for loop-gain runs or to put noise
# sources at amplifier inputs, and the planted faults to mis-size a device.
# The signed-off netlists themselves are never edited.
namespace eval netedit {}

# Read a netlist: a list of logical lines ('+' continuations joined).
proc netedit::read {f} {
  set h [open $f]; set raw [split [::read $h] \n]; close $h
  set out {}
  foreach l $raw {
    if {[string match "+*" $l] && [llength $out]} {
      lset out end "[lindex $out end] [string range $l 1 end]"
    } else { lappend out $l }
  }
  return $out
}
proc netedit::write {f lines} {
  file mkdir [file dirname $f]
  set h [open $f w]; puts $h [join $lines \n]; close $h
}
# Index range {first last} of the body of .subckt $sub.
proc netedit::body {lines sub} {
  set i0 -1
  for {set i 0} {$i < [llength $lines]} {incr i} {
    set t [string tolower [lindex [lindex $lines $i] 0]]
    if {$t eq ".subckt" && [string equal -nocase [lindex [lindex $lines $i] 1] $sub]} { set i0 $i }
    if {$i0 >= 0 && $t eq ".ends"} { return [list [expr {$i0+1}] [expr {$i-1}]] }
  }
  error "netedit: no .subckt $sub"
}
# Positions of the node tokens of an element line.
proc netedit::nodepos {toks} {
  set k [string tolower [string index [lindex $toks 0] 0]]
  if {$k eq "x"} {
    # nodes run up to the last token without '=' (the model or subckt name)
    set last 0
    for {set i 1} {$i < [llength $toks]} {incr i} {
      if {[string first = [lindex $toks $i]] < 0} { set last $i } else break
    }
    set n [expr {$last-1}]
  } elseif {$k in {m}} { set n 4 } else { set n 2 }
  set p {}
  for {set i 1} {$i <= $n} {incr i} { lappend p $i }
  return $p
}
# Find the line of instance $inst in .subckt $sub; returns its index.
proc netedit::find {lines sub inst} {
  lassign [body $lines $sub] a b
  for {set i $a} {$i <= $b} {incr i} {
    if {[string equal -nocase [lindex [lindex $lines $i] 0] $inst]} { return $i }
  }
  error "netedit: no instance $inst in .subckt $sub"
}
# On instance $inst, connect the terminals now on $net to $new instead.
proc netedit::rename_node {linesVar sub inst net new} {
  upvar $linesVar lines
  set i [find $lines $sub $inst]
  set toks [lindex $lines $i]; set hit 0
  foreach p [nodepos $toks] {
    if {[lindex $toks $p] eq $net} { lset toks $p $new; incr hit }
  }
  if {!$hit} { error "netedit: $inst in $sub has no terminal on net $net" }
  lset lines $i [join $toks " "]
}
# Add an element line to .subckt $sub (before its .ends).
proc netedit::add {linesVar sub line} {
  upvar $linesVar lines
  lassign [body $lines $sub] a b
  set lines [linsert $lines [expr {$b+1}] $line]
}
# Multiply a numeric parameter (W=..., L=...) of an instance by a factor.
proc netedit::scale {linesVar sub inst param factor} {
  upvar $linesVar lines
  set i [find $lines $sub $inst]
  set toks [lindex $lines $i]; set hit 0
  for {set k 0} {$k < [llength $toks]} {incr k} {
    if {[regexp -nocase "^${param}=(\[-0-9.eE+\]+)\$" [lindex $toks $k] -> v]} {
      lset toks $k "$param=[expr {$v*$factor}]"; incr hit
    }
  }
  if {!$hit} { error "netedit: $inst in $sub has no numeric $param" }
  lset lines $i [join $toks " "]
}
# Instances of .subckt $sub whose model or subckt name matches a pattern.
proc netedit::instances {lines sub pattern} {
  lassign [body $lines $sub] a b
  set r {}
  for {set i $a} {$i <= $b} {incr i} {
    set toks [lindex $lines $i]
    if {[string match -nocase x* [lindex $toks 0]]} {
      set np [nodepos $toks]
      set m [lindex $toks [expr {[lindex $np end]+1}]]
      if {[string match $pattern $m]} { lappend r [lindex $toks 0] }
    }
  }
  return $r
}
# Instances of .subckt $sub whose model matches $pattern and whose node at
# position i equals the given net, for every {i net} pair (positions from 1:
# MOS d g s b).  Flat extracted netlists name devices X0, X1, ...: the benches
# find a device by its connections.
proc netedit::find_where {lines sub pattern args} {
  set r {}
  foreach inst [instances $lines $sub $pattern] {
    set toks [lindex $lines [find $lines $sub $inst]]
    set ok 1
    foreach {i net} $args { if {[lindex $toks $i] ne $net} { set ok 0; break } }
    if {$ok} { lappend r $inst }
  }
  return $r
}
# The one instance that find_where gives, or an error naming the search.
proc netedit::find_one {lines sub pattern args} {
  set r [find_where $lines $sub $pattern {*}$args]
  if {[llength $r] != 1} { error "netedit: [llength $r] instances of $pattern in $sub with nodes $args (want exactly one): $r" }
  return [lindex $r 0]
}
