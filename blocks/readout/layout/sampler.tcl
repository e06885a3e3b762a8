# sampler: a transmission gate (MS1/MS2, MS3/MS4) and a 1 pF MIM per side.
# The two switches of a type sit mirrored side by side (in, clock, out | out,
# clock, in) in one guard ring; the clock inverter MI1/MI2 stands apart.
lay::block_begin sampler {VDD VSS ph inp inn outp outn}
lay::row_add [list \
  [lay::group nfet [lay::mos XMI2 A]] \
  [lay::group nfet [lay::mos XMS1 A] [lay::mos XMS3 A~]] \
  [lay::group pfet [lay::mos XMS2 A] [lay::mos XMS4 A~]] \
  [lay::group pfet [lay::mos XMI1 A]] ]
lay::row_add [concat [lay::cap XCSP] [lay::cap XCSN]]
set ::info(sampler) [lay::block_end]
