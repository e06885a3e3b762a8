# flow.tcl -- layout flow glue (tclsh): build, DRC, LVS, PEX, faults, picture.
#   tclsh layout/flow.tcl <step> [-log FILE]
#   steps: gds drc lvs pex faults png
# Every check appends one line per verdict to the log (PASS ... / FAIL ...)
# and writes a short report under build/layout/.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bld  [file join $root build layout]
set pdk  [file join $::env(PDK_ROOT) $::env(PDK)]
set rc   [file join $pdk libs.tech magic sky130A.magicrc]
set netgen_setup [file join $pdk libs.tech netgen sky130A_setup.tcl]
set mrdeck [file join $pdk libs.tech klayout drc sky130A_mr.drc]
set lyp  [file join $pdk libs.tech klayout tech sky130A.lyp]
set blocks {bias csa vga sampler}
set top readout

set step [lindex $argv 0]
set log [file join $root build tests log.txt]
foreach {k v} [lrange $argv 1 end] { if {$k eq "-log"} { set log $v } }
if {[file pathtype $log] ne "absolute"} { set log [file join $root $log] }
file mkdir [file dirname $log] $bld

proc logline {s} {
  global log
  set f [open $log a]; puts $f $s; close $f
  puts $s
}
proc readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc now {} { return [::tcl::clock::milliseconds] }

# run Magic on a script in a directory, with extra environment; returns output
proc magic_run {dir script args} {
  global rc
  foreach {k v} $args { set ::env($k) $v }
  set cmd [list magic -dnull -noconsole -rcfile $rc $script]
  set pwd [pwd]
  cd $dir
  set st [catch {exec {*}$cmd </dev/null 2>@1} out]
  cd $pwd
  foreach {k v} $args { unset ::env($k) }
  return $out
}

# ---------------------------------------------------------------- build
proc netlists {} {
  global root blocks top
  foreach b [concat $blocks $top] {
    if {![file exists [file join $root build netlist lvs $b.spice]]} {
      exec tclsh [file join $root tcl netlist.tcl] >@stdout 2>@stderr
      break
    }
  }
}

# build the layout into dir/mag (fresh), env overrides for fault copies
proc build_layout {dir args} {
  global here
  set mag [file join $dir mag]
  file delete -force $mag
  # a GDS left from an earlier build would hide a failed build below
  file delete -force [file join $dir readout.gds]
  file mkdir $mag
  set out [magic_run $mag [file join $here build.tcl] {*}$args]
  set f [open [file join $dir build.log] w]; puts $f $out; close $f
  if {[regexp -line {^(Error.*|.*error.*)$} $out m] && ![file exists [file join $dir readout.gds]]} {
    error "layout build failed: $m (see [file join $dir build.log])"
  }
  if {![file exists [file join $dir readout.gds]]} { error "layout build wrote no GDS (see [file join $dir build.log])" }
  return $out
}

