# test_spec.tcl -- the specification is pinned (tcl/specpin.tcl): the tables
# to the requirements' figures, the engine's corners to the specification's,
# make test's corners to the specification's short set.
#
# First specpin on this tree: no findings.  Then planted changes, each a
# scripted change of a copy of what specpin reads (tcl/, spec/, and of every
# block its manifest, parameter file and spec/) under build/tests/spec/<case>/:
# each easing must fail with the finding that names it and no other, and a
# change at or inside the pin must pass.  A plain copy of the tree (the
# baseline) must have no finding, so that every case's findings are its own.
# pool: slot 5
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl manifest.tcl]
puts "test_spec"
set t0 [clock milliseconds]
set sp [list [info nameofexecutable] [file join $::ROOT tcl specpin.tcl]]
set out_dir [file join $::ROOT build tests spec]
file delete -force $out_dir

# the finding lines of a specpin output
proc findings {out} { lmap l [split $out \n] { expr {[string match "FINDING *" $l] ? $l : [continue]} } }
proc show {out} { foreach l [split [string trim $out] \n] { if {$l ne "child process exited abnormally"} { puts "    $l" } } }

# ---- this tree ---------------------------------------------------------------------
lassign [run {*}$sp] code out
puts "  this tree:"; show $out
record [expr {$code == 0}] "spec pin: this tree has no finding (specpin exit 0)" \
  "exit $code: [join [findings $out] {; }]"

# ---- the copies ------------------------------------------------------------------------
proc copy_tree {dst} {
  file delete -force $dst
  file mkdir $dst [file join $dst blocks]
  foreach d {tcl spec} { file copy [file join $::ROOT $d] [file join $dst $d] }
  foreach b [manifest::blocks] {
    manifest::load $b
    set bd [file join $dst blocks $b]
    file mkdir $bd
    foreach f [list manifest.tcl [manifest::get params] spec] { file copy [file join [manifest::dir $b] $f] [file join $bd $f] }
  }
}
# a scripted change: FROM must occur exactly once in the copy's FILE
proc edit {dir file from to} {
  set f [file join $dir $file]
  set t [util::slurp $f]
  set n 0; set i 0
  while {[set i [string first $from $t $i]] >= 0} { incr n; incr i }
  if {$n != 1} { error "$file: '$from' occurs $n times" }
  util::spit $f [string map [list $from $to] $t]
}
set base [file join $out_dir base]
copy_tree $base
lassign [run {*}$sp -root $base] code out
puts "  baseline (a plain copy of this tree):"; show $out
set base_ok [record [expr {$code == 0 && ![llength [findings $out]]}] "spec pin: the baseline copy has no finding (exit 0)" \
  "exit $code: [join [findings $out] {; }]"]

