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
make test     # the tests (CI): every bench in short form, the checker at tt and two extreme corners, self-tests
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
| `tests/` | self-tests; `tests/cases/` inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `docs/` | design notes and generated datasheets |
| `build/` | everything generated (netlists, decks, waveforms, logs, results); ignored by git |

Views: the block symbols are netlisted as primitives, so a bench names the
view of its leaf blocks when its deck is written (`beh` from `xschem/beh/`,
`sch` from the transistor schematics). Measured figures go to
`build/results/<bench>.tsv` (`bench figure corner value unit`) and
`tcl/checker.tcl` prints one table per block:
`parameter | corner | brief | limit | measured | unit | status`.
