# kurowire

kurowire predicts how sky130 long-wire repeater chains and their ring oscillators behave over supply and temperature, so that a shuttle's ring-oscillator test structures can be set against model predictions before any measured data exist. Every figure it publishes comes from its own ngspice 45 runs on the sky130A models. We characterise the drivers into NLDM Liberty, one file per corner and variant, and hold each written library against the kit's tables and against direct transistor-level runs with `signoff`. We draw and extract the wires with Magic, and later stages reduce them to Elmore, two-moment and 5-pi forms and time the rings with OpenSTA.

The characterisation covers sky130_fd_sc_hd__buf_2, buf_8, clkbuf_4, inv_4 and nand2_1 at every corner of the locked corner table: 33 corners on the `signoff extract` netlists (variant `rc`) and the 16 shipped corners on the kit's SPICE (variant `plain`). Variant `boost` characterises kurowire's own drivers, the boosted kurowire__boost_drv and the conventional kurowire__conv_drv, with the extracted nand2_1 and inv_4 at the nine corners of the boost window (tt at 0, 25 and 40 C, 0.38 to 0.42 V). Each cell, variant, process and temperature gets one ngspice session, which loads the models once and then takes every point of every supply as `alter`, `tran` and `meas` commands. The wires stage draws and extracts every met2 and met4 wire cell and compares it with the kit's tech data (`doc/wires.rst`, `reports/wires.md`). It also draws the ten rings, each as one Magic cell, keeps each stage wire's RC and extracts the ring again with a wide halo to hold every wire's coupling under 1%. The rings stage simulates every ring at transistor level at every corner of its set and writes the lab CSV `reports/rings_lab.csv` (`doc/rings.rst`, `reports/rings.md`). The reduce stage fits the Elmore, two-moment and 5-pi forms, writes SPEF that OpenSTA reads and plays every form back in ngspice against the full RC (`doc/reduce.rst`, `reports/reduce.md`). The boost stage measures the boosted driver's working range and efficiency, holds its output under a held input and starts a ring of it, and the spread stage measures the delay of one stage of each driver over the boost window (`doc/boost.rst`, `reports/boost.md`). Every part that is not built yet stands on `signoff/pending`.

## Set-up

Two commands are needed:

```
make run
make test
```

`make run` runs the built-in sample end to end. It characterises the sample (the five kit cells in variant `rc` at tt_025C_1v80, tt_025C_0v60 and ss_n40C_1v40, buf_2, nand2_1 and inv_4 in variant `plain` at tt_025C_1v80 and ss_n40C_1v40, and the four cells of variant `boost` at tt_025C_0v40), draws and extracts every wire cell and the ring r_buf2_m2, writes the reduced forms and their SPEF, runs r_buf2_m2 in ngspice and times it in OpenSTA at the three `rc` sample corners, and prints the ring table (corner, OpenSTA period, ngspice period and error). `kurowire run`, `library`, `bounds`, `reduce`, `inversion`, `wires --rings` and `rings` print one line on stderr as each session, cell or wire finishes, with the count done out of the total, and end with a line that says what they wrote and where. `make test` runs the pytest unit tests, the sample build (`make run`, whose ring must meet the path bound at every sample corner, the mapping of every sample Liberty with Yosys, and the inversion sweep of the 10 mm met4 chain at 0.1 V steps), `signoff run` on `signoff/sample_rc.toml`, `signoff/sample_plain.toml` and `signoff/sample_boost.toml` (whose bench runs the boosted driver's range, efficiency, held input levels and ring start at tt_025C_0v40, whose `boost_width` fault divides the boost capacitors' width by ten, and whose `no_holder` fault takes NH and PH out) and the error histograms of all three, and then prints `signoff/pending`. The sign-off reads every Liberty file it is given with OpenSTA and Yosys. Both create a virtual environment in `.venv` with numpy, scipy, pandas, matplotlib, pytest, Jinja2 and liberty-parser from PyPI. CI calls `make test` through `.ci/run`.

No package had to be replaced by another so far.

## Tools

| Tool | Command | Used for |
|---|---|---|
| ngspice 45 | `ngspice` | every simulation: characterisation in pipe-mode sessions (`ngspice -p` under `stdbuf -oL`), playback and second computations in batch mode |
| Magic 8.3 | `magic` | extracted cell netlists (through `signoff extract`), the wire cells and the rings |
| OpenSTA | `sta` | reading every Liberty file (inside `signoff`) and every SPEF written, ring timing and SDF |
| Yosys | `yosys` | reading every Liberty file (inside `signoff`), and mapping a small design onto each with its proof |
| signoff | `signoff` | the project's sign-off of the sample configurations |