# A case: name, what it changes, the edits {file from to ...}, the patterns
# of which each must match a finding ('must'), the patterns one of which
# every finding must match ('only'); no patterns: the case must pass.
set R blocks/readout/spec/readout.tcl
set RB blocks/readout/spec/readout_beh.tcl
set P blocks/readout/params.spice
set CE tcl/corners.tcl
set CS spec/corners.tcl
set M blocks/readout/manifest.tcl
set cases [list \
  idd_max "idd max 350 -> 400 (limit raised)" \
    [list $R "max 350\n  cond \"whole" "max 400\n  cond \"whole"] \
    {"*row idd: max 400 is wider than the pinned <= 350 (spec/requirements.tcl require current)"} \
    {"* row idd: max 400 *"} \
  idd_just_past "idd max 350 -> 350.001 (just past the pin)" \
    [list $R "max 350\n  cond \"whole" "max 350.001\n  cond \"whole"] \
    {"*row idd: max 350.001 is wider than the pinned <= 350 *"} {"* row idd: max 350.001 *"} \
  idd_rc_none "idd marked 'rc none' (taken off the MOS x R/C corners of make test)" \
    [list $R "max 350\n  cond \"whole" "max 350\n  rc none\n  cond \"whole"] \
    {"*row idd: 'rc none' takes it off the MOS x R/C corners of make test (spec/requirements.tcl require current)"} \
    {"* row idd: 'rc none' *"} \
  idd_inside "idd max 350 -> 340 (inside the pin)" \
    [list $R "max 350\n  cond \"whole" "max 340\n  cond \"whole"] {} {} \
  noise_min "noise_vs_beh min -1.5 -> -1.6 (band widened below)" \
    [list $R "corners pvt min -1.5 max 1.5" "corners pvt min -1.6 max 1.5"] \
    {"*row noise_vs_beh: min -1.6 is wider than the pinned >= -1.5 (spec/requirements.tcl require noise)"} \
    {"* row noise_vs_beh: min -1.6 *"} \
  noise_max "noise_vs_beh max 1.5 -> 1.6 (band widened above)" \
    [list $R "corners pvt min -1.5 max 1.5" "corners pvt min -1.5 max 1.6"] \
    {"*row noise_vs_beh: max 1.6 is wider than the pinned <= 1.5 (spec/requirements.tcl require noise)"} \
    {"* row noise_vs_beh: max 1.6 *"} \
  noise_min_none "noise_vs_beh min -1.5 -> none (lower limit dropped)" \
    [list $R "corners pvt min -1.5 max 1.5" "corners pvt min none max 1.5"] \
    {"*row noise_vs_beh: min 'none' is not a number, pinned a number >= -1.5 *"} {"* row noise_vs_beh: min 'none' *"} \
  noise_inside "noise_vs_beh band +-1.5 -> +-1.4 (inside on both sides)" \
    [list $R "corners pvt min -1.5 max 1.5" "corners pvt min -1.4 max 1.4"] {} {} \
  vdd_max "vdd row max 1.98 -> 2.0" \
    [list $R "min 1.62 max 1.98" "min 1.62 max 2.0"] \
    {"*row vdd: max 2.0 is wider than the pinned <= 1.98 (spec/requirements.tcl require supply)"} {"* row vdd: max 2.0 *"} \
  required_none "vdd row's required \"1.8 V\" -> none" \
    [list $R {figure vdd required "1.8 V"} {figure vdd required none}] \
    {"*row vdd: required 'none', pinned '1.8 V' (spec/requirements.tcl require supply)"} {"* row vdd: required 'none'*"} \
  noise_corners "noise_vs_beh corners pvt -> tt" \
    [list $R "corners pvt min -1.5 max 1.5" "corners tt min -1.5 max 1.5"] \
    {"*row noise_vs_beh: corners 'tt', pinned 'pvt' (spec/requirements.tcl require noise)"} {"* row noise_vs_beh: corners 'tt'*"} \
  eq8_text "dev8's max expression widened (2 x the known error of eq. (8))" \
    [list $RB {max {chi2_hi_db($n, 0.999) + abs($aerr8)}} {max {chi2_hi_db($n, 0.999) + 2*abs($aerr8)}}] \
    {"*row dev8: max 'chi2_hi_db($n, 0.999) + 2?abs($aerr8)', pinned the text 'chi2_hi_db($n, 0.999) + abs($aerr8)' (spec/requirements.tcl require eq8)"} \
    {"* row dev8: max *"} \
  row_renamed "idd_q row renamed idd_quiet (a pinned row gone, its required figure unpinned)" \
    [list $R "figure idd_q required" "figure idd_quiet required"] \
    {"*row idd_q: no row of that figure, pinned one (spec/requirements.tcl require current)" "*row idd_quiet: required '<= 350 uA', but no require of spec/requirements.tcl pins it"} \
    {"* row idd_q*"} \
  unpinned "gain_err given a required figure that no require pins" \
    [list $R "figure gain_err required none" "figure gain_err required \"1 %\""] \
    {"*row gain_err: required '1 %', but no require of spec/requirements.tcl pins it"} {"* row gain_err: *"} \
  ileak_tol "ileak_tol 1n -> 0.5n" \
    [list $P ".param ileak_tol = 1n " ".param ileak_tol = 0.5n "] \
    {"FINDING blocks/readout/params.spice parameter ileak_tol: 5e-10, pinned >= 1e-9 (spec/requirements.tcl require leakage)"} \
    {"*parameter ileak_tol: 5e-10*"} \
  ileak_just_past "ileak_tol 1n -> 0.999n (just past)" \
    [list $P ".param ileak_tol = 1n " ".param ileak_tol = 0.999n "] \
    {"*parameter ileak_tol: 9.99e-10, pinned >= 1e-9 *"} {"*parameter ileak_tol: 9.99e-10*"} \
  ileak_inside "ileak_tol 1n -> 2n (above the pin)" \
    [list $P ".param ileak_tol = 1n " ".param ileak_tol = 2n "] {} {} \
  supply_moved "a supply extreme moved: ss_hot vdd 1.62 -> 1.65 in tcl/corners.tcl" \
    [list $CE "corners::corner ss_hot  {lib ss temp 125 vdd 1.62}" "corners::corner ss_hot  {lib ss temp 125 vdd 1.65}"] \
    {"FINDING tcl/corners.tcl corner ss_hot: vdd 1.65, spec/corners.tcl 1.62"} {"* corner ss_hot: vdd 1.65*"} \
  temp_moved "a temperature extreme moved: ff_cold -40 -> -30 C in tcl/corners.tcl" \
    [list $CE "corners::corner ff_cold {lib ff temp -40 vdd 1.98}" "corners::corner ff_cold {lib ff temp -30 vdd 1.98}"] \
    {"FINDING tcl/corners.tcl corner ff_cold: temp -30, spec/corners.tcl -40"} {"* corner ff_cold: temp -30*"} \
  short_drop "ss_hot dropped from the short set of tcl/corners.tcl" \
    [list $CE "corners::set_ short   {tt ss_hot ff_cold" "corners::set_ short   {tt ff_cold"] \
    {"FINDING tcl/corners.tcl set short: lacks ss_hot of spec/corners.tcl cornerset short *"
     "*table readout view sch row idd (bench chain, corners pvt): make test checks it at ff_cold hh_hot_lv ss_cold_hh tt, not at ss_hot of spec/corners.tcl cornerset short *"} \
    {"*set short: lacks ss_hot *" "*view sch row * not at ss_hot of spec/corners.tcl cornerset short (the view's corners: short {tt ff_cold ss_cold_hh hh_hot_lv mc})"} \
  short_more "ss_cold added to the short set of tcl/corners.tcl (more than the specification's)" \
    [list $CE "corners::set_ short   {tt ss_hot ff_cold" "corners::set_ short   {tt ss_hot ss_cold ff_cold"] {} {} \
  full_drop "a PVT corner dropped from the full set: fs_hot out of the mos set of tcl/corners.tcl" \
    [list $CE "sf_hot fs_hot sf_cold" "sf_hot sf_cold"] \
    {"FINDING tcl/corners.tcl set corners: lacks fs_hot (in spec/corners.tcl cornerset corners)"
     "FINDING tcl/corners.tcl set full: lacks fs_hot (in spec/corners.tcl cornerset full)"} {"*: lacks fs_hot *"} \
  rc_swap "ss_hot_hh's R/C corner hh -> hl in tcl/corners.tcl" \
    [list $CE "corners::corner ss_hot_hh  {lib ss rc hh" "corners::corner ss_hot_hh  {lib ss rc hl"] \
    {"FINDING tcl/corners.tcl corner ss_hot_hh: rc hl, spec/corners.tcl hh"} {"* corner ss_hot_hh: rc hl*"} \
  corner_renamed "a corner of the specification missing: ll_cold_hv renamed ll_cold in tcl/corners.tcl" \
    [list $CE "corners::corner ll_cold_hv {" "corners::corner ll_cold {" $CE "hh_hot_lv ll_cold_hv ss_hot_hh" "hh_hot_lv ll_cold ss_hot_hh"] \
    {"FINDING tcl/corners.tcl corner ll_cold_hv: missing *" "FINDING tcl/corners.tcl set corners: lacks ll_cold_hv *" "FINDING tcl/corners.tcl set full: holds ll_cold, *"} \
    {"* ll_cold_hv*" "* ll_cold,*"} \
  mc_lib "the Monte Carlo corner without the mismatch models: mc lib tt_mm -> tt in tcl/corners.tcl" \
    [list $CE "corners::corner mc      {lib tt_mm" "corners::corner mc      {lib tt"] \
    {"FINDING tcl/corners.tcl corner mc: lib tt, spec/corners.tcl tt_mm"} {"* corner mc: lib tt,*"} \
  compose_swap "corners::compose maps the capacitor's h to low (and l to high)" \
    [list $CE {set k $word([string index $rc 1])} {set k [string map {h low l high} [string index $rc 1]]}] \
    [lmap p {{tt hh} {tt ll} {tt hl} {tt lh} {ss hh} {ss ll} {ff hh} {ff ll}} {
      lassign $p m rc
      set r [string map {h high l low} [string index $rc 0]]; set c [string map {h high l low} [string index $rc 1]]; set x [string map {high low low high} $c]
      set _ "FINDING tcl/corners.tcl corners::compose $m $rc *: the composed library includes continuous/parameters_cap_$x.spice rescap/res_${r}__cap_$x.spice rescap/res_${r}__cap_${x}__lin.spice and not continuous/parameters_cap_$c.spice *"
    }] \
    {"FINDING tcl/corners.tcl corners::compose * * (the corners *): the composed library includes continuous/parameters_cap_* and not continuous/parameters_cap_*"} \
  spec_rc_swapped "spec/corners.tcl: rc hl named {res low cap high} (against the kit's hl and the composition)" \
    [list $CS "rc hl {res high cap low}" "rc hl {res low cap high}"] \
    {"FINDING spec/corners.tcl rc hl {res low cap high}: names *, the kit's own section hl includes continuous/parameters_res_high.spice *"
     "FINDING tcl/corners.tcl corners::compose tt hl *: the composed library includes continuous/parameters_res_high.spice *"} \
    {"* rc hl *" "* corners::compose tt hl *"} \
  pex_narrow "the extracted view's CI corners of bench noise narrowed: pex_corners {tt}" \
    [list $M "bench noise          {views {sch pex} pex_short 1" "bench noise          {views {sch pex} pex_short 1 pex_corners {tt}"] \
    {"*table readout view pex row noise_vs_beh (bench noise, corners pvt): make test checks it at tt, not at ss_hot ff_cold ss_cold_hh hh_hot_lv of spec/corners.tcl cornerset short *; bench noise narrowed to pex_corners {tt})"} \
    {"*view pex row * (bench noise, corners pvt): make test checks it at tt, not at ss_hot ff_cold ss_cold_hh hh_hot_lv *; bench noise narrowed to pex_corners {tt})"} \
  ci_narrow_mc "the schematic's CI corners of bench chain narrowed to the five PVT corners: ci_corners without mc" \
    [list $M "bench chain          {views {sch pex} pex_short 1" "bench chain          {views {sch pex} pex_short 1 ci_corners {tt ss_hot ff_cold ss_cold_hh hh_hot_lv}"] \
    {"*table readout view sch row mc_offset_sigma (bench chain, corners mc): make test checks it at none, not at mc of spec/corners.tcl cornerset short *; bench chain narrowed to ci_corners {tt ss_hot ff_cold ss_cold_hh hh_hot_lv})"} \
    {"*table readout view sch row mc_* (bench chain, corners mc): make test checks it at none, not at mc *; bench chain narrowed to ci_corners *"} \
  spec_off_list "spec/corners.tcl: tt_lv's supply 1.62 -> 1.7 (a supply no list holds)" \
    [list $CS "corner tt_lv   {mos tt rc nom temp 27  vdd 1.62}" "corner tt_lv   {mos tt rc nom temp 27  vdd 1.7}"] \
    {"FINDING spec/corners.tcl corner tt_lv: vdd 1.7 is not one of the supplies {1.62 1.8 1.98}" "FINDING tcl/corners.tcl corner tt_lv: vdd 1.62, spec/corners.tcl 1.7"} \
    {"* corner tt_lv: vdd *"} \
  spec_unused "spec/corners.tcl: a supply 1.9 V listed that no corner uses" \
    [list $CS "supplies {1.62 1.8 1.98}" "supplies {1.62 1.8 1.9 1.98}"] \
    {"FINDING spec/corners.tcl supplies: 1.9 is used by no corner"} {"FINDING spec/corners.tcl supplies*"} \
  spec_short_extreme "spec/corners.tcl: ff_cold dropped from the short set (no corner at 1.98 V left)" \
    [list $CS "cornerset short {tt ss_hot ff_cold" "cornerset short {tt ss_hot"] \
    {"FINDING spec/corners.tcl cornerset short *: no corner at the vdd extreme 1.98"} {"*cornerset short *: no corner at the vdd extreme 1.98"} \
  spec_short_mc "spec/corners.tcl: the Monte Carlo dropped from the short set" \
    [list $CS "ss_cold_hh hh_hot_lv mc\}" "ss_cold_hh hh_hot_lv\}"] \
    {"FINDING spec/corners.tcl cornerset short *: no Monte Carlo corner (mc)"} {"*cornerset short *: no Monte Carlo corner*"} \
]

