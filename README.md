# drivesync-slope

Sense channel of a capacitive vibratory gyroscope on SKY130 at 1.8 V:
a pseudo-continuous-time readout (fully differential charge-sensitive
amplifier, reset VGA with its noise-bandwidth resistor at the input, I/Q
samplers) after Aaltonen and Halonen (JSSC 2009), then a 10-bit 4 kS/s
single-slope ADC and the quadrature notch filter. Each block has a
behavioural and a transistor view that are held to the same specification
table. The customer's brief and the papers are in `../shared/references/`.

## Set-up on a fresh machine

Two commands, from this folder, with the kit in `$PDK_ROOT/$PDK`
(for example `export PDK_ROOT=/opt/pdk PDK=sky130A`):

```
make          # main job: every bench in full form, the checker over all corners, the datasheets in docs/
make test     # the tests (CI): layout (DRC, LVS, extraction, planted layout faults), every bench in short form on the
              # schematic and the chain, loop and noise benches on the extracted layout, the checker at tt and two
              # extreme corners for both views, self-tests and planted faults
```

Both first run `tcl/setup.tcl`, which checks the kit path and the tools
(ngspice, xschem, Magic, Netgen, KLayout) and installs the Debian packages the
project needs if they are missing (`gnuplot-nox`, `xvfb`, `xauth`, by
`apt-get`). Anything that cannot be found or installed stops the build with a
message naming it. `make test` ends with the line `N passed, N failed`;
`.ci/run` calls it.

Packages named in the brief: all are served here (ngspice 45 with XSPICE,
xschem, Magic, Netgen, KLayout, the SKY130 kit). Tcllib is not installed on
these machines and is not needed: `tcl/stats.tcl` carries the few statistics
the checker uses. gnuplot is not installed by default; `make` installs
Debian's `gnuplot-nox` for the plots.

## Layout of the repository

| folder | what it holds |
|---|---|
| `xschem/` | block symbols (`csa`, `vga`, `sampler`, `bias`, `readout`) and the transistor schematics; `beh/` the behavioural views (same subckt names and pins); `tb/` bench models (sensor, clocks) |
| `sim/<bench>/` | one folder per bench: `tb_<bench>.sch`, the ngspice control script `<bench>.ctl.spice`, the driver `<bench>.tcl` (jobs, measurements), a `Makefile` with `short` and `full` |
| `sim/common/design.spice` | design and bench parameters every bench includes |
| `spec/` | one specification table per block (Tcl), `corners.tcl` (corner sets of `make test` and `make`) |
| `tcl/` | glue: `netlist.tcl` (xschem netlists of every view), `bench.tcl` (decks, parallel ngspice jobs, results), `checker.tcl`, `trnoise.tcl` (trnoise sizing from a `.noise` density), `stats.tcl`, `datasheet.tcl`, `setup.tcl` |
| `layout/` | Magic Tcl scripts that draw and route the readout (`lib.tcl`, one script per cell, `build.tcl`), the DRC (Magic drc(full) and KLayout `sky130A_mr.drc` with all groups on), Netgen LVS, extraction and the planted layout faults, driven by `flow.tcl` and `layout/Makefile` |
| `tests/` | self-tests (`test_checker.tcl`, `test_faults.tcl`); `tests/cases/` inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `docs/` | design notes and generated datasheets |
| `build/` | everything generated (netlists, decks, waveforms, logs, results); ignored by git |

Views: the block symbols are netlisted as primitives, so a bench names the
view of its leaf blocks when its deck is written (`beh` from `xschem/beh/`,
`sch` from the transistor schematics, `pex` the extracted layout of the whole
readout, `build/netlist/pex/readout.spice`). `RUNTAG=pex` keeps the extracted
view's decks and results under `build/pex/`; a planted fault (`FAULT=<name>`,
`tcl/faults.tcl`) runs under `build/faults/<name>/`.

Benches: `sim/eq8` (eq. 8 noise theory), `sim/eq9` (eq. 9 signal), `sim/trnoise`
(trnoise sizing helper), `sim/chain` (transistor chain: signal, current,
leakage, swing, settling, Monte Carlo), `sim/loop` (loop gain and phase margin
of every amplifier loop, Tian's method), `sim/noise` (`.noise` fits and the
transient noise against the behavioural value). Each: `make -C sim/<bench>
short|full`, or `tclsh sim/<bench>/<bench>.tcl short|full [view]`. Measured figures go to
`build/results/<bench>.tsv` (`bench figure corner value unit`) and
`tcl/checker.tcl` prints one table per block:
`parameter | corner | brief | limit | measured | unit | status`.

## Rules every contributor (and every helper agent) follows

(from the project's developers' guide; no exceptions)
- Draw your own circuits. No kit macro or bitcell is copied or instantiated; use only the process devices under $PDK_ROOT (the brief names nfet_01v8, pfet_01v8, cap_mim_m3_1; another sky130_fd_pr primitive only with a written engineering reason in the design notes). Magic's device generators are how you draw those devices.
- No ideal element stays in a signed-off block. Ideal sources, B-sources, XSPICE models and ideal switches belong in behavioural views and in test benches only. Bench models may be ideal but realistic: say where each value comes from.
- Write as the field does: xschem schematics and symbols, SPICE, ngspice control scripts, Magic Tcl (or KLayout Python) for layout, Netgen Tcl for LVS, Makefiles, and Tcl for glue. No other language for glue without a reason.
- Helper agents commit nothing (the lead commits). Never put GDS, raw waveforms, extraction output or simulator logs in the repo: they are built under build/ (git-ignored). Copy none of the kit's files into the repo (make run-time copies under build/).
- A limit changes only for a written engineering reason, never to make a check pass. Waive no rule: no DRC, LVS or spec waiver.
- A check that cannot fail, a test that asserts nothing, a hard-coded or copied figure is a defect. Report only what you measured.
- Don't compile with -march=native.
- Dependencies and registries: Ask a registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- CI runs `make test` on a clean clone on a machine that may have only 2 cores and must finish within 60 minutes in total (all benches, DRC/LVS/PEX, faults): keep your CI short form small and say how long it takes here (this machine has 8 cores; other agents run jobs at the same time).
