# manifest.tcl -- the readout block, as the engine (tcl/) and the layout flow
# (tcl/layout/) read it.  Everything block-specific that the engine needs is
# named here; the engine names no block.  Read by tcl/manifest.tcl.

title  "Readout: fully differential CSA, R_bw_lim + reset VGA, I/Q samplers, bias"
# leaf cells: xschem/<cell>.sch (transistor view), xschem/beh/<cell>.sch
# (behavioural view, same subckt name and pins), layout/<cell>.tcl
cells  {bias csa vga sampler}
# top cell: xschem/<top>.sch joins the leaf cells (both views share it),
# layout/<top>.tcl places and routes them
top    readout
pins   {VDD VSS IBIAS r1 r2 si sq g1 g0 inp inn oip oin oqp oqn}
# bench models (xschem/tb/<model>.sch): ideal but realistic sources, the
# values' origins written in each schematic
models {sensor clocks}
# design constants: .included by every deck, read by every bench driver
params params.spice

# benches: sim/<bench>/<bench>.tcl; 'views' the views it runs (the first is
# its default), 'pex_short' whether make test also runs it on the extracted
# view, 'pex_corners' its corners there if not pex_corners_short,
# 'ci_corners' its corners in make test on its default view if not the
# short set (make runs every bench at every corner); 'cost' the CPU seconds
# of its short run on each view make test runs, which orders make test's
# pool (costliest first): each stage's CPU in make test on 2 cores
# (build/tests/times.tsv of the run of 2026-12-17), rounded.
bench trnoise_sizing {views beh cost {beh 18}}
bench signal_theory  {views beh cost {beh 7}}
bench noise_theory   {views beh cost {beh 145}}
bench chain          {views {sch pex} pex_short 1 cost {sch 390 pex 490}}
# the quiescent operating point: saturation margins
bench op             {views {sch pex} pex_short 1 cost {sch 12 pex 11}}
bench loop           {views {sch pex} pex_short 1 cost {sch 25 pex 50}}
# the transient noise (sim/noise: complete, with trnoise at NT = 8 us and one
# held value per switch instant, trtol 20, about 0.6 s of CPU per I/Q pair on
# the schematic and 0.85 s extracted): the anchor (the schematic at typical)
# 400 pairs at G = 2 and 200 at G = 8 in chunks of 100, every other corner and the extracted
# view 100 pairs on the anchor's seeds (common random numbers, design note
# D.6), at every corner of make test's short set on both views
bench noise          {views {sch pex} pex_short 1 cost {sch 1380 pex 1900}}
# CPU seconds of make test's layout steps (tcl/layout/flow.tcl), same run
layout_cost {gds 33 drc 13 lvs 1 pex 1 faults 18}
# corners of the extracted view in make test (make runs the full set on it):
# the short set, Monte Carlo included, as on the schematic (every row of the
# extracted view is held in CI where the schematic's is).  Why the short set
# (tcl/corners.tcl) holds its two MOS x R/C corners, from this block's full
# runs: ss/-40 C/1.62 V/hh has the slowest reset and settling and the
# smallest phase margin of the CSA's common-mode loop in reset (46 deg);
# tt/125 C/1.62 V/hh the highest input common mode, the worst 1 nA leakage
# row and the worst G = 2 compression.
pex_corners_short {tt ss_hot ff_cold ss_cold_hh hh_hot_lv mc}

# make test's cost, held by count (tcl/budget.tcl after every make test; the
# seconds are measured and written down in the README, never a gate): per
# stage the ngspice jobs it asks for and their simulated transient time (the
# noise bench's I/Q pairs: per view 6 runs of 100 + 2 pairs, the anchor 3
# chunks more at G = 2 and 1 at G = 8, x 1.5/fc (the extracted view's stage
# asks for the schematic's anchor too, which runs once); the behavioural value's 6 x 2 x (2 + 500)), and for the block the ngspice
# runs (an identical deck runs once, tcl/share.tcl) and their simulated time.
# A stage that grows past its counts fails; the counts are those of the
# measured run in the README's run-time section.
ci_budget {
  {readout noise short sch}           {jobs 65 tsim 1.761}
  {readout noise short pex}           {jobs 72 tsim 1.812}
  {readout chain short sch}           {jobs 86 tsim 0.080533333}
  {readout chain short pex}           {jobs 86 tsim 0.080533333}
  {readout loop short sch}            {jobs 31 tsim 0}
  {readout loop short pex}            {jobs 31 tsim 0}
  {readout op short sch}              {jobs 15 tsim 0}
  {readout op short pex}              {jobs 15 tsim 0}
  {readout noise_theory short beh}    {jobs 12 tsim 0.303}
  {readout signal_theory short beh}   {jobs 7 tsim 0.014033333}
  {readout trnoise_sizing short beh}  {jobs 2 tsim 3.3969}
  {test test_faults.tcl}              {jobs 89 tsim 0.597033334}
  total                               {runs 415 tsim 5.88203334}
}

