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
make test     # the tests (CI): layout with planted faults and gate cases, every bench in short form, the
              # extracted-view benches at each block's short PEX corners, the test scripts, the checker,
              # the requirements ledger, the open list
```

Both first run `tcl/setup.tcl`, which checks the kit path and the tools
(ngspice, xschem, Magic, Netgen, KLayout) and installs the Debian packages the
project needs if they are missing (`gnuplot-nox`, `xvfb`, `xauth`,
`util-linux` for `unshare`, and `time` for `/usr/bin/time`, by `apt-get`). Anything that cannot be found or
installed stops the build with a message naming it (a wrong kit, for example
`PDK=nokit`, stops setup and every bench with an error naming the kit).
`make test` prints the open list and ends with the line `N passed, N failed`;
`.ci/run` calls it with an empty home directory.

Packages named in the requirements: all are served here (ngspice 45 with XSPICE,
xschem, Magic, Netgen, KLayout, the SKY130 kit). Tcllib is not needed:
`tcl/stats.tcl` carries the few statistics the checker uses. gnuplot is not
installed by default; `make` installs Debian's `gnuplot-nox` for the plots.

## Layout of the repository

| folder | what it holds |
|---|---|
| `blocks/<block>/` | one block, always the same skeleton (below); `blocks/readout/` is the first |
| `blocks/<block>/manifest.tcl` | what the engine needs to know of the block: leaf cells, top cell, pins, bench models, parameter file, benches and their views, which run on the extracted view in CI, the CPU cost of each bench and layout step in CI (the order of make test's pool), specification tables, clock nets for the router, PEX nets, planted netlist and layout faults |
| `blocks/<block>/params.spice` | the design constants, written once: every deck includes it, every bench driver reads it (`tcl/params.tcl`) |
| `blocks/<block>/xschem/` | cell symbols and transistor schematics; `beh/` behavioural views (same subckt names and pins); `tb/` bench models |
| `blocks/<block>/sim/<bench>/` | one bench: `tb_*.sch`, control scripts, the driver `<bench>.tcl`, a `Makefile` (`short full typical corners mc`, `VIEW=`); `sim/common/` what several benches share |
| `blocks/<block>/spec/` | the specification tables (Tcl) and their reference figures |
| `blocks/<block>/layout/` | Magic Tcl floorplan of each cell (`<cell>.tcl`) |
| `blocks/<block>/docs/` | design notes, datasheets (generated), `src/` their generators, `img/` plots |
| `tcl/` | the engine, which names no block: `run.tcl` (stages of make and make test), `pool.tcl` (make test's job pool), `bench.tcl` (arguments, decks, parallel ngspice jobs with progress and seeds, results), `manifest.tcl`, `params.tcl`, `corners.tcl` (the kit's corners and corner sets), `netlist.tcl`, `netedit.tcl`, `faults.tcl`, `checker.tcl`, `spec.tcl` (reader of tables, open list, ledger and corner specification), `specpin.tcl` (the tables and corners held to the requirements and the specification), `ledger.tcl` (the ledger against a run), `results.tcl` (the TSV reader), `loopgain.tcl` (Tian loop gain, margins), `trnoise.tcl`, `stats.tcl`, `datasheet.tcl`, `plot.tcl`, `open.tcl`, `summary.tcl`, `setup.tcl`, `util.tcl`, `xschemrc`, `bench.mk`, `block.mk` |
| `tcl/layout/` | the layout library and flow: `lib.tcl` (device items, guard rings, row/channel router), `build.tcl`, `flow.tcl` (build, Magic and KLayout DRC, Netgen LVS, PEX, planted layout faults, picture), extraction scripts; for the planted faults `drc_sites.py` (KLayout Python: where to put a DRC case just past its rule), `drc_cases.tcl` (Magic: the planted copies and their check), `lvs_terms.tcl` (the Netgen report sorted into devices, nets, pins, properties, black box) |
| `spec/requirements.tcl` | the requirements ledger: every item the Gyro sense channel requirements ask for (rows of the first-release table, the noise theory, every cell in every view, the ADC and the notch filter, the planted faults, the CI items), each with where it is built; and the requirements' figures the tables must hold (`require`) |
| `spec/corners.tcl` | the specification's corners: temperatures, supplies, MOS sections, R/C corners and the kit files they are composed of, the 27 PVT corners, the sets |
| `spec/open.tcl` | the open list: every figure not yet met, and every ledger item not yet built, each with the issue that closes it |
| `tests/` | engine tests (`test_checker` with its gate cases and checker mutants, `test_datasheet`, `test_faults` over every block's planted faults, `test_spec`, `test_ledger`, `test_open`, `test_seed`, `test_setup`, `test_corners`, `test_pool` with fake jobs on pools of 2 slots and its planted broken pools); `tests/cases/` inputs the project writes itself (no file is taken from elsewhere, so there is no `tests/fixtures/`) |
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
every 8 us), and one held Gaussian value per switch instant for kT/C, the VGA's
wideband noise and what the trnoise band leaves out (drawn by the bench,
`trnoise::gauss`, so that every corner and both views hold the same values), all
sized from the netlist under test; the behavioural value it is held to is the
behavioural chain sized by a hand budget (`sim/noise/budget.tcl`, design note
A.8 and D.6). The schematic at typical (the anchor) runs the most pairs; every
other run few, on the anchor's draws, and its figure is scaled by the anchor's
(common random numbers, D.6).

Transient noise is reproducible: ngspice 45 seeds trnoise from its process
id, so every transient-noise job runs in its own PID namespace
(`unshare -pf --mount-proc`) with its seed as the number of processes forked
before ngspice starts; each job prints its seed, and `tests/test_seed.tcl`
shows that one seed repeats its samples and another does not.

### Adding a block

1. Make `blocks/<name>/` with the skeleton above (copy nothing from another block's circuits).
2. Write `manifest.tcl`: cells, top, pins, models, params, benches with their views, specs with their views, clocks, faults.
3. Draw `xschem/<cell>.sch` and `xschem/beh/<cell>.sch` for every cell, the top and the bench models; put design constants in `params.spice`. A block whose cells exist in the behavioural view only says so (`views {beh}` in the manifest): its transistor netlists and layout steps are left out until they exist.
4. Write each bench as `sim/<bench>/<bench>.tcl` (source `tcl/bench.tcl`, `bench::start <bench> $argv`) with a two-line `Makefile` including `tcl/bench.mk`, and its table in `spec/`.
5. Add `layout/<cell>.tcl`, a two-line block `Makefile` including `tcl/block.mk`, and a datasheet generator in `docs/src/`; `make` and `make test` pick the block up.

### The requirements ledger and the open list

`spec/requirements.tcl` lists every item the requirements ask for, each with
the predicates a run must hold for it to count as built: a table row checked
and passing on a view, a bench run, a cell drawn and netlisted (or laid out
clean in DRC and LVS, or extracted with its benches run), a planted fault
caught by its own report, a whole table met on the extracted view with its
Monte Carlo rows, and the CI items. `make test` ends by judging each item on
its own run (`tcl/ledger.tcl`): built, listed as not built, or neither.

`spec/open.tcl` holds two kinds of entry: a figure of a table not yet met
(block, view, row, corner, limit, what was measured, why, which issue closes
it) and a ledger item not yet built (block, item, why, which issue builds it).
CI prints both in full before the last line and reports them OPEN. It fails
a failing row the list does not name, a listed row that now passes, a ledger
item neither built nor listed, and an item listed as not built that is built.
No release (git tag) is cut while the list holds an entry
(`tests/test_open.tcl`); the only entry that may stand at a release is a
figure that analysis and three recorded attempts show out of reach, with its
best figure (keys `attempts` and `best`).

### The specification pinned

`tcl/specpin.tcl` (run by `tests/test_spec.tcl`) holds every row that carries
a requirements' figure to it (`require` in `spec/requirements.tcl`: the
required text, the corners, a limit no wider than the figure, the 1 nA
leakage the chain bench applies), the engine's corners, sets and composed
R/C libraries to `spec/corners.tcl`, and the corners at which `make test`
checks each row to the specification's short set (the checker itself, run
dry). The test plants each easing on a copy under `build/tests/spec/` (a
limit raised, a band widened on either side, a supply or temperature extreme
moved, a corner dropped from the short or the full set, an R/C pair composed
from the wrong kit files, a bench's CI corners narrowed) and requires the
finding that names it and no other; a change at or inside the pin passes.

## Run times

CI time on 2 cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of f6fde22, 2026-12-17, the machine's other six cores running the full `make`): **32 min 05 s** (1060 passed, 0 failed; both blocks).
A clean clone of 5c4c476 (the ADC benches' shared preamble; the last code
change but the ledger's use of `manifest::has_layout`) took 33 min 58 s with
the other cores idle (1060 passed, 0 failed; readout 31.1 min, ADC 1.8 min:
the host itself ran slower that hour).
Within the 60 minutes the requirements allow (the ledger's CI-time item,
`tcl/ledger.tcl`, reads the figure above). The readout's share, 29.0 min in
that run (26.7, 27.9 and 28.0 min in three others the same day), is over its
25-minute budget below. Under this load the machine ran the very same stages
1.2 to 1.7 times slower than in the run of a8a6d30 (40 min 44 s, readout
38.1 min): the chain bench on the extracted view 9 min 41 s of CPU against
6 min 14 s, on the schematic 7 min 55 s against 4 min 45 s, the behavioural
noise theory 3 min 27 s against 2 min 30 s, for identical jobs. The commit
before the job pool and the cuts (69c0c2f) took 72 min 2 s under load.

### Budget per block

What each block may cost of `make test`, on 2 cores under load (the machine's
other cores busy with other simulations, as on a shared CI host); the
requirements allow 60 minutes in all. A block's share is printed at the end
of every run (its stages' CPU, ngspice jobs included, over the pool's slots).
It is measured and written down here, never a test: what stands for the cost
in a test is a count (`ci_budget` in the block's manifest, held by
`tcl/budget.tcl` after every `make test`: the jobs each stage asks for, their
simulated transient time, and the ngspice runs of the block).

| block | budget | measured share |
|---|---|---|
| readout | 25 min | 29.0 min (2026-12-17, f6fde22; 26.7 .. 28.0 min in three other runs; 38.1 min at a8a6d30 on a lighter-loaded machine) |
| ADC | 15 min | 1.8 min, behavioural view only (f6fde22; 1.5 and 1.6 min in two other runs) |
| notch filter | 8 min | not built |
| whole channel | 5 min | not built |
| margin | 7 min | |

### What each stage proves

Rows and checked lines of the tables (`tcl/checker.tcl`, short corner set:
tt, ss_hot, ff_cold, ss_cold_hh, hh_hot_lv and the Monte Carlo), before the
cuts (a clean clone of 69c0c2f) and after:

| stage | before | after |
|---|---|---|
| noise (sch and pex each) | 6 rows, 23 lines: the 5 PVT corners at G = 2, G = 8 at tt; per view 12 transient jobs of 200 I/Q pairs, 12 behavioural jobs of 500, and its own .noise sizing, passives and hand devices | the same 6 rows and 23 lines, and 2 rows (6 lines) more: every run's correlation with the anchor. The transistor chain's draws are common to every corner and both views (design note D.6): the anchor (schematic, tt) runs 400 pairs at G = 2 and 200 at G = 8, every other run 100 on the anchor's seeds, its figure scaled by the anchor's whole over the same seeds (4 800 -> 1 600 transistor pairs); NT 8 us instead of 4 us, ngspice's trtol 20; the behavioural value, the .noise sizing, the passives and the hand devices run once and are shared by both views and the planted faults (`tcl/share.tcl`) |
| chain (sch and pex each) | 29 rows, 127 lines at the 5 PVT corners and the Monte Carlo (8 seeds, drift, PSRR and CMRR at 3) | 29 rows, 113 lines: the rows marked `rc none` (nonlinearity, compression at G = 2, 4 and 8, overrange at the three gains: capacitor ratios and the MOS swing, reasons in the table) are held at the corners with nominal R/C; at the MOS x R/C corners the bench runs only what depends on R and C (gain, phase, leakage, settling, start-up) |
| loop (sch and pex each) | 16 rows, 60 lines at the 5 PVT corners | the same |
| op (sch and pex each) | 2 rows, 60 lines (3 bias currents) at the 5 PVT corners | the same |
| noise_theory, signal_theory, trnoise_sizing (beh) | 2, 5 and 1 rows; 6, 7 and 2 lines at tt | the same |
| test_faults | input pair W/10: chain, loop, noise (G = 2 and 8), op at tt; R_bw_lim's noise left out: noise (G = 2 and 8) at tt; bias mirror 9 % and 7 % high: op at the 5 PVT corners | the input pair: chain, loop, noise at G = 2 (100 pairs), op at tt; R_bw_lim: noise at G = 8 alone (where it is most of the sample, 200 pairs); the bias mirror as before; each fault's copy held to the instance parameters it names (`diff`), and a planted extra change seen |
| layout, layout faults | DRC, LVS, PEX; 15 planted cases | the same |
| tests | the test scripts | the same, with test_pool, test_share, test_budget |

Every ngspice run also starts faster: each corner's models come from a
library of the kit's one section (`tcl/corners.tcl`), where naming a section
of the kit's combined library made ngspice read every section (4.5 s per run
against 0.4 s).

### The job pool

`make test` runs from one pool of jobs (`tcl/pool.tcl`) with as many slots
as the machine has cores (`nproc`, or `JOBS`). The pool is a folder,
`build/tests/pool`, and no server runs: a process takes a slot with a hard
link that names its owner (a slot whose owner has died is freed by the next
process that waits), and waits in a queue of request files whose names sort
by priority until its request ranks below the number of free slots.
`tcl/run.tcl` starts each stage as its own process as soon as the stages it
needs have ended: the netlists first; per block the layout steps gds, drc,
lvs, pex and faults in turn, and the extracted-view benches after pex; the
other benches and the test scripts after the netlists. Every ngspice job of a
bench takes one slot while it runs; a stage that burns its CPU itself (a
layout step, a test script marked `# pool: slot`) holds one slot for its
whole run, and a stage that only runs benches (`test_faults`, marked
`# pool: jobs`) holds none. The costliest work goes first: a stage's
priority is its CPU seconds in the last measured run (the manifest's `cost`
per bench and view and `layout_cost` per layout step, a test's `# pool:`
line) plus the largest priority of the stages that wait on it, so that the
layout steps carry the extracted-view noise bench behind them; its ngspice
jobs carry that priority, then their own cost (simulated time over the time
step). A job whose deck is identical to one already run or running (the same
text, the same included files by content, the same seed) is answered by that
run's files (`tcl/share.tcl`; `make` shares the same way). A bench run by
hand, `make -C blocks/<block> short` and the full `make` keep their own limit
of `JOBS` (else `nproc`) ngspice jobs (a bench's job times then go to
`jobs.tsv` in its run folder). Each stage's output is printed whole when it
ends (`build/tests/stages/`), every ngspice job's wall and CPU seconds and
simulated time go to `build/tests/jobs.tsv` (block, stage, job), and the run
ends with the table of stages, each block's share and the count budget.
`tclsh tcl/run.tcl plan` prints the stages with what each waits on, its
kind, cost and priority.

