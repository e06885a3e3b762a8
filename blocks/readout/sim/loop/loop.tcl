# loop.tcl -- bench loop: loop gains of the transistor CSA and VGA with
# Tian's method, every corner of the mode, on the schematic view (sch) or on
# the extracted layout (pex).
#
# View sch: the loop is opened in a COPY of each block's netlist
# (build/readout/netlist/sch/, written by tcl/netlist.tcl) with tcl/netedit.tcl: the
# drains of the core output devices (M5/M7 on outp, M6/M8 on outn) move to new
# pins aop/aon, and the bench (tb_loop_csa.sch, tb_loop_vga.sch) puts the Tian
# probes between aop/aon and outp/outn.  Everything else stays on outp/outn:
# C1 or C3, the output caps, the reset switches, the CM sensing, the load.
# The copies are written to <base>/sim/loop/net/ as subckts csa_loop and
# vga_loop and replace the block's netlist in the decks (job key 'override').
#
# View pex: build/readout/netlist/pex/readout.spice is the whole readout, flat, with
# devices X0, X1, ... and internal nodes named after the schematic (xcsa.f1,
# csap = CSA outp, vgap = VGA outp, ...).  The readout is kept WHOLE (bias,
# CSA, VGA, samplers, all parasitic capacitances) and the block not under
# test is held in a harmless state by the bench (tb_loop_pex.sch):
#   - CSA under test: the VGA is in reset (r2 high, gain code 00), so the
#     CSA output sees the real VGA input network (R_bw_lim + C2, extracted)
#     into a real virtual ground instead of the ideal vcmo of tb_loop_csa;
#   - VGA under test: the CSA is in reset (r1 high): its outputs sit at its
#     input common mode (~vcmi) with a low impedance, the ideal vcmi sources
#     of tb_loop_vga; behind R_bw_lim (~800 k) the difference does not matter;
#   - sampler I tracks (si high: its csamp and switches load the VGA, the
#     csamp of tb_loop_vga), sampler Q holds;
#   - the blocks get their bias from the readout's own bias block (IBIAS =
#     iref), not the ideal iref per block of the schematic benches: a
#     difference of a few per cent in the bias currents (mirror ratio 1:1).
# The loop is opened in a copy of the flat netlist (subckt readout_loop):
# the four cascode devices are found by their connections (type, drain/source
# pair -- extraction may swap drain and source --, gate), each must match
# exactly once; their terminals on the output node move to aop/aon, and the
# output nodes are brought out as pins outp/outn.  The 1 G DC leaks (CSA: inp
# to csap, as RLP/RLN of tb_loop_csa; VGA: across C3) go into the copy.
# Decks and results of each view go under build/readout/<view>/ (tcl/bench.tcl).
#
# loop.ctl.spice makes four AC runs (differential and common-mode voltage and
# current injection); T is formed by the engine's loop-gain analysis
# (tcl/loopgain.tcl).  A known loop (tb_loop_tian.sch) is
# measured the same way and held to its closed form: if the computation or the
# probes were wrong, the bench fails.
#
# Figures (build/readout/<view>/results/loop.tsv), per corner, the same names for both views:
#   pm_<loop> (deg), ugf_<loop> (Hz) where |T| crosses 1;
#   tmax_<loop> (dB): largest |T|, for the loop meant to stay below 1 (CSA
#   differential loop in reset: the output short), where a phase margin is
#   not defined; where it does cross 1 its pm_/ugf_ are reported as well;
#   mm_<loop> (dB): modulus margin min |1 + T|, the closest approach of T to
#   -1, defined for every loop (>= -6 dB: PM >= 29 deg and GM >= 6 dB);
#   t6k_csa_dm_int (dB): |T| at the 6 kHz carrier (virtual-ground quality);
#   pm_vga_cm: worst VGA common-mode margin over the four configurations;
#   tian_* (corner tt): errors of the method check.
# Usage: tclsh loop.tcl [short|full] [sch|pex] [-corners SET|LIST] [-fault NAME]
source [file join [file dirname [info script]] .. .. .. .. tcl bench.tcl]
source [file join $::ROOT tcl loopgain.tcl]
namespace import loopgain::*
bench::start loop $argv
set view [bench::view]
set here [bench::here]
set ctl [file join $here loop.ctl.spice]
set problems {}
proc problem {msg} { lappend ::problems $msg; puts stderr "   PROBLEM: $msg" }
set loopgain::problem_cmd problem
proc read_loop {job} { loopgain::read [file join [bench::dir] $job tian.txt] }
proc check {cond msg} { if {![uplevel 1 [list expr $cond]]} { bench::die "loop: $msg" } }