proc step_gds {} {
  global bld
  netlists
  set t0 [now]
  set out [build_layout $bld]
  # area report
  source [file join $bld mag features.tcl]
  set f [open [file join $bld area.txt] w]
  puts $f "block | width um | height um | area um2"
  foreach b {bias csa vga sampler readout} {
    lassign [dict get $info($b) bbox] x1 y1 x2 y2
    puts $f [format "%s | %.1f | %.1f | %.0f" $b [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
  }
  close $f
  puts "layout built in [expr {([now]-$t0)/1000.0}] s: [file join $bld readout.gds]"
  puts [readf [file join $bld area.txt]]
}

# ---------------------------------------------------------------- DRC
# Magic drc(full) on the flattened cell; returns {count report-text}
proc drc_magic {dir cell rep} {
  global here
  set out [magic_run [file join $dir mag] [file join $here drc_magic.tcl] CELL $cell REPORT $rep]
  if {![regexp {DRCCOUNT \S+ (\d+)} $out -> n]} { error "Magic DRC did not finish:\n$out" }
  return $n
}
# KLayout manufacturing deck with FEOL, BEOL, off-grid and floating-metal groups;
# returns dict: total, per-rule counts, groups that ran
proc drc_klayout {gds rdb logf} {
  global mrdeck
  set cmd [list klayout -b -r $mrdeck -rd input=$gds -rd report=$rdb \
     -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2]
  catch {exec {*}$cmd >$logf 2>@1}
  if {![file exists $rdb]} { error "KLayout wrote no report ($logf)" }
  set x [readf $rdb]
  set lg [readf $logf]
  # the groups that ran: their section log lines and their rule categories in the report
  set ran {}
  if {[string match "*FEOL section*" $lg] && [string match "*<name>poly.1a</name>*" $x]} { lappend ran feol }
  if {[string match "*BEOL section*" $lg] && [string match "*<name>m3.1</name>*" $x]} { lappend ran beol }
  if {[string match "*OFFGRID-ANGLES section*" $lg] && [string match "*<name>nwell_OFFGRID</name>*" $x]} { lappend ran offgrid }
  if {[string match "*<name>m1.x</name>*" $x]} { lappend ran floating_met }
  set counts [dict create]
  set total 0
  foreach {m c} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $x] {
    dict incr counts $c
    incr total
  }
  # fall back on a plain count of items if the pattern missed any
  set nitems [regexp -all {<item>} $x]
  if {$nitems != $total} { dict set counts unparsed [expr {$nitems-$total}]; set total $nitems }
  return [dict create total $total counts $counts ran $ran]
}

proc step_drc {} {
  global bld top
  set t0 [now]
  set rep [file join $bld drc_magic.txt]
  set n [drc_magic $bld $top $rep]
  if {$n == 0} { logline "PASS layout drc magic: 0 errors" } else { logline "FAIL layout drc magic: $n errors (see build/layout/drc_magic.txt)" }
  set t1 [now]
  set k [drc_klayout [file join $bld readout.gds] [file join $bld drc_klayout.lyrdb] [file join $bld drc_klayout.log]]
  set ran [dict get $k ran]
  set need {feol beol offgrid floating_met}
  set miss {}
  foreach g $need { if {[lsearch $ran $g] < 0} { lappend miss $g } }
  set tot [dict get $k total]
  set f [open [file join $bld drc_klayout.txt] w]
  puts $f "KLayout sky130A_mr.drc on build/layout/readout.gds, groups feol beol offgrid floating_met switched on"
  puts $f "groups that ran (section logged and rule categories present): $ran"
  puts $f "items: $tot"
  dict for {c v} [dict get $k counts] { puts $f "  $v | $c" }
  close $f
  if {[llength $miss]} {
    logline "FAIL layout drc klayout: groups [join $miss { }] did not run"
  } elseif {$tot == 0} {
    logline "PASS layout drc klayout: 0 errors (groups [join $ran { }] ran)"
  } else {
    logline "FAIL layout drc klayout: $tot errors (see build/layout/drc_klayout.txt)"
  }
  # short summary for the datasheet
  set s [open [file join $bld drc_summary.md] w]
  puts $s "| tool | deck | errors | time |"
  puts $s "|---|---|---|---|"
  puts $s "| Magic 8.3 | sky130A.tech drc(full), flattened top cell | $n | [format %.1f [expr {($t1-$t0)/1000.0}]] s |"
  puts $s "| KLayout [lindex [exec klayout -v] 1] | sky130A_mr.drc, groups [join $ran {, }] | $tot | [format %.1f [expr {([now]-$t1)/1000.0}]] s |"
  close $s
}

# ---------------------------------------------------------------- LVS
# schematic side: the xschem LVS netlists of the blocks and the top.
# Pending schematic changes requested by the layout (see the design note,
# Layout) are applied here only while the schematic still differs, and said so.
set pending {
  {vga XC2P {W=31.47 L=31.47 m=1} {W=15.66 L=15.66 m=4} "C2 above the MIM generator's 30 um limit: 4 units of 15.66 um, same model capacitance"}
  {vga XC2N {W=31.47 L=31.47 m=1} {W=15.66 L=15.66 m=4} "C2 above the MIM generator's 30 um limit: 4 units of 15.66 um, same model capacitance"}
}
proc lvs_schematic {out} {
  global root blocks top pending
  set txt ""
  set applied {}
  foreach b [concat $blocks $top] {
    set t [readf [file join $root build netlist lvs $b.spice]]
    foreach p $pending {
      lassign $p blk dev from to why
      if {$blk ne $b} continue
      set lines {}
      foreach l [split $t \n] {
        if {[string match "$dev *" $l] && [string first $from $l] >= 0} {
          set l [string map [list $from $to] $l]
          lappend applied "$dev: $from -> $to ($why)"
        }
        lappend lines $l
      }
      set t [join $lines \n]
    }
    append txt $t \n
  }
  writef $out $txt
  return $applied
}

# extract dir/mag/<top> for LVS, run netgen, judge the report; returns {ok text}
proc lvs_run {dir tag} {
  global here netgen_setup top
  set sp [file join $dir ${top}_lvs.spice]
  file delete -force $sp
  set out [magic_run [file join $dir mag] [file join $here extract_lvs.tcl] CELL $top OUT $sp]
  if {![file exists $sp]} { return [list 0 "extraction failed" {}] }
  set sch [file join $dir ${top}_schematic.spice]
  set applied [lvs_schematic $sch]
  set rep [file join $dir lvs_${tag}.out]
  set ::env(NETGEN_COLUMNS) 100
  catch {exec netgen -batch lvs "$sp $top" "$sch $top" $netgen_setup $rep -json >[file join $dir netgen_${tag}.log] 2>@1}
  if {![file exists $rep]} { return [list 0 "netgen wrote no report" $applied] }
  set r [readf $rep]
  set ok 1
  set why {}
  if {![string match "*Final result: Circuits match uniquely.*" $r]} { set ok 0; lappend why "no unique match" }
  if {[regexp -nocase {property errors} $r]} { set ok 0; lappend why "property errors" }
  if {[string match "*failed pin matching*" $r]} { set ok 0; lappend why "pin mismatch" }
  foreach c [list bias csa vga sampler readout] {
    if {[regexp "cell $c is a placeholder|$c\[^\n\]*black box" $r]} { set ok 0; lappend why "$c black box" }
  }
  # every own cell was compared and matched
  foreach c [list bias csa vga sampler readout] {
    if {![regexp "Circuit 1: $c +\\|Circuit 2: $c " $r]} { set ok 0; lappend why "$c not compared" }
  }
  set nmatch [regexp -all {Netlists match uniquely\.} $r]
  return [list $ok [join $why ", "] $applied $nmatch]
}

proc step_lvs {} {
  global bld
  lassign [lvs_run $bld clean] ok why applied nmatch
  set r [readf [file join $bld lvs_clean.out]]
  set f [open [file join $bld lvs_summary.md] w]
  puts $f "[lindex [regexp -inline {Netgen \S+} [readf [file join $bld netgen_clean.log]]] 0], sky130A_setup.tcl: Magic extraction of readout (hierarchical) against the xschem LVS netlists of readout, bias, csa, vga and sampler."
  puts $f ""
  puts $f "| cell | devices layout / schematic | nets layout / schematic | result |"
  puts $f "|---|---|---|---|"
  set cur ""; set dv ""; set nt ""
  foreach l [split $r \n] {
    if {[regexp {^Circuit 1: (\S+)} $l -> c] && [string match "*Circuit 2:*" $l]} { set cur $c; set dv ""; set nt "" }
    if {[regexp {Number of devices: (\d+).*Number of devices: (\d+)} $l -> x y]} { set dv "$x / $y" }
    if {[regexp {Number of nets: (\d+).*Number of nets: (\d+)} $l -> x y]} { set nt "$x / $y" }
    if {$cur ne "" && $dv ne "" && [regexp {^(Netlists match.*|Netlists do not match.*)$} $l -> res]} {
      puts $f "| $cur | $dv | $nt | $res |"
      set cur ""
    }
  }
  puts $f ""
  foreach l [split $r \n] {
    if {[regexp {^(Final result.*|The following cells had property errors.*)$} $l]} { puts $f "$l" }
  }
  if {[llength $applied]} {
    puts $f ""
    puts $f "Compared with PENDING schematic changes applied to the schematic netlist:"
    foreach a $applied { puts $f "  - $a" }
  }
  close $f
  if {$ok && ![llength $applied]} {
    logline "PASS layout lvs: match"
  } elseif {$ok} {
    logline "FAIL layout lvs: match only with a pending schematic change ([llength $applied] devices: C2P/C2N as 4 x 15.66 um, see build/layout/lvs_summary.md)"
  } else {
    logline "FAIL layout lvs: $why (see build/layout/lvs_clean.out)"
  }
}

# ---------------------------------------------------------------- PEX
proc merge_fingers {t} {
  set out {}
  array unset G
  set order {}
  foreach line [split $t \n] {
    if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) (.*)$} $line -> nm d g s b mod prm]} {
      set p [dict create]
      foreach {k v} [regexp -all -inline {(\w+)=(\S+)} $prm] { }
      foreach kv [regexp -all -inline {\w+=\S+} $prm] { lassign [split $kv =] k v; dict set p [string tolower $k] $v }
      set key [list $mod [dict get $p l] [dict get $p w] $g $b [lsort [list $d $s]]]
      if {![info exists G($key)]} { lappend order $key; set G($key) {} ; lappend out "@$key" }
      lappend G($key) [list $nm $d $s $p]
      continue
    }
    lappend out $line
  }
  set res {}
  foreach line $out {
    if {[string index $line 0] ne "@"} { lappend res $line; continue }
    set key [string range $line 1 end]
    lassign $key mod l w g b ds
    set fl $G($key)
    lassign [lindex $fl 0] nm d s p
    set n [llength $fl]
    array unset A; array unset P
    set A($d) 0.0; set A($s) 0.0; set P($d) 0.0; set P($s) 0.0
    foreach fi $fl {
      lassign $fi fn fd fs fp
      set A($fd) [expr {$A($fd) + [dict get $fp ad]}]; set P($fd) [expr {$P($fd) + [dict get $fp pd]}]
      set A($fs) [expr {$A($fs) + [dict get $fp as]}]; set P($fs) [expr {$P($fs) + [dict get $fp ps]}]
    }
    if {$d eq $s} { set ad [expr {$A($d)/2.0}]; set as $ad; set pd [expr {$P($d)/2.0}]; set ps $pd } else { set ad $A($d); set as $A($s); set pd $P($d); set ps $P($s) }
    lappend res [format "%s %s %s %s %s %s ad=%g pd=%g as=%g ps=%g w=%g l=%s nf=%d" $nm $d $g $s $b $mod $ad $pd $as $ps [expr {$w*$n}] $l $n]
  }
  return [join $res \n]
}

