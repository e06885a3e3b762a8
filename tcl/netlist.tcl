# netlist.tcl -- write every netlist a block's benches and LVS use, from xschem.
#   tclsh tcl/netlist.tcl ?BLOCK ...?        (default: every block)
# Under build/<block>/netlist/:
#   beh/<cell>.spice   behavioural view (xschem/beh/)
#   sch/<cell>.spice   transistor view, simulation format
#   lvs/<cell>.spice   transistor view, LVS format (symbols' lvs_format), and the top
#   common/*.spice     the top cell (shared by the views) and the bench models
#   tb/tb_*.spice      bench tops (sim/<bench>/tb_*.sch, sim/common/tb_*.sch)
# Cell symbols are spice_primitive, so each schematic is netlisted on its own.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl manifest.tcl]
set rc [file join $::ROOT tcl xschemrc]

proc xnet {sch dir subckt lvs} {
  global rc
  file mkdir $dir
  set tcl {}
  if {$subckt} { append tcl "set top_is_subckt 1;" }
  if {$lvs} { append tcl "set lvs_netlist 1;" }
  set name [file rootname [file tail $sch]]
  set f [file join $dir $name.spice]
  file delete $f
  set cmd [list xschem -n -s -q -x --rcfile $rc -o $dir]
  if {$tcl ne ""} { lappend cmd --tcl $tcl }
  lappend cmd $sch
  if {[catch {exec {*}$cmd 2>@1} msg] || ![file exists $f] || [file size $f] == 0} {
    util::die "xschem could not netlist $sch:\n$msg" 1
  }
  # xschem reports unresolved symbols but still writes a netlist
  if {[regexp -nocase {(symbol not found|not found:|cannot open)} $msg]} {
    util::die "xschem, $sch: $msg" 1
  }
  return $f
}
# the pins of a subckt in a netlist
proc pins_of {f name} {
  if {![regexp -line -nocase "^\\.subckt $name (.*)$" [util::slurp $f] -> p]} { return "" }
  return [string trim $p]
}

set blocks [expr {[llength $argv] ? $argv : [manifest::blocks]}]
foreach b $blocks {
  manifest::load $b
  set d [manifest::dir $b]
  set x [file join $d xschem]
  set ::env(XSCHEM_BLOCK) $x
  set out [file join $::ROOT build $b netlist]
  set n 0
  # the views the cells are drawn in (the manifest's 'views': beh, and sch
  # once the transistor view exists); the top joins the cells in both
  set views [manifest::get views]
  foreach v $views { if {$v ni {beh sch}} { util::die "block $b: view '$v' in the manifest's views is not beh or sch" 1 } }
  foreach c [manifest::get cells] {
    foreach v $views {
      set f [file join $x {*}[expr {$v eq "beh" ? "beh" : ""}] $c.sch]
      if {![file exists $f]} { util::die "block $b: cell $c has no view $f" 1 }
    }
    if {"beh" in $views} { xnet [file join $x beh $c.sch] [file join $out beh] 1 0; incr n }
    if {"sch" in $views} {
      xnet [file join $x $c.sch] [file join $out sch] 1 0
      xnet [file join $x $c.sch] [file join $out lvs] 1 1
      incr n 2
    }
  }
  set top [manifest::get top]
  xnet [file join $x $top.sch] [file join $out common] 1 0
  incr n
  # the top's pins are the manifest's
  set pf [file join $out common $top.spice]
  if {"sch" in $views} {
    set pf [xnet [file join $x $top.sch] [file join $out lvs] 1 1]
    incr n
  }
  if {[pins_of $pf $top] ne [manifest::get pins]} {
    util::die "block $b: the pins of $top.sch are '[pins_of $pf $top]', the manifest says '[manifest::get pins]'" 1
  }
  foreach m [manifest::get models] { xnet [file join $x tb $m.sch] [file join $out common] 1 0; incr n }
  foreach tb [glob -nocomplain [file join $d sim * tb_*.sch]] { xnet $tb [file join $out tb] 0 0; incr n }
  puts "netlists: block $b, $n written under build/$b/netlist"
}
