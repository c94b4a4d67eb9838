# Characterisation of the sample

We characterise sky130_fd_sc_hd__buf_2, buf_8, clkbuf_4, inv_4 and nand2_1 on their `signoff extract` netlists (variant `rc`) at tt_025C_1v80, tt_025C_0v60 and ss_n40C_1v40, and buf_2 on the kit's SPICE (variant `plain`) at tt_025C_1v80 and ss_n40C_1v40. ss_n40C_1v40 is the one ss corner where the kit median of the release build on the extracted netlists meets the bound (`reports/release.md`).

Each cell, variant, process and temperature gets one ngspice session (`ngspice -p` under `stdbuf -oL`). The session sources a bench deck once, in which every input is a PWL source and the supply starts at 0 V. Each point then sets the supply, every held input, the input ramp and the load with `alter`, runs `tran` and its `meas` lines, and ends with an `echo` marker that the reader waits for. No `reset` is sent. `stop after` is set once, so ngspice itself stops a transient at the cap of time points. One session serves every supply of its temperature and every arc, edge, pin capacitance and leakage state of its cell.

Each arc and output edge starts on an 8 by 8 geometric grid between the bounds of `lib/index_bounds.csv` (variant `boost`: `lib/index_bounds_boost.csv`, since 0692dbb). After each pass the midpoint of every table cell is simulated, and a cell whose bilinear value misses it by more than 2.5% (or 1 ps) splits the axis whose predicted miss is larger, or both when the two lie within a factor of two. Splits are taken worst first, ranked by the miss over the specification's bound, and a pass spends at most half of the transients left. A table is written only when every simulated midpoint lies within the specification's bound of 5% or 2 ps. The caps are 1200 transients a table and 24 points an axis. buf_8's rising table at tt_025C_1v80, whose delay crosses zero at the largest input slews, needs 800 transients and 19 by 18 points. With the former caps of 300 and 16 it missed a midpoint by 2.08 times the bound and was left out.

Variant `boost` has a sample of its own: kurowire__boost_drv, kurowire__conv_drv, nand2_1 and inv_4 at tt_025C_0v40, the kit cells on their extracted netlists. Each own-cell point starts the cell from its preset state, switches the input once, waits for the window of the index's fastest edge at its load and then makes its measured edge (README, Own cells; until cfa754f it waited the window of the measured slew, which runs S2, K1 and K2 below used). The preset is held by a switch from the supply or ground node at the top level to the node inside the cell (`xdut.boost_n`, `xdut.boost_p`), which ngspice connects, and the point releases it before its first edge. Against `.ic` at the same supply the switch gives the same rising and falling delay, slew and supply charge to within 5 parts in a million (rising delay 2.421093 against 2.421095 us at a 1 us slew into 1 pF, `tests/test_boost.py::test_switch_preset_matches_an_initial_condition`), and since the switched node follows each point's supply, one session still serves every supply of a temperature. With no preset the same rising delay comes out 0.5% longer. The longest own-cell transient in S2 took 3666 time points (conv_drv, whose first edge falls for up to a millisecond before its rising edge is measured), under the cap of 5000.

## Runs

All figures below come from these runs.