proc step_pex {} {
  global bld root here top
  set raw [file join $bld ${top}_pex_raw.spice]
  file delete -force $raw
  set t0 [now]
  # run-time copy of the kit's tech file for parasitic extraction: the MiM cap
  # planes are moved between metal3/metal4 (and metal4/metal5) in the plane
  # order, so that the cap top plate shields metal4 from metal3 above a MiM
  # capacitor.  The kit's order (cap planes last, noted there as "purposely
  # put out of order, may want to reconsider") adds the metal4-metal3 overlap
  # capacitance (84 aF/um2) on top of the MiM device itself: +4.2 % on every
  # capacitor, counted twice.
  global pdk
  set tech [file join $bld pex_tech sky130A.tech]
  file mkdir [file dirname $tech]
  set tt [readf [file join $pdk libs.tech magic sky130A.tech]]
  set old " planeorder metal3 \t6\n planeorder metal4 \t7\n planeorder metal5 \t8\n planeorder metali\t9\n planeorder block      10\n planeorder comment    11\n planeorder cap1       12\n planeorder cap2       13"
  set new " planeorder metal3 \t6\n planeorder cap1       7\n planeorder metal4 \t8\n planeorder cap2       9\n planeorder metal5 \t10\n planeorder metali\t11\n planeorder block      12\n planeorder comment    13"
  if {[string first $old $tt] < 0} { logline "FAIL layout pex: the kit's tech file has another plane order, the run-time fix does not apply"; return }
  writef $tech [string map [list $old $new] $tt]
  magic_run [file join $bld mag] [file join $here extract_pex.tcl] CELL $top OUT $raw TECH $tech
  if {![file exists $raw]} { logline "FAIL layout pex: no extracted netlist"; return }
  set t [readf $raw]
  # schematic pin order of the top subckt
  set s [readf [file join $root build netlist lvs $top.spice]]
  regexp -line "^\\.subckt $top (.*)$" $s -> spins
  if {![regexp -line "^\\.subckt ${top}_flat (.*)$" $t -> lpins]} { logline "FAIL layout pex: no top subckt"; return }
  set spins [string trim $spins]; set lpins [string trim $lpins]
  if {$spins ne $lpins} { logline "FAIL layout pex: pin order '$lpins' differs from the schematic '$spins'"; return }
  regsub -line "^\\.subckt ${top}_flat " $t ".subckt $top " t
  # fingers of one transistor (same nets, L and finger width) -> one device
  # with nf fingers, as the schematic writes them; areas and perimeters are
  # summed per node.  (ngspice bins an nf device by its total W, a lone finger
  # by its own width: without this the extracted and schematic views would
  # differ by a model artefact of a few percent in narrow-finger currents.)
  set t [merge_fingers $t]
  # every node must have a DC path (a device terminal or a pin): a node seen
  # only by capacitors would be floating metal/poly and leave the operating
  # point undefined in the benches
  set dc {}
  foreach n $spins { dict set dc $n 1 }
  foreach {m rest} [regexp -all -inline -line {^X\S+ ([^=]*) \S+=} $t] {
    foreach n [lrange $rest 0 end-1] { dict set dc $n 1 }
  }
  set floating {}
  foreach {m a b} [regexp -all -inline -line {^C\S+ (\S+) (\S+) } $t] {
    foreach n [list $a $b] { if {![dict exists $dc $n] && [lsearch -exact $floating $n] < 0} { lappend floating $n } }
  }
  if {[llength $floating]} { logline "FAIL layout pex: [llength $floating] floating nodes (only capacitors): [lrange $floating 0 5]"; return }
  set ndev [regexp -all -line {^X} $t]
  set ncap 0; set ctot 0.0
  foreach {m v u} [regexp -all -inline -line {^C\S+ \S+ \S+ ([-0-9.e]+)([fp]?)} $t] {
    incr ncap
    set ctot [expr {$ctot + $v*($u eq "p" ? 1000.0 : 1.0)}]
  }
  set hdr "* readout: flat parasitic extraction of the layout (Magic [lindex [regexp -inline {\d+\.\d+\.\d+} [exec magic -dnull -noconsole --version 2>@1]] 0]), layout/ in drivesync-slope\n"
  append hdr "* devices as in the schematic (fingers of a transistor merged into one nf device), parasitic\n* capacitance to substrate and between nets (cthresh 0; MiM top plate shielding metal4 from metal3);\n"
  append hdr "* no wire resistance (see the design note, Layout: largest routing resistance).\n"
  append hdr "* pins in the order of the schematic subckt: $spins\n"
  file mkdir [file join $root build netlist pex]
  set out [file join $root build netlist pex $top.spice]
  writef $out "$hdr$t"
  # per-net capacitance of the interesting nets
  array set cn {}
  foreach {m a b v u} [regexp -all -inline -line {^C\S+ (\S+) (\S+) ([-0-9.e]+)([fp]?)} $t] {
    set c [expr {$v*($u eq "p" ? 1000.0 : 1.0)}]
    foreach n [list $a $b] { if {![info exists cn($n)]} { set cn($n) 0.0 }; set cn($n) [expr {$cn($n)+$c}] }
  }
  set f [open [file join $bld pex_summary.md] w]
  puts $f "Flat extraction of readout: $ndev device lines, $ncap parasitic capacitors, [format %.1f $ctot] fF in total."
  puts $f "Netlist: build/netlist/pex/readout.spice (.subckt readout $spins)"
  puts $f ""
  puts $f "| net | total parasitic C (fF) |"
  puts $f "|---|---|"
  foreach n {inp inn csap csan xvga.xp xvga.xn xvga.ap xvga.an vgap vgan oip oin oqp oqn} {
    set v 0.0
    foreach k [array names cn] { if {[string equal -nocase $k $n]} { set v $cn($k) } }
    puts $f "| $n | [format %.1f $v] |"
  }
  close $f
  logline "PASS layout pex: build/netlist/pex/readout.spice ($ndev devices, $ncap parasitic C, [format %.0f $ctot] fF)"
}