# ---- open the loops in copies of the transistor netlists -------------------
set netdir [file join [bench::dir] net]
file mkdir $netdir
# rename the subckt and append ports (a header edit netedit does not offer)
proc retitle {linesVar sub new ports} {
  upvar $linesVar lines
  lassign [netedit::body $lines $sub] a b
  set h [lindex $lines [expr {$a-1}]]
  lset lines [expr {$a-1}] [join [list .subckt $new {*}[lrange $h 2 end] {*}$ports] " "]
}
# instances of $sub with a terminal on $net
proc on_net {lines sub net} {
  lassign [netedit::body $lines $sub] a b
  set r {}
  for {set i $a} {$i <= $b} {incr i} {
    set toks [lindex $lines $i]
    if {![regexp {^[a-zA-Z]} [lindex $toks 0]]} continue
    foreach p [netedit::nodepos $toks] {
      if {[lindex $toks $p] eq $net} { lappend r [lindex $toks 0]; break }
    }
  }
  return [lsort $r]
}
proc open_loop {blk new leak} {
  # under a planted fault (-fault) the loop is opened in the faulted copy
  set src [bench::netlist sch $blk]
  set lines [netedit::read $src]
  set before(p) [on_net $lines $blk outp]; set before(n) [on_net $lines $blk outn]
  # the core drains: the cascodes M5/M7 (p side) and M6/M8 (n side);
  # netedit errors out if an instance or its terminal on the net is missing
  foreach {inst net new_net} {XM5 outp aop XM7 outp aop XM6 outn aon XM8 outn aon} {
    netedit::rename_node lines $blk $inst $net $new_net
  }
  # DC-only leak across the VGA's C3 (the summing node has no DC path in
  # integration); noiseless, 1 G: its pole is far below the crossover
  foreach {side sum} $leak {
    check {[llength [on_net $lines $blk $sum]] >= 2} "$blk has no summing node '$sum'"
    netedit::add lines $blk "RLK$side $sum out$side 1G noisy=0"
  }
  retitle lines $blk $new {aop aon}
  # assertions: exactly the four core drains moved, nothing else
  check {[on_net $lines $new aop] eq {XM5 XM7}} "$new: aop is on [on_net $lines $new aop]"
  check {[on_net $lines $new aon] eq {XM6 XM8}} "$new: aon is on [on_net $lines $new aon]"
  foreach s {p n} d [list {XM5 XM7} {XM6 XM8}] {
    set want {}
    foreach x $before($s) { if {$x ni $d} { lappend want $x } }
    foreach {side sum} $leak { if {$side eq $s} { lappend want RLK$side } }
    set want [lsort $want]
    check {[on_net $lines $new out$s] eq $want} "$new: out$s is on [on_net $lines $new out$s], expected $want"
    check {[llength $want] >= 3} "$new: out$s keeps too few elements ($want)"
  }
  set f [file join $::netdir $new.spice]
  netedit::write $f $lines
  return $f
}
# ---- view pex: open the loop in a copy of the flat extracted readout --------
# element lines of .subckt readout as {name type d g s b} for the MOSFETs
proc pex_mos {lines} {
  lassign [netedit::body $lines readout] a b
  set r {}
  for {set i $a} {$i <= $b} {incr i} {
    set toks [lindex $lines $i]
    if {![string match -nocase x* [lindex $toks 0]]} continue
    set np [netedit::nodepos $toks]
    set model [lindex $toks [expr {[lindex $np end]+1}]]
    if {[llength $np] != 4} continue
    if {[string match *nfet_01v8* $model]} { set t n } elseif {[string match *pfet_01v8* $model]} { set t p } else continue
    lappend r [list [lindex $toks 0] $t {*}[lrange $toks 1 4]]
  }
  return $r
}
# the one MOSFET of type t with drain/source {out src} (either order) and gate g
proc pex_find {mos t out src g what} {
  set hit {}
  foreach m $mos {
    lassign $m name mt d gg s
    if {$mt eq $t && [lsort [list $d $s]] eq [lsort [list $out $src]]} { lappend hit $m }
  }
  check {[llength $hit] == 1} "pex: $what: [llength $hit] ${t}fet(s) between $out and $src ([join [lmap h $hit {lindex $h 0}] {, }]), expected exactly one"
  lassign [lindex $hit 0] name mt d gg s
  check {$gg eq $g} "pex: $what: $name has its gate on $gg, expected $g"
  return $name
}
proc open_loop_pex {blk leak} {
  set src [bench::netlist pex readout]
  set lines [netedit::read $src]
  set x x$blk
  set outp ${blk}p; set outn ${blk}n
  set mos [pex_mos $lines]
  # the core drains: the cascodes M5/M7 (p side) and M6/M8 (n side)
  set dev(p) [list [pex_find $mos p $outp $x.f1 $x.vbpc "$blk M5"] [pex_find $mos n $outp $x.s1 $x.vbnc "$blk M7"]]
  set dev(n) [list [pex_find $mos p $outn $x.f2 $x.vbpc "$blk M6"] [pex_find $mos n $outn $x.s2 $x.vbnc "$blk M8"]]
  foreach s {p n} {
    set before($s) [on_net $lines readout [set out$s]]
    check {[llength $before($s)] >= 4} "pex: $blk out$s ([set out$s]) has only $before($s)"
    foreach d $dev($s) { netedit::rename_node lines readout $d [set out$s] ao$s }
  }
  # 1 G noiseless DC leaks (as in the schematic benches); the nodes must exist
  foreach {side a} $leak {
    set b [set out$side]
    check {[llength [on_net $lines readout $a]] >= 2} "pex: no node '$a' in the extracted readout"
    netedit::add lines readout "RLK$side $a $b 1G noisy=0"
  }
  lassign [netedit::body $lines readout] a b
  set h [lindex $lines [expr {$a-1}]]
  check {[llength $h] == 17} "pex: unexpected readout header: $h"
  lset lines [expr {$a-1}] [join [list .subckt readout_loop {*}[lrange $h 2 end] $outp $outn aop aon] " "]
  # assertions: exactly the four core drains moved, nothing else
  foreach s {p n} {
    check {[on_net $lines readout_loop ao$s] eq [lsort $dev($s)]} "pex $blk: ao$s is on [on_net $lines readout_loop ao$s], expected $dev($s)"
    set want {}
    foreach e $before($s) { if {$e ni $dev($s)} { lappend want $e } }
    foreach {side _} $leak { if {$side eq $s} { lappend want RLK$side } }
    set want [lsort $want]
    check {[on_net $lines readout_loop [set out$s]] eq $want} "pex $blk: [set out$s] is on [on_net $lines readout_loop [set out$s]], expected $want"
  }
  puts "   pex $blk: cascodes $dev(p) (outp $outp), $dev(n) (outn $outn) opened onto aop/aon"
  set f [file join $::netdir readout_${blk}_loop.spice]
  netedit::write $f $lines
  return $f
}
if {$view eq "sch"} {
  set csa_net [open_loop csa csa_loop {}]
  set vga_net [open_loop vga vga_loop {p ap n an}]
} else {
  # CSA: the leak from input to output (RLP/RLN of tb_loop_csa); VGA: across C3
  set csa_net [open_loop_pex csa {p inp n inn}]
  set vga_net [open_loop_pex vga {p xvga.ap n xvga.an}]
}

