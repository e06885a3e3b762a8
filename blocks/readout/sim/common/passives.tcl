# passives.tcl -- the readout's passive elements as the netlist under test
# draws them, measured at a corner: C1 (CSA feedback, P side), C2 (VGA input,
# P side), C3 at G = 1 (the four units of the VGA's feedback bank, P side) and
# R_bw_lim (P side), and the sampling capacitor (P side).  The benches hold a figure against eq. (9) or eq. (7)
# with the corner's own values (what the circuit sets) and apart from that
# against the nominal ones (what the process sets).
#   passives::rbw_line VIEW           R_bw_lim's element line (flat extracted netlist for pex)
#   passives::rbw_pex_inst LINES      its instance name in the flat extracted netlist's lines
#   passives::job NAME VIEW CORNER    an ngspice job: the elements copied into a small deck
#   passives::read NAME               dict c1 c2 c3 cs rbw fp (F, Ohm, Hz) of a finished job, or {}
# The capacitors come from the schematic netlists (the drawn MIM devices; the
# extracted view's parasitics are part of the circuit, not of eq. (9)); the
# resistor from the view under test, at the input common mode with 50 mV across it.
namespace eval passives {
  variable ctl [file join [file dirname [info script]] passives.ctl.spice]
}
# the instance name of R_bw_lim (P side) in the flat extracted readout's
# lines: the high_po resistor with one end on the VGA's node xp (Magic writes
# its ends in either order)
proc passives::rbw_pex_inst {rl} {
  set rb [netedit::find_where $rl readout *res_high_po* 1 xvga.xp]
  if {[llength $rb] == 0} { set rb [netedit::find_one $rl readout *res_high_po* 2 xvga.xp] }
  return [lindex $rb 0]
}
proc passives::rbw_line {view} {
  if {$view eq "pex"} {
    set rl [netedit::read [bench::netlist pex readout]]
    return [lindex $rl [netedit::find $rl readout [rbw_pex_inst $rl]]]
  }
  set vl [netedit::read [bench::netlist $view vga]]
  return [lindex $vl [netedit::find $vl vga XRBWP]]
}
# model and parameters of an element line (everything after its n nodes)
proc passives::tail {line n} { join [lrange $line [expr {$n+1}] end] { } }
proc passives::job {name view corner} {
  variable ctl
  set cl [netedit::read [bench::netlist sch csa]]
  set vl [netedit::read [bench::netlist sch vga]]
  set sl [netedit::read [bench::netlist sch sampler]]
  set body {}
  foreach {src sub lines insts} [list vc1 csa $cl XC1P vc2 vga $vl XC2P vc3 vga $vl {XC3AP XC3BP XC3CP XC3DP} vcs sampler $sl XCSP] {
    lappend body "$src n$src 0 dc 0 ac 1"
    foreach inst $insts {
      lappend body "$inst n$src 0 [tail [lindex $lines [netedit::find $lines $sub $inst]] 2]"
    }
  }
  set vcm [bench::param vcmi]
  lappend body "Va ra 0 dc [expr {$vcm+0.05}]" "Vb rb 0 dc $vcm" \
      "XRT ra rb 0 [tail [rbw_line $view] 3]"
  dict create name $name view [expr {$view eq "beh" ? "sch" : $view}] corner $corner ctl $ctl body $body \
      vars [dict create fc [bench::param fc]]
}
proc passives::read {name} {
  set f [file join [bench::dir] $name passives.txt]
  if {![file exists $f]} { return {} }
  set d [bench::read_values $f]
  dict set d fp [expr {1/(2*acos(-1)*[dict get $d rbw]*[dict get $d c2])}]
  return $d
}
