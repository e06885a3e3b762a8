# bias: IBIAS mirror (MN0 diode, MN1) and the PMOS mirror MP0 -> MP1/MP2
lay::block_begin bias {VDD VSS IBIAS ib_csa ib_vga}
lay::row_add [list [lay::group nfet [lay::mos XMN0 A] [lay::mos XMN1 A]]]
lay::row_add [list [lay::group pfet [lay::mos XMP1 A] [lay::mos XMP0 A] [lay::mos XMP2 A]]]
set ::info(bias) [lay::block_end]
