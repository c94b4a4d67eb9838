# Characterisation of the sample

We characterise sky130_fd_sc_hd__buf_2, inv_4 and buf_8 on their `signoff extract` netlists (variant `rc`) at tt_025C_1v80 and tt_025C_0v60, and buf_2 on the kit's SPICE (variant `plain`) at tt_025C_1v80. Each arc and output edge starts on an 8 by 8 geometric grid between the bounds of `lib/index_bounds.csv`. After each pass the midpoint of every table cell is simulated, and a cell whose bilinear value misses it by more than 2.5% (or 1 ps) splits the axis whose predicted miss is larger, or both when the two lie within a factor of two. Splits are taken worst first, ranked by the miss over the specification's bound, and a pass spends at most half of the transients left, so a later pass can still reach the worst cells. A table is written only when every simulated midpoint lies within the specification's bound of 5% or 2 ps.

## Runs

All figures below come from these runs.

| Run | What |
|---|---|
| B | `.ci/run` on a fresh clone of commit 3b7acb7 (buf_2 and inv_4 only), `HOME` empty, `CI=true`, under `taskset -c 0,1` |
| C | the `grid.sp` deck of buf_2, rising output (64 transients, rc netlist), timed with `taskset -c 5 ngspice -b`, less the same deck with no transient |
| F | `.ci/run` on a fresh clone of commit 00bc1df, as run B, then `kurowire summary` in that clone |

## Cost

| Figure | tt_025C_1v80 | tt_025C_0v60 | Run |
|---|---|---|---|
| ngspice start with the combined models | 6.0 s | 7.2 s | C |
| one transient of the grid | 83 ms | 60 ms | C |
| ngspice starts an arc job | 5 to 11 | 5 to 11 | F |

The stop time and largest step of each point scale with its expected delay and slew, so a point at 0.60 V, where buf_2 takes microseconds, costs no more than one at 1.80 V. The ngspice start is the larger share of an arc job.

`.ci/run` took 20 min 49 s of wall time in run F. Of that, the unit tests took 109 s and the sample characterisation 753 s. The remaining 387 s went to the installation, the wire cells, the reduction with its playback, and the two `signoff run` calls, in which the planted fault's copy alone took 87 s. Run B, with two cells and no wires, took 8 min 22 s.

## Sign-off

| Configuration | Verdict | Kit median at tt_025C_1v80 | Worst arc error | Run |
|---|---|---|---|---|
| `signoff/sample_rc.toml` | SIGNOFF OPEN | 4.16% (extracted, at most 10) | −4.94%, buf_2 slew A to X falling at tt_025C_0v60, slew 14.25 us, load 5.9 fF | F |
| `signoff/sample_plain.toml` | SIGNOFF PASS | 7.67% (plain, at most 25) | −0.93%, buf_2 slew A to X falling between points | F |

`sample_rc` is open on one row only. buf_8 is left out of the tt_025C_1v80 library, because its rising table still misses a midpoint by 2.08 times the specification's bound after 300 transients. The miss lies where the delay crosses zero, at input slews of 7.35 to 10 ns, so only the 2 ps floor applies there. The row stands on `signoff/pending` under signoff's key, and `kurowire run` fails if a left-out cell is not listed or a written one is.

The worst arc of `sample_rc` is a grid point of our table. Our own run of that point gives 444 ns with a largest step of 10 ns and 448 ns with 100 ns, while signoff's run used a largest step of 2.45 us and read 466.5 ns. The point passes, and we changed nothing for it.

## Tables after refinement

Run F, printed by `kurowire summary`. The bound ratio is the worst midpoint miss over the specification's bound at that midpoint.

| Variant | Corner | Cell | Edge | Slews x loads | Transients | Worst midpoint (%) | Bound ratio |
|---|---|---|---|---|---|---|---|
| plain | tt_025C_1v80 | buf_2 | A rise | 12 x 11 | 290 | 2.37 | 0.47 |
| plain | tt_025C_1v80 | buf_2 | A fall | 10 x 9 | 183 | 2.40 | 0.48 |
| rc | tt_025C_0v60 | buf_2 | A rise | 10 x 9 | 183 | 2.32 | 0.46 |
| rc | tt_025C_0v60 | buf_2 | A fall | 12 x 11 | 290 | 2.82 | 0.56 |
| rc | tt_025C_0v60 | inv_4 | A rise | 13 x 10 | 283 | 2.66 | 0.53 |
| rc | tt_025C_0v60 | inv_4 | A fall | 12 x 11 | 287 | 3.32 | 0.66 |
| rc | tt_025C_0v60 | buf_8 | A rise | 9 x 10 | 183 | 2.43 | 0.49 |
| rc | tt_025C_0v60 | buf_8 | A fall | 12 x 11 | 291 | 2.18 | 0.44 |
| rc | tt_025C_1v80 | buf_2 | A rise | 11 x 9 | 205 | 2.21 | 0.44 |
| rc | tt_025C_1v80 | buf_2 | A fall | 10 x 8 | 161 | 1.99 | 0.40 |
| rc | tt_025C_1v80 | inv_4 | A rise | 10 x 10 | 205 | 2.44 | 0.49 |
| rc | tt_025C_1v80 | inv_4 | A fall | 10 x 13 | 285 | 2.37 | 0.48 |
| rc | tt_025C_1v80 | buf_8 | A rise | 11 x 12 | 291 | 25.26 | 2.08 |
| rc | tt_025C_1v80 | buf_8 | A fall | 10 x 10 | 205 | 2.33 | 0.47 |

## Release budget

From runs C and F, an arc job at the caps costs 300 transients at 83 ms and up to 11 ngspice starts at 6.5 s, or about 97 s of one core. A single-input cell at one corner adds leakage and pin capacitance runs for about 214 s, and nand2_1 with its two arcs about 421 s. For the architecture's corner table (22 `rc` corners and 4 `plain` corners of the five kit cells, and 9 boost window corners of the two own cells, nand2_1 and inv_4) that gives about 42,800 s of one core, or 356 minutes on 2 cores at the caps. At the sample's own counts (about 240 transients and 8 starts an arc job) it is about 266 minutes. Both exceed the 150 minutes that the release must fit. Running every pass of an arc job in one ngspice session would leave one start a job and bring the figure at the caps to about 137 minutes. Until that is built or the ladder is thinned, the pending row `release:budget` holds this.

## A cache that was poisoned

While the refinement was tuned, two test scripts ran arc jobs in one folder at once, and each read the other's log. The values landed in the work tree's cache under the wrong keys, and the tt_025C_0v60 library built from it differed from a clean build, which signoff's `rebuilt` check caught. The committed samples now come from a clean build, and `kurowire` refuses to run a deck that another worker is running.