A run of the readout alone (a clean clone of d4c6474 on 2 cores, the other six running
the full `make`): the readout's share 27.9 min (55 min 52 s of CPU), the
tests' 0.6 min:

| stage | CPU | ngspice jobs |
|---|---|---|
| noise (sch / pex) | 14 min 44 s / 9 min 48 s | 65 / 72 |
| chain (pex / sch) | 9 min 41 s / 7 min 55 s | 86 / 86 |
| test_faults | 5 min 49 s | 89 |
| noise_theory (beh) | 3 min 27 s | 12 |
| loop (pex / sch), op (pex / sch) | 1 min 06 s / 27 s, 21 s / 17 s | 31 / 31, 15 / 15 |
| layout gds / drc / lvs / pex / faults | 49 s / 21 s / 1 s / 3 s / 42 s | |
| trnoise_sizing, signal_theory | 22 s, 7 s | 2, 7 |
| the test scripts | 1 min 10 s together | |

The ADC's behavioural benches (a clean clone of cbd9305, both blocks, the
same load; the ADC's share 1.6 min, within the 3 minutes its first step
allows them):

| stage | CPU | ngspice jobs |
|---|---|---|
| adc static (transition levels, 8 direct conversions, the four parameters) | 24 s | 11 |
| adc density (512 conversions over 32 codes) | 1 min 25 s | 3 |
| adc fft (2 x 256 conversions) | 1 min 10 s | 4 |
| adc ctime | 10 s | 2 |

