# corners.tcl -- the specification's corners: what every table is held over.
# tcl/corners.tcl is the engine's implementation (model sections, composed
# R/C libraries, sets); tcl/specpin.tcl (tests/test_spec.tcl) holds it to
# this file, so that a corner moved, dropped or composed from the wrong kit
# sections fails a test.
#
#   temperatures LIST      the temperature extremes and nominal (C)
#   supplies LIST          1.8 V and its +-10 % extremes (V)
#   mos LIST               the kit's MOS sections
#   rc NAME {res R cap C}  an R/C corner: the kit's resistor and MIM parameter
#                          files it is composed of (high | low)
#   corner NAME {mos M rc RC temp T vdd V}   one PVT corner (rc nom: nominal R and C)
#   cornerset NAME LIST    a corner set: 'corners' the 27 PVT corners (what make
#                          holds every row at), 'full' those and the Monte Carlo,
#                          'short' the least that make test holds: typical, the
#                          two MOS extremes, the two MOS x R/C corners the blocks'
#                          full runs found worst, and the Monte Carlo
#   mc NAME {lib L temp T vdd V}             a Monte Carlo corner (the kit's mismatch models)

temperatures {-40 27 125}
supplies {1.62 1.8 1.98}
mos {tt ss ff sf fs}
rc hh {res high cap high}
rc ll {res low cap low}
rc hl {res high cap low}
rc lh {res low cap high}

# the MOS corners at nominal R/C: typical, the supply extremes, the slow and
# fast extremes (slow with low supply and hot, fast with high supply and cold,
# and the other temperature), the skewed corners at 27 C and at both extremes
corner tt      {mos tt rc nom temp 27  vdd 1.8}
corner tt_lv   {mos tt rc nom temp 27  vdd 1.62}
corner tt_hv   {mos tt rc nom temp 27  vdd 1.98}
corner ss_hot  {mos ss rc nom temp 125 vdd 1.62}
corner ss_cold {mos ss rc nom temp -40 vdd 1.62}
corner ff_cold {mos ff rc nom temp -40 vdd 1.98}
corner ff_hot  {mos ff rc nom temp 125 vdd 1.98}
corner sf      {mos sf rc nom temp 27  vdd 1.8}
corner fs      {mos fs rc nom temp 27  vdd 1.8}
corner sf_hot  {mos sf rc nom temp 125 vdd 1.62}
corner fs_hot  {mos fs rc nom temp 125 vdd 1.62}
corner sf_cold {mos sf rc nom temp -40 vdd 1.98}
corner fs_cold {mos fs rc nom temp -40 vdd 1.98}
# the R/C corners at typical MOS, and the MOS x R/C pairs at the extremes
corner hh         {mos tt rc hh temp 27  vdd 1.8}
corner ll         {mos tt rc ll temp 27  vdd 1.8}
corner hl         {mos tt rc hl temp 27  vdd 1.8}
corner lh         {mos tt rc lh temp 27  vdd 1.8}
corner hh_hot_lv  {mos tt rc hh temp 125 vdd 1.62}
corner ll_cold_hv {mos tt rc ll temp -40 vdd 1.98}
corner ss_hot_hh  {mos ss rc hh temp 125 vdd 1.62}
corner ss_hot_ll  {mos ss rc ll temp 125 vdd 1.62}
corner ss_cold_hh {mos ss rc hh temp -40 vdd 1.62}
corner ss_cold_ll {mos ss rc ll temp -40 vdd 1.62}
corner ff_hot_hh  {mos ff rc hh temp 125 vdd 1.98}
corner ff_hot_ll  {mos ff rc ll temp 125 vdd 1.98}
corner ff_cold_hh {mos ff rc hh temp -40 vdd 1.98}
corner ff_cold_ll {mos ff rc ll temp -40 vdd 1.98}
mc mc {lib tt_mm temp 27 vdd 1.8}

cornerset corners {tt tt_lv tt_hv ss_hot ss_cold ff_cold ff_hot sf fs sf_hot fs_hot sf_cold fs_cold
  hh ll hl lh hh_hot_lv ll_cold_hv ss_hot_hh ss_hot_ll ss_cold_hh ss_cold_ll ff_hot_hh ff_hot_ll ff_cold_hh ff_cold_ll}
cornerset full {tt tt_lv tt_hv ss_hot ss_cold ff_cold ff_hot sf fs sf_hot fs_hot sf_cold fs_cold
  hh ll hl lh hh_hot_lv ll_cold_hv ss_hot_hh ss_hot_ll ss_cold_hh ss_cold_ll ff_hot_hh ff_hot_ll ff_cold_hh ff_cold_ll mc}
cornerset short {tt ss_hot ff_cold ss_cold_hh hh_hot_lv mc}