# specification tables (spec/<file>) and the view whose results each holds
spec trnoise_sizing.tcl {view beh}
spec readout_beh.tcl    {view beh}
spec readout.tcl        {view sch}
spec readout.tcl        {view pex}

# layout: clock and logic nets (routed on the lowest channel tracks, below
# the supply shield; their generated cells get dummy poly at both ends)
clocks {r1 r1b r2 r2b ph phb si sq g1 g0 eb ebb ec ecb ed edb xd1 xd2}
# nets whose extracted capacitance the PEX report lists
pex_nets {inp inn csap csan xvga.xp xvga.xn xvga.ap xvga.an vgap vgan oip oin oqp oqn}

# planted netlist faults: a scripted change of a copy of one cell's netlist
# (tcl/netedit.tcl edits 'lines'); the benches run on the copy at the
# fault's 'corners' (typical when it names none) and the checker, at the same
# corners, must fail the first explained row and no unexplained one; with
# 'fails_at' that row must fail at exactly the corners (and sweep points)
# named and pass at every other; an entry explaining nothing is a change
# inside every limit that no row may fail; 'diff' names the instance
# parameters in which the copy differs from the netlist, and no other may
# (tcl/faults.tcl, tests/test_faults.tcl).  A fault runs the benches whose
# rows it must fail, and those of the others that see its changed devices
# cheaply; a bench it does not run sees only what 'diff' names.
netlist_fault csa_pair_shrink {
  view sch cell csa
  desc "CSA input pair M1/M2 shrunk 10x in width (W 800 -> 80 um, L and fingers kept)"
  edit {
    netedit::scale lines csa XM1 W 0.1
    netedit::scale lines csa XM2 W 0.1
  }
  diff {XM1 W XM2 W}
  benches {chain loop noise op}
  knobs {noise_pairs 100 noise_g8 0}
  explains {noise_vs_beh noise_vs_beh_g8 rate_chain cn_csa}
}
# the bench's fault: R_bw_lim's noise source left out of the transistor
# chain's transient (the netlist copy is unchanged; the knob drops the
# source), run at G = 8 alone, where R_bw_lim is most of every sample
netlist_fault rbw_noise_missing {
  view sch cell vga
  desc "R_bw_lim's thermal noise left out of the transistor chain's sampled noise"
  edit {}
  diff {}
  benches {noise}
  knobs {noise_rbw_src 0 noise_g2 0}
  explains {noise_vs_beh_g8}
}

# the supply-current gate (op row idd_q, <= 350 uA at IBIAS = 8, 10, 12 uA)
# proven one corner at a time.  The bias cell's NMOS mirror output MN1 drawn
# wide by k multiplies every current mirrored from IBIAS (the PMOS diode's,
# both outputs, the CSA's and VGA's mirrors) by k, the reference itself not:
# the readout runs as at IBIAS = k*I with only I drawn for the reference, so
#   idd_q'(I) = idd_q(k*I) - (k-1)*I ~ idd_q(I) + (k-1)*I*(s-1),
# s = d idd_q / d IBIAS of the corner.  Unchanged circuit, short corners, at
# 12 uA: ff_cold 326.98 uA (s = 26.11), tt 320.51 (25.71), hh_hot_lv 320.16
# (25.69), ss_hot 318.57 (25.56), ss_cold_hh 293.84 (23.89).  ff_cold alone
# is above 350 uA for k = 1.080 .. 1.099 (tt crosses at 1.099); k = 1.09
# gives ff_cold 354.1 and tt 347.2 by hand, 354.11 and 347.34 simulated
# (every other line <= 347.34 uA; the smallest saturation margin 84.9 mV,
# CSA at ss_cold_hh and 12 uA, limit 80 mV).  The same edit with k = 1.07
# (ff_cold 348.1 by hand, 348.09 simulated, the next 341.38 at tt) passes every
# row: the gate tells a 2 % difference of one mirror ratio at its worst corner.
# The corners are make test's short set without the Monte Carlo.
netlist_fault bias_ratio_past {
  view sch cell bias
  desc "bias NMOS mirror output MN1 drawn 9 % wide (W 18 -> 19.62 um): every current mirrored from IBIAS 9 % high"
  edit { netedit::scale lines bias XMN1 W 1.09 }
  diff {XMN1 W}
  benches {op}
  corners {tt ss_hot ff_cold ss_cold_hh hh_hot_lv}
  explains {idd_q}
  fails_at {{ff_cold ib=12u}}
}
# its counterpart just inside the limit (worst corner ff_cold at 12 uA,
# 348.09 uA): every row of the op bench passes at every corner
netlist_fault bias_ratio_inside {
  view sch cell bias
  desc "bias NMOS mirror output MN1 drawn 7 % wide (W 18 -> 19.26 um): every current mirrored from IBIAS 7 % high"
  edit { netedit::scale lines bias XMN1 W 1.07 }
  diff {XMN1 W}
  benches {op}
  corners {tt ss_hot ff_cold ss_cold_hh hh_hot_lv}
  explains {}
}

