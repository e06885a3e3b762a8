# corners.tcl -- the process, temperature and supply corners of the project.
# corner NAME {lib SECTION temp DEGC vdd VOLTS}
#   lib: section of the kit's combined model library (sky130.lib.spice);
#   the *_mm sections add the kit's mismatch models (Monte Carlo).
# Sets: 'short' is what CI (make test) runs, 'full' what make runs.
corner tt      {lib tt temp 27  vdd 1.8}
corner ss_hot  {lib ss temp 125 vdd 1.62}
corner ff_cold {lib ff temp -40 vdd 1.98}
corner ss_cold {lib ss temp -40 vdd 1.62}
corner ff_hot  {lib ff temp 125 vdd 1.98}
corner sf      {lib sf temp 27  vdd 1.8}
corner fs      {lib fs temp 27  vdd 1.8}
corner sf_hot  {lib sf temp 125 vdd 1.62}
corner fs_hot  {lib fs temp 125 vdd 1.62}
corner sf_cold {lib sf temp -40 vdd 1.98}
corner fs_cold {lib fs temp -40 vdd 1.98}
corner tt_lv   {lib tt temp 27  vdd 1.62}
corner tt_hv   {lib tt temp 27  vdd 1.98}
corner_set short {tt ss_hot ff_cold}
corner_set full  {tt ss_hot ff_cold ss_cold ff_hot sf fs sf_hot fs_hot sf_cold fs_cold tt_lv tt_hv}
# Monte Carlo: the kit's mismatch models at typical (seeds fixed by the bench)
corner mc      {lib tt_mm temp 27 vdd 1.8}