# ---- jobs --------------------------------------------------------------------
set vars [dict create fmin 10 fmax 1e9 ppd 40]
# configuration: tb, .param overrides, loops {dm|cm figure-tag kind}
# kind pm: |T| must cross 1 (phase margin, UGF); tmax: stays below 1
set configs {
  csa_int    {tb tb_loop_csa params {rst 0}             loops {dm {csa_dm_int pm} cm {csa_cm_int pm}}}
  csa_rst    {tb tb_loop_csa params {rst 1}             loops {dm {csa_dm_rst tmax} cm {csa_cm_rst pm}}}
  vga_g1     {tb tb_loop_vga params {rst 0 gc1 0 gc0 0} loops {dm {vga_dm_g1 pm} cm {vga_cm_g1 pm}}}
  vga_g8     {tb tb_loop_vga params {rst 0 gc1 1 gc0 1} loops {dm {vga_dm_g8 pm} cm {vga_cm_g8 pm}}}
  vga_rst    {tb tb_loop_vga params {rst 1 gc1 0 gc0 0} loops {dm {vga_dm_rst pm} cm {vga_cm_rst pm}}}
  vga_rst_g8 {tb tb_loop_vga params {rst 1 gc1 1 gc0 1} loops {dm {vga_dm_rst_g8 pm} cm {vga_cm_rst_g8 pm}}}
}
set corners [bench::corner_names]
set jobs {}
foreach c $corners {
  dict for {cfg d} $configs {
    # the opened copy replaces the block's netlist in the deck
    set csa [string match csa* $cfg]
    if {$view eq "sch"} {
      set over [expr {$csa ? [list csa $csa_net] : [list vga $vga_net]}]
      set tb [dict get $d tb]; set params [dict get $d params]
    } else {
      # the whole extracted readout; the block not under test in reset
      set over [list readout [expr {$csa ? $csa_net : $vga_net}]]
      set tb tb_loop_pex
      set params [dict merge {gc1 0 gc0 0 trk 1} [dict remove [dict get $d params] rst] \
          [expr {$csa ? [list rst1 [dict get $d params rst] rst2 1] : [list rst1 1 rst2 [dict get $d params rst]]}]]
    }
    lappend jobs [dict create name ${cfg}_$c tb $tb view $view corner $c \
        params $params vars $vars ctl $ctl override $over]
  }
}
# the known loop (linear, no models needed: view beh, no .lib)
set tian [dict create tgd 2e-3 tgc 0.5e-3 tr1 100e3 tc1 1e-12 tr2 50e3 tc2 2e-12]
lappend jobs [dict create name tian tb tb_loop_tian view beh corner tt params $tian \
    vars [dict create fmin 1e3 fmax 1e9 ppd 40] ctl $ctl]
