# params.tcl -- read a block's parameter file (blocks/<block>/params.spice),
# the one place its design constants are written.  Every deck .includes the
# file; bench drivers read the same values here, never retype them.
# Understands '.param name = value' lines (several per line, '+' continued),
# '$' comments, SPICE scale suffixes and {expressions} of earlier names.
source [file join [file dirname [info script]] util.tcl]
namespace eval params { variable v; array set v {}; variable file "" }
proc params::number {tok} {
  set s {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $tok -> n suf]} { return "" }
  set suf [string tolower $suf]
  foreach {k m} $s { if {[string match $k* $suf]} { return [expr {$n*$m}] } }
  if {$suf ne ""} { return "" }
  return [expr {double($n)}]
}
proc params::eval_value {name val} {
  variable v
  set val [string trim $val]
  if {[regexp {^\{(.*)\}$} $val -> e] || [regexp {^'(.*)'$} $val -> e]} {
    # identifiers -> values already read; numbers with suffixes -> numbers
    set out ""
    foreach {tok} [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[A-Za-z]*|.} $e] {
      if {[regexp {^[A-Za-z_]} $tok]} {
        if {[info exists v($tok)]} { append out "($v($tok))" } elseif {[string tolower $tok] in {sqrt exp log abs min max pow}} { append out $tok } else {
          error "parameter $name uses '$tok', which is not defined before it in $::params::file"
        }
      } elseif {[regexp {^\d|^\.\d} $tok]} {
        set n [number $tok]
        if {$n eq ""} { error "parameter $name: cannot read the number '$tok'" }
        append out $n
      } else { append out $tok }
    }
    return [expr $out]
  }
  set n [number $val]
  if {$n eq ""} { error "parameter $name: cannot read the value '$val' in $::params::file" }
  return $n
}
# Load a parameter file; returns a dict name -> value (numbers).
proc params::load {f} {
  variable v; variable file $f
  array unset v
  if {![file exists $f]} { util::die "no parameter file $f" }
  set logical {}
  foreach l [split [util::slurp $f] \n] {
    regsub {\$.*$} $l "" l
    if {[string match "+*" [string trim $l]] && [llength $logical]} {
      lset logical end "[lindex $logical end] [string range [string trim $l] 1 end]"
    } else { lappend logical $l }
  }
  foreach l $logical {
    if {![regexp -nocase {^\s*\.param\s+(.*)$} $l -> body]} continue
    foreach {m name val} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|'[^']*'|\S+)} $body] {
      if {[catch {eval_value $name $val} x]} { util::die "params: $x" }
      set v($name) $x
    }
  }
  return [array get v]
}
# One value of the loaded file, by name (an unknown name is an error).
proc params::get {name} {
  variable v
  if {![info exists v($name)]} { util::die "parameter '$name' is not in $::params::file" }
  return $v($name)
}