Only a `signoff run` whose last line is SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

## The kit

We use sky130A under `$PDK_ROOT`. The device models are loaded through `libs.tech/combined/sky130.lib.spice`, because the set in `libs.tech/ngspice` gives delays up to 15% apart. The kit's own ss and ff tables follow that older set, and a study (`kurowire --models ngspice --build FOLDER characterize`, with the study configurations that `kurowire configs` writes) sets both sets' medians against the kit's tables side by side in `reports/release.md`; no release library comes from it. Every ngspice run reads the kit's compatibility mode first, as the sign-off does: the `set ngbehavior` line of the kit's `libs.tech/ngspice/spinit` (hsa) is written into a `.spiceinit` in the run's own folder, which ngspice reads instead of one in HOME, and a run whose log reports any other mode fails. Plain netlists are the kit's cell SPICE, and extracted ones are written by `signoff extract` from the kit's layouts. Slew and delay thresholds, derate and units are read from the header of the shipped sky130_fd_sc_hd tt_025C_1v80 Liberty.

## Own cells

The own cells have no layout: their netlists are generated from the design table by `kurowire/owncells.py`, and their Liberty area is the table's estimate. The boosted driver holds two nodes, boost_n and boost_p, only dynamically, so an operating point leaves one of them at a level that leakage sets. At the nine boost window corners a small static inverter from in_bar (NH and PH) holds X = A once that node has decayed, so an operating point is a state of the cell there, and the boosted ring starts from it; outside the window a held level is not kept (`doc/boost.rst`). A table is of the cell right after a fast edge, so every own-cell point starts the cell from its power-up state, boost_n at VDD and boost_p at 0, held by switches from the rails that the point releases before its first input edge. The switches tie the nodes to the supply node itself, so one session still serves every supply of a temperature. The input then switches once, ten times faster than the fastest slew of the index, and the cell settles for the window of the index's fastest edge at the point's load or for 1.5 times the time that in_bar, the input inverter's output, takes to come within 2% of VDD of its rail, whichever is longer. Only then does the point make and measure its edge. Near threshold in_bar charges the boost capacitors through a weak pfet and settles long after X does, and an edge measured before it has settled starts from another state (design review row 45). A boosted node decays while it holds, so a longer wait would measure another cell (design review rows 36 and 38). An own cell's corner probes wait the least that settles, from four times the first switch's slew up by fours. Leakage is the mean supply power over a hold after such a switch into each input state, taken after the arcs over the window of the cell's fastest edge at the smallest load or the in_bar wait, whichever is longer. A point whose output or in_bar has not settled within 2% of VDD of its level fails and is rerun with a longer wait. `kurowire energy` checks the boosted driver's rise plus fall energy at 1 us and 1 fF against the second of two cycles of A in ngspice, each level held twice as long as X and in_bar take to settle, less the library's leakage over the cycle and the load's CV2, within 5%; `make test` runs it at tt_025C_0v40, and then `kurowire htree --ci`, the last two levels of the boosted H-tree (5 drivers, 16 sinks) at tt_025C_0v40: its nominal run, 8 Monte Carlo samples and OpenSTA's timed path against ngspice. The own cells' bench integrates by Gear (design review row 39). A table that misses is left out alone: the cell keeps its other edge, and the edge stands on `signoff/pending` under `characterize:CELL/CORNER/A-X/EDGE`, as does an edge that signoff's run disagrees with.

## Commands

