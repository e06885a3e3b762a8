# specpin.tcl -- holds the specification to what pins it: the tables to the
# requirements' figures (spec/requirements.tcl), the engine's corners to the
# specification's corners (spec/corners.tcl), and what make test checks to
# the specification's short set.
#
#   tclsh tcl/specpin.tcl ?-root DIR?
#
# DIR (default: this tree) is the tree whose spec/, tcl/ and blocks/*/
# (manifest, parameter file, tables) are read; its tcl/ is the engine that
# is held (corners, manifest reader, checker).  Needs PDK_ROOT and PDK (the
# kit's combined model library, for the composed R/C libraries).
#
# a. Requirements.  Every 'require' of spec/requirements.tcl: each row it
#    names exists once in every table of that name the manifests hold (on
#    every view), carries exactly the required text and the pinned corners
#    (and no 'rc none': it is held at every corner of the short set),
#    and its limit is no wider than the pin (a pinned number: the row's
#    limit is a number on the pinned side of it; a pinned expression: the
#    row's text is identical); 'param': the block's parameter file holds the
#    constant at the minimum or above.  Every row whose 'required' is not
#    'none' is named by some 'require'.
# b. Corners.  spec/corners.tcl is consistent (every corner's MOS section,
#    R/C corner, temperature and supply are listed; every listed temperature
#    and supply is used; the set 'corners' is every corner, 'full' those and
#    the Monte Carlo; 'short' holds typical, the Monte Carlo and a corner at
#    each temperature and supply extreme).  Every corner of it exists in
#    tcl/corners.tcl with the same section, R/C corner, temperature and
#    supply; the engine's sets 'corners' and 'full' are exactly the
#    specification's, its 'short' holds at least the specification's; each
#    MOS x R/C pair the corners use, composed afresh by corners::compose,
#    includes exactly the kit's resistor and capacitor files that the R/C
#    corner names (and the MOS section's other files unchanged); where the
#    kit has a section of the R/C corner's own name, it includes the same.
# c. What make test holds.  For every block, table and view: the corners at
#    which make test checks each row -- the checker itself run on no results
#    (each row then a MISSING line per corner it is held at) with the corners
#    and narrowing make test gives it (manifest::test_corners,
#    manifest::test_narrow, which tcl/run.tcl uses) -- include every corner
#    of the specification's short set that the row's corners admit ('pvt':
#    the set without the Monte Carlo; a row marked 'rc none' the corners
#    with nominal R/C).
#
# Output: one line 'FINDING <file> ...' per finding (what, where, found
# against pinned), then one summary line.  Exit 0 without findings, 1 with
# any, 2 when a file cannot be read.
set root [file normalize [file join [file dirname [info script]] ..]]
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a {
    -root { set root [file normalize [lindex $argv [incr i]]] }
    default { puts stderr "usage: specpin.tcl ?-root DIR?"; exit 2 }
  }
}
set ::ROOT $root
foreach v {PDK_ROOT PDK} {
  if {![info exists ::env($v)]} { puts stderr "specpin: $v is not set (the kit is \$PDK_ROOT/\$PDK)"; exit 2 }
}
foreach f {util manifest corners spec params} { source [file join $::ROOT tcl $f.tcl] }
# an engine error becomes an error here: a composition that fails is a finding
proc util::die {msg {code 2}} { return -code error $msg }

set ::findings {}
proc finding {text} { lappend ::findings "FINDING $text" }
proc rel {path} {
  set p [file normalize $path]
  if {[string first $::ROOT/ $p] == 0} { return [string range $p [string length $::ROOT/] end] }
  return $p
}
proc num_eq {a b} {
  if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
  return [expr {$a eq $b}]
}
proc num_in {v list} { foreach x $list { if {[num_eq $v $x]} { return 1 } }; return 0 }
proc minus {a b} { lmap x $a { expr {$x in $b ? [continue] : $x} } }
proc fmtl {l} { expr {[llength $l] ? [join $l " "] : "none"} }

set REQ spec/requirements.tcl
set CS spec/corners.tcl
set CE tcl/corners.tcl
set scratch [file join $::ROOT build specpin [pid]]
file delete -force $scratch
file mkdir $scratch

