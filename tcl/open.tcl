# open.tcl -- print the open-figures list (spec/open.tcl) in full and check
# that every entry names a block, a view and a row of one of its tables.
#   tclsh tcl/open.tcl spec/open.tcl ?LOG?
# With LOG, a malformed entry is a FAIL line there.  Exit 1 if one is malformed.
set ::ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ROOT tcl util.tcl]
source [file join $::ROOT tcl spec.tcl]
source [file join $::ROOT tcl manifest.tcl]
source [file join $::ROOT tcl corners.tcl]
lassign $argv f log
set opens [spec::open $f]
set bad 0
puts "== open-figures list ([file tail $f]): [llength $opens] figure(s) not yet met[expr {[llength $opens] ? "; no release may be cut while it holds a row" : " (empty)"}]"
if {[llength $opens]} {
  puts "   block | view | row | corner | limit | measured | why | closed by"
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
    if {$log ne ""} { util::verdict $log 0 "open-figures list: entry $block/$view/$figure/$corner: $err" }
  }
}
exit $bad