| Command | What it does |
|---|---|
| `kurowire characterize` | characterises cells into Liberty at the corners of a variant |
| `kurowire bounds` | regenerates the rows of `lib/index_bounds.csv`, the index bounds of each cell's tables at each corner, from ngspice probes of the structures of variant `rc`, or with `--variant boost` those of `lib/index_bounds_boost.csv` from the boost structures, and keeps every other row of the table |
| `kurowire extract` | writes the extracted cell netlists with `signoff extract` |
| `kurowire wires` | draws and extracts the wire cells and writes the wire-only RC and the findings (`--report` copies the tables into `reports/`), and draws and extracts the rings named by `--rings` with their coupling (default all, or none when `--cells` names wire cells) |
| `kurowire rings` | each ring's period in ngspice at every corner of its set, from its one-stage runs' stop time and step, with the second computation, and in OpenSTA wherever its cells and its 5-pi form are written, with the index range check, the SDF and the plots; writes the lab CSV (`make rings`, `--rings` and `--corners` take some of them, `--report` copies the CSV into `reports/`) |
| `kurowire map` | maps `yosys/parity_mux.v` onto every Liberty of the build with Yosys and proves it equal to the RTL (`make library` and `make test` call it) |
| `kurowire reduce` | reduces every built wire, plays the forms back, writes SPEF and has OpenSTA read it |
| `kurowire cells` | regenerates the own cells' netlists `cells/kurowire__boost_drv.sp` and `cells/kurowire__conv_drv.sp` from the design table `cells/kurowire__boost_drv.csv` (`make cells`); with `--check` it writes nothing and exits 1 naming each committed netlist that differs |
| `kurowire boost` | the boosted driver's working range and its efficiency from the probe run and from capacitance at the 17 ladder corners and the nine boost window corners, and at the window corners X under each input level held for 20 ms and the start of the boosted ring from its DC state and after a supply ramp (`make boost`, `reports/boost.md`); `--bench` runs one corner for signoff's `[[bench]]` |
| `kurowire summary` | prints table sizes, transients and sign-off verdicts of a build |
| `kurowire run` | runs the main job on the built-in sample, end to end (`make run`) |
| `kurowire library` | the release build: every kit cell at every locked corner of variants `rc` and `plain`, and the four cells of variant `boost` at the window corners inside the boosted driver's measured range, which it measures first (`make library`); `--variants` takes some of them |
| `kurowire energy` | the boosted driver's rise plus fall energy of each window corner's library against a settled cycle of A in ngspice, within 5% (`reports/boost.md`); `--corners` takes some corners and `--liberty` another library |
| `kurowire htree` | Monte Carlo clock skew of the boost, conv and clkbuf H-trees at tt_025C_0v40 (200 samples each under local supply and threshold variation), with each tree's nominal run, ramp comparison, OpenSTA timed path and the second computation by level (`make htree`, `doc/htree.rst`, `reports/htree.md`); `--samples A:B` runs a slice, `--merge` joins slices, `--ci` runs the two-level boost tree of `make test` |
| `kurowire spread` | delay of one stage of each driver into the 10 mm met4 run at the nine window corners, the spread over the four extreme corners, the speed-up, and OpenSTA's stage delay at tt_025C_0v40 beside ngspice's (`make spread`, `reports/boost.md`); `--plot` draws delay against supply into `build/report/` |
| `kurowire configs` | writes `signoff/chains.toml` and `signoff/chains_plain.toml` from the locked corner table, less the corners on `signoff/pending` |
| `kurowire bench` | CPU time of one cell's characterisation at a ladder and a shipped corner over that of its transients alone (`make bench`) |
| `kurowire thermal` | delay of each chain under the stepped gradient beside the uniform base and mean temperatures (`make thermal`) |
| `kurowire inversion` | sweeps each chain's delay over supply at -40, 25 and 125 C and reports its temperature-inversion supply, with the OpenSTA figure beside it (`make inversion`) |
| `kurowire report` | error histograms per cell and per corner of the sample sign-off runs, or of the release runs with `--release` |

## Results

`make signoff` runs `signoff run` on the three release configurations after `make library`: `chains`, `chains_plain` and `boost` (written by `kurowire configs`; the boost window's cells, bench and `[[spec]]` rows are shared with the sample in `signoff/boost_cells.toml`). Each Liberty file is written to `build/lib/VARIANT/CORNER/kurowire_VARIANT__CORNER.lib`, with VARIANT `rc`, `plain` or `boost`. Beside it, `record.json` names every netlist file used and its SHA-256. Simulation results are cached per point under `build/cache/`. The sample libraries are committed under `lib/`, and `signoff` compares them with the ones just built. Run costs and sign-off verdicts are kept in `reports/characterisation.md`.

## Repository

| Folder | Contents |
|---|---|
| `kurowire/` | the Python package and its command line |
| `decks/` | SPICE deck templates |
| `magic/` | the Magic Tcl template and the wire-cell table |
| `sta/` | the OpenSTA reading script |
| `cells/` | the boosted driver's design table and the own cells' netlists generated from it |
| `lib/` | committed Liberty samples and the index bounds table |
| `signoff/` | sign-off configurations and the pending list |
| `reports/` | short committed reports |
| `doc/` | design notes and the design review table |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (files from elsewhere) and `faults/` (deliberate test-bug patches) |
| `.ci/` | the CI entry point |