if {[catch {

# ---- the tables the manifests hold ----------------------------------------------
# key {block file table} -> views, rows; files: {block file view} for part c
set tviews [dict create]; set trows [dict create]; set tfiles {}
foreach b [manifest::blocks] {
  manifest::load $b
  foreach s [manifest::get specs] {
    lassign $s file opts
    set view [dict get $opts view]
    set path [file join [manifest::dir $b] spec $file]
    lappend tfiles [list $b $path $view]
    foreach tbl [spec::read $path] {
      lassign $tbl tname title rows
      set key [list $b [rel $path] $tname]
      if {![dict exists $tviews $key] || $view ni [dict get $tviews $key]} { dict lappend tviews $key $view }
      dict set trows $key $rows
    }
  }
}
proc keys_of {tname} { lmap k [dict keys $::tviews] { expr {[lindex $k 2] eq $tname ? $k : [continue]} } }
proc where {key} { lassign $key b f t; return "$f table $t (views [join [dict get $::tviews $key] { }])" }

# ---- a. the requirements' figures ------------------------------------------------
proc limit_check {key fig side val pin rid} {
  set w "[where $key] row $fig"
  set src "$::REQ require $rid"
  if {[string is double -strict $pin]} {
    set op [expr {$side eq "min" ? ">=" : "<="}]
    if {![string is double -strict $val]} {
      finding "$w: $side '$val' is not a number, pinned a number $op $pin ($src)"
    } elseif {($side eq "min" && $val < $pin) || ($side eq "max" && $val > $pin)} {
      finding "$w: $side $val is wider than the pinned $op $pin ($src)"
    }
  } elseif {$val ne $pin} {
    finding "$w: $side '$val', pinned the text '$pin' ($src)"
  }
}
set req [spec::requirements [file join $::ROOT $REQ]]
set pinned {}
set nreq 0; set nrowchk 0; set nparam 0
dict for {rid d} [dict get $req requires] {
  incr nreq
  set blocks {}
  foreach r [dict get $d rows] {
    lassign $r tname fig rcorners
    lappend pinned [list $tname $fig]
    set keys [keys_of $tname]
    if {![llength $keys]} {
      finding "$REQ require $rid: table $tname (row $fig) is held on no view of any manifest"
      continue
    }
    foreach key $keys {
      lappend blocks [lindex $key 0]
      set hits [lmap row [dict get $trows $key] { expr {[dict get $row figure] eq $fig ? $row : [continue]} }]
      if {[llength $hits] != 1} {
        finding "[where $key] row $fig: [expr {[llength $hits] ? "[llength $hits] rows" : "no row"}] of that figure, pinned one ($REQ require $rid)"
        continue
      }
      incr nrowchk
      set row [lindex $hits 0]
      if {[dict get $row required] ne [dict get $d required]} {
        finding "[where $key] row $fig: required '[dict get $row required]', pinned '[dict get $d required]' ($REQ require $rid)"
      }
      if {[lsort [dict get $row corners]] ne [lsort $rcorners]} {
        finding "[where $key] row $fig: corners '[dict get $row corners]', pinned '$rcorners' ($REQ require $rid)"
      }
      # a requirement row is held at every corner of the short set, the
      # MOS x R/C corners included
      if {[dict exists $row rc] && [dict get $row rc] eq "none"} {
        finding "[where $key] row $fig: 'rc none' takes it off the MOS x R/C corners of make test ($REQ require $rid)"
      }
      foreach side {min max} {
        if {[dict exists $d $side]} { limit_check $key $fig $side [dict get $row $side] [dict get $d $side] $rid }
      }
    }
  }
  if {[dict exists $d param]} {
    lassign [dict get $d param] pname pmin
    set pm [params::number $pmin]
    if {$pm eq ""} { finding "$REQ require $rid: param minimum '$pmin' is not a number" ; continue }
    foreach b [lsort -unique $blocks] {
      manifest::load $b
      set pf [manifest::params_file]
      set pv [params::load $pf]
      incr nparam
      if {![dict exists $pv $pname]} {
        finding "[rel $pf] parameter $pname: not defined, pinned >= $pmin ($REQ require $rid)"
      } elseif {[dict get $pv $pname] < $pm} {
        finding "[rel $pf] parameter $pname: [dict get $pv $pname], pinned >= $pmin ($REQ require $rid)"
      }
    }
  }
}
# a required figure nobody pins
dict for {key rows} $trows {
  foreach row $rows {
    if {[dict get $row required] eq "none"} continue
    if {[list [lindex $key 2] [dict get $row figure]] ni $pinned} {
      finding "[where $key] row [dict get $row figure]: required '[dict get $row required]', but no require of $REQ pins it"
    }
  }
}

# ---- b. the corners ----------------------------------------------------------------
set cs [spec::corners [file join $::ROOT $CS]]
set temps [dict get $cs temperatures]; set sups [dict get $cs supplies]
set mosl [dict get $cs mos]; set rcs [dict get $cs rc]
set sc [dict get $cs corners]; set smc [dict get $cs mc]; set ssets [dict get $cs sets]
proc extremes {l} { set s [lsort -real $l]; list [lindex $s 0] [lindex $s end] }
proc nominal {l} { set s [lsort -real $l]; lrange $s 1 end-1 }
# the specification's own consistency
foreach what {temperatures supplies} key {temp vdd} {
  set listed [dict get $cs $what]
  if {[llength $listed] < 2} { finding "$CS $what '$listed': no extremes"; continue }
  set used {}
  dict for {n d} [dict merge $sc $smc] {
    set v [dict get $d $key]
    lappend used $v
    if {![num_in $v $listed]} { finding "$CS corner $n: $key $v is not one of the $what {$listed}" }
  }
  foreach v $listed { if {![num_in $v $used]} { finding "$CS $what: $v is used by no corner" } }
  if {[llength [nominal $listed]] != 1} { finding "$CS $what {$listed}: not one nominal value between the extremes" }
}
dict for {n d} $sc {
  if {[dict get $d mos] ni $mosl} { finding "$CS corner $n: mos [dict get $d mos] is not one of the MOS sections {$mosl}" }
  set rc [dict get $d rc]
  if {$rc ne "nom" && ![dict exists $rcs $rc]} { finding "$CS corner $n: rc $rc is no R/C corner ([dict keys $rcs] or nom)" }
}
foreach s {corners full short} {
  if {![dict exists $ssets $s]} { finding "$CS no cornerset $s"; dict set ssets $s {} }
}
set want_sets [dict create corners [dict keys $sc] full [concat [dict keys $sc] [dict keys $smc]]]
foreach s {corners full} {
  set l [dict get $ssets $s]
  foreach n [minus [dict get $want_sets $s] $l] { finding "$CS cornerset $s: lacks $n (a [expr {[dict exists $smc $n] ? "Monte Carlo corner" : "corner"}] of this file)" }
  foreach n [minus $l [dict get $want_sets $s]] { finding "$CS cornerset $s: holds $n, which is no [expr {$s eq "full" ? "corner or Monte Carlo corner" : "corner"}] of this file" }
}
set sshort [dict get $ssets short]
set allc [dict merge $sc $smc]
foreach n [minus $sshort [dict keys $allc]] { finding "$CS cornerset short: holds $n, which is no corner of this file" }
set sshort_known [lmap n $sshort { expr {[dict exists $allc $n] ? $n : [continue]} }]
if {[llength [nominal $temps]] == 1 && [llength [nominal $sups]] == 1} {
  set tn [nominal $temps]; set vn [nominal $sups]
  set typ [lmap n $sshort_known { expr {[dict exists $sc $n] && [dict get $sc $n mos] eq "tt" && [dict get $sc $n rc] eq "nom"
    && [num_eq [dict get $sc $n temp] $tn] && [num_eq [dict get $sc $n vdd] $vn] ? $n : [continue]} }]
  if {![llength $typ]} { finding "$CS cornerset short {$sshort}: no typical corner (mos tt, rc nom, temp $tn, vdd $vn)" }
}
if {![llength [lmap n $sshort_known { expr {[dict exists $smc $n] ? $n : [continue]} }]]} {
  finding "$CS cornerset short {$sshort}: no Monte Carlo corner ([dict keys $smc])"
}
foreach what {temperatures supplies} key {temp vdd} {
  foreach x [extremes [dict get $cs $what]] {
    set at [lmap n $sshort_known { expr {[num_eq [dict get $allc $n $key] $x] ? $n : [continue]} }]
    if {![llength $at]} { finding "$CS cornerset short {$sshort}: no corner at the $key extreme $x" }
  }
}
# the engine's corners against the specification's
set ncorner 0
dict for {n d} $allc {
  incr ncorner
  if {![corners::exists $n]} { finding "$CE corner $n: missing ($CS: $d)"; continue }
  set want [expr {[dict exists $sc $n] ? [list lib [dict get $d mos] rc [dict get $d rc]] : [list lib [dict get $d lib] rc nom]}]
  lappend want temp [dict get $d temp] vdd [dict get $d vdd]
  foreach {k v} $want {
    set got [expr {$k eq "rc" ? [expr {[catch {corners::get $n rc} x] ? "nom" : $x}] : [corners::get $n $k]}]
    if {![num_eq $got $v]} { finding "$CE corner $n: $k $got, $CS $v" }
  }
}
foreach s {corners full} {
  if {$s ni [corners::set_names]} { finding "$CE no corner set $s"; continue }
  set l [corners::resolve $s]
  set w [dict get $ssets $s]
  foreach n [minus $w $l] { finding "$CE set $s: lacks $n (in $CS cornerset $s)" }
  foreach n [minus $l $w] { finding "$CE set $s: holds $n, which $CS cornerset $s does not" }
}
if {"short" ni [corners::set_names]} { finding "$CE no corner set short" } else {
  set l [corners::resolve short]
  foreach n [minus $sshort $l] { finding "$CE set short: lacks $n of $CS cornerset short {$sshort}" }
}
# the composed R/C libraries, each composed afresh under build/specpin/ (a
# library composed earlier under build/corners/ is not what the engine now writes)
set kitdir [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined]
set kittxt [util::slurp [file join $kitdir sky130.lib.spice]]
proc rcfile {path} { regexp {(^|/)(parameters_(res|cap)_[^/]*|rescap/[^/]*)$} $path }
proc includes {body} {
  set r {}
  foreach l [split $body \n] {
    if {[regexp {^\s*\.include\s+"?([^"\s]+)"?} $l -> p]} {
      if {[string first $::kitdir/ $p] == 0} { set p [string range $p [string length $::kitdir/] end] }
      lappend r $p
    }
  }
  return $r
}
proc section {txt name} {
  if {![regexp "(?w)^\\.lib [string map {. \\.} $name]\n(.*?)^\\.endl [string map {. \\.} $name]" $txt -> body]} { return -code error "no section $name" }
  return $body
}
proc rcwant {r c} { list continuous/parameters_res_$r.spice continuous/parameters_cap_$c.spice rescap/res_${r}__cap_$c.spice rescap/res_${r}__cap_${c}__lin.spice }
set pairs {}
dict for {n d} $sc { if {[dict get $d rc] ne "nom"} { lappend pairs [list [dict get $d mos] [dict get $d rc]] } }
set pairs [lsort -unique $pairs]
set ncomp 0
set saved $::ROOT
foreach p $pairs {
  lassign $p mos rc
  if {![dict exists $rcs $rc]} continue
  set r [dict get $rcs $rc res]; set c [dict get $rcs $rc cap]
  set want [rcwant $r $c]
  set ::ROOT [file join $scratch compose]
  set err [catch {corners::compose $kitdir $mos $rc} out]
  set ::ROOT $saved
  if {$err} { finding "$CE corners::compose $mos $rc: $out"; continue }
  incr ncomp
  set what "corners::compose $mos $rc (the corners [join [lmap {n d} $sc { expr {[dict get $d mos] eq $mos && [dict get $d rc] eq $rc ? $n : [continue]} }] { }])"
  if {[catch {section [util::slurp $out] ${mos}_$rc} body]} { finding "$CE $what: the composed library has no section ${mos}_$rc"; continue }
  set inc [includes $body]
  set got [lmap x $inc { expr {[rcfile $x] ? $x : [continue]} }]
  set extra [minus $got $want]; set lack [minus $want $got]
  if {[llength $extra] || [llength $lack]} {
    finding "$CE $what: the composed library includes [fmtl $extra] and not [fmtl $lack]; $CS rc $rc {res $r cap $c} names [join $want { }]"
  }
  foreach x $got { if {![file exists [file join $kitdir $x]]} { finding "$CE $what: includes $x, which the kit does not have" } }
  set kitother [lmap x [includes [section $kittxt $mos]] { expr {[rcfile $x] ? [continue] : $x} }]
  set other [lmap x $inc { expr {[rcfile $x] ? [continue] : $x} }]
  if {$other ne $kitother} { finding "$CE $what: the MOS section's other files [fmtl $other], the kit's section $mos [fmtl $kitother]" }
}
# the kit's own R/C sections, where it has one of the same name
dict for {rc d} $rcs {
  if {[catch {section $kittxt $rc} body]} continue
  set want [rcwant [dict get $d res] [dict get $d cap]]
  set got [lmap x [includes $body] { expr {[rcfile $x] ? $x : [continue]} }]
  if {[lsort $got] ne [lsort $want]} { finding "$CS rc $rc {$d}: names [join $want { }], the kit's own section $rc includes [fmtl $got]" }
}

# ---- c. what make test holds -----------------------------------------------------------
set empty [file join $scratch results]
file mkdir $empty
set mcs [dict keys $smc]
set nview 0; set nrowc 0
foreach t $tfiles {
  lassign $t b path view
  manifest::load $b
  set set_ [manifest::test_corners $view]
  set nar [manifest::test_narrow $view]
  # the table with every row's figure replaced by its number (r1, r2, ...):
  # two rows of one figure (at other corners) are told apart in the log
  set tables [spec::read $path]
  set txt ""; set k 0; set rowat [dict create]
  foreach tbl $tables {
    lassign $tbl tname title rows
    append txt "block [list $tname $title]\n"
    foreach row $rows {
      dict set rowat r[incr k] [list $tname $row]
      append txt "row [list [dict replace $row figure r$k]]\n"
    }
  }
  incr nview
  set dry [file join $scratch dry_$nview.tcl]
  set log [file join $scratch dry_$nview.log]
  util::spit $dry $txt
  set cmd [list [info nameofexecutable] [file join $::ROOT tcl checker.tcl] -corners $set_ -view $view -results $empty -log $log]
  if {[llength $nar]} { lappend cmd -narrow $nar }
  lappend cmd -rc needed $dry
  set ec 0
  if {[catch {exec {*}$cmd 2>@1} out opts]} {
    set e [dict get $opts -errorcode]
    set ec [expr {[lindex $e 0] eq "CHILDSTATUS" ? [lindex $e 2] : 99}]
  }
  if {$ec ni {0 1}} { finding "[rel $path] view $view: the checker refused the table (exit $ec): [lindex [split [string trim $out] \n] end]"; continue }
  set checked [dict create]
  if {[file exists $log]} {
    foreach l [split [string trim [util::slurp $log]] \n] {
      if {![regexp {^(?:PASS|FAIL) spec ([^/ ]+)/(\S+) (r\d+)(?:\[[^\]]*\])? (\S+): } $l -> tn v rk c] || ![dict exists $rowat $rk]} {
        error "cannot read the checker's line '$l'"
      }
      dict lappend checked $rk $c
    }
  }
  set setdesc [expr {$view eq "pex" ? "pex_corners_short of [rel [file join [manifest::dir $b] manifest.tcl]] {$set_}" : "$set_ {[corners::resolve $set_]}"}]
  dict for {rk tr} $rowat {
    lassign $tr tname row
    incr nrowc
    set fig [dict get $row figure]; set rcs_ [dict get $row corners]; set bench [dict get $row bench]
    set admit [expr {$rcs_ eq "pvt" ? [minus $sshort $mcs] : [lmap x $rcs_ { expr {$x in $sshort ? $x : [continue]} }]}]
    # a row that does not depend on R and C: the short set's corners with
    # nominal R/C (the specification's rc of each corner)
    if {[dict exists $row rc] && [dict get $row rc] eq "none"} {
      set admit [lmap x $admit { expr {[dict exists $allc $x] && [dict get $allc $x rc] ne "nom" ? [continue] : $x} }]
    }
    set got [expr {[dict exists $checked $rk] ? [lsort -unique [dict get $checked $rk]] : {}}]
    set lack [minus $admit $got]
    if {[llength $lack]} {
      set nd [expr {[dict exists $nar $bench] ? "; bench $bench narrowed to [expr {$view eq "pex" ? "pex_corners" : "ci_corners"}] {[dict get $nar $bench]}" : ""}]
      finding "[rel $path] table $tname view $view row $fig (bench $bench, corners $rcs_): make test checks it at [fmtl $got], not at [join $lack { }] of $CS cornerset short (the view's corners: $setdesc$nd)"
    }
  }
}

} err opts]} {
  file delete -force $scratch
  puts stderr "specpin: ERROR: $err"
  exit 2
}
file delete -force $scratch
catch {file delete [file join $::ROOT build specpin]}

foreach f $::findings { puts $f }
set what "$nreq requires ($nrowchk table rows, $nparam parameters), $ncorner corners, $ncomp composed R/C libraries, $nrowc rows on $nview table views held to the short set"
if {[llength $::findings]} {
  puts "specpin: [llength $::findings] finding(s); $what"
  exit 1
}
puts "specpin: no findings; $what"
exit 0
