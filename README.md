# drivesync-slope

Sense channel of a capacitive vibratory gyroscope on SKY130 at 1.8 V:
a pseudo-continuous-time readout (fully differential charge-sensitive
amplifier, reset VGA with its noise-bandwidth resistor at the input, I/Q
samplers) after Aaltonen and Halonen (JSSC 2009), then a 10-bit 4 kS/s
single-slope ADC and the quadrature notch filter. Each block has a
behavioural and a transistor view that are held to the same specification
table. The customer's requirements (Gyro sense channel requirements) and the papers are in `../shared/references/`.

## Set-up on a fresh machine

Two commands, from this folder, with the kit in `$PDK_ROOT/$PDK`
(for example `export PDK_ROOT=/opt/pdk PDK=sky130A`):

```
make          # main job: for every block the layout (DRC, LVS, PEX), every bench in full form on every view,
              # the checker over all corners and the Monte Carlo, the datasheets (blocks/<block>/docs/)
make test     # the tests (CI): layout with planted faults, every bench in short form, the extracted-view benches
              # at each block's short PEX corners, the test scripts, the checker, the open-figures list
```

Both first run `tcl/setup.tcl`, which checks the kit path and the tools
(ngspice, xschem, Magic, Netgen, KLayout) and installs the Debian packages the
project needs if they are missing (`gnuplot-nox`, `xvfb`, `xauth`, and
`util-linux` for `unshare`, by `apt-get`). Anything that cannot be found or
installed stops the build with a message naming it. `make test` prints the
open-figures list and ends with the line `N passed, N failed`; `.ci/run` calls it.

Packages named in the requirements: all are served here (ngspice 45 with XSPICE,
xschem, Magic, Netgen, KLayout, the SKY130 kit). Tcllib is not needed:
`tcl/stats.tcl` carries the few statistics the checker uses. gnuplot is not
installed by default; `make` installs Debian's `gnuplot-nox` for the plots.

## Layout of the repository

