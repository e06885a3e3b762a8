# readout: the bias, CSA, VGA and the I and Q samplers side by side, the chain
# running left to right; one routing channel above them carries the block
# interconnect, the top-level pins end at the top edge.
# supply rails 5 um wide at this level (metal2 tracks, metal3 trunks)
lay::block_begin readout {VDD VSS IBIAS r1 r2 si sq g1 g0 inp inn oip oin oqp oqn} 5.0 5.0
lay::shield_groups {{inp inn} {csap csan} {vgap vgan}}
lay::row_add [list \
  [lay::macro_item bias $::info(bias) xbias] \
  [lay::macro_item csa $::info(csa) xcsa {IBIAS ib_csa outp csap outn csan}] \
  [lay::macro_item vga $::info(vga) xvga {IBIAS ib_vga r2 r2 inp csap inn csan outp vgap outn vgan}] \
  [lay::macro_item sampler $::info(sampler) xsi {ph si inp vgap inn vgan outp oip outn oin}] \
  [lay::macro_item sampler $::info(sampler) xsq {ph sq inp vgap inn vgan outp oqp outn oqn}] ] 4.0
set ::info(readout) [lay::block_end]