# ---------------------------------------------------------------- faults
# each fault: a copy of the layout under build/layout/faults/<name>/, one
# scripted change, then the check that must catch it
proc fault_copy {name} {
  global bld
  set d [file join $bld faults $name]
  file delete -force $d
  file mkdir $d
  file copy [file join $bld mag] [file join $d mag]
  foreach f [glob -nocomplain [file join $d mag *.ext]] { file delete $f }
  return $d
}
proc fault_edit {d script} {
  global here
  set f [file join $d edit.tcl]
  writef $f "$script\nwriteall force\nload readout\ngds write [file join $d readout.gds]\nquit -noprompt\n"
  set out [magic_run [file join $d mag] $f]
  writef [file join $d edit.log] $out
}
proc track_pair {feat blk} {
  # two vertically adjacent signal tracks of one channel overlapping in x
  global power
  set tr {}
  foreach r $feat { if {[dict get $r block] eq $blk && [dict get $r kind] eq "track"} { lappend tr $r } }
  foreach a $tr {
    foreach b $tr {
      if {[dict get $a ch] != [dict get $b ch]} continue
      lassign [dict get $a rect] ax1 ay1 ax2 ay2
      lassign [dict get $b rect] bx1 by1 bx2 by2
      if {[lsearch {VDD VSS} [dict get $a net]] >= 0 || [lsearch {VDD VSS} [dict get $b net]] >= 0} continue
      if {abs($by1 - $ay2 - 0.36) > 0.01} continue
      set ox1 [expr {max($ax1,$bx1)}]; set ox2 [expr {min($ax2,$bx2)}]
      if {$ox2 - $ox1 > 4.0} { return [list $a $b $ox1 $ox2] }
    }
  }
  error "no adjacent track pair in $blk"
}
proc um {x} { return "[format %.3f $x]um" }

