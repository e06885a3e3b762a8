# flow.tcl -- layout flow glue (tclsh): build, DRC, LVS, PEX, faults, picture,
# for any block: what is block-specific comes from its manifest (cells, top,
# pins, clock nets, PEX nets, planted layout faults) and its layout/ scripts.
#   tclsh tcl/layout/flow.tcl <step> -block BLOCK [-log FILE]
#   steps: gds drc lvs pex faults png
# Every check appends one line per verdict to the log (PASS ... / FAIL ...)
# and writes a short report under build/<block>/layout/.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set ::ROOT $root
source [file join $root tcl manifest.tcl]
set pdk  [file join $::env(PDK_ROOT) $::env(PDK)]
set rc   [file join $pdk libs.tech magic sky130A.magicrc]
set netgen_setup [file join $pdk libs.tech netgen sky130A_setup.tcl]
set mrdeck [file join $pdk libs.tech klayout drc sky130A_mr.drc]
set lyp  [file join $pdk libs.tech klayout tech sky130A.lyp]

set step [lindex $argv 0]
set log [util::testlog]
set block ""
foreach {k v} [lrange $argv 1 end] {
  switch -- $k { -log { set log $v } -block { set block $v } default { util::die "flow.tcl: unknown option $k" } }
}
if {$block eq ""} { util::die "usage: flow.tcl gds|drc|lvs|pex|faults|png -block BLOCK ?-log FILE? (blocks: [manifest::blocks])" }
manifest::load $block
set blocks [manifest::get cells]
set top [manifest::get top]
set bld  [file join $root build $block layout]
set netdir [file join $root build $block netlist lvs]
if {[file pathtype $log] ne "absolute"} { set log [file join $root $log] }
file mkdir [file dirname $log] $bld

# one verdict line: PASS/FAIL <what>, to the log and the screen
proc verdict {ok s} { global log; puts [util::verdict $log $ok $s] }
proc readf {f} { util::slurp $f }
proc writef {f t} { util::spit $f $t }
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
  global root blocks top netdir block
  foreach b [concat $blocks $top] {
    if {![file exists [file join $netdir $b.spice]]} {
      exec tclsh [file join $root tcl netlist.tcl] $block >@stdout 2>@stderr
      break
    }
  }
}
# the run-time configuration build.tcl reads inside Magic
proc layout_conf {dir} {
  global block blocks top netdir
  set f [file join $dir layout_conf.tcl]
  writef $f [join [list [list set blockdir [manifest::dir $block]] [list set cells $blocks] [list set top $top] \
      [list set clocks [manifest::get clocks]] [list set netdir $netdir] [list set gds [file join $dir $top.gds]]] \n]\n
  return $f
}

# build the layout into dir/mag (fresh), env overrides for fault copies
proc build_layout {dir args} {
  global here top
  set mag [file join $dir mag]
  file delete -force $mag
  # a GDS left from an earlier build would hide a failed build below
  file delete -force [file join $dir $top.gds]
  file mkdir $mag
  set out [magic_run $mag [file join $here build.tcl] LAYOUT_CONF [layout_conf $dir] {*}$args]
  writef [file join $dir build.log] $out
  if {[regexp -line {^(Error.*|.*error.*)$} $out m] && ![file exists [file join $dir $top.gds]]} {
    error "layout build failed: $m (see [file join $dir build.log])"
  }
  if {![file exists [file join $dir $top.gds]]} { error "layout build wrote no GDS (see [file join $dir build.log])" }
  return $out
}

