# worker.tcl -- one process of tests/test_pool.tcl: runs fake jobs through a
# pool library (tcl/pool.tcl, or a planted copy of it) on the pool that
# POOL_DIR, POOL_SIZE and POOL_PRIO name.  Each job stamps its start and end
# (date +%s%N) into STAMPS/<name>.start and .end, its own clock, around a
# shell body.
#   tclsh worker.tcl LIB STAMPS TAG {COST BODY} ...
#     job i is named TAG_i, has the cost COST (its order within the process'
#     priority) and runs 'sh -c BODY'
lassign $argv lib stamps tag
source $lib
set jobs {}
set i 0
foreach jb [lrange $argv 3 end] {
  lassign $jb cost body
  set name ${tag}_[incr i]
  set d [file join $stamps run $name]
  file mkdir $d
  set s [file join $stamps $name]
  lappend jobs [dict create name $name dir $d cost $cost \
      cmd [list sh -c "date +%s%N > $s.start; $body; date +%s%N > $s.end"]]
}
proc done {name ok wall cpu} { puts "job $name [expr {$ok ? "ok" : "failed"}] in $wall s" }
pool::run $jobs -done done
