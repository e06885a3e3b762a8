# flow.tcl -- layout flow glue (tclsh): build, DRC, LVS, PEX, faults, picture,
# for any block: what is block-specific comes from its manifest (cells, top,
# pins, clock nets, PEX nets, planted layout faults) and its layout/ scripts.
#   tclsh tcl/layout/flow.tcl <step> -block BLOCK [-log FILE]
#   steps: gds drc lvs pex faults png
# Every check appends one line per verdict to the log (PASS ... / FAIL ...)
# and writes a short report under build/<block>/layout/.
#
# What the faults step proves (the cases are the manifest's layout_fault
# entries; each is a scripted change of a copy under build/<block>/layout/faults/
# and passes only when the one report it names says so and nothing else does):
#   DRC   on both decks, Magic drc(full) and the kit's KLayout manufacturing
#         deck with the feol, beol, offgrid and floating_met groups on: for each rule kind
#         (width, spacing, enclosure) on each layer the manifest names, one
#         edit of a cell's own wiring in a flattened copy of that cell leaves
#         the geometry one grid step (5 nm) past the kit's limit -> both decks
#         report that rule (Magic's rule tag, KLayout's category) and no other;
#         the same edit 5 nm less, exactly at the limit -> neither deck reports
#         anything.  The unmodified copy of each cell is the baseline: clean on
#         both decks.  Sites: tcl/layout/drc_sites.py; copies and Magic's
#         check: tcl/layout/drc_cases.tcl; one KLayout run over all copies,
#         each marker counted in the copy it lies in.
#   LVS   Netgen with the kit's setup, its report sorted into terms (devices,
#         nets, pins, properties, black box; tcl/layout/lvs_terms.tcl): one case
#         per term (a device added, a device removed, a short, an open, a pin
#         renamed, a property error), each stating its term and no other; a
#         W one generator step past the kit's W tolerance on each side, and one
#         step inside it, which passes.  Each case runs in the scope the
#         manifest names (the hierarchical top or the cell alone) on a baseline
#         that passes the same run.
# The lvs step's own verdict also requires a report with no term.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set ::ROOT $root
source [file join $root tcl manifest.tcl]
source [file join $here lvs_terms.tcl]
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
  set cells [dict create]
  set total 0
  foreach {m c cell} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>\s*<cell>([^<]*)</cell>} $x] {
    dict incr counts $c
    dict update cells $cell cc { dict incr cc $c }
    incr total
  }
  # fall back on a plain count of items if the pattern missed any
  set nitems [regexp -all {<item>} $x]
  if {$nitems != $total} { dict set counts unparsed [expr {$nitems-$total}]; dict set cells unparsed unparsed [expr {$nitems-$total}]; set total $nitems }
  # each rule category's description (it states the rule's limit)
  set desc [dict create]
  foreach {m c t} [regexp -all -inline {<category>\s*<name>'?([^<']*)'?</name>\s*<description>'?([^<']*)'?</description>} $x] {
    dict set desc $c $t
  }
  return [dict create total $total counts $counts cells $cells ran $ran desc $desc]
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
  # and the report states no term of a mismatch (a subcell's pin renamed, for
  # one, still ends in "Circuits match uniquely.")
  set terms [lvs::terms $r [concat $blocks $top]]
  if {[dict size $terms]} { set ok 0; lappend why "the report states [lvs::describe $terms]" }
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
# The planted layout faults of the manifest: layout_fault NAME {kind K cell C
# expect E ...}.  Each is a scripted change of a copy of the layout under
# build/<block>/layout/faults/, judged by the one report it names:
#   expect {drc MAGIC-RULE KLAYOUT-RULE}  both decks report that rule on the
#       planted copy and nothing else (Magic's rule as the tag in its rule
#       text, e.g. met2.1 for "... (met2.1)"; KLayout's category, e.g. m2.1)
#   expect {lvs TERM}  the Netgen report states TERM (devices, nets, pins,
#       properties; tcl/layout/lvs_terms.tcl) and no other term
# on a baseline (the unmodified copy) that passes that same check.
# Kinds and their keys:
#   width | spacing | enclosure   layer (metal2, metal3), optional 'to' (the
#       value the planted copy is left at; default one grid step past the
#       limit); the copy at the limit must pass both decks
#   short         two adjacent signal tracks of the cell bridged in metal2
#   open          net: the longest metal3 riser of that net cut
#   misize        group key value desc: a device group regenerated with another parameter
#   device_added  net: a MIM capacitor on that net's widest metal3 trunk, both plates on it
#   device_removed  inst: that device instance deleted, its wiring kept
#   pin_renamed   pin to: the pin's label renamed
#   wsize         inst group past inside: the device regenerated with finger
#       width 'past' (beyond the kit's W tolerance) and 'inside' (within it,
#       which must pass)
#   LVS kinds take scope top (hierarchical, the default) or cell (the cell alone)

