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
bench static {views beh cost {beh 20}}
bench density {views beh cost {beh 90}}
bench fft {views beh cost {beh 50}}
bench ctime {views beh cost {beh 3}}

# specification tables (spec/<file>) and the view whose results each holds
spec adc_beh.tcl {view beh}
