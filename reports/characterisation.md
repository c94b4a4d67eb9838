# Characterisation of the sample

We characterise sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_4 on their `signoff extract` netlists (variant `rc`) at tt_025C_1v80 and tt_025C_0v60, and buf_2 on the kit's SPICE (variant `plain`) at tt_025C_1v80. Each arc and output edge starts on an 8 by 8 geometric grid between the bounds of `lib/index_bounds.csv`, and the grid gains midpoints where bilinear interpolation misses a cell's midpoint by more than 2.5% (or 1 ps). A table is written only when every simulated midpoint lies within the specification's bound of 5% or 2 ps.

## Runs

All figures below come from these runs.

| Run | What |
|---|---|
| B | `.ci/run` on a fresh clone of commit 3b7acb7, `HOME` empty, `CI=true`, under `taskset -c 0,1` |
| C | the `grid.sp` deck of buf_2, rising output (64 transients, rc netlist), timed with `taskset -c 5 ngspice -b`, less the same deck with no transient |
| D | `.ci/run` on a fresh clone of commit 926a742, as run B, then `kurowire summary` in that clone |

## Cost

| Figure | tt_025C_1v80 | tt_025C_0v60 | Run |
|---|---|---|---|
| ngspice start with the combined models | 6.0 s | 7.2 s | C |
| one transient of the grid | 83 ms | 60 ms | C |
| arc jobs of the sample, ngspice starts each | 5 to 6 | 5 to 7 | D |

The stop time and largest step of each point scale with its expected delay and slew, so a point at 0.60 V, where buf_2 takes microseconds, costs no more than one at 1.80 V. The ngspice start is the larger share of an arc job.

`.ci/run` took 8 min 22 s of wall time in run B and 7 min 59 s in run D, of which the sample build took 428 s and 345 s. In run B the pool started one ngspice a core of the machine (8) on the 2 cores it was given, and in run D one a core it was given.

## Sign-off

| Configuration | Verdict | Kit median at tt_025C_1v80 | Worst arc error | Run |
|---|---|---|---|---|
| `signoff/sample_rc.toml` | SIGNOFF PASS | 4.06% (extracted, at most 10) | −4.94%, buf_2 slew A to X falling at tt_025C_0v60, slew 14.25 us, load 5.9 fF | B, D |
| `signoff/sample_plain.toml` | SIGNOFF PASS | 7.67% (plain, at most 25) | −0.93%, buf_2 slew A to X falling between points | B, D |

The worst arc of `sample_rc` lies in the buf_2 table whose refinement stopped at the transient cap (below).

## Tables after refinement

Run D, printed by `kurowire summary`. The bound ratio is the worst midpoint miss over the specification's bound at that midpoint.

| Variant | Corner | Cell | Edge | Slews x loads | Transients | Worst midpoint (%) | Bound ratio |
|---|---|---|---|---|---|---|---|
| plain | tt_025C_1v80 | buf_2 | A rise | 11 x 11 | 249 | 2.37 | 0.47 |
| plain | tt_025C_1v80 | buf_2 | A fall | 10 x 9 | 183 | 2.40 | 0.48 |
| rc | tt_025C_0v60 | buf_2 | A rise | 10 x 10 | 205 | 2.32 | 0.46 |
| rc | tt_025C_0v60 | buf_2 | A fall | 12 x 11 | 271 | 4.08 | 0.82 |
| rc | tt_025C_0v60 | inv_4 | A rise | 12 x 12 | 293 | 3.44 | 0.69 |
| rc | tt_025C_0v60 | inv_4 | A fall | 13 x 11 | 293 | 2.60 | 0.52 |
| rc | tt_025C_1v80 | buf_2 | A rise | 11 x 10 | 227 | 2.12 | 0.42 |
| rc | tt_025C_1v80 | buf_2 | A fall | 10 x 8 | 161 | 1.99 | 0.40 |
| rc | tt_025C_1v80 | inv_4 | A rise | 10 x 10 | 205 | 2.44 | 0.49 |
| rc | tt_025C_1v80 | inv_4 | A fall | 11 x 13 | 293 | 2.01 | 0.42 |

At tt_025C_0v60 three tables stopped at the cap of 300 transients with a midpoint still missed by more than 2.5%. Each lies within the specification's bound, so each is written. Their worst midpoints sit on the knee of the slew table, where the output slew turns from load-bound to input-bound.

## Release budget

From runs C and D, an arc job at the caps costs about 300 transients at 83 ms and 7 ngspice starts at 6.5 s, or 71 s of one core. A single-input cell at one corner adds leakage and pin capacitance runs for about 162 s, and nand2_1 with its two arcs about 317 s. For the architecture's corner table (22 `rc` corners and 4 `plain` corners of the five kit cells, and 9 boost window corners of the two own cells, nand2_1 and inv_4) that gives about 32,300 s of one core, or 269 minutes on 2 cores at the caps. At the sample's own counts (about 250 transients and 6 starts an arc job) it is about 226 minutes. Both exceed the 150 minutes that the release must fit. Before the corner table is locked, either the ngspice starts are cut, by running every pass of an arc job in one ngspice session, or the ladder is thinned. The pending row `release:budget` holds this.