# the limits of the DRC rule cases, by layer and kind (the kit's periphery
# rules, as both decks state them): limit, and for an enclosure the cut
# layer below the metal and whether the limit holds on every side ('all') or
# on both sides of one direction ('dir': the "one of two adjacent sides" rule)
set drc_limits {
  metal2 {width 0.14 spacing 0.14 enclosure {0.085 via1 dir}}
  metal3 {width 0.30 spacing 0.30 enclosure {0.065 via2 all}}
}
set drc_kinds {width spacing enclosure}
set lvs_kinds {short open misize device_added device_removed pin_renamed wsize}
set lvs_term_names {devices nets pins properties blackbox}

proc fault_kind {name f} {
  if {[dict exists $f kind]} { return [dict get $f kind] }
  return $name
}
proc fault_copy {name} {
  global bld
  set d [file join $bld faults $name]
  file delete -force $d
  file mkdir $d
  file copy [file join $bld mag] [file join $d mag]
  foreach f [glob -nocomplain [file join $d mag *.ext]] { file delete $f }
  return $d
}
# one scripted change of a cell of a copy (only that cell is written back:
# rewriting the generated device cells would round their half-grid geometry)
proc fault_edit {d cell script} {
  set f [file join $d edit.tcl]
  writef $f "load $cell\n$script\nselect clear\nsave $cell\nquit -noprompt\n"
  set out [magic_run [file join $d mag] $f]
  writef [file join $d edit.log] $out
}
# a copy in which one cell is built again from its layout script, with one
# device group regenerated (LAYOUT_OVERRIDE: cell group key value)
proc fault_rebuild {name cell override} {
  global here
  set d [fault_copy $name]
  file delete -force [file join $d mag $cell.mag]
  set out [magic_run [file join $d mag] [file join $here build.tcl] LAYOUT_CONF [layout_conf $d] BLOCKS $cell LAYOUT_OVERRIDE $override]
  writef [file join $d build.log] $out
  if {![file exists [file join $d mag $cell.mag]]} { error "rebuilding $cell failed (see [file join $d build.log])" }
  return $d
}
proc track_pair {feat blk} {
  # two vertically adjacent signal tracks of one channel overlapping in x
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
# microns for Magic, on the 5 nm grid
proc um {x} { return "[format %.3f [expr {round($x*200.0)/200.0}]]um" }
proc fmt3 {x} { format %.3f $x }

# ---- LVS of a layout copy
# scope top: the hierarchical extraction of the top cell against every
# schematic (the sign-off run); scope cell: one cell's extraction against its
# own schematic subckt.  Returns {report-text own-cells error}.
proc lvs_scope {dir scope cell tag} {
  global here netgen_setup top blocks netdir
  if {$scope eq "top"} { set c $top; set own [concat $blocks $top] } else { set c $cell; set own [list $cell] }
  set sp [file join $dir ${c}_lvs_$tag.spice]
  file delete -force $sp
  set out [magic_run [file join $dir mag] [file join $here extract_lvs.tcl] CELL $c OUT $sp]
  writef [file join $dir extract_$tag.log] $out
  if {![file exists $sp]} { return [list "" $own "extraction failed"] }
  if {$scope eq "top"} {
    set sch [file join $dir ${top}_schematic.spice]
    lvs_schematic $sch
  } else {
    set sch [file join $netdir $cell.spice]
  }
  set rep [file join $dir lvs_$tag.out]
  file delete -force $rep
  set ::env(NETGEN_COLUMNS) 100
  catch {exec netgen -batch lvs "$sp $c" "$sch $c" $netgen_setup $rep -json >[file join $dir netgen_$tag.log] 2>@1}
  if {![file exists $rep]} { return [list "" $own "netgen wrote no report"] }
  return [list [readf $rep] $own ""]
}
proc scope_text {scope cell} {
  expr {$scope eq "top" ? "hierarchical LVS of the top cell" : "LVS of $cell alone"}
}
# the kit's Netgen tolerance on a MOS property (e.g. w): a fraction
proc netgen_tolerance {prop} {
  global netgen_setup
  if {![regexp "tolerance \\{$prop (\[0-9.\]+)\\}" [readf $netgen_setup] -> tol] &&
      ![regexp "tolerance \\{\[^\}\]*\\} \\{$prop (\[0-9.\]+)\\}" [readf $netgen_setup] -> tol]} {
    error "no tolerance on $prop in the kit's Netgen setup"
  }
  return $tol
}
# Netgen's relative difference of two values: |a-b| over their mean
proc netgen_delta {a b} { expr {abs($a-$b) / (($a+$b)/2.0)} }
# a device of a cell's schematic netlist: dict of its parameters (lower case)
proc sch_device {cell inst} {
  global netdir
  foreach l [split [readf [file join $netdir $cell.spice]] \n] {
    if {[lindex $l 0] eq $inst} {
      set p [dict create]
      foreach kv [regexp -all -inline {\w+=\S+} $l] { lassign [split $kv =] k v; dict set p [string tolower $k] $v }
      return $p
    }
  }
  error "no device $inst in the schematic of $cell"
}

# judge an LVS report against the expected term; returns {ok text}
proc lvs_judge {terms want} {
  global lvs_term_names
  set extra {}
  dict for {k v} $terms { if {$k ne $want} { lappend extra $k } }
  set ok [expr {[dict exists $terms $want] && ![llength $extra]}]
  if {$ok} {
    return [list 1 "caught by LVS $want only: [lvs::keyline $want [dict get $terms $want]]"]
  }
  if {![dict exists $terms $want]} {
    return [list 0 "not caught as $want: the report gives [lvs::describe $terms]"]
  }
  return [list 0 "caught as $want, but the report also states [join $extra {, }]: [lvs::describe $terms]"]
}

# the planted LVS faults: each scope's baseline (the unmodified layout in the
# same run) before its first case, then the case
proc faults_lvs {names} {
  global bld block top
  array set base {}
  foreach name $names {
    set f [manifest::lfault $name]
    set cell [dict get $f cell]
    set scope [expr {[dict exists $f scope] ? [dict get $f scope] : "top"}]
    set key [expr {$scope eq "top" ? "top" : "cell_$cell"}]
    if {![info exists base($key)]} {
      lassign [lvs_scope $bld $scope $cell base_$key] r own err
      set base($key) [expr {$err eq "" ? [lvs::terms $r $own] : [dict create unclassified [list $err]]}]
      set ok [expr {![dict size $base($key)]}]
      verdict $ok "layout $block faults: baseline [scope_text $scope $cell] of the unmodified layout: [lvs::describe $base($key)]"
    }
    if {[dict size $base($key)]} {
      verdict 0 "fault $block/$name: the unmodified layout does not pass the [scope_text $scope $cell] ([lvs::describe $base($key)]), a catch would prove nothing"
      continue
    }
    set want [lindex [dict get $f expect] 1]
    if {[catch {fault_lvs_case $name $f $scope $want} err]} {
      verdict 0 "fault $block/$name: the planted copy could not be made: $err"
    }
  }
}
proc fault_lvs_case {name f scope want} {
  global block features top
  set cell [dict get $f cell]
  set k [fault_kind $name $f]
  set feat $features
  set inside ""
  switch -- $k {
    short {
      # a metal2 bridge between two adjacent signal tracks of the cell
      lassign [track_pair $feat $cell] a b x1 x2
      set xm [expr {($x1+$x2)/2.0}]
      set d [fault_copy $name]
      fault_edit $d $cell "box [um [expr {$xm-0.2}]] [um [lindex [dict get $a rect] 1]] [um [expr {$xm+0.2}]] [um [lindex [dict get $b rect] 3]]\npaint metal2"
      set desc "metal2 bridge from [dict get $a net] to [dict get $b net] in $cell"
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
      if {$best eq ""} { error "no metal3 riser of net $net in $cell" }
      lassign [dict get $best rect] rx1 ry1 rx2 ry2
      set ym [expr {($ry1+$ry2)/2.0}]
      set d [fault_copy $name]
      fault_edit $d $cell "box [um [expr {$rx1-0.05}]] [um [expr {$ym-0.5}]] [um [expr {$rx2+0.05}]] [um [expr {$ym+0.5}]]\nerase metal3"
      set desc "the longest metal3 riser of $net in $cell cut"
    }
    misize {
      # a device group regenerated with another finger parameter
      set d [fault_rebuild $name $cell [list $cell [dict get $f group] [dict get $f key] [dict get $f value]]]
      set desc [dict get $f desc]
    }
    device_added {
      # a MIM capacitor drawn on the widest metal3 trunk of a net, its top
      # plate tied back to the same trunk through metal4 and via3: a device
      # more, on nets that exist
      set net [dict get $f net]
      set best ""; set bw 0
      foreach r $feat {
        if {[dict get $r block] ne $cell || [dict get $r kind] ne "trunk" || [dict get $r net] ne $net} continue
        lassign [dict get $r rect] x1 y1 x2 y2
        if {$x2-$x1 >= 1.5 && $y2-$y1 >= 8.0 && ($x2-$x1)*($y2-$y1) > $bw} { set bw [expr {($x2-$x1)*($y2-$y1)}]; set best $r }
      }
      if {$best eq ""} { error "no metal3 trunk of $net in $cell at least 1.5 x 8 um" }
      lassign [dict get $best rect] x1 y1 x2 y2
      set ym [expr {($y1+$y2)/2.0 - 2.0}]
      set xc [expr {($x1+$x2)/2.0}]
      set s "box [um [expr {$x1+0.2}]] [um [expr {$ym-1.0}]] [um [expr {$x2-0.2}]] [um [expr {$ym+1.0}]]\npaint mimcap\n"
      append s "box [um [expr {$x1+0.4}]] [um [expr {$ym-0.8}]] [um [expr {$x2-0.4}]] [um [expr {$ym+0.8}]]\npaint mimcapcontact\n"
      append s "box [um [expr {$x1+0.2}]] [um [expr {$ym-1.0}]] [um [expr {$x2-0.2}]] [um [expr {$ym+4.0}]]\npaint metal4\n"
      append s "box [um [expr {$xc-0.16}]] [um [expr {$ym+3.2}]] [um [expr {$xc+0.16}]] [um [expr {$ym+3.52}]]\npaint via3"
      set d [fault_copy $name]
      fault_edit $d $cell $s
      set desc "a MIM capacitor drawn on the $net trunk of $cell, both plates on $net"
    }
    device_removed {
      set inst [dict get $f inst]
      set d [fault_copy $name]
      fault_edit $d $cell "select cell $inst\ndelete"
      set desc "device $inst deleted from $cell (its wiring left in place)"
    }
    pin_renamed {
      set pin [dict get $f pin]; set to [dict get $f to]
      set d [fault_copy $name]
      # the pin's label, as the cell's .mag file places it
      set mag [readf [file join $d mag $cell.mag]]
      set u 0.01
      if {[regexp {magscale (\d+) (\d+)} $mag -> ma mb]} { set u [expr {0.01*$ma/double($mb)}] }
      if {![regexp -line "^(?:f|r)?label \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) .* $pin\$" $mag -> lx1 ly1 lx2 ly2]} {
        error "no label $pin in $cell"
      }
      fault_edit $d $cell "box [um [expr {$lx1*$u}]] [um [expr {$ly1*$u}]] [um [expr {$lx2*$u}]] [um [expr {$ly2*$u}]]\nselect area label\nsetlabel text $to"
      set desc "pin $pin of $cell renamed $to"
    }
    wsize {
      # a device regenerated with its finger width one generator step past
      # the kit's W tolerance, and one step inside it
      set inst [dict get $f inst]
      set p [sch_device $cell $inst]
      set wsch [dict get $p w]; set nf [dict get $p nf]
      if {[dict exists $p m] && [dict get $p m] != 1} { error "$inst has m=[dict get $p m]: the W case needs a single device (m=1)" }
      set tol [netgen_tolerance w]
      set past [dict get $f past]; set in [dict get $f inside]
      set dp [netgen_delta [expr {$past*$nf}] $wsch]; set di [netgen_delta [expr {$in*$nf}] $wsch]
      if {!($dp > $tol && $di <= $tol && abs($past-$in) < 0.0101)} {
        error "finger widths $past / $in do not straddle the kit's [expr {100*$tol}] % W tolerance one 0.01 um step apart (W $wsch, nf $nf: delta [format %.3f [expr {100*$dp}]] % / [format %.3f [expr {100*$di}]] %)"
      }
      set d [fault_rebuild $name $cell [list $cell [dict get $f group] w $past]]
      set desc "$inst of $cell regenerated with W [expr {$past*$nf}] um for $wsch (Netgen delta [format %.3f [expr {100*$dp}]] %, tolerance [expr {100*$tol}] %)"
      set inside [list $in [expr {$in*$nf}] $di $wsch]
    }
    default { error "no such kind of layout fault: $k" }
  }
  lassign [lvs_scope $d $scope $cell $name] r own err
  if {$err ne ""} { verdict 0 "fault $block/$name ($desc): $err"; return }
  lassign [lvs_judge [lvs::terms $r $own] $want] ok txt
  verdict $ok "fault $block/$name ($desc; [scope_text $scope $cell]): $txt"
  if {$inside ne ""} {
    lassign $inside in win di wsch
    set d [fault_rebuild ${name}__inside $cell [list $cell [dict get $f group] w $in]]
    lassign [lvs_scope $d $scope $cell ${name}__inside] r own err
    set t [expr {$err eq "" ? [lvs::terms $r $own] : [dict create unclassified [list $err]]}]
    verdict [expr {![dict size $t]}] "fault $block/$name inside the limit (W $win um for $wsch, delta [format %.3f [expr {100*$di}]] %): [expr {[dict size $t] ? "reported: [lvs::describe $t]" : "passes LVS as it should ([lvs::describe $t])"}]"
  }
}

# ---- the planted DRC faults: one batch
# KLayout finds each rule case's site in the cell's own wiring
# (drc_sites.py); Magic makes every copy (the cell flattened, then the
# edit), checks each with drc(full) and writes them side by side into one
# GDS; the KLayout deck checks that GDS once and reports each marker in the
# copy it lies in.  Every cell used has an unmodified copy, the baseline.
proc magic_rule_id {text} {
  if {[regexp {\(([^()]*)\)\s*$} $text -> inner]} { return [lindex $inner 0] }
  return $text
}
# the rules a copy shows: Magic {id {text count}}, KLayout {category count}
proc copy_rules {c mres kl} {
  set m [dict create]
  if {[dict exists $mres $c]} { foreach rn [dict get $mres $c] { lassign $rn text n; dict set m [magic_rule_id $text] [list $text $n] } }
  set k [dict create]
  if {[dict exists $kl cells $c]} { set k [dict get $kl cells $c] }
  return [list $m $k]
}
proc show {m k} {
  set a {}; dict for {id tn} $m { lappend a "'[lindex $tn 0]' x[lindex $tn 1]" }
  set b {}; dict for {c n} $k { lappend b "$c x$n" }
  return "Magic [expr {[llength $a] ? [join $a {, }] : "nothing"}]; KLayout [expr {[llength $b] ? [join $b {, }] : "nothing"}]"
}
proc faults_drc {names} {
  global bld block top here drc_limits
  set d [file join $bld faults drc]
  file delete -force $d
  file mkdir $d
  file copy [file join $bld mag] [file join $d mag]
  foreach f [glob -nocomplain [file join $d mag *.ext]] { file delete $f }
  array set err {}
  array set site {}
  # 1. the sites of the rule cases
  set lines {}
  foreach name $names {
    set f [manifest::lfault $name]
    set k [fault_kind $name $f]
    if {$k ni {width spacing enclosure}} continue
    set layer [dict get $f layer]
    if {![dict exists $drc_limits $layer $k]} { set err($name) "the engine has no $k limit for $layer"; continue }
    lassign [dict get $drc_limits $layer $k] lim via mode
    if {$via eq ""} { set via - ; set mode - }
    # 'to': the value the planted edit leaves, if not one grid step past the limit
    set to [expr {[dict exists $f to] ? [dict get $f to] : "-"}]
    lappend lines "$name [dict get $f cell] $k $layer $lim $via $mode $to"
  }
  set t0 [now]
  if {[llength $lines]} {
    writef [file join $d sites.in] [join $lines \n]\n
    catch {exec klayout -b -r [file join $here drc_sites.py] -rd gds=[file join $bld $top.gds] \
        -rd cases=[file join $d sites.in] -rd out=[file join $d sites.tcl] >[file join $d sites.log] 2>@1}
    if {[file exists [file join $d sites.tcl]]} {
      source [file join $d sites.tcl]
    }
  }
  # 2. the copies: a baseline per cell, each case past its rule and at it
  set copies {}; set cells {}
  foreach name $names {
    set f [manifest::lfault $name]
    set k [fault_kind $name $f]
    set cell [dict get $f cell]
    if {$cell ni $cells} { lappend cells $cell; lappend copies [list ${cell}__base $cell {}] }
    if {[info exists err($name)]} continue
    switch -- $k {
      width - spacing - enclosure {
        if {![info exists site($name)]} { set err($name) "the site finder wrote nothing (see [file join $d sites.log])"; continue }
        if {[dict exists $site($name) error]} { set err($name) [dict get $site($name) error]; continue }
        lappend copies [list ${cell}__${name}__past $cell [dict get $site($name) past]]
        lappend copies [list ${cell}__${name}__at $cell [dict get $site($name) at]]
      }
    }
  }
  set t1 [now]
  # 3. Magic: the copies, their drc(full) results, one GDS
  writef [file join $d cases.tcl] [list set copies $copies]\n
  set rep [file join $d drc_magic.txt]
  set gds [file join $d drc_cases.gds]
  set out [magic_run [file join $d mag] [file join $here drc_cases.tcl] CASES [file join $d cases.tcl] GDS $gds REPORT $rep]
  writef [file join $d magic.log] $out
  array set mres {}
  if {[file exists $rep]} {
    foreach l [split [readf $rep] \n] {
      if {[llength $l] == 3} { set mres([lindex $l 0]) [lindex $l 2] }
    }
  }
  set t2 [now]
  # 4. KLayout: one run over every copy
  set kl [dict create]
  if {[file exists $gds] && ![regexp {DRCCASES (\d+)} $out]} { file delete $gds }
  if {[file exists $gds]} {
    if {[catch {drc_klayout $gds [file join $d drc_klayout.lyrdb] [file join $d drc_klayout.log]} kl]} {
      set kl [dict create error $kl]
    }
  } else {
    set kl [dict create error "Magic wrote no GDS of the copies (see [file join $d magic.log])"]
  }
  puts [format "layout %s faults: %d DRC copies; sites %.1f s, Magic %.1f s, KLayout %.1f s" $block [llength $copies] \
      [expr {($t1-$t0)/1000.0}] [expr {($t2-$t1)/1000.0}] [expr {([now]-$t2)/1000.0}]]
  set klok [expr {![dict exists $kl error]}]
  if {$klok} {
    set miss {}
    foreach g {feol beol offgrid floating_met} { if {$g ni [dict get $kl ran]} { lappend miss $g } }
    if {[llength $miss]} { set klok 0; dict set kl error "KLayout groups [join $miss { }] did not run" }
    # every marker lies in one copy
    set names_c {}
    foreach c $copies { lappend names_c [lindex $c 0] }
    set stray {}
    dict for {c cc} [dict get $kl cells] { if {$c ni $names_c} { lappend stray "$c: $cc" } }
    if {[llength $stray]} {
      set klok 0
      dict set kl error "markers outside the copies: [join $stray {; }]"
    }
  }
  # baselines
  array set clean {}
  foreach cell $cells {
    set c ${cell}__base
    lassign [copy_rules $c [array get mres] $kl] m k
    set clean($cell) [expr {$klok && [info exists mres($c)] && ![dict size $m] && ![dict size $k]}]
    if {![info exists mres($c)]} {
      verdict 0 "layout $block faults: Magic did not check the unmodified copy of $cell (see [file join $d magic.log])"
    } else {
      verdict $clean($cell) "layout $block faults: baseline, the unmodified flattened copy of $cell: [show $m $k][expr {$klok ? "" : " ([dict get $kl error])"}]"
    }
  }
  # 5. each case
  foreach name $names {
    set f [manifest::lfault $name]
    set k [fault_kind $name $f]
    set cell [dict get $f cell]
    lassign [dict get $f expect] - wm wk
    if {[info exists err($name)]} { verdict 0 "fault $block/$name: no planted copy: $err($name)"; continue }
    set desc [dict get $site($name) desc]
    if {!$clean($cell)} { verdict 0 "fault $block/$name ($desc): the unmodified copy of $cell is not clean on both decks, a catch would prove nothing"; continue }
    set lim [lindex [dict get $drc_limits [dict get $f layer] $k] 0]
    # the limit of the engine's table is the one the KLayout deck states for that rule
    if {$klok} {
      if {![dict exists $kl desc $wk] || ![regexp {([0-9.]+)\s*um\S*\s*$} [dict get $kl desc $wk] -> dlim]} {
        verdict 0 "fault $block/$name: the KLayout deck has no rule $wk with a limit"
        continue
      }
      if {abs($dlim-$lim) > 1e-9} {
        verdict 0 "fault $block/$name: the engine's $k limit on [dict get $f layer] is $lim um, the KLayout deck states $dlim um for $wk"
        continue
      }
    }
    set vals [list [fmt3 [expr {[dict exists $f to] ? [dict get $f to] : $lim - 0.005}]] [fmt3 $lim]]
    set c ${cell}__${name}__past
    if {![info exists mres($c)]} { verdict 0 "fault $block/$name ($desc): Magic did not check the planted copy"; continue }
    lassign [copy_rules $c [array get mres] $kl] m kk
    set ok [expr {$klok && [dict keys $m] eq [list $wm] && [dict keys $kk] eq [list $wk]}]
    set what "$desc, to [lindex $vals 0] um (limit $lim um)"
    if {$ok} {
      verdict 1 "fault $block/$name ($what): caught by both decks and nothing else: [show $m $kk]"
    } elseif {!$klok} {
      verdict 0 "fault $block/$name ($what): KLayout gave no result ([dict get $kl error]); [show $m $kk]"
    } else {
      verdict 0 "fault $block/$name ($what): expected Magic $wm and KLayout $wk only, got [show $m $kk]"
    }
    set c ${cell}__${name}__at
    if {![info exists mres($c)]} { verdict 0 "fault $block/$name at the limit: Magic did not check the copy"; continue }
    lassign [copy_rules $c [array get mres] $kl] m kk
    set ok [expr {$klok && ![dict size $m] && ![dict size $kk]}]
    set same [expr {[dict get $site($name) at] eq "" ? ", the unmodified geometry" : ""}]
    verdict $ok "fault $block/$name at the limit ([lindex $vals 1] um$same): [expr {$ok ? "neither deck reports anything" : "reported: [show $m $kk]"}]"
  }
}

proc step_faults {} {
  global bld block top features lvs_kinds drc_kinds
  set t0 [now]
  source [file join $bld mag features.tcl]
  file delete -force [file join $bld faults]
  set names [manifest::get layout_faults]
  if {![llength $names]} { verdict 0 "layout $block faults: the manifest plants no layout fault"; return }
  set drc {}; set lvs {}
  foreach name $names {
    set f [manifest::lfault $name]
    set k [fault_kind $name $f]
    set e [expr {[dict exists $f expect] ? [dict get $f expect] : ""}]
    if {[lindex $e 0] eq "drc" && [llength $e] == 3 && $k in $drc_kinds} {
      lappend drc $name
    } elseif {[lindex $e 0] eq "lvs" && [llength $e] == 2 && $k in $lvs_kinds && [lindex $e 1] in $::lvs_term_names} {
      lappend lvs $name
    } else {
      verdict 0 "fault $block/$name: kind '$k' with expect '$e' is not a layout fault the flow knows (DRC kinds [join $drc_kinds {, }] with expect {drc MAGIC-RULE KLAYOUT-RULE}; LVS kinds [join $lvs_kinds {, }] with expect {lvs TERM}, TERM one of [join $::lvs_term_names {, }])"
    }
  }
  if {[llength $drc]} { faults_drc $drc }
  set t1 [now]
  if {[llength $lvs]} { faults_lvs $lvs }
  puts "layout $block faults: [llength $drc] DRC and [llength $lvs] LVS cases in [format %.1f [expr {([now]-$t0)/1000.0}]] s (DRC [format %.1f [expr {($t1-$t0)/1000.0}]] s, LVS [format %.1f [expr {([now]-$t1)/1000.0}]] s)"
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
