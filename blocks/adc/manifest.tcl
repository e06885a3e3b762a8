# manifest.tcl -- the ADC block, as the engine (tcl/) reads it.  Everything
# block-specific that the engine needs is named here; the engine names no block.

title  "Single-slope ADC: bottom-plate sampler, complementary ramp, comparator, ripple counter and register"
# leaf cells: xschem/beh/<cell>.sch (behavioural view), xschem/<cell>.sch
# (transistor view, steps 2 and 3), same subckt name and pins
cells  {sampler ramp comparator counter}
# the views the cells are drawn in so far: the transistor cells follow
views  {beh}
# top cell: xschem/<top>.sch joins the leaf cells (both views share it)
top    adc
pins   {VDD VSS IBIAS VREF clk soc inp inn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9}
# bench models (xschem/tb/<model>.sch)
models {clock}
# design constants: .included by every deck, read by every bench driver
params params.spice

# benches: sim/<bench>/<bench>.tcl; 'views' the views it runs (the first is
# its default); 'cost' the CPU seconds of its short run (make test's pool)
# static: transition levels from one conversion, direct conversions, the
# four parameters that must show; density: code density over a window;
# fft: a coherent sine, the comparator's noise off and on; ctime: the
# conversion time (design note part B)
bench static  {views beh cost {beh 25}}
bench density {views beh cost {beh 75}}
bench fft     {views beh cost {beh 75}}
bench ctime   {views beh cost {beh 6}}

# specification tables (spec/<file>) and the view whose results each holds
spec adc_beh.tcl {view beh}

# make test's cost, held by count (tcl/budget.tcl after every make test; the
# seconds are measured and written down in the README, never a gate): per
# stage the ngspice jobs it asks for and their simulated transient time (one
# period 1/fs per conversion and two more per job: static 10 runs of two
# periods and 8 direct conversions; density 512 conversions and the nominal pair; fft 2 x 256;
# ctime two runs of three periods), and for the block the ngspice runs (an
# identical deck runs once, tcl/share.tcl) and their simulated time.
ci_budget {
  {adc static short beh}   {jobs 11 tsim 0.0075}
  {adc density short beh}  {jobs 3 tsim 0.1295}
  {adc fft short beh}      {jobs 4 tsim 0.13}
  {adc ctime short beh}    {jobs 2 tsim 0.0015}
  total                    {runs 16 tsim 0.2665}
}