| folder | what it holds |
|---|---|
| `blocks/<block>/` | one block, always the same skeleton (below); `blocks/readout/` is the first |
| `blocks/<block>/manifest.tcl` | what the engine needs to know of the block: leaf cells, top cell, pins, bench models, parameter file, benches and their views, which run on the extracted view in CI, specification tables, clock nets for the router, PEX nets, planted netlist and layout faults |
| `blocks/<block>/params.spice` | the design constants, written once: every deck includes it, every bench driver reads it (`tcl/params.tcl`) |
| `blocks/<block>/xschem/` | cell symbols and transistor schematics; `beh/` behavioural views (same subckt names and pins); `tb/` bench models |
| `blocks/<block>/sim/<bench>/` | one bench: `tb_*.sch`, control scripts, the driver `<bench>.tcl`, a `Makefile` (`short full typical corners mc`, `VIEW=`); `sim/common/` what several benches share |
| `blocks/<block>/spec/` | the specification tables (Tcl) and their reference figures |
| `blocks/<block>/layout/` | Magic Tcl floorplan of each cell (`<cell>.tcl`) |
| `blocks/<block>/docs/` | design notes, datasheets (generated), `src/` their generators, `img/` plots |
| `tcl/` | the engine, which names no block: `run.tcl` (stages of make and make test), `bench.tcl` (arguments, decks, parallel ngspice jobs with progress and seeds, results), `manifest.tcl`, `params.tcl`, `corners.tcl` (the kit's corners and corner sets), `netlist.tcl`, `netedit.tcl`, `faults.tcl`, `checker.tcl`, `spec.tcl` (table and open-list reader), `results.tcl` (the TSV reader), `loopgain.tcl` (Tian loop gain, margins), `trnoise.tcl`, `stats.tcl`, `datasheet.tcl`, `plot.tcl`, `open.tcl`, `summary.tcl`, `setup.tcl`, `util.tcl`, `xschemrc`, `bench.mk`, `block.mk` |
| `tcl/layout/` | the layout library and flow: `lib.tcl` (device items, guard rings, row/channel router), `build.tcl`, `flow.tcl` (build, Magic and KLayout DRC, Netgen LVS, PEX, planted layout faults, picture), extraction scripts; for the planted faults `drc_sites.py` (KLayout Python: where to put a DRC case just past its rule), `drc_cases.tcl` (Magic: the planted copies and their check), `lvs_terms.tcl` (the Netgen report sorted into devices, nets, pins, properties, black box) |
| `spec/open.tcl` | the open-figures list: every table row not yet met, with the issue that closes it |
| `tests/` | engine tests (`test_checker`, `test_faults` over every block's planted faults, `test_seed`, `test_open`); `tests/cases/` inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `build/` | everything generated, per block `build/<block>/{netlist,layout,beh,sch,pex,faults,tables}`; ignored by git |

### Make targets

- `make`, `make test`: every block.
- `make -C blocks/<block>` (= `all`), `test`, `short`, `full`, `typical`,
  `corners`, `mc`, `check`, `layout`, `netlists`; `VIEW=beh|sch|pex` picks the
  view of the bench targets (default: each bench on its first view).
- `make -C blocks/<block>/sim/<bench> short|full|typical|corners|mc [VIEW=...]`: one bench.
- Directly: `tclsh blocks/<block>/sim/<bench>/<bench>.tcl [short|full] [beh|sch|pex] [-corners SET|LIST] [-fault NAME] [-set KNOB=VALUE]`.

Corner sets (`tcl/corners.tcl`): `typical` (tt); `mos` (13 MOS corners at
nominal R/C: tt/ss/ff/sf/fs at the temperature and supply extremes); `rc` (14
resistor/capacitor corners: the kit's hh/ll/hl/lh, and MOS x R/C combinations at
the extremes, composed at run time under `build/corners/` from the kit's own
parameter files); `corners` (`mos` and `rc`, 27 PVT corners); `mc` (the kit's
mismatch models at tt, fixed seeds); `short` (what `make test` runs: tt,
ss/125 C/1.62 V, ff/-40 C/1.98 V, the two worst MOS x R/C corners of the full run,
ss/-40 C/1.62 V/hh and tt/125 C/1.62 V/hh, and the Monte Carlo); `full` (`corners`
and `mc`, what `make` runs). Four more corners are in no set and serve benches
that need them: `tt_cold` and `tt_hot` (typical devices at -40 and 125 C: the
noise bench's hand budget and the chain's gain drift) and `mc_cold`, `mc_hot`
(the mismatch models at -40 and 125 C: offset drift). Results go to
`build/<block>/<view>/results/<bench>.tsv` (`bench figure corner value unit`);
`tcl/checker.tcl` prints one table per block and view:
`parameter | corner | required | limit | measured | unit | status`.

The transient noise (`sim/noise`) is the complete sampled noise: trnoise
sources at the CSA's and VGA's input gates and in series with R_bw_lim (sampled
every 4 us), and one held Gaussian value (trrandom) per switch instant for kT/C,
the VGA's wideband noise and what the trnoise band leaves out, all sized from the
netlist under test; the behavioural value it is held to is the behavioural chain
sized by a hand budget (`sim/noise/budget.tcl`, design note A.8 and D.6).

Transient noise is reproducible: ngspice 45 seeds trnoise from its process
id, so every transient-noise job runs in its own PID namespace
(`unshare -pf --mount-proc`) with its seed as the number of processes forked
before ngspice starts; each job prints its seed, and `tests/test_seed.tcl`
shows that one seed repeats its samples and another does not.

### Adding a block

1. Make `blocks/<name>/` with the skeleton above (copy nothing from another block's circuits).
2. Write `manifest.tcl`: cells, top, pins, models, params, benches with their views, specs with their views, clocks, faults.
3. Draw `xschem/<cell>.sch` and `xschem/beh/<cell>.sch` for every cell, the top and the bench models; put design constants in `params.spice`.
4. Write each bench as `sim/<bench>/<bench>.tcl` (source `tcl/bench.tcl`, `bench::start <bench> $argv`) with a two-line `Makefile` including `tcl/bench.mk`, and its table in `spec/`.
5. Add `layout/<cell>.tcl`, a two-line block `Makefile` including `tcl/block.mk`, and a datasheet generator in `docs/src/`; `make` and `make test` pick the block up.

### The open-figures list

`spec/open.tcl` names every figure of a table not yet met (block, view, row,
corner, limit, what was measured, why, which issue closes it). CI prints it in
full before the last line, reports such rows OPEN, and fails a failing row the
list does not name or a listed row that now passes. No release (git tag) is
cut while it holds a row (`tests/test_open.tcl`).

## Run times

`make test` on a clean clone pinned to two cores (`taskset -c 0,1 bash .ci/run`,
2026-12-17, commit 272fd17, nothing else running on the machine): **35 min 55 s**,
605 passed, 0 failed (the commits after it add this time, the datasheets and a
refactor of the noise benches whose figures were checked bit-identical; the
CI run of that last commit did not finish within the session).
After the netlists, three groups run side by side, so the stage times overlap;
each is printed as the stage ends and again in a table at the end of the run:

| group | stage | time |
|---|---|---|
| | netlists | 1 s |
| benches | readout trnoise_sizing / signal_theory (beh) | 10 s / 2 s |
| benches | readout noise_theory (beh) | 2 min 04 s |
| benches | readout chain (sch, 5 corners + Monte Carlo with drift, PSRR, CMRR) | 10 min 31 s |
| benches | readout op (sch, IBIAS 8 / 10 / 12 uA) | 41 s |
| benches | readout loop (sch) | 1 min 26 s |
| benches | readout noise (sch, 5 corners at G = 2, tt at G = 8) | 17 min 37 s |
| extracted | readout layout gds / drc / lvs / pex / faults | 59 s / 27 s / 2 s / 3 s / 1 min 46 s |
| extracted | readout chain (pex, 5 corners) | 9 min 55 s |
| extracted | readout op (pex) | 41 s |
| extracted | readout loop (pex) | 1 min 47 s |
| extracted | readout noise (pex, 5 corners at G = 2, tt at G = 8) | 20 min 13 s |
| tests | test_faults (input pair W/10: chain, loop, noise, op; R_bw_lim noise left out: noise; at tt) | 15 min 44 s |
| tests | test_checker, test_corners, test_open, test_seed | < 1 s, 19 s, < 1 s, < 1 s |
| | checker (all tables) | < 1 s |

The same work under load (the other six cores running this session's
27-corner sweeps for about half of the run) took 38 min 57 s (commit 8de7740).
The transient noise is now
complete and about three times cheaper per I/Q pair (trnoise every 4 us with the
rest per switch instant, design note D.6): both views run it at all five short
corners; the chain (gain codes, start-up, drift, PSRR/CMRR) and the faults are
the other large stages. The readout takes about 36 of the requirements' 60 minutes;
before the ADC (issue 11) adds its benches, the chain's extracted corners or the
fault runs will have to be trimmed.

The full `make` runs every bench at the 27 PVT corners and the Monte Carlo in
full form. It has not run on these commits. This session ran chain, op, loop and
noise in short form at all 27 corners on both views (about 55 min pinned to six
cores): every row passes except the one figure on the open-figures list.

## Rules every contributor (and every helper agent) follows

(from the project's developers' guide; no exceptions)
- Draw your own circuits. No kit macro or bitcell is copied or instantiated; use only the process devices under $PDK_ROOT (the requirements name nfet_01v8, pfet_01v8, cap_mim_m3_1; another sky130_fd_pr primitive only with a written engineering reason in the design notes). Magic's device generators are how you draw those devices.
- No ideal element stays in a signed-off block. Ideal sources, B-sources, XSPICE models and ideal switches belong in behavioural views and in test benches only. Bench models may be ideal but realistic: say where each value comes from.
- Write as the field does: xschem schematics and symbols, SPICE, ngspice control scripts, Magic Tcl (or KLayout Python) for layout, Netgen Tcl for LVS, Makefiles, and Tcl for glue. No other language for glue without a reason.
- Helper agents commit nothing (the lead commits). Never put GDS, raw waveforms, extraction output or simulator logs in the repo: they are built under build/ (git-ignored). Copy none of the kit's files into the repo (make run-time copies under build/).
- A limit changes only for a written engineering reason, never to make a check pass. Waive no rule: no DRC, LVS or spec waiver.
- A check that cannot fail, a test that asserts nothing, a hard-coded or copied figure is a defect. Report only what you measured.
- Don't compile with -march=native.
- Dependencies and registries: Ask a registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- CI runs `make test` on a clean clone on a machine that may have only 2 cores and must finish within 60 minutes in total (all benches, DRC/LVS/PEX, faults): keep your CI short form small and say how long it takes here (this machine has 8 cores; other agents run jobs at the same time).