proc step_faults {} {
  global bld features
  source [file join $bld mag features.tcl]
  set feat $features
  # baselines: the unmodified layout must pass the checks that the faults must fail
  lassign [lvs_run $bld base] lvs0 why0
  set nm0 [drc_magic $bld readout [file join $bld drc_magic_base.txt]]
  set mm0 [regexp -all -line {^\d+ \| Metal2 spacing} [readf [file join $bld drc_magic_base.txt]]]
  set k0 [drc_klayout [file join $bld readout.gds] [file join $bld drc_base.lyrdb] [file join $bld drc_base.log]]
  set km0 0
  if {[dict exists $k0 counts m2.2]} { set km0 [dict get $k0 counts m2.2] }
  if {!$lvs0} {
    foreach f {short open misize} { logline "FAIL fault $f: the unmodified layout does not pass LVS ($why0), a catch would prove nothing" }
  }
  # 1. short: a metal2 bridge between two adjacent tracks of the CSA
  lassign [track_pair $feat csa] a b x1 x2
  set na [dict get $a net]; set nb [dict get $b net]
  set xm [expr {($x1+$x2)/2.0}]
  set d [fault_copy short]
  fault_edit $d "load csa\nbox [um [expr {$xm-0.2}]] [um [lindex [dict get $a rect] 1]] [um [expr {$xm+0.2}]] [um [lindex [dict get $b rect] 3]]\npaint metal2\nsave csa"
  lassign [lvs_run $d short] ok why
  if {!$lvs0} {
  } elseif {!$ok} { logline "PASS fault short ($na to $nb in csa): caught by LVS ($why)" } else { logline "FAIL fault short ($na to $nb in csa): not caught" }
  # 2. open: cut the metal3 riser of the CSA input-pair gate (inp)
  set best ""; set bl 0
  foreach r $feat {
    if {[dict get $r block] eq "csa" && [dict get $r kind] eq "riser" && [dict get $r net] eq "inp"} {
      lassign [dict get $r rect] rx1 ry1 rx2 ry2
      if {$ry2-$ry1 > $bl} { set bl [expr {$ry2-$ry1}]; set best $r }
    }
  }
  lassign [dict get $best rect] rx1 ry1 rx2 ry2
  set ym [expr {($ry1+$ry2)/2.0}]
  set d [fault_copy open]
  fault_edit $d "load csa\nbox [um [expr {$rx1-0.05}]] [um [expr {$ym-0.5}]] [um [expr {$rx2+0.05}]] [um [expr {$ym+0.5}]]\nerase metal3\nsave csa"
  lassign [lvs_run $d open] ok why
  if {!$lvs0} {
  } elseif {!$ok} { logline "PASS fault open (inp riser cut in csa): caught by LVS ($why)" } else { logline "FAIL fault open (inp riser cut in csa): not caught" }
  # 3. spacing: move a metal2 track (with its vias) 0.26 um towards its neighbour,
  #    leaving 0.10 um where 0.14 um is the minimum (met2.2 / m2.2)
  lassign [track_pair $feat vga] a b x1 x2
  lassign [dict get $b rect] bx1 by1 bx2 by2
  set d [fault_copy spacing]
  fault_edit $d "load vga\nbox [um $bx1] [um $by1] [um $bx2] [um $by2]\nselect area metal2,via2\nmove s 0.26um\nselect clear\nsave vga"
  set nm [drc_magic $d readout [file join $d drc_magic.txt]]
  set mm [regexp -all -line {^\d+ \| Metal2 spacing} [readf [file join $d drc_magic.txt]]]
  set k [drc_klayout [file join $d readout.gds] [file join $d drc_klayout.lyrdb] [file join $d drc_klayout.log]]
  set km 0
  if {[dict exists $k counts m2.2]} { set km [dict get $k counts m2.2] }
  if {$mm0 > 0 || $km0 > 0} {
    logline "FAIL fault spacing: the unmodified layout already has metal2 spacing errors"
  } elseif {$mm > 0 && $km > 0} {
    logline "PASS fault spacing (metal2 track of [dict get $b net] in vga 0.10 um from [dict get $a net]): caught by DRC (magic met2.2, klayout m2.2: $km)"
  } else {
    logline "FAIL fault spacing: not caught (magic met2.2 lines $mm, klayout m2.2 $km)"
  }
  # 4. mis-size: the CSA input pair regenerated with 16 um fingers instead of 20 um
  set d [file join $bld faults misize]
  file delete -force $d
  file mkdir $d
  build_layout $d LAYOUT_OVERRIDE "csa PAIR w 16"
  lassign [lvs_run $d misize] ok why
  if {!$lvs0} {
  } elseif {!$ok} { logline "PASS fault misize (csa input pair W 640 instead of 800 um): caught by LVS ($why)" } else { logline "FAIL fault misize: not caught" }
}

# ---------------------------------------------------------------- picture
proc step_png {} {
  global bld here lyp root
  set out [file join $bld readout_layout.png]
  exec klayout -b -r [file join $here png.py] -rd gds=[file join $bld readout.gds] -rd png=$out -rd lyp=$lyp -rd width=2400 >@stdout 2>@1
}

switch -- $step {
  gds { step_gds }
  drc { step_drc }
  lvs { step_lvs }
  pex { step_pex }
  faults { step_faults }
  png { step_png }
  default { puts stderr "usage: flow.tcl gds|drc|lvs|pex|faults|png ?-log file?"; exit 2 }
}
