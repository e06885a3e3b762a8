# plot.tcl -- PNG plots through gnuplot (pngcairo, headless).
namespace eval plot {}
# Run a gnuplot script; data blocks are written to files by the caller.
proc plot::gp {png script} {
  file mkdir [file dirname $png]
  set gp [file rootname $png].gp
  set tmp [file join $::ROOT build plots [file tail $gp]]
  file mkdir [file dirname $tmp]
  set h [open $tmp w]
  puts $h "set terminal pngcairo size 900,560 font 'Sans,11'"
  puts $h "set output '$png'"
  puts $h "set grid"
  puts $h $script
  close $h
  exec gnuplot $tmp
}
# Write rows (lists) to a data file under build/plots; returns its path.
proc plot::data {name rows} {
  set f [file join $::ROOT build plots $name.dat]
  file mkdir [file dirname $f]
  set h [open $f w]
  foreach r $rows { puts $h [join $r " "] }
  close $h
  return $f
}
