# vga: R_bw_lim + C2 input, folded-cascode integrator with the switched C3 bank,
# CM sense, gain decoder and reset switches.
#   row 0 NMOS amplifier, row 1 PMOS amplifier, row 2 NMOS switches and logic,
#   row 3 PMOS switches and logic, row 4 resistors with the output and
#   reference capacitors, row 5 the C2 units, rows 6-7 the C3 array (common
#   centroid, 2 x 8 units) with the CM-sense capacitors.
lay::block_begin vga {VDD VSS IBIAS r2 g1 g0 inp inn outp outn}
# summing nodes (ap/an), the C3 bit nodes (each a summing node when its bit
# is on, an output when off), the C2 input node, the VGA input and the output:
# each group shielded from the others (gain error, see the design note, Layout)
lay::shield_groups {{outp outn} {inp inn} {xp xn} {tdp tdn} {tcp tcn} {tbp tbn} {ap an}}

# C2 is four 22.21 um units per side (1 pF each; 4 pF, issue 9), placed
# P N N P P N N P in one row.

lay::row_add [list \
  [lay::group nfet [lay::mos XMNB2 A] [lay::mos XMNB1 A] [lrange [lay::mos XM0 AAAA|AAAA M0] 0 0] [lay::mos XMNB0 AA] [lrange [lay::mos XM0 AAAA|AAAA M0] 1 1] [lay::mos XMC0 A] [lay::mos XMNB3 A] [lay::mos XMC6 AA]] \
  [lay::group nfet [lay::mos {XM1 XM2} ABBAABBAABBAABBAABBA PAIR {f1 ap tail an f2}]] \
  [lay::group nfet [lay::mos XM7 A] [lay::mos {XM11 XM12} ABBA SINK {s1 VSS ncm s2}] [lay::mos XM8 A~]] \
  [lay::group nfet [lay::mos XMC1 A] [lay::mos XMC3 A]] ]
lay::row_add [list \
  [lay::group pfet [lay::mos XMPB0 A] [lay::mos XMPB4 A] [lay::mos XMPB3 A]] \
  [lay::group pfet [lay::mos {XM3 XM4} ABBAABBAAB LOAD {f1 VDD pb f2}]] \
  [lay::group pfet [lay::mos {XM5 XM6} A|B|B~|A~ CASC]] \
  [lay::group pfet [lay::mos XMC4 A] [lay::mos XMC5 A] [lay::mos XMC7 A]] ]
lay::row_add [list \
  [lay::group nfet [lay::mos XMG1 A] [lay::mos XMG5 A] [lay::mos XMG9 A] [lay::mos XMR1 A|A] [lay::mos XMR3 A~|A~] [lay::mos XMG11 A~] [lay::mos XMG7 A~] [lay::mos XMG3 A~]] \
  [lay::group nfet [lay::mos XMH1 A] [lay::mos XMH5 A] [lay::mos XMH9 A] [lay::mos XMH11 A~] [lay::mos XMH7 A~] [lay::mos XMH3 A~]] \
  [lay::group nfet [lay::mos XMD3 A] [lay::mos XMD4 A] [lay::mos XMD6 A] [lay::mos XMD8 A] [lay::mos XMD10 A] \
                   [lay::mos XMD13 A] [lay::mos XMD14 A] [lay::mos XMD16 A] [lay::mos XMI2 A]] ]
lay::row_add [list \
  [lay::group pfet [lay::mos XMG2 A] [lay::mos XMG6 A] [lay::mos XMG10 A] [lay::mos XMR2 A|A] [lay::mos XMR4 A~|A~] [lay::mos XMG12 A~] [lay::mos XMG8 A~] [lay::mos XMG4 A~]] \
  [lay::group pfet [lay::mos XMH2 A] [lay::mos XMH6 A] [lay::mos XMH10 A] [lay::mos XMH12 A~] [lay::mos XMH8 A~] [lay::mos XMH4 A~]] \
  [lay::group pfet [lay::mos XMD1 A] [lay::mos XMD2 A] [lay::mos XMD5 A] [lay::mos XMD7 A] [lay::mos XMD9 A] \
                   [lay::mos XMD11 A] [lay::mos XMD12 A] [lay::mos XMD15 A] [lay::mos XMI1 A]] ]
# resistors in the middle of the row, the output capacitors on its ends
lay::row_add [concat [lay::cap XCOP] [lay::res XRBWP 8] [lay::res XRCMP 6] [lay::res XRDT 4] [lay::res XRDB 4] [lay::res XRCMN 6] [lay::res XRBWN 8] [lay::cap XCREF] [lay::cap XCON]]
# C2 units P N N P P N N P
set p [lay::cap XC2P]; set n [lay::cap XC2N]
lay::row_add [list [lindex $p 0] [lindex $n 0] [lindex $n 1] [lindex $p 1] [lindex $p 2] [lindex $n 2] [lindex $n 3] [lindex $p 3]] 1.6
# C3 array: point-symmetric (P <-> N) common centroid of the units
#   A = C3A (1 unit), B = C3B (1), C = C3C (2), D = C3D (4)
foreach k {A B C D} {
  set u($k,P) [lay::cap XC3${k}P]
  set u($k,N) [lay::cap XC3${k}N]
}
proc c3take {k s} {
  upvar u u
  set it [lindex $u($k,$s) 0]
  set u($k,$s) [lrange $u($k,$s) 1 end]
  return $it
}
# the CM-sense capacitors close the two rows (P side left, N side right)
set ccm(0) [concat [lay::cap XCCMP]]; set ccm(1) [concat [lay::cap XCCMN]]
set i 0
foreach r {{DP CN DN AP BN DP CP DN} {DP CN DN BP AN DP CP DN}} {
  set items {}
  foreach c $r { lappend items [c3take [string index $c 0] [string index $c 1]] }
  if {$i == 0} { set items [concat $ccm(0) $items] } else { set items [concat $items $ccm(1)] }
  lay::row_add $items 1.6
  incr i
}
set ::info(vga) [lay::block_end]
