# nisqal

nisqal is a Python sizing tool for continuous-time quadrature delta-sigma modulators on SKY130 1.8 V devices. It reads a mode file, sizes every device at the worst point of a process, supply, temperature and RC grid, and writes SPICE netlists and Magic Tcl layout. It is proved on one block, `qdsm`, a third-order feed-forward low-IF modulator with its DAC clock DLL, which is laid out whole and signed off after extraction.

## Use

A fresh machine needs two commands, run from the root of the repository.

| command | action |
|---|---|
| `make` | sets up the Python environment in `.venv` and builds the gm/ID tables, then every netlist and layout from the mode files in `modes/`, the GDS, and the merged extraction of every cell |
| `make test` | builds as `make` does, then runs pytest, the guard-ring check on every built cell and `signoff run signoff/qdsm.toml` whole |

`make gmid` sweeps the 150 gm/ID tables (nfet_01v8 and pfet_01v8, five processes, three temperatures, five lengths, 4 um fingers) into `build/gmid/`. It took 371 s with 5 workers here (`python -m nisqal.gmid build --workers 5`), and afterwards rebuilds only tables older than `nisqal/gmid.py`. `nisqal build` then runs the acceptance study of each mode's coefficient set and state scales, refuses a mode that fails it, sizes OTA1 at the worst of 408 grid points and DAC1 at the worst of 135 (`doc/dac1.rst`), and writes the views to `build/design/` in a few minutes on 8 workers. `make views` copies them to `design/` and `benches/`, where they are committed, and signoff's rebuilt check compares the two. `make extract` flattens each cell's GDS in Magic and writes a netlist with merged fingers to `build/extracted/own/`, which signoff simulates in place of its own extraction (`doc/extraction.rst`).

`python -m nisqal.sets synthesise MODE` makes a mode's own coefficient set and state scales and prints the table that its mode file carries, and `python -m nisqal.sets accept FILE` runs the acceptance study on a mode file, at three DAC delays with the worst of three tones. `nisqal study --workers N` measures the mode and clear switches with ngspice and prints their sizes, then runs the behavioural RC drift study and the counter study and prints the drift table; `--recovery` adds the overload and recovery study with the chosen clear (`--switch-ohms TYPICAL WORST` sets the clear switch's resistance by hand) and `--long` the long-record figures. `python -m nisqal.predict` predicts the planted faults. `python -m nisqal.plots` writes the figures of `doc/loop.rst`, and `python -m nisqal.plots ntf` prints the NTF points that its checks quote. `python -m nisqal.checks.guard_ring GDS...` fails any device group of a layout that no closed guard ring encloses. `python -m nisqal.behave` runs the behavioural loop of each mode and prints the decimation filter, the run time of a short and a long record, and the spread of the short-form SNDR over 200 records (`doc/loop.rst`).

The environment is made with `/usr/bin/python3`, which must be Python 3.11 or newer with venv and pip. `make PYTHON_BASE=...` names another interpreter. An existing `.venv` is kept.

Only SIGNOFF PASS on the last line of signoff's output is signed off. SIGNOFF OPEN means that every check that failed is on the pending list, `signoff/pending`.

CI runs `.ci/run`. It installs the Debian packages that it uses, checks that the tools below are present, runs `make test` within 60 minutes, prints the pending list and exits with the status of `make test`. It sets PDK_ROOT to `/opt/pdk` and PDK to `sky130A` unless they are set already, because Magic's sky130A start-up file otherwise looks for the kit under HOME.

## Tools

The project needs these tools on PATH. They are not installed by `make` or `.ci/run`.

| tool | used for |
|---|---|
| ngspice | gm/ID sweeps and the benches |
| Magic | device generation, GDS from the Tcl layout, extraction |
| netgen | LVS |
| KLayout | signoff's DRC; the guard-ring check uses its Python module, `klayout`, which `make` installs in `.venv` |
| sky130A | the process kit, under `$PDK_ROOT` |
| `signoff` | the sign-off command, which judges the built cells against the locked limits |

## Generated views

SPICE subcircuits go to `design/spice/` and Magic Tcl layout to `design/tcl/`. Both are committed, with a first line that names the generator. Magic turns the Tcl into GDS under `build/gds/`. GDS is never committed.

## Repository

| path | content |
|---|---|
| `nisqal/` | the package, from mode reader and loop to sizing, netlister and layout |
| `modes/` | one mode file (TOML) per mode, and the paper's published sets in `modes/published/`, from which nothing is built |
| `design/` | the generated views |
| `benches/` | ngspice benches for the specification rows |
| `signoff/` | `qdsm.toml`, the locked limits `qdsm.limits.toml` and the pending list |
| `tests/` | pytest tests, with inputs written here in `cases/` and files from elsewhere in `fixtures/` |
| `doc/` | the reference manual |
| `build/` | GDS and signoff's reports, never committed |
| `.ci/run` | the CI script |