set produced {}
foreach {name what edits must only} $cases {
  set d [file join $out_dir $name]
  if {!$base_ok} { record 0 "spec pin: $name ($what)" "the baseline copy has findings: no case can be judged"; continue }
  file delete -force $d
  file copy $base $d
  if {[catch { foreach {f from to} $edits { edit $d $f $from $to } } err]} {
    record 0 "spec pin: $name: the scripted change applies" $err
    continue
  }
  lassign [run {*}$sp -root $d] code out
  set fl [findings $out]
  puts "  $name ($what):"; show $out
  lappend produced $name $fl
  if {![llength $must]} {
    record [expr {$code == 0 && ![llength $fl]}] "spec pin: $name ($what) passes (exit 0, no finding)" "exit $code: [join $fl {; }]"
    continue
  }
  record [expr {$code == 1}] "spec pin: $name ($what) fails (exit 1)" "exit $code: [lindex [split [string trim $out] \n] end]"
  foreach p $must {
    set hit [llength [lmap l $fl { expr {[string match $p $l] ? $l : [continue]} }]]
    record [expr {$hit > 0}] "spec pin: $name: a finding matches '$p'" "findings: [join $fl {; }]"
  }
  set stray [lmap l $fl { expr {[llength [lmap p $only { expr {[string match $p $l] ? 1 : [continue]} }]] ? [continue] : $l} }]
  record [expr {[llength $fl] && ![llength $stray]}] "spec pin: $name: every finding is the change's ([llength $fl] finding(s))" \
    "unexplained: [join $stray {; }]"
}
puts [format "  test_spec: %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