The noise transient on the two views, two thirds of the share before, is now
less than half of it: 1 600 I/Q pairs of the transistor chain instead of
4 800 (about 0.7 s of CPU per pair on the schematic, 1.0 s extracted, under
this load), and 12 behavioural jobs of 500 pairs (2 min 50 s).

The full `make` runs every bench at the 27 PVT corners and the Monte Carlo in
full form (30 seeds) on every view, then the checker over the full set and
the datasheets.

## Design rules of the project

- Every circuit is drawn here: no kit macro, standard cell or bitcell is copied or instantiated; the devices are the kit's primitives (nfet_01v8, pfet_01v8, cap_mim_m3_1 as the requirements name; another sky130_fd_pr primitive only with a written reason in the block's design note), drawn in layout with Magic's device generators.
- No ideal element stays in a signed-off block. Ideal sources, B-sources, XSPICE models and ideal switches belong in behavioural views and benches; bench models are realistic and say where each value comes from.
- xschem schematics and symbols, SPICE, ngspice control scripts, Magic Tcl (or KLayout Python) for layout, Netgen for LVS, Makefiles, Tcl for glue.
- The repository holds sources, small views, datasheets, short reports and small plots; GDS, waveforms, extraction output and logs are built under `build/` (ignored by git), and no kit file is copied into it.
- A limit never changes to pass: a requirements' figure never, any other limit only from hand analysis with its reason in the row. No DRC, LVS or specification waiver.
- Every gate has a case just past its limit, on each side and of each kind, that must fail; planted faults are scripted changes of copies under `build/`, each caught by the report it must cause, with only the rows it explains failing.
- Fixed seeds for Monte Carlo and transient noise, one thread per ngspice run, limits by count, never by seconds.
