# share.tcl -- one run of every distinct ngspice deck per make or make test.
# Two jobs share a run when their decks are the same circuit and analysis:
# the same text after the first line (the job's name), each .include and
# .lib file by its content (not its path), the same .spiceinit and the same
# transient-noise seed.  The behavioural noise reference at a corner, the
# .noise sizing and the passives, for example, are the same decks on the
# schematic and extracted views and under a planted fault that changes no
# cell they use; each is simulated once and read by every bench that asks.
#
#   share::key JOBDIR PIDSEED   the deck's key (md5 of what it simulates)
#   share::try KEY JOBDIR       -> "run" (this job runs it and then calls
#                               share::done), "wait" (an identical job is
#                               in flight: ask again later), or the folder
#                               of a finished identical job (its files are
#                               copied in)
#   share::done KEY JOBDIR OK   publish the result (or its failure)
#
# The share folder is $env(SHARE_DIR) (tcl/run.tcl sets it for make and
# make test, under build/); without it every job runs.  A job in flight is
# marked by a claim file created exclusively; an identical job waits for it
# (polling, without holding a slot of the job pool), and runs itself if the
# claimant's process has gone or its run failed.
package require md5
namespace eval share { variable fh [dict create] }

proc share::enabled {} { expr {[info exists ::env(SHARE_DIR)] && $::env(SHARE_DIR) ne ""} }

# md5 of a file's content (cached by path, size and time)
proc share::file_md5 {f} {
  variable fh
  if {![file exists $f]} { return "missing:$f" }
  set id "$f|[file size $f]|[file mtime $f]"
  if {![dict exists $fh $id]} { dict set fh $id [lindex [exec md5sum $f] 0] }
  dict get $fh $id
}

proc share::key {jd pidseed} {
  set deck [util::slurp [file join $jd deck.spice]]
  set lines [lrange [split $deck \n] 1 end]
  set out {}
  foreach l $lines {
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $l -> f]} {
      lappend out ".include md5:[file_md5 $f]"
    } elseif {[regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $l -> f sec]} {
      lappend out ".lib md5:[file_md5 $f] $sec"
    } else {
      lappend out $l
    }
  }
  set init [file join $jd .spiceinit]
  set s "[join $out \n]\n--spiceinit\n[expr {[file exists $init] ? [util::slurp $init] : ""}]\n--pidseed $pidseed"
  string tolower [md5::md5 -hex $s]
}

proc share::alive {pid} { expr {[string is integer -strict $pid] && [file isdirectory /proc/$pid]} }

proc share::try {key jd} {
  set d $::env(SHARE_DIR)
  file mkdir $d
  set claim [file join $d $key.claim]
  set res [file join $d $key.dir]
  if {[file exists $res]} {
    set src [string trim [util::slurp $res]]
    if {[file exists [file join $src done]]} {
      foreach f [glob -nocomplain -directory $src -types f *] {
        if {[file tail $f] eq "deck.spice"} continue
        file copy -force $f [file join $jd [file tail $f]]
      }
      util::spit [file join $jd shared_from] "$src\n"
      return $src
    }
    file delete -force $res
  }
  if {![catch {open $claim {WRONLY CREAT EXCL}} h]} {
    puts $h [pid]; close $h
    return run
  }
  # someone runs it: wait, unless the claimant is gone or its run failed
  set owner [expr {[catch {string trim [util::slurp $claim]} o] ? "" : $o}]
  if {[file exists [file join $d $key.failed]] || ($owner ne "" && ![alive $owner])} { return run }
  return wait
}

proc share::done {key jd ok} {
  set d $::env(SHARE_DIR)
  if {$ok} {
    set tmp [file join $d $key.dir.[pid]]
    util::spit $tmp "$jd\n"
    file rename -force $tmp [file join $d $key.dir]
  } else {
    util::spit [file join $d $key.failed] "$jd\n"
  }
  file delete -force [file join $d $key.claim]
}
