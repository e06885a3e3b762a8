# op.tcl -- bench op: the saturation margin Vds - Vdsat of every amplifying
# device of the readout (bias, CSA, VGA) at its quiescent operating point, at
# every corner.  Test circuit: sim/common/tb_sensor_readout.sch with no
# signal; the operating point is that of t = 0, where the bench's power-on
# reset holds r1 and r2 high: the state every integration starts from.
# Devices whose gate is a clock or logic net of the manifest (the switches
# and their inverters, the gain decoder) work in triode or as logic by
# design and are not held.  The margin of a PMOS is |Vds| - |Vdsat|.
# On the extracted view (flat) the devices are found by their nets; the
# number held is printed and recorded (op_devices), so that the two views'
# counts can be compared (56 on both views of the present circuit).
# The IBIAS pin's guarantee (design note D.7): the operating point is also
# taken with the bench's reference current 20 % low and 20 % high, and the
# margins there are points of the same row (tags 'cell ib=8u', 'cell ib=12u');
# the quiescent supply current at 12 uA is recorded too.
# Usage: tclsh op.tcl [short|full] [sch|pex] [-corners SET|LIST]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
bench::start op $argv
set view [bench::view]

# the amplifying devices: {cell path model} per MOS of each leaf cell, under
# each instance of that cell in the top cell (xdut is the bench's instance of
# the top).  The extracted view is one flat cell: a device belongs to the leaf
# cell whose instance prefix (x<inst>.) one of its nets carries, and its gate
# net, without that prefix, tells a clock or logic net.
set logic [manifest::get clocks]
set top [netedit::read [file join $::ROOT build [bench::block] netlist common [manifest::get top].spice]]
set cellof [dict create]; set portsof [dict create]
foreach l $top {
  if {[string match -nocase x* $l] && [lindex $l end] in [manifest::get cells]} {
    dict set cellof [string tolower [lindex $l 0]] [lindex $l end]
    dict set portsof [string tolower [lindex $l 0]] [lrange $l 1 end-1]
  }
}
set mosre {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s}
set devs {}
if {$view eq "pex"} {
  foreach l [netedit::read [bench::netlist pex [manifest::get top]]] {
    if {![regexp -nocase $mosre $l -> m d g s b model]} continue
    # the leaf instance whose prefix a net carries; a device on top-level nets
    # only (a diode on a bias line) belongs to every instance those nets are
    # ports of, and is held in each
    set insts {}
    foreach n [list $d $g $s] {
      if {[regexp {^(x[^.]+)\.} [string tolower $n] -> inst] && [dict exists $cellof $inst]} { set insts [list $inst]; break }
    }
    if {![llength $insts]} {
      dict for {inst ports} $portsof {
        set ok 1
        foreach n [list $d $g $s] { if {$n ni $ports} { set ok 0 } }
        if {$ok} { lappend insts $inst }
      }
    }
    regsub {^x[^.]+\.} $g "" gbase
    if {![llength $insts] || $gbase in $logic} continue
    foreach inst $insts { lappend devs [list [dict get $cellof $inst] xdut.[string tolower $m] [string tolower $model]] }
  }
} else {
  foreach {inst cell} $cellof {
    foreach l [netedit::read [bench::netlist $view $cell]] {
      if {![regexp -nocase $mosre $l -> m d g s b model]} continue
      if {$g in $logic} continue
      lappend devs [list $cell xdut.$inst.[string tolower $m] [string tolower $model]]
    }
  }
}
if {![llength $devs]} { bench::die "op: no amplifying MOS found in the cells [manifest::get cells]" }
puts "   [llength [lsort -unique [lmap d $devs {lindex $d 1}]]] amplifying devices held (switches and logic, gates on [llength $logic] clock nets, left out)"
# the control script: operating point, then Vds and Vdsat of every device
set ctl [list "op" "let idd = -i(vdd)" "echo \"* idd \$&idd\" > op.txt" "echo \"* device vds vdsat\" >> op.txt"]
set k 0
foreach d $devs {
  lassign $d cell path model
  set dev "@m.$path.m$model"
  lappend ctl "let vds$k = $dev\[vds\]" "let vdsat$k = $dev\[vdsat\]" "echo \"$path \$&vds$k \$&vdsat$k\" >> op.txt"
  incr k
}
set cf [file join [bench::dir] op.ctl.spice]
bench::spit $cf [join $ctl \n]\n
set iref [bench::param iref]
# the reference current's range the pin must hold (design note D.7)
set ibs [dict create "" 1.0 " ib=8u" 0.8 " ib=12u" 1.2]
set jobs {}
foreach c [bench::corner_names] {
  dict for {tag k} $ibs {
    set n op_$c[string map {" ib=" _ib} $tag]
    lappend jobs [dict create name $n tb tb_sensor_readout view $view corner $c ctl $cf params [list csi 0 iref [expr {$k*$iref}]]]
  }
}
bench::run $jobs

foreach c [bench::corner_names] {
 dict for {tag k} $ibs {
  set f [file join [bench::dir] op_$c[string map {" ib=" _ib} $tag] op.txt]
  if {![file exists $f]} continue
  set m [dict create]
  foreach l [split [bench::slurp $f] \n] {
    if {[regexp {^\* idd (\S+)} $l -> idd]} { bench::result "idd_q\[ib=[format %g [expr {$k*$iref*1e6}]]u\]" $c [expr {1e6*$idd}] uA }
    if {[llength $l] != 3 || ![string is double -strict [lindex $l 1]]} continue
    lassign $l path vds vdsat
    dict set m $path [expr {abs($vds)-abs($vdsat)}]
  }
  # the smallest margin of each cell, and the device that has it
  foreach cell [manifest::get cells] {
    set worst ""; set wv 1e9
    foreach d $devs {
      lassign $d dc path
      if {$dc ne $cell || ![dict exists $m $path]} continue
      if {[dict get $m $path] < $wv} { set wv [dict get $m $path]; set worst $path }
    }
    if {$worst eq ""} continue
    bench::result sat_margin\[$cell$tag\] $c $wv V
    puts [format "   %-12s %-16s smallest Vds - Vdsat %+.3f V (%s)" $c $cell$tag $wv $worst]
  }
  # devices held (each once, though one on top-level nets counts for each cell it serves)
  if {$tag eq ""} { bench::result op_devices $c [dict size $m] 1 }
 }
}
bench::finish