proc step_gds {} {
  global bld blocks top
  netlists
  set t0 [now]
  set out [build_layout $bld]
  # area report
  source [file join $bld mag features.tcl]
  set f [open [file join $bld area.txt] w]
  puts $f "block | width um | height um | area um2"
  foreach b [concat $blocks $top] {
    lassign [dict get $info($b) bbox] x1 y1 x2 y2
    puts $f [format "%s | %.1f | %.1f | %.0f" $b [expr {$x2-$x1}] [expr {$y2-$y1}] [expr {($x2-$x1)*($y2-$y1)}]]
  }
  close $f
  puts "layout built in [expr {([now]-$t0)/1000.0}] s: [file join $bld $top.gds]"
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
  global bld top block
  set t0 [now]
  set rep [file join $bld drc_magic.txt]
  set n [drc_magic $bld $top $rep]
  verdict [expr {$n == 0}] "layout $block drc magic: $n errors[expr {$n ? " (see $bld/drc_magic.txt)" : ""}]"
  set t1 [now]
  set k [drc_klayout [file join $bld $top.gds] [file join $bld drc_klayout.lyrdb] [file join $bld drc_klayout.log]]
  set ran [dict get $k ran]
  set need {feol beol offgrid floating_met}
  set miss {}
  foreach g $need { if {[lsearch $ran $g] < 0} { lappend miss $g } }
  set tot [dict get $k total]
  set f [open [file join $bld drc_klayout.txt] w]
  puts $f "KLayout sky130A_mr.drc on $top.gds, groups feol beol offgrid floating_met switched on"
  puts $f "groups that ran (section logged and rule categories present): $ran"
  puts $f "items: $tot"
  dict for {c v} [dict get $k counts] { puts $f "  $v | $c" }
  close $f
  if {[llength $miss]} {
    verdict 0 "layout $block drc klayout: groups [join $miss { }] did not run"
  } else {
    verdict [expr {$tot == 0}] "layout $block drc klayout: $tot errors (groups [join $ran { }] ran)[expr {$tot ? " (see $bld/drc_klayout.txt)" : ""}]"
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
# schematic side: the xschem LVS netlists of the leaf cells and the top
proc lvs_schematic {out} {
  global blocks top netdir
  set txt ""
  foreach b [concat $blocks $top] { append txt [readf [file join $netdir $b.spice]] \n }
  writef $out $txt
}

# extract dir/mag/<top> for LVS, run netgen, judge the report; returns {ok text}
proc lvs_run {dir tag} {
  global here netgen_setup top blocks
  set sp [file join $dir ${top}_lvs.spice]
  file delete -force $sp
  set out [magic_run [file join $dir mag] [file join $here extract_lvs.tcl] CELL $top OUT $sp]
  if {![file exists $sp]} { return [list 0 "extraction failed" 0] }
  set sch [file join $dir ${top}_schematic.spice]
  lvs_schematic $sch
  set rep [file join $dir lvs_${tag}.out]
  set ::env(NETGEN_COLUMNS) 100
  catch {exec netgen -batch lvs "$sp $top" "$sch $top" $netgen_setup $rep -json >[file join $dir netgen_${tag}.log] 2>@1}
  if {![file exists $rep]} { return [list 0 "netgen wrote no report" 0] }
  set r [readf $rep]
  set ok 1
  set why {}
  if {![string match "*Final result: Circuits match uniquely.*" $r]} { set ok 0; lappend why "no unique match" }
  if {[regexp -nocase {property errors} $r]} { set ok 0; lappend why "property errors" }
  if {[string match "*failed pin matching*" $r]} { set ok 0; lappend why "pin mismatch" }
  foreach c [concat $blocks $top] {
    if {[regexp "cell $c is a placeholder|$c\[^\n\]*black box" $r]} { set ok 0; lappend why "$c black box" }
  }
  # every own cell was compared and matched
  foreach c [concat $blocks $top] {
    if {![regexp "Circuit 1: $c +\\|Circuit 2: $c " $r]} { set ok 0; lappend why "$c not compared" }
  }
  set nmatch [regexp -all {Netlists match uniquely\.} $r]
  return [list $ok [join $why ", "] $nmatch]
}

proc step_lvs {} {
  global bld block blocks top
  lassign [lvs_run $bld clean] ok why nmatch
  set r [readf [file join $bld lvs_clean.out]]
  set f [open [file join $bld lvs_summary.md] w]
  puts $f "[lindex [regexp -inline {Netgen \S+} [readf [file join $bld netgen_clean.log]]] 0], sky130A_setup.tcl: Magic extraction of $top (hierarchical) against the xschem LVS netlists of [join [concat $top $blocks] {, }]."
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
  close $f
  verdict $ok "layout $block lvs: [expr {$ok ? "match" : "$why (see $bld/lvs_clean.out)"}]"
}

# ---------------------------------------------------------------- PEX
proc merge_fingers {t} {
  set out {}
  array unset G
  set order {}
  foreach line [split $t \n] {
    if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8(?:_lvt)?) (.*)$} $line -> nm d g s b mod prm]} {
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
  global bld root here top block netdir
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
  if {[string first $old $tt] < 0} { verdict 0 "layout $block pex: the kit's tech file has another plane order, the run-time fix does not apply"; return }
  writef $tech [string map [list $old $new] $tt]
  magic_run [file join $bld mag] [file join $here extract_pex.tcl] CELL $top OUT $raw TECH $tech
  if {![file exists $raw]} { verdict 0 "layout $block pex: no extracted netlist"; return }
  set t [readf $raw]
  # schematic pin order of the top subckt
  set s [readf [file join $netdir $top.spice]]
  regexp -line "^\\.subckt $top (.*)$" $s -> spins
  if {![regexp -line "^\\.subckt ${top}_flat (.*)$" $t -> lpins]} { verdict 0 "layout $block pex: no top subckt"; return }
  set spins [string trim $spins]; set lpins [string trim $lpins]
  if {$spins ne $lpins} { verdict 0 "layout $block pex: pin order '$lpins' differs from the schematic '$spins'"; return }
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
  if {[llength $floating]} { verdict 0 "layout $block pex: [llength $floating] floating nodes (only capacitors): [lrange $floating 0 5]"; return }
  set ndev [regexp -all -line {^X} $t]
  set ncap 0; set ctot 0.0
  foreach {m v u} [regexp -all -inline -line {^C\S+ \S+ \S+ ([-0-9.e]+)([fp]?)} $t] {
    incr ncap
    set ctot [expr {$ctot + $v*($u eq "p" ? 1000.0 : 1.0)}]
  }
  set hdr "* $top: flat parasitic extraction of the layout (Magic [lindex [regexp -inline {\d+\.\d+\.\d+} [exec magic -dnull -noconsole --version 2>@1]] 0]), blocks/$block/layout/ in drivesync-slope\n"
  append hdr "* devices as in the schematic (fingers of a transistor merged into one nf device), parasitic\n* capacitance to substrate and between nets (cthresh 0; MiM top plate shielding metal4 from metal3);\n"
  append hdr "* no wire resistance (see the design note, Layout: largest routing resistance).\n"
  append hdr "* pins in the order of the schematic subckt: $spins\n"
  set out [file join $root build $block netlist pex $top.spice]
  file mkdir [file dirname $out]
  writef $out "$hdr$t"
  # per-net capacitance of the interesting nets
  array set cn {}
  foreach {m a b v u} [regexp -all -inline -line {^C\S+ (\S+) (\S+) ([-0-9.e]+)([fp]?)} $t] {
    set c [expr {$v*($u eq "p" ? 1000.0 : 1.0)}]
    foreach n [list $a $b] { if {![info exists cn($n)]} { set cn($n) 0.0 }; set cn($n) [expr {$cn($n)+$c}] }
  }
  set f [open [file join $bld pex_summary.md] w]
  puts $f "Flat extraction of $top: $ndev device lines, $ncap parasitic capacitors, [format %.1f $ctot] fF in total."
  puts $f "Netlist: build/$block/netlist/pex/$top.spice (.subckt $top $spins)"
  puts $f ""
  puts $f "| net | total parasitic C (fF) |"
  puts $f "|---|---|"
  foreach n [manifest::get pex_nets] {
    set v 0.0
    foreach k [array names cn] { if {[string equal -nocase $k $n]} { set v $cn($k) } }
    puts $f "| $n | [format %.1f $v] |"
  }
  close $f
  verdict 1 "layout $block pex: build/$block/netlist/pex/$top.spice ($ndev devices, $ncap parasitic C, [format %.0f $ctot] fF)"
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
  global here top
  set f [file join $d edit.tcl]
  writef $f "$script\nwriteall force\nload $top\ngds write [file join $d $top.gds]\nquit -noprompt\n"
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

# The planted layout faults of the manifest (layout_fault NAME {kind-specific
# keys}); each is judged by the check it is meant to trip, on a baseline that
# passes that check.
proc step_faults {} {
  global bld features top block
  source [file join $bld mag features.tcl]
  set feat $features
  set names [manifest::get layout_faults]
  if {![llength $names]} { verdict 0 "layout $block faults: the manifest plants no layout fault"; return }
  # baselines: the unmodified layout must pass the checks that the faults must fail
  lassign [lvs_run $bld base] lvs0 why0
  set nm0 [drc_magic $bld $top [file join $bld drc_magic_base.txt]]
  set mm0 [regexp -all -line {^\d+ \| Metal2 spacing} [readf [file join $bld drc_magic_base.txt]]]
  set k0 [drc_klayout [file join $bld $top.gds] [file join $bld drc_base.lyrdb] [file join $bld drc_base.log]]
  set km0 0
  if {[dict exists $k0 counts m2.2]} { set km0 [dict get $k0 counts m2.2] }
  foreach name $names {
    set f [manifest::lfault $name]
    set cell [dict get $f cell]
    set lvsfault [expr {$name in {short open misize}}]
    if {$lvsfault && !$lvs0} {
      verdict 0 "fault $block/$name: the unmodified layout does not pass LVS ($why0), a catch would prove nothing"
      continue
    }
    switch -- $name {
      short {
        # a metal2 bridge between two adjacent signal tracks of the cell
        lassign [track_pair $feat $cell] a b x1 x2
        set na [dict get $a net]; set nb [dict get $b net]
        set xm [expr {($x1+$x2)/2.0}]
        set d [fault_copy short]
        fault_edit $d "load $cell\nbox [um [expr {$xm-0.2}]] [um [lindex [dict get $a rect] 1]] [um [expr {$xm+0.2}]] [um [lindex [dict get $b rect] 3]]\npaint metal2\nsave $cell"
        lassign [lvs_run $d short] ok why
        verdict [expr {!$ok}] "fault $block/short ($na to $nb in $cell): [expr {$ok ? "not caught" : "caught by LVS ($why)"}]"
      }
      open {
        # cut the longest metal3 riser of the net in the cell
        set net [dict get $f net]
        set best ""; set bl 0
        foreach r $feat {
          if {[dict get $r block] eq $cell && [dict get $r kind] eq "riser" && [dict get $r net] eq $net} {
            lassign [dict get $r rect] rx1 ry1 rx2 ry2
            if {$ry2-$ry1 > $bl} { set bl [expr {$ry2-$ry1}]; set best $r }
          }
        }
        if {$best eq ""} { verdict 0 "fault $block/open: no metal3 riser of net $net in $cell"; continue }
        lassign [dict get $best rect] rx1 ry1 rx2 ry2
        set ym [expr {($ry1+$ry2)/2.0}]
        set d [fault_copy open]
        fault_edit $d "load $cell\nbox [um [expr {$rx1-0.05}]] [um [expr {$ym-0.5}]] [um [expr {$rx2+0.05}]] [um [expr {$ym+0.5}]]\nerase metal3\nsave $cell"
        lassign [lvs_run $d open] ok why
        verdict [expr {!$ok}] "fault $block/open ($net riser cut in $cell): [expr {$ok ? "not caught" : "caught by LVS ($why)"}]"
      }
      spacing {
        # move a metal2 track (with its vias) 0.26 um towards its neighbour,
        # leaving 0.10 um where 0.14 um is the minimum (met2.2 / m2.2)
        lassign [track_pair $feat $cell] a b x1 x2
        lassign [dict get $b rect] bx1 by1 bx2 by2
        set d [fault_copy spacing]
        fault_edit $d "load $cell\nbox [um $bx1] [um $by1] [um $bx2] [um $by2]\nselect area metal2,via2\nmove s 0.26um\nselect clear\nsave $cell"
        set nm [drc_magic $d $top [file join $d drc_magic.txt]]
        set mm [regexp -all -line {^\d+ \| Metal2 spacing} [readf [file join $d drc_magic.txt]]]
        set k [drc_klayout [file join $d $top.gds] [file join $d drc_klayout.lyrdb] [file join $d drc_klayout.log]]
        set km 0
        if {[dict exists $k counts m2.2]} { set km [dict get $k counts m2.2] }
        if {$mm0 > 0 || $km0 > 0} {
          verdict 0 "fault $block/spacing: the unmodified layout already has metal2 spacing errors"
        } else {
          verdict [expr {$mm > 0 && $km > 0}] "fault $block/spacing (metal2 track of [dict get $b net] in $cell 0.10 um from [dict get $a net]): [expr {$mm > 0 && $km > 0 ? "caught by DRC (magic met2.2, klayout m2.2: $km)" : "not caught (magic met2.2 lines $mm, klayout m2.2 $km)"}]"
        }
      }
      misize {
        # a device group regenerated with another finger parameter
        set d [file join $bld faults misize]
        file delete -force $d
        file mkdir $d
        build_layout $d LAYOUT_OVERRIDE [list $cell [dict get $f group] [dict get $f key] [dict get $f value]]
        lassign [lvs_run $d misize] ok why
        verdict [expr {!$ok}] "fault $block/misize ([dict get $f desc]): [expr {$ok ? "not caught" : "caught by LVS ($why)"}]"
      }
      default { verdict 0 "fault $block/$name: no such kind of layout fault (short, open, spacing, misize)" }
    }
  }
}

# ---------------------------------------------------------------- picture
proc step_png {} {
  global bld here lyp root top
  set out [file join $bld ${top}_layout.png]
  exec klayout -b -r [file join $here png.py] -rd gds=[file join $bld $top.gds] -rd png=$out -rd lyp=$lyp -rd width=2400 >@stdout 2>@1
}

# every step after gds needs the layout: a missing GDS is a failure, not an empty pass
if {$step ne "gds" && ![file exists [file join $bld $top.gds]]} {
  verdict 0 "layout $block $step: no layout ($top.gds missing: the gds step failed or did not run)"
  exit 1
}
switch -- $step {
  gds { step_gds }
  drc { step_drc }
  lvs { step_lvs }
  pex { step_pex }
  faults { step_faults }
  png { step_png }
  default { util::die "usage: flow.tcl gds|drc|lvs|pex|faults|png -block BLOCK ?-log FILE?" }
}