| Run | What |
|---|---|
| C1 | `.ci/run` on a fresh clone of 2ea1e1c, `HOME` empty, `CI=true`, under `taskset -c 0,1`, then `kurowire summary` on that build |
| C2 | the same on 911a701, which adds the reduce stage at every corner, the inversion sweep of one chain and the histograms to CI |
| C5 | the same on 1609e70, every ngspice run in the kit's compatibility mode, with the boost sample, `signoff/sample_boost.toml` and its fault |
| B1 | `kurowire bench` on 2ea1e1c under `taskset -c 4,5`, while other runs used the remaining cores |
| B2 | `kurowire bench` on b9aac11 under `taskset -c 4,5`, with no other run on the machine |
| B3 | `kurowire bench` on 2cb5a1a (the deck's part of each cache key hashed once a session) under `taskset -c 4,5`, with no other run on the machine |
| R1 | `kurowire library` on a fresh clone of 69976b6 with 8 cores (`reports/release.md`) |
| S1 | `kurowire --jobs 2 run` on a fresh clone of 862b86c, every ngspice run in the kit's compatibility mode, with the index bounds of run R7 (`reports/release.md`), then `make signoff-sample` and `kurowire summary` |
| S2 | `kurowire --jobs 2 run` on 2d54fca into an empty build folder, with the boost sample; its `rc` and `plain` libraries are byte for byte those of S1 under `lib/` |
| K1 | `kurowire --jobs 2 characterize --variant boost --cells kurowire__boost_drv,kurowire__conv_drv,nand2_1,inv_4 --corners tt_025C_0v40` on 2d54fca into an empty build folder |
| K2 | the same with `--jobs 4` on the work tree of 3c0c32b (N4 and C2 wider, the first switch at the index's fastest slew), in a build whose cache held the kit cells' points: 1 min 52 s, boost_drv 729 transients |

## Cost

| Figure | Value | Run |
|---|---|---|
| `.ci/run`, whole | 13 min 13 s, 19 min 2 s with the reduce and inversion stages, and 36 min 3 s with the boost sample | C1, C2, C5 |
| `sample_boost` in C5: signoff's spec bench and its fault | 111 s and 96 s | C5 |
| sample characterisation (15 `rc` and 2 `plain` cell-corners) | 269 s and 198 s | C1, C2 |
| sample characterisation with the boost sample (15 `rc`, 2 `plain` and 4 `boost` cell-corners) on 2 cores | 415 s and 416 s | S2, C5 |
| boost sample characterisation (4 cell-corners, extraction included) on 2 cores | 139 s, 266 s of CPU; the command exits 1 because conv_drv is left out | K1 |
| model load of one session | 5 to 6 s of CPU | B1, R1 |
| one point on the extracted netlists, ngspice CPU | 25 ms (nand2_1), 33 ms (inv_4), 38 ms (buf_2), 53 ms (clkbuf_4), 112 ms (buf_8) | R1 |

`make bench` characterises buf_2 with an empty cache and then sends the same points again to a session that is already loaded. The ratio is the CPU time of the whole characterisation over that of the transients alone. The bench also splits the whole into the model load, the points as the run sent them, and Python's own CPU time.

| Cell | Corners | Points | Run | Whole (s) | Transients alone (s) | Ratio | Model load (s) | Points in the run (s) | Python (s) |
|---|---|---|---|---|---|---|---|---|---|
| buf_2 | tt_025C_0v60 | 553 | B1 | 29.0 | 18.4 | 1.58 | | | |
| buf_2 | tt_025C_0v60 | 553 | B2 | 20.5 | 15.5 | 1.33 | 4.2 | 15.1 | 1.2 |
| buf_2 | tt_025C_0v60 | 553 | B3 | 26.4 | 15.8 | 1.68 | 4.7 | 20.5 | 1.2 |
| buf_2 | ss_100C_1v60 | 348 | B1 | 21.7 | 13.6 | 1.59 | | | |
| buf_2 | ss_100C_1v60 | 348 | B2 | 18.8 | 12.7 | 1.48 | 5.3 | 12.7 | 0.8 |
| buf_2 | ss_100C_1v60 | 348 | B3 | 16.3 | 12.2 | 1.34 | 5.1 | 10.5 | 0.6 |
| buf_2 | the six supplies of tt at 25 C in one session | 2859 | B1 | 131.0 | 102.8 | 1.27 | | | |
| buf_2 | the six supplies of tt at 25 C in one session | 2859 | B2 | 120.7 | 109.5 | 1.10 | 5.9 | 108.1 | 6.7 |
| buf_2 | the six supplies of tt at 25 C in one session | 2859 | B3 | 97.5 | 69.3 | 1.41 | 6.2 | 85.6 | 5.7 |

The target of 1.10 is not met. At one corner the model load of 4 to 6 s weighs against 12 to 16 s of transients. Across the six supplies of one session the load is 5% of the transients and Python 5 to 6%, and B2 came to 1.10. The same points cost ngspice up to 30% more CPU time in one run than in another on this virtual machine (B3 read 20.5 s in the run and 15.8 s in the replay at tt_025C_0v60), and it has no instruction counter (`perf stat -e instructions` is not supported), so a single bench run cannot tell 1.10 from 1.05. The release builds, whose totals average this out, come to 1.13 (`reports/release.md`, runs R1 and R4). The pending row `release:budget` holds these figures.

## Sign-off of the sample

| Configuration | Verdict | Kit median | Worst arc error | Run |
|---|---|---|---|---|
| `signoff/sample_rc.toml` | SIGNOFF PASS | 5.99% at tt_025C_1v80, 9.30% at ss_n40C_1v40 (extracted, at most 10) | −2.51%, nand2_1 slew A to Y falling at tt_025C_0v60, between points | S1 |
| `signoff/sample_plain.toml` | SIGNOFF PASS | 7.67% at tt_025C_1v80, 13.03% at ss_n40C_1v40 (plain, at most 25) | −1.30%, buf_2 delay A to X rising at ss_n40C_1v40, between points | S1 |

The planted fault `npi_far_end` was caught in C1.

## Tables after refinement

Run S1, printed by `kurowire summary`. Runs C1 and C2 in ngspice's default mode gave the same figures at the tt corners, and the same grids and transient counts at ss_n40C_1v40 but for nand2_1's rising table from A (9 x 8 and 139 transients then). The bound ratio is the worst midpoint miss over the specification's bound at that midpoint.

| Variant | Corner | Extrapolated | Cell | Edge | Slews x loads | Transients | Worst midpoint (%) | Bound ratio |
|---|---|---|---|---|---|---|---|---|
| plain | ss_n40C_1v40 | no | buf_2 | A rise | 9 x 9 | 161 | 2.31 | 0.46 |
| plain | ss_n40C_1v40 | no | buf_2 | A fall | 9 x 9 | 161 | 2.16 | 0.43 |
| plain | tt_025C_1v80 | no | buf_2 | A rise | 13 x 11 | 311 | 2.37 | 0.47 |
| plain | tt_025C_1v80 | no | buf_2 | A fall | 10 x 9 | 183 | 2.40 | 0.48 |
| rc | ss_n40C_1v40 | no | buf_2 | A rise | 9 x 9 | 161 | 1.71 | 0.34 |
| rc | ss_n40C_1v40 | no | buf_2 | A fall | 10 x 8 | 161 | 2.41 | 0.48 |
| rc | ss_n40C_1v40 | no | inv_4 | A rise | 13 x 11 | 293 | 1.91 | 0.38 |
| rc | ss_n40C_1v40 | no | inv_4 | A fall | 11 x 10 | 227 | 2.32 | 0.46 |
| rc | ss_n40C_1v40 | no | buf_8 | A rise | 8 x 9 | 139 | 2.34 | 0.47 |
| rc | ss_n40C_1v40 | no | buf_8 | A fall | 8 x 9 | 139 | 2.35 | 0.47 |
| rc | ss_n40C_1v40 | no | clkbuf_4 | A rise | 8 x 8 | 117 | 0.89 | 0.24 |
| rc | ss_n40C_1v40 | no | clkbuf_4 | A fall | 9 x 8 | 139 | 1.04 | 0.21 |
| rc | ss_n40C_1v40 | no | nand2_1 | A rise | 10 x 8 | 161 | 2.42 | 0.48 |
| rc | ss_n40C_1v40 | no | nand2_1 | A fall | 8 x 8 | 117 | 2.28 | 0.46 |
| rc | ss_n40C_1v40 | no | nand2_1 | B rise | 11 x 8 | 183 | 1.46 | 0.29 |
| rc | ss_n40C_1v40 | no | nand2_1 | B fall | 8 x 8 | 117 | 1.83 | 0.37 |
| rc | tt_025C_0v60 | no | buf_2 | A rise | 10 x 9 | 183 | 2.32 | 0.46 |
| rc | tt_025C_0v60 | no | buf_2 | A fall | 15 x 11 | 366 | 1.91 | 0.38 |
| rc | tt_025C_0v60 | no | inv_4 | A rise | 13 x 12 | 315 | 1.86 | 0.37 |
| rc | tt_025C_0v60 | no | inv_4 | A fall | 13 x 12 | 315 | 2.13 | 0.43 |
| rc | tt_025C_0v60 | no | buf_8 | A rise | 9 x 10 | 183 | 2.43 | 0.49 |
| rc | tt_025C_0v60 | no | buf_8 | A fall | 13 x 13 | 370 | 2.18 | 0.44 |
| rc | tt_025C_0v60 | no | clkbuf_4 | A rise | 8 x 8 | 117 | 2.20 | 0.44 |
| rc | tt_025C_0v60 | no | clkbuf_4 | A fall | 12 x 9 | 233 | 1.73 | 0.35 |
| rc | tt_025C_0v60 | no | nand2_1 | A rise | 12 x 9 | 227 | 1.68 | 0.34 |
| rc | tt_025C_0v60 | no | nand2_1 | A fall | 11 x 8 | 183 | 2.07 | 0.41 |
| rc | tt_025C_0v60 | no | nand2_1 | B rise | 11 x 8 | 183 | 2.03 | 0.41 |
| rc | tt_025C_0v60 | no | nand2_1 | B fall | 11 x 8 | 183 | 2.10 | 0.42 |
| rc | tt_025C_1v80 | no | buf_2 | A rise | 11 x 9 | 205 | 2.21 | 0.44 |
| rc | tt_025C_1v80 | no | buf_2 | A fall | 10 x 8 | 161 | 1.99 | 0.40 |
| rc | tt_025C_1v80 | no | inv_4 | A rise | 10 x 10 | 205 | 2.44 | 0.49 |
| rc | tt_025C_1v80 | no | inv_4 | A fall | 12 x 13 | 315 | 1.68 | 0.42 |
| rc | tt_025C_1v80 | no | buf_8 | A rise | 19 x 18 | 800 | 2.13 | 0.47 |
| rc | tt_025C_1v80 | no | buf_8 | A fall | 11 x 10 | 227 | 2.33 | 0.47 |
| rc | tt_025C_1v80 | no | clkbuf_4 | A rise | 8 x 8 | 117 | 1.81 | 0.36 |
| rc | tt_025C_1v80 | no | clkbuf_4 | A fall | 8 x 8 | 117 | 1.39 | 0.28 |
| rc | tt_025C_1v80 | no | nand2_1 | A rise | 8 x 8 | 117 | 2.15 | 0.43 |
| rc | tt_025C_1v80 | no | nand2_1 | A fall | 11 x 10 | 227 | 2.46 | 0.49 |
| rc | tt_025C_1v80 | no | nand2_1 | B rise | 8 x 8 | 117 | 2.08 | 0.42 |
| rc | tt_025C_1v80 | no | nand2_1 | B fall | 11 x 10 | 227 | 2.01 | 0.41 |

| Configuration | Verdict | Kit median (%) | Worst arc | Error (%) |
|---|---|---|---|---|
| sample_plain | PASS | 13.03, 7.67 | sky130_fd_sc_hd__buf_2/ss_n40C_1v40/delay/A-X/rise/between | -1.30 |
| sample_rc | PASS | 9.30, 5.99 | sky130_fd_sc_hd__nand2_1/tt_025C_0v60/slew/A-Y/fall/between | -2.51 |

The boost sample, run S2, with boost_drv's rows from run K2 after the design change of b64b2a9 and the fast first switch of 3c0c32b (the other cells' rows are the same in both runs). conv_drv's falling table misses the bound where its delay crosses zero: the slew index runs from 10 us to 1 ms, because conv_drv's own falling slew into the 2 pF load bound is 488 us, and from input slews of about 90 us at the smallest load, and longer ones as the load grows, the output falls before the input crosses its midpoint. After 1176 transients on 21 by 24 points the worst midpoint (slew 187 us, load 32.6 fF, delay −0.118 us) misses by 7.64 times the bound, as the kit cells' tables do at tt_n40C_0v50 (`reports/release.md`). conv_drv is left out of the sample library and listed on `signoff/pending`. nand2_1 and inv_4 keep their release rows of `lib/index_bounds.csv` at this corner, which the boost structures' rows would have replaced: the boost structures ask for slews of 1 to 100 us for nand2_1 and 0.2 to 20 us for inv_4, while the release rows start at 5 us.

| Variant | Corner | Extrapolated | Cell | Edge | Slews x loads | Transients | Worst midpoint (%) | Bound ratio |
|---|---|---|---|---|---|---|---|---|
| boost | tt_025C_0v40 | no | boost_drv | A rise | 11 x 13 | 302 | 2.05 | 0.41 |
| boost | tt_025C_0v40 | no | boost_drv | A fall | 14 x 14 | 423 | 2.32 | 0.46 |
| boost | tt_025C_0v40 | no | conv_drv | A rise | 10 x 12 | 249 | 2.33 | 0.47 |
| boost | tt_025C_0v40 | no | conv_drv | A fall | 21 x 24 | 1176 | 38.22 | 7.64 |
| boost | tt_025C_0v40 | no | nand2_1 | A rise | 12 x 9 | 235 | 2.40 | 0.48 |
| boost | tt_025C_0v40 | no | nand2_1 | A fall | 13 x 9 | 249 | 2.36 | 0.47 |
| boost | tt_025C_0v40 | no | nand2_1 | B rise | 12 x 9 | 235 | 2.09 | 0.42 |
| boost | tt_025C_0v40 | no | nand2_1 | B fall | 14 x 9 | 271 | 2.31 | 0.46 |
| boost | tt_025C_0v40 | no | inv_4 | A rise | 14 x 12 | 337 | 2.43 | 0.49 |
| boost | tt_025C_0v40 | no | inv_4 | A fall | 15 x 13 | 381 | 2.48 | 0.50 |

## A cache that was poisoned

While the refinement was tuned, two test scripts ran arc jobs in one folder at once, and each read the other's log. The values landed in the work tree's cache under the wrong keys, and the tt_025C_0v60 library built from it differed from a clean build, which signoff's `rebuilt` check caught. The committed samples come from a clean build, and each session takes an exclusive lock on its folder, so a second worker there is refused in any process.
