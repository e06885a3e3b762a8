# open.tcl -- print the open list (spec/open.tcl) in full, both kinds: the
# figures not yet met, and the items of the requirements ledger not yet
# built; check that every figure entry names a block, a view and a row of one
# of its tables, and every unbuilt entry an item of the ledger
# (spec/requirements.tcl) with its block.
#   tclsh tcl/open.tcl spec/open.tcl ?LOG?
# With LOG, a malformed entry is a FAIL line there.  Exit 1 if one is malformed.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl spec.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl corners.tcl]
lassign $argv f log
set all [spec::open $f]
set opens [lmap o $all { expr {[dict get $o kind] eq "figure" ? $o : [continue]} }]
set unb [lmap o $all { expr {[dict get $o kind] eq "unbuilt" ? $o : [continue]} }]
set items [dict get [spec::requirements [file join $::ROOT spec requirements.tcl]] items]
set bad 0
puts "== open list ([file tail $f]): [llength $opens] figure(s) not yet met, [llength $unb] item(s) of the requirements not yet built[expr {[llength $all] ? "; no release may be cut while it holds a row" : " (empty)"}]"
if {[llength $unb]} {
  puts "-- not yet built: block | item | what | why | built by"
}
foreach o $unb {
  set err ""
  set id [dict get $o item]
  set what [expr {[dict exists $items $id] ? [dict get $items $id what] : "?"}]
  puts "   [dict get $o block] | $id | $what | [dict get $o why] | [expr {[dict get $o issue] eq "none" ? "no issue filed yet" : "issue [dict get $o issue]"}]"
  if {![dict exists $items $id]} { set err "no item '$id' in spec/requirements.tcl" } elseif {[dict get $items $id block] ne [dict get $o block]} {
    set err "item $id is of block [dict get $items $id block] in the ledger"
  }
  if {$err ne ""} {
    set bad 1
    puts "     MALFORMED: $err"
    if {$log ne ""} { util::verdict $log 0 "open list: unbuilt entry [dict get $o block]/$id: $err" }
  }
}
if {[llength $opens]} {
  puts "-- figures not yet met: block | view | row | corner | limit | measured | why | closed by"
}
foreach o $opens {
  dict with o {}
  puts "   $block | $view | $figure | $corner | $limit | $measured | $why | issue $issue"
  set err ""
  if {$block ni [manifest::blocks]} { set err "no block '$block'" } else {
    manifest::load $block
    set views {}; set figs {}
    foreach s [manifest::get specs] {
      lassign $s spec opts
      if {[dict get $opts view] ne $view} continue
      lappend views $view
      foreach t [spec::read [file join [manifest::dir $block] spec $spec]] {
        foreach r [lindex $t 2] { lappend figs [dict get $r figure] }
      }
    }
    regsub {\[.*\]$} $figure "" fbase
    if {![llength $views]} { set err "block $block holds no table on view '$view'" } elseif {$fbase ni $figs} {
      set err "no row '$fbase' in the $view tables of block $block"
    } else {
      foreach c $corner {
        if {![corners::exists $c]} { set err "no corner '$c' in tcl/corners.tcl"; break }
      }
      set unchecked {}
      foreach c $corner { if {$c ni [corners::resolve full]} { lappend unchecked $c } }
      if {$err eq "" && [llength $unchecked]} {
        puts "     (not in make's corner set yet, so not checked until issue $issue adds [expr {[llength $unchecked] > 1 ? "them" : "it"}]: [join $unchecked {, }])"
      }
    }
  }
  if {$err ne ""} {
    set bad 1
    puts "     MALFORMED: $err"
    if {$log ne ""} { util::verdict $log 0 "open list: entry $block/$view/$figure/$corner: $err" }
  }
}
exit $bad