bench::run $jobs

# ---- method check on the known loop ------------------------------------------
# T(s) = g R1 / (s C2 R1 + (1 + s R2 C2)(1 + s R1 C1))
proc T_known {g f} {
  dict with ::tian {}
  set w [expr {2*acos(-1)*$f}]
  set den [c+ [list 0 [expr {$w*$tc2*$tr1}]] [c* [list 1 [expr {$w*$tr2*$tc2}]] [list 1 [expr {$w*$tr1*$tc1}]]]]
  c/ [list [expr {$g*$tr1}] 0] $den
}
proc known_ugf_pm {g} {
  set lo 1e3; set hi 1e10
  for {set i 0} {$i < 200} {incr i} {
    set m [expr {sqrt($lo*$hi)}]
    if {[cabs [T_known $g $m]] > 1} { set lo $m } else { set hi $m }
  }
  return [list $lo [expr {180+[carg [T_known $g $lo]]}]]
}
set L [read_loop tian]
if {![llength $L]} {
  problem "method check: no data from the known loop"
  foreach f {tian_err_db tian_err_deg tian_ugf_err tian_pm_err tian_tv_dev} u {dB deg % deg dB} { bench::result $f tt nan $u }
} else {
  lassign $L fr dm cm tv
  set edb 0.0; set edeg 0.0; set eugf 0.0; set epm 0.0; set tvdev 0.0
  foreach T [list $dm $cm] g [list [dict get $tian tgd] [dict get $tian tgc]] mode {dm cm} {
    foreach f $fr t $T v $tv {
      set k [T_known $g $f]
      set edb [expr {max($edb, abs(20*log10([cabs $t]/[cabs $k])))}]
      set d [expr {[carg $t]-[carg $k]}]
      set d [expr {$d - 360*round($d/360.0)}]
      set edeg [expr {max($edeg, abs($d))}]
      if {$mode eq "dm"} { set tvdev [expr {max($tvdev, abs(20*log10([cabs $v]/[cabs $k])))}] }
    }
    set a [analyse "known loop $mode" $fr $T]
    lassign [known_ugf_pm $g] fu pmu
    set eugf [expr {max($eugf, abs(100*([dict get $a ugf]/$fu-1)))}]
    set epm [expr {max($epm, abs([dict get $a pm]-$pmu))}]
    puts [format "   known loop %s: UGF %.4g Hz (exact %.4g), PM %.2f deg (exact %.2f)" $mode [dict get $a ugf] $fu [dict get $a pm] $pmu]
  }
  bench::result tian_err_db tt $edb dB
  bench::result tian_err_deg tt $edeg deg
  bench::result tian_ugf_err tt $eugf %
  bench::result tian_pm_err tt $epm deg
  bench::result tian_tv_dev tt $tvdev dB
  puts [format "   method check: |T| error %.2e dB, phase %.2e deg, UGF %.3f %%, PM %.3f deg; voltage-only estimate off by %.2f dB" $edb $edeg $eugf $epm $tvdev]
  # the exact solution: only rounding; crossings are interpolated (40 points/decade)
  if {!($edb < 1e-3 && $edeg < 1e-2)} { problem "method check: Tian T differs from the closed form" }
  if {!($eugf < 0.5 && $epm < 0.2)} { problem "method check: UGF/PM interpolation off" }
  # the known loop must be one where ignoring loading is visibly wrong
  if {!($tvdev > 1)} { problem "method check: the known loop does not load its probe enough to discriminate" }
}

