# netlist.tcl -- write every netlist the benches and LVS use, from xschem.
#   build/netlist/beh/<block>.spice   behavioural view (xschem/beh/)
#   build/netlist/sch/<block>.spice   transistor view, simulation format
#   build/netlist/lvs/<block>.spice   transistor view, LVS format (symbols' lvs_format)
#   build/netlist/common/*.spice      readout top (shared by the views), bench models
#   build/netlist/tb/tb_<bench>.spice bench tops (sim/<bench>/tb_<bench>.sch)
# Block symbols are spice_primitive, so each schematic is netlisted on its own.
set root [file normalize [file join [file dirname [info script]] ..]]
set rc [file join $root xschem xschemrc]
set out [file join $root build netlist]
set blocks {bias csa vga sampler}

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
    puts stderr "ERROR: xschem could not netlist $sch:\n$msg"
    exit 1
  }
  # xschem reports unresolved symbols but still writes a netlist
  if {[regexp -nocase {(symbol not found|not found:|cannot open)} $msg]} {
    puts stderr "ERROR: xschem, $sch: $msg"
    exit 1
  }
  return $f
}

set n 0
foreach b $blocks {
  xnet [file join $root xschem beh $b.sch] [file join $out beh] 1 0; incr n
  set t [file join $root xschem $b.sch]
  if {[file exists $t]} {
    xnet $t [file join $out sch] 1 0
    xnet $t [file join $out lvs] 1 1
    incr n 2
  }
}
xnet [file join $root xschem readout.sch] [file join $out common] 1 0
xnet [file join $root xschem readout.sch] [file join $out lvs] 1 1
foreach m {sensor clocks} { xnet [file join $root xschem tb $m.sch] [file join $out common] 1 0 }
incr n 4
foreach tb [glob -nocomplain [file join $root sim * tb_*.sch]] {
  xnet $tb [file join $out tb] 0 0; incr n
}
puts "netlists: $n written under build/netlist"