# planted layout faults (tcl/layout/flow.tcl, step faults): each a scripted
# change of a copy of the layout, judged by the one report it names in
# 'expect' and by no other.
# DRC, each rule kind on metal2 and metal3 in a flattened copy of bias (the
# unmodified copy is clean on both decks): one width, spacing or enclosure of
# the cell's own wiring left 5 nm (one grid step) past the kit's limit -> that
# rule alone, named by Magic drc(full) and by the kit's KLayout manufacturing
# deck with all groups on; the same edit 5 nm less, exactly at the limit ->
# nothing on either deck.  The flow takes the first site it finds in the cell
# (tcl/layout/drc_sites.py); on this layout:
#   drc_m2_width      a 0.40 um signal track narrowed to 0.135 um over 1 um     (met2.1 / m2.1, 0.14 um)
#   drc_m2_spacing    a rail edge moved to 0.135 um of the track beside it      (met2.2 / m2.2, 0.14 um)
#   drc_m2_enclosure  metal2 over a device's via1 cut back to 0.080 um on one
#                     side, the other direction at 0.055 um (met2.5 / m2.5:
#                     0.085 um on both sides of one direction; the pad is drawn
#                     at exactly 0.085 um, so the copy at the limit is the cell as drawn)
#   drc_m3_width      a 0.34 um riser narrowed to 0.295 um over 1 um            (met3.1 / m3.1, 0.30 um)
#   drc_m3_spacing    a trunk edge moved to 0.295 um of the riser beside it     (met3.2 / m3.2, 0.30 um)
#   drc_m3_enclosure  a riser beside its via2 cut back from 0.070 to 0.060 um   (met3.4 / m3.4, 0.065 um)
#   spacing           in a copy of sampler, a metal2 track edge moved to 0.10 um
#                     of its neighbour (met2.2 / m2.2; at 0.14 um nothing)
layout_fault drc_m2_width     {kind width     cell bias layer metal2 expect {drc met2.1 m2.1}}
layout_fault drc_m2_spacing   {kind spacing   cell bias layer metal2 expect {drc met2.2 m2.2}}
layout_fault drc_m2_enclosure {kind enclosure cell bias layer metal2 expect {drc met2.5 m2.5}}
layout_fault drc_m3_width     {kind width     cell bias layer metal3 expect {drc met3.1 m3.1}}
layout_fault drc_m3_spacing   {kind spacing   cell bias layer metal3 expect {drc met3.2 m3.2}}
layout_fault drc_m3_enclosure {kind enclosure cell bias layer metal3 expect {drc met3.4 m3.4}}
layout_fault spacing          {kind spacing   cell sampler layer metal2 to 0.10 expect {drc met2.2 m2.2}}
# LVS (Netgen with the kit's setup), one case per term of its verdict; the
# unmodified layout passes the same run.  'scope top' is the hierarchical
# sign-off run; 'scope cell' the cell's extraction against its own schematic
# subckt, used for a removed device (in the hierarchical run the failed bias
# is flattened into the top, where Netgen then pairs IBIAS and VSS wrongly:
# a pin term besides the device term) and for the cells rebuilt from their
# layout script (their pins move, the top's routing would not meet them):
#   lvs_device_added    a MIM capacitor drawn on bias's VSS trunk, both plates on VSS -> devices
#   lvs_device_removed  MN0 (IBIAS diode) deleted from bias, its wiring kept          -> devices
#   short               a metal2 bridge between two adjacent signal tracks of csa    -> nets
#   open                the longest metal3 riser of inp cut in csa                   -> nets
#   lvs_pin_renamed     bias's pin ib_vga renamed ib_vgax                            -> pins
#                       (the report still ends "Circuits match uniquely.")
#   misize              the CSA input pair regenerated with 16 um fingers, W 640 instead of 800 um -> properties
#   lvs_w_over          MN0 of bias (W 18 um, one finger) regenerated 18.19 um: 1.05 %
#                       past the kit's 1 % W tolerance -> properties; 18.18 um (0.99 %) passes
#   lvs_w_under         the same at 17.82 um (1.005 %) -> properties; 17.83 um (0.95 %) passes
#                       (the device generator draws W on a 0.01 um step)
layout_fault lvs_device_added   {kind device_added   cell bias scope top  net VSS expect {lvs devices}}
layout_fault lvs_device_removed {kind device_removed cell bias scope cell inst XMN0 expect {lvs devices}}
layout_fault short              {kind short          cell csa  scope top  expect {lvs nets}}
layout_fault open               {kind open           cell csa  scope top  net inp expect {lvs nets}}
layout_fault lvs_pin_renamed    {kind pin_renamed    cell bias scope top  pin ib_vga to ib_vgax expect {lvs pins}}
layout_fault misize             {kind misize         cell csa  scope cell group PAIR key w value 16 desc "CSA input pair W 640 instead of 800 um" expect {lvs properties}}
layout_fault lvs_w_over         {kind wsize          cell bias scope cell inst XMN0 group XMN0 past 18.19 inside 18.18 expect {lvs properties}}
layout_fault lvs_w_under        {kind wsize          cell bias scope cell inst XMN0 group XMN0 past 17.82 inside 17.83 expect {lvs properties}}