proc num {f v} { if {[string is double -strict $v] && $v ne "nan"} { return [format $f $v] }; return - }
# ---- the amplifiers --------------------------------------------------------------
foreach c $corners {
  set cmpm {}
  dict for {cfg d} $configs {
    set job ${cfg}_$c
    set L [read_loop $job]
    set opf [file join [bench::dir] $job op.txt]
    if {[file exists $opf]} {
      set op [bench::read_values $opf]
      set vdd [bench::corner_get $c vdd]
      set vop [dict get $op vop]; set von [dict get $op von]
      if {abs($vop-$von) > 0.05 || min($vop,$von) < 0.25 || max($vop,$von) > $vdd-0.25} {
        problem "$job: operating point outp $vop V, outn $von V"
      }
    }
    foreach {mode spec} [dict get $d loops] {
      lassign $spec tag kind
      if {![llength $L]} {
        set a [dict create ugf nan pm nan tmax nan t6k nan ncross 0 mm nan]
      } else {
        set a [analyse "$tag $c" [lindex $L 0] [lindex $L [expr {$mode eq "dm" ? 1 : 2}]]]
      }
      if {$kind eq "tmax"} {
        bench::result tmax_$tag $c [dict get $a tmax] dB
        # where it does reach 1 after all, its margin is defined: report it too
        if {[dict get $a ncross]} {
          puts "   note: $tag $c reaches |T| = 1 (UGF [num %.3g [dict get $a ugf]] Hz, PM [num %.1f [dict get $a pm]] deg)"
          bench::result pm_$tag $c [dict get $a pm] deg
          bench::result ugf_$tag $c [dict get $a ugf] Hz
        }
      } else {
        bench::result pm_$tag $c [dict get $a pm] deg
        bench::result ugf_$tag $c [dict get $a ugf] Hz
        if {![dict get $a ncross]} {
          bench::result tmax_$tag $c [dict get $a tmax] dB
          problem "$tag $c: |T| never crosses 1 (max [format %.1f [dict get $a tmax]] dB)"
        }
      }
      bench::result mm_$tag $c [dict get $a mm] dB
      if {$tag eq "csa_dm_int"} { bench::result t6k_$tag $c [dict get $a t6k] dB }
      if {[string match vga_cm* $tag]} { lappend cmpm [dict get $a pm] }
      puts [format "   %-8s %-14s UGF %9s Hz  PM %6s deg  max|T| %6s dB  min|1+T| %6s dB" $c $tag \
          [num %.3g [dict get $a ugf]] [num %.1f [dict get $a pm]] [num %.1f [dict get $a tmax]] [num %.1f [dict get $a mm]]]
    }
  }
  # worst VGA common-mode margin; undefined if any configuration has none
  set ok [expr {[llength $cmpm] == 4 && "nan" ni $cmpm}]
  bench::result pm_vga_cm $c [expr {$ok ? [tcl::mathfunc::min {*}$cmpm] : "nan"}] deg
}
bench::finish
if {[llength $problems]} {
  puts stderr "ERROR: bench loop: [llength $problems] problem(s):"
  foreach p $problems { puts stderr "  $p" }
  exit 1
}
