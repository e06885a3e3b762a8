# test_share.tcl -- one run of each distinct deck (tcl/share.tcl): decks
# that simulate the same thing share a key, decks that differ in anything
# simulated do not, and the claim protocol hands a finished run's files to
# an identical job, makes a second one wait while the first runs, and lets
# it run itself when the first failed or its process is gone.  No ngspice:
# the decks are written here and never run.
# pool: slot 2
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tcl share.tcl]
puts "test_share"
set W [file join $::ROOT build tests share_test]
file delete -force $W; file mkdir $W
set ::env(SHARE_DIR) [file join $W store]

# a job folder with a deck: first line the job's name, then the text, with
# an included file; returns the folder
proc job {name inc text {init "set num_threads=1\n"}} {
  set d [file join $::W jobs $name]
  file mkdir $d
  util::spit [file join $d deck.spice] "* job $name\n.include $inc\n$text\n.end\n"
  util::spit [file join $d .spiceinit] $init
  return $d
}
set incA [file join $W a.spice]; util::spit $incA "R1 a b 1k\n"
set incB [file join $W sub b.spice]; util::spit $incB "R1 a b 1k\n"
set incC [file join $W c.spice]; util::spit $incC "R1 a b 1.001k\n"
set k0 [share::key [job j0 $incA "tran 1u 1m"] ""]
# the same circuit under another name and with the included file elsewhere
assert_eq "share: another job name and the same included text elsewhere give the same key" \
    [share::key [job j1 $incB "tran 1u 1m"] ""] $k0
# anything simulated that differs gives another key
foreach {what d ps} [list \
    "an included file's content (1k -> 1.001k)" [job j2 $incC "tran 1u 1m"] "" \
    "the deck's text (tstop 1m -> 1.001m)" [job j3 $incA "tran 1u 1.001m"] "" \
    "the transient-noise seed (none -> 1)" [job j4 $incA "tran 1u 1m"] 1 \
    ".spiceinit" [job j5 $incA "tran 1u 1m" "set num_threads=2\n"] ""] {
  record [expr {[share::key $d $ps] ne $k0}] "share: $what gives another key"
}
# the protocol: the first asks and runs; an identical job waits meanwhile;
# once published it receives the run's files
set a [job pa $incA "op"]; set b [job pb $incB "op"]
set k [share::key $a ""]
assert_eq "share: the first job of a deck runs it" [share::try $k $a] run
assert_eq "share: an identical job waits while it runs" [share::try $k $b] wait
util::spit [file join $a result.txt] "42\n"; util::spit [file join $a done] "done\n"
share::done $k $a 1
assert_eq "share: after the run the identical job is answered by its folder" [share::try $k $b] $a
record [expr {[file exists [file join $b result.txt]] && [string trim [util::slurp [file join $b result.txt]]] eq "42" \
    && [file exists [file join $b done]]}] "share: the answered job holds the run's files"
# a failed run: the waiting job runs itself
set c [job pc $incA "op 1"]; set d [job pd $incA "op 1"]
set k [share::key $c ""]
share::try $k $c
share::done $k $c 0
assert_eq "share: after a failed run an identical job runs itself" [share::try $k $d] run
# a claimant whose process is gone: the waiting job runs itself
set e [job pe $incA "op 2"]; set f [job pf $incA "op 2"]
set k [share::key $e ""]
util::spit [file join $::env(SHARE_DIR) $k.claim] "999999999\n"
assert_eq "share: a claim whose process is gone does not hold an identical job" [share::try $k $f] run
