# Imptune

Imptune is a 24 GHz standing-wave LO core on the IHP SG13G2 open PDK, together with the sizing tool that is rerun whenever the specification changes. The resonator is a shorted coplanar stripline on TopMetal2, with TopMetal1 under it in the client design, loaded with inversion-mode varactors and driven by an NMOS cross-coupled pair at its open end. A microwatt bias cell, `bmr_bias`, is drawn beside it from its own sizes file `designs/bmr_bias.toml` and is checked with the core, but does not feed the core's tail in the testbenches yet. The default design, `designs/lo24.toml`, is the result of the sizing tool's search (`make size`) on the extracted cell in the kit's RF device form for the client specification `specs/lo24.toml`.

Every view is built from one sized design file. `imptune render` turns it into the Magic Tcl and the xschem sizes, and xschem and Magic build the netlists and the GDS from these. The line check `layout/line_check.py` (KLayout's Python module) measures the line as drawn in the GDS of `swvco_core` and writes `build/line/geometry.toml`, and `imptune model-line` builds the model line from that measured geometry. `signoff extract` extracts `swvco_active`, and `imptune reduce` merges its parallel fingers into the netlist that signoff takes as the cell's extracted netlist. `signoff run` then checks the cells and runs the tune and start-up testbenches on that netlist with the model line.

A specification file (TOML) gives the band, tuning range, current budget, load per side, supplies and start-up loop gain of one case. The client case is in `specs/`, and further cases for the sizing checks are `tests/cases/spec_*.toml`. `imptune size` turns a specification into a design file by equations, and `imptune search` refines that result with Optuna on the extracted cell. Within the tool's range each specification gets a design or a refusal that names the row that cannot be met, the corner and the best figure reached. A file outside the range is refused before any simulation, with the key's name. The table below gives the range.

| Key | Range |
|---|---|
| Band centre, `(band.low_ghz + band.high_ghz) / 2` | 20 to 28 GHz |
| `tuning.min_pct`, `tuning.target_low_pct`, `tuning.target_high_pct` | 6 to 12 % |
| `current.core_max_ma` | 1.5 to 3 mA |
| `load.buffer_ff` | 0 to 30 fF per side |
| `supply.low`, `supply.vdd`, `supply.high` | 1.08, 1.2 and 1.32 V, those of the specification table |

## 1 Ports

The core is split into the active cell, which LVS sees tap by tap, and the core cell, which adds the line, the far-end short and the shield bars. The bias cell `bmr_bias` is a cell of its own. The table below gives the ports of all three.

| Cell | Port | Direction | Function |
|---|---|---|---|
| `swvco_active` | `vdd` | supply | supply, 1.2 V nominal |
| `swvco_active` | `vss` | supply | ground and substrate |
| `swvco_active` | `vctrl` | input | tuning voltage, on the varactor sources and drains |
| `swvco_active` | `ibias` | current out | 2 uA is drawn out of the core here. The core's PMOS diode MPR sources it into the NMOS sink of the bias cell |
| `swvco_active` | `la[0:N-1]`, `lb[0:N-1]` | inout | line taps of conductors A and B, one varactor each, with `la[0]` and `lb[0]` at the open end as the oscillator outputs |
| `swvco_core` | `vdd` | supply | supply, fed at the centre of the far-end short |
| `swvco_core` | `vss` | supply | ground and substrate |
| `swvco_core` | `vctrl` | input | tuning voltage |
| `swvco_core` | `ibias` | current out | 2 uA drawn out of the core, as on `swvco_active` |
| `bmr_bias` | `vdd` | supply | supply of the bias cell, 1.08 to 1.32 V |
| `bmr_bias` | `vss` | supply | ground and substrate |
| `bmr_bias` | `iout` | current in | sinks the reference out of the core's `ibias` |

## 2 Commands

The commands below are run from the top of the repository. `PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` itself, because the kit tools read that variable and the machine's default may name another kit.

| Command | Action |
|---|---|
| `make` | Installs the Python dependencies (`pip install -e .[test]`) and builds every view of the default design, the merged-finger netlist and the rebuilt varactor table included |
| `make test` | Builds the views, runs the line check on the built core, the unit tests (pytest) and then `signoff run signoff/swvco.toml` whole, and last the test that holds the corner summary to signoff's own table of that run. It fails when any of them fails |
| `make summary RUN=...` | Writes the corner table of the signoff run in `SUMMARY_RUN` (default `build/signoff/swvco`) to `doc/corner_summary.rst`: each row's figure at every corner, the least, the greatest, the limit and the margin of the worse end. `RUN` names the run in the table's first line, and `SUMMARY_CORNERS` adds a corner file such as `signoff/corners/crossings.toml`. The table gives no verdict, which is signoff's |
| `make line-check` | Runs the line check on `build/gds/swvco_core.gds` against `DESIGN` and prints its report, one line a figure |
| `make size` | Runs the Optuna search on the extracted cell around the equation result of `SPEC` and writes its best trial that meets the rows to the design file `DESIGN`. Where no trial meets them, it exits 1, names each row with its best figure and leaves the file alone. It runs on a developer's machine only, never in CI |
| `make size-random` | The same search with Optuna's random sampler, written to `build/search/random.toml` for comparison |
| `make size-cases` | Runs the equation step on `SPEC` and on every `tests/cases/spec_*.toml`, then draws and extracts each design and runs the tune deck at tt and the open-end sweeps of a search trial on it. It prints one line a case (predicted against simulated tuning ends, range at the weakest corner, loop gain at ss with the nominal tail and at the lowest budgeted tail, core current at the highest corner, rows met, hidden faults) or the refusal, and fails when a sized case misses the 5 % or a case cannot be sized or checked. A refusal is no miss |
| `make search-cases` | The same with the search of `CASE_TRIALS` trials on every `tests/cases/spec_*.toml`. It runs on a developer's machine only |
| `make predict-cases` | The equation step and its check on `SPEC` and every case, also where the step would refuse its result, with the tuning ends predicted over each tap's own swing printed beside the tool's. A case whose tune run at tt does not settle is an error. It runs on a developer's machine only |
| `python3 -m imptune.cli loss DESIGN` | Splits the open-end loss of the design's extracted cell at tt and at ss, -40 C and 85 C into the line, the varactors, the loads, the routing and the pair, one loss removed at a time, beside the equation step's own split. It fails where the parts miss the whole by more than 10 % |
| `make crossings` | Runs the specification rows in signoff at the corners of the limits and at the crossings of `signoff/corners/crossings.toml` (slow and cold, fast and hot at the low supply, the MIM corners against the transistor corners), as `signoff run signoff/swvco.toml -D corners=crossings --only spec`. Signoff's exit status decides. It runs outside CI |
| `make metal-corners` | Runs the specification rows in signoff twice, once with the model line at its slow metal corner and once at its fast one (`-D line=cps_line_slow.spice` or `cps_line_fast.spice`), with the corners of `signoff/corners/line_slow.toml` or `line_fast.toml` added: the worst-case or best-case MIM at tt, -40, 27 and 85 C, where the band is held as well. Signoff's exit status decides. It runs outside CI |
| `make size-corners` | Draws every `tests/cases/size_*.toml` and runs drc, lvs and pex in signoff on each, one line a case. Each case is decided by the exit status of its signoff run |
| `make openend` | Prints the open-end admittance and loop gain of the extracted core on the model line at four corners, `vctrl` from 0 to 1.2 V, and fails where the core cannot start. It reads the netlist of the last signoff run |
| `make preview` | Simulates the schematic core on the model line at both tuning ends and prints the predicted against the simulated frequency |
| `make preview-extracted` | The same on the extracted core of the last signoff run |
| `make mirror` | Powers up the tail mirror from a ramped 2 uA sink at three corners and prints the 90 % times |
| `make varactor-table` | Characterises the varactor in the RF form at the seven corners and rewrites the committed table `views/varactor_table.csv` |
| `make extract` | Writes Magic's own extracted netlist of `swvco_active` to `build/extracted/` through `signoff extract` |
| `make reduced` | Writes the merged-finger netlist `build/reduced/swvco_active.spice`, which signoff takes as the extracted netlist |
| `make clean` | Removes the build folder |
| `make lock` | Copies the locked specification table from the shared lock folder beside the repository |

`DESIGN` selects another sized design file (default `designs/lo24.toml`), `BIAS` another sizes file of the bias cell (default `designs/bmr_bias.toml`), `BUILD` another build folder (default `build`) and `SPEC` another specification (default `specs/lo24.toml`). `SEARCH_TRIALS` and `SEARCH_SEED` set the search, 40 trials with seed 24 by default, `CASE_TRIALS` the trials of each case of `make search-cases`, 8 by default, and `CASE_JOBS` the cases run at a time by both case targets, 3 by default.

A search keeps its study in Optuna's storage, by default the SQLite file `study.db` in its build folder (`build/search/lo24/study.db` for `make size`). Each trial is written there as it finishes, so a search that is stopped or crashes resumes when the same command is run again: finished trials are not repeated, and a trial that was running is drawn again. Every trial draws from a sampler seeded by the search's seed and the trial's place, so a resumed search gives the same design as an uninterrupted one. The study is named by the specification file, the equation result, the sampler and the seed, so a changed specification starts a new study in the same file. Removing `study.db` starts every study afresh.

Several machines can share one study through Optuna's database storage. A server that every machine reaches holds the study (for example PostgreSQL or MySQL, with its Python driver installed beside Optuna), and each machine runs the same command with `--storage URL`, such as `imptune search specs/lo24.toml --storage postgresql://USER@HOST/imptune`. Each search takes the lowest place that is neither finished nor running, so the machines share out the trials. Trials that run at once see different finished trials, so a shared search does not reproduce a single machine's design trial for trial. A named storage may hold other machines' running trials, so a trial left running by a machine that stopped is not drawn again on its own: it must be marked failed in the storage (for example with `optuna.Study.tell`) before its place is redrawn. A single machine with its SQLite file stays the default, and the project runs no database server.

The make targets call `python3 -m imptune.cli`, which is also installed as the `imptune` command. Each subcommand exits with status 1 on any failure. The table below gives the subcommands.

| Subcommand | Action |
|---|---|
| `check` | Reads and checks a design file |
| `render` | Writes the generated sources of the core and, with `--bias`, of the bias cell |
| `model-line` | Writes the model line from the measured geometry (`--geometry`) or, for a search trial that draws no core, from the design file (`--design`). Its header names the source |
| `line` | Prints the closed-form line, the loaded line and the predicted tuning ends of a design |
| `preview` | Tuning preview of a core on the model line |
| `openend` | Open-end admittance and loop gain of a core on the model line |
| `varactor` | Varactor C and Q table at the corners |
| `mirror` | Tail mirror start-up from the ramped reference |
| `reduce` | Merges the parallel fingers of an extracted netlist |
| `size` | Sizes a design for a specification by equations |
| `size-check` | Predicted tuning ends against the tune runs at tt. It also prints the faults that the sizing report says the design would hide, and its exit status follows the 5 % check alone |
| `search` | Optuna search on the extracted cell around the equations, kept in Optuna's storage (`--storage URL`) |
| `cases` | Sizes each specification given, by the equations or with `--search`, checks it on the extracted cell and prints one line a case |
| `crossings` | Least open-end loop gain at each crossing of `signoff/corners/crossings.toml`, figures only |
| `startup` | One run of the start-up testbench, called by signoff. A core that has not started prints no `t_start_ns`. `--reference-scale` scales the reference and `--no-early-end` runs to the window end, for characterisation |
| `bias` | One run of the bias testbench, called by signoff: the bias cell's own supply current, the tail that it sets and the tail's power-up time from the zero-current state. A mismatch sample runs the operating point alone |
| `summary` | Corner table of a signoff run, from its `spec/values.csv` and the limits file |
| `tune-figures` | Figures of one run of the tune testbench, called by signoff |

CI runs `.ci/run`. The script requires Magic, Netgen, xschem, ngspice, KLayout, signoff and the kit on the machine and stops when one is missing. It installs make, git, patch and util-linux (for `setarch`) with apt and the Python packages with `make deps`, and then calls `make test`.

## 3 Sign-off

`signoff` is the project's sign-off and is required. Its last line decides. Only `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and the design is not yet signed off. Rows are removed from that list as they are met and are never added back.

The configuration `signoff/swvco.toml` includes the locked specification table, `signoff/swvco.common.toml` with the cells and testbenches, and the corners of `signoff/corners/$corners.toml`, which adds none by default. `make crossings` runs it with `-D corners=crossings`, so the rows of `signoff/pending` hold for the crossings too.

The table below gives the core-seconds of each kind of run in the whole `signoff run signoff/swvco.toml` of commit c776b9d on 8 cores, which took 16 min 58 s (74 min of CPU) with the unit tests and other runs beside it. Each run uses one core. A bench is timed and entered here before it joins CI.

| Run | Runs | Core-seconds | Each (s) |
|---|---|---|---|
| `tune`, 7 corners and 10 mismatch samples at tt | 17 | 1193 | 59 to 84 |
| `startup` with its open-end sweep, 7 corners at 3 supplies | 21 | 1553 | 35 to 115 |
| `halved_varactor_fingers` fault, `tune` at 7 corners | 7 | 558 | 70 to 91 |
| `quarter_width_pair` fault, `startup` at 21 points, each ended early | 21 | 1225 | 36 to 97 |
| Fault builds, drc, lvs and pex | 6 | about 45 | 1 to 12 |
| `bias`, 7 corners with a 15 ns power-up and 30 mismatch samples at the operating point alone, in a spec run of the working tree beside other simulations on all 8 cores | 37 | 4966 | 296 to 1057 a corner, 7 to 13 a sample |
| `deleted_shield_bar_row` fault, core layout and line check, timed alone on the working tree before commit | 1 | 18 | 18 |
| `corner_summary_swap` fault, the summary's tests on a patched copy, timed alone on the working tree before commit | 1 | 11 | 11 |

On a fresh clone with an empty HOME and nothing beside it, `.ci/run` of commit b5a2764 (the 15-cell design) took 15 min 32 s, of which the faults took 532 s. The table above is that of the design before it. At commit fe0e6e0 the same run took 40 min, because one start-up run of the quarter-pair fault stalled until signoff's time-out. Earlier, `.ci/run` took 19 min 51 s at commit 160bccf, when every start-up run of the quarter-pair fault reached the 21 ns window end, and 16 min 41 s at commit 2809ce9, where those runs end early (faults 552 s against 840 to 878 s). Both were on 8 cores. No run was made on 2 cores, where the 66 min of CPU of the later run gives about 35 minutes.


## 4 Tools

The versions below are those found on the build machine.

| Tool | Version |
|---|---|
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| xschem | 3.4.7 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| signoff | 1.6c |
| GNU Make | 4.4.1 |
| Python | 3.11 |
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| optuna | 5.1.0 |
| jinja2 | 3.1.6 |
| pytest | 9.2.0 |
| klayout (Python module) | 0.30.12 |

The Python packages are installed from PyPI by `make`, with the lower bounds given in `pyproject.toml`.

## 5 Repository layout

Netlists, GDS and extracted views are build products and are never committed. The table below gives the folders.

| Folder | Contents |
|---|---|
| `imptune/` | Python package: design and specification readers, renderer, line model, loaded line, varactor table, model line, ngspice runner, the measurement code of the benches, merged-finger netlist, sizing equations and search, and the command line |
| `templates/` | Jinja2 templates of the Magic Tcl, the xschem sizes and the tune deck of signoff |
| `benches/` | Jinja2 templates of the ngspice decks |
| `xschem/` | Schematics and symbols of `swvco_active`, `swvco_core` and `bmr_bias` |
| `layout/` | Magic Tcl drawing procedures, the batch wrapper and the KLayout line check |
| `signoff/` | Sign-off configuration, the locked specification table and the pending list |
| `specs/` | Specification files |
| `designs/` | Sized design files, one for each specification, and the sizes of the bias cell |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | Design review and design notes, the corner table of a signoff run written by `make summary` (`doc/corner_summary.rst`), and the notes of single runs in `doc/notes/` |
| `views/` | Committed views (the varactor table) |
| `mk/` | Makefile fragments for rendering, netlists, layouts, the varactor table and the bench runs |
