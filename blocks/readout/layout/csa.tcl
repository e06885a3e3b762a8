# csa: folded-cascode charge amplifier.  Row 0 NMOS (mirror, input pair, sinks,
# CMFB, switches), row 1 PMOS (loads, cascodes, bias, switches), row 2 the Vcm
# reference resistor and the MIM capacitors.  P-side devices sit left of their
# N-side twins, which are mirrored (drain side first) so that each pair is
# symmetric about its centre; the interdigitated pair and loads carry dummy
# poly at both ends (lay::dummies).
lay::block_begin csa {VDD VSS IBIAS r1 inp inn outp outn}
# input (inp/inn) and output (outp/outn) wires shielded from each other
lay::shield_groups {{outp outn} {inp inn}}
set pair [string repeat AABBBBAA 10]
lay::row_add [list \
  [lay::group nfet [lay::mos XMNB2 A] [lay::mos XMNB1 AA] [lrange [lay::mos XM0 AAAAAAAAAA|AAAAAAAAAA M0] 0 0] [lay::mos XMNB0 AA] [lrange [lay::mos XM0 AAAAAAAAAA|AAAAAAAAAA M0] 1 1] [lay::mos XMC0 AA] [lay::mos XMNB3 A] [lay::mos XMC6 A]] \
  [lay::group nfet [lay::mos {XM1 XM2} $pair PAIR {f1 inp tail inn f2}]] \
  [lay::group nfet [lay::mos XM7 A] [lay::mos {XM11 XM12} ABBA SINK {s1 VSS ncm s2}] [lay::mos XM8 A~]] \
  [lay::group nfet [lay::mos {XMC1 XMC2} AB CMS {ctail inp inn cmd}] [lay::mos XMC3 AA]] \
  [lay::group nfet [lay::mos XMS1 A] [lay::mos XMS5 A] [lay::mos XMS3 A~]] \
  [lay::group nfet [lay::mos XMI2 A]] ]
lay::row_add [list \
  [lay::group pfet [lay::mos XMPB0 A] [lay::mos XMPB4 A] [lay::mos XMPB3 A]] \
  [lay::group pfet [lay::mos {XM3 XM4} [string repeat AABBBBAA 3] LOAD {f1 VDD pb f2}]] \
  [lay::group pfet [lay::mos {XM5 XM6} AA|BB|BB~|AA~ CASC]] \
  [lay::group pfet [lay::mos XMC4 A] [lay::mos XMC5 AA] [lay::mos XMC7 A]] \
  [lay::group pfet [lay::mos XMS2 A] [lay::mos XMS6 A] [lay::mos XMS4 A~]] \
  [lay::group pfet [lay::mos XMI1 A]] ]
lay::row_add [concat [lay::res XRDT 4] [lay::res XRDB 4] [lay::cap XCREF] [lay::cap XCOP] [lay::cap XC1P] [lay::cap XC1N] [lay::cap XCON]]
set ::info(csa) [lay::block_end]
