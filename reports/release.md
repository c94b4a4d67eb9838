# Release build

The release build characterises the five kit cells (buf_2, buf_8, clkbuf_4, inv_4 and nand2_1) at every corner of the locked corner table: the 33 `rc` corners on the `signoff extract` netlists and the 16 shipped corners on the kit's SPICE. `make library` runs it, and `make signoff` runs `signoff run` on `signoff/chains.toml` and `signoff/chains_plain.toml`. Both configurations include their locked limits and add only each corner's `lib`. `kurowire configs` writes them and leaves out every corner that stands on `signoff/pending`. The libraries stay in `build/`.

## Runs

| Run | What |
|---|---|
| R1 | `kurowire library` on a fresh clone of 69976b6 with an empty cache, 8 cores, under `/usr/bin/time -v` |
| R2 | `make signoff` on 3b67f4e in the same clone, on R1's libraries, every corner with its `lib` |
| R3 | `make signoff` (both configurations at once) on 17e0d21 in the same clone, after the corners that miss the kit median were listed and their `lib` dropped |
| R4 | `taskset -c 2,3 kurowire --jobs 2 library` on a fresh clone of 2ea1e1c with an empty cache, while other runs used the remaining cores |
| R5 | `kurowire library` on 911a701 in the clone of R1, from R1's point cache, in 132 s: the same 48 libraries, now with each table's midpoint errors in its record |
| R6 | `make signoff` on 911a701 in the same clone, with the error histograms (`reports/histograms.md`) |

Nothing that builds a library changed between 69976b6 and 2ea1e1c.

## Cost

R1 took 17 min 45 s of wall time on 8 cores and 7454 s of CPU (6752 s user and 704 s system). R4 took 52 min 19 s on 2 cores and 6162 s of CPU, and wrote the same 48 libraries byte for byte. Both fit the release budget of 60 minutes on 8 cores and 150 minutes on 2.

| Variant | Corners | Libraries | Wall (s) | CPU (s) | Transients | Sessions | ngspice CPU in points (s) | ngspice CPU loading models (s) |
|---|---|---|---|---|---|---|---|---|
| rc | 33 | 32 | 676 | 4961 | 89,746 | 45 | 4420 | 274 |
| plain | 16 | 16 | 387 | 2488 | 43,520 | 30 | 2180 | 186 |

Of the 7454 s of R1, ngspice spent 6600 s in points and 460 s loading models in 75 sessions, so the whole over the points alone is 1.13. R4 gives the same ratio (5450 s in points, 421 s loading). Loading and everything else take 13%, over the 10% that the plan allows. `make bench` gives the same figure for one cell at one corner (`reports/characterisation.md`).

## Sign-off

In R3 both release configurations end SIGNOFF OPEN, and every item that fails stands on `signoff/pending`.

- `chains`: the logic, reference and arcs checks pass at the 19 corners that keep their library (1414 of 1414 arc items). The liberty check is open on the 14 corners that have no library in the configuration.
- `chains_plain`: every check passes except one arc item, whose row starts with `tool:`.

In R2, before any corner was left out, `chains` also failed two arc items, both at corners that R3 no longer judges: buf_8's rising delay between points at ff_100C_1v95 (−5.4%, 2.7 ps against 2.52 ps allowed) and nand2_1's falling delay from B at a grid point of ff_100C_1v65 (+8.8%, 29.01 ps against 26.67 ps).

## Kit median at the shipped corners

Medians of R2 (extracted) and R3 (plain), against the kit's own tables of each corner.

| Shipped corner | Extrapolated | Extracted (%, at most 10) | Plain (%, at most 25) |
|---|---|---|---|
| ff_100C_1v65 | no | 14.49 (left out) | 8.28 |
| ff_100C_1v95 | no | 14.56 (left out) | 9.11 |
| ff_n40C_1v56 | no | 11.18 (left out) | 7.92 |
| ff_n40C_1v65 | no | 11.88 (left out) | 7.93 |
| ff_n40C_1v76 | no | 13.58 (left out) | 8.13 |
| ff_n40C_1v95 | no | 13.50 (left out) | 8.51 |
| ss_100C_1v40 | no | 12.21 (left out) | 19.52 |
| ss_100C_1v60 | no | 12.29 (left out) | 19.65 |
| ss_n40C_1v28 | no | 11.95 (left out) | 15.36 |
| ss_n40C_1v35 | no | 10.08 (left out) | 15.12 |
| ss_n40C_1v40 | no | 9.26 | 15.23 |
| ss_n40C_1v44 | no | 10.06 (left out) | 15.94 |
| ss_n40C_1v60 | no | 10.50 (left out) | 16.88 |
| ss_n40C_1v76 | no | 10.19 (left out) | 18.50 |
| tt_025C_1v80 | no | 5.99 | 10.78 |
| tt_100C_1v80 | no | 5.16 | 10.42 |

Plain netlists meet the bound at all 16 corners. The extracted netlists meet it at tt_025C_1v80, tt_100C_1v80 and ss_n40C_1v40 only. The signed median of R2's entries shows the direction. On the extracted netlists our delays and slews are 13.7% slower than the kit's ff tables at ff_100C_1v65 and 10.6% slower at ff_n40C_1v95, and 11.2% faster than its ss tables at ss_100C_1v40 and 6.6% faster at ss_n40C_1v40, while at tt_025C_1v80 they are 1.3% slower. The kit's ss and ff tables therefore spread wider around tt than the combined models do on the extracted cells. This is a finding about the kit. No bound was widened and `unlike_kit` was not set, because these are the kit's own corners. The 13 corners that miss are left out of `signoff/chains.toml` and stand on the list with their medians.

## Worst arcs

Printed by `kurowire summary --release` on the reports of run R6, which repeats R3 on the same libraries with the same verdicts. The error is that of the table against signoff's ngspice run, and the figure in parentheses is the miss over the bound of 5% or 2 ps.

Worst delay or slew item of each cell and corner in `chains`: its error, and its miss over the bound of 5% or 2 ps in parentheses.

| Corner | Extrapolated | buf_2 | buf_8 | clkbuf_4 | inv_4 | nand2_1 |
|---|---|---|---|---|---|---|
| ss_n40C_1v40 | no | -1.35% (0.27) | -0.91% (0.18) | -0.84% (0.17) | -2.08% (0.42) | -2.08% (0.42) |
| tt_025C_0v40 | no | -4.82% (0.96) | -2.94% (0.59) | -2.51% (0.50) | -0.65% (0.13) | -1.78% (0.36) |
| tt_025C_0v50 | no | -0.70% (0.14) | -2.24% (0.45) | -0.74% (0.15) | -2.18% (0.44) | -1.95% (0.39) |
| tt_025C_0v60 | no | -2.18% (0.44) | -1.45% (0.29) | -1.05% (0.21) | -1.85% (0.37) | -2.51% (0.50) |
| tt_025C_0v80 | no | -0.19% (0.04) | +0.60% (0.12) | +0.77% (0.15) | -1.41% (0.28) | -2.62% (0.52) |
| tt_025C_1v20 | no | -1.37% (0.27) | -1.30% (0.26) | -0.46% (0.09) | -0.22% (0.04) | -3.05% (0.61) |
| tt_025C_1v80 | no | -0.90% (0.18) | -1.13% (0.23) | -0.71% (0.13) | -0.89% (0.18) | -2.30% (0.46) |
| tt_100C_1v80 | no | -0.91% (0.18) | -0.96% (0.19) | -0.70% (0.14) | -0.87% (0.17) | -1.73% (0.35) |
| tt_125C_0v40 | no | -2.13% (0.43) | -3.26% (0.65) | -1.19% (0.24) | -1.08% (0.22) | -1.29% (0.26) |
| tt_125C_0v50 | no | -1.11% (0.22) | -3.25% (0.65) | -1.46% (0.29) | -0.77% (0.15) | -1.21% (0.24) |
| tt_125C_0v60 | no | -2.92% (0.58) | -2.78% (0.56) | -0.58% (0.12) | -1.54% (0.31) | +1.37% (0.27) |
| tt_125C_0v80 | no | -0.66% (0.13) | -0.42% (0.08) | -0.39% (0.08) | -0.53% (0.11) | -1.83% (0.37) |
| tt_125C_1v20 | no | -1.74% (0.35) | -1.40% (0.28) | -0.71% (0.14) | -0.70% (0.14) | -1.32% (0.26) |
| tt_125C_1v80 | no | -1.82% (0.36) | -0.82% (0.16) | -2.04% (0.41) | -0.72% (0.14) | -1.60% (0.32) |
| tt_150C_1v80 | yes | -0.65% (0.13) | -1.24% (0.25) | -1.23% (0.25) | +1.30% (0.26) | -1.77% (0.35) |
| tt_n40C_0v60 | no | -1.62% (0.32) | -0.83% (0.17) | -1.01% (0.20) | -3.08% (0.62) | -2.17% (0.43) |
| tt_n40C_0v80 | no | -0.49% (0.10) | -1.91% (0.38) | -1.05% (0.21) | -1.94% (0.39) | -2.49% (0.50) |
| tt_n40C_1v20 | no | -1.53% (0.31) | -2.05% (0.41) | -0.37% (0.07) | -0.81% (0.16) | +1.93% (0.39) |
| tt_n40C_1v80 | no | -2.11% (0.42) | -0.78% (0.10) | -1.40% (0.28) | -2.48% (0.50) | -1.70% (0.34) |

Worst of `chains`: sky130_fd_sc_hd__buf_2/tt_025C_0v40/slew/A-X/fall/between, -4.82% (-4699645.07 ps), 0.96 of the bound, pass.

Worst delay or slew item of each cell and corner in `chains_plain`: its error, and its miss over the bound of 5% or 2 ps in parentheses.

| Corner | Extrapolated | buf_2 | buf_8 | clkbuf_4 | inv_4 | nand2_1 |
|---|---|---|---|---|---|---|
| ff_100C_1v65 | no | +1.80% (0.36) | +1.74% (0.35) | -1.72% (0.34) | -2.68% (0.54) | -166.22% (0.99) |
| ff_100C_1v95 | no | -1.04% (0.21) | +247.24% (1.70) fail | +2.41% (0.48) | +2.33% (0.47) | -2.05% (0.41) |
| ff_n40C_1v56 | no | -2.23% (0.45) | -2.76% (0.55) | +1.82% (0.36) | +1.95% (0.39) | -2.81% (0.56) |
| ff_n40C_1v65 | no | +2.16% (0.43) | -3.24% (0.65) | +2.01% (0.40) | +2.30% (0.46) | -2.43% (0.49) |
| ff_n40C_1v76 | no | +2.33% (0.47) | -1.92% (0.38) | -2.00% (0.40) | +2.35% (0.47) | +2.42% (0.48) |
| ff_n40C_1v95 | no | +2.78% (0.56) | +2.68% (0.54) | +2.59% (0.52) | -2.11% (0.42) | -2.91% (0.58) |
| ss_100C_1v40 | no | -1.89% (0.38) | -1.33% (0.27) | -0.87% (0.17) | -0.70% (0.14) | -1.78% (0.36) |
| ss_100C_1v60 | no | -1.13% (0.23) | -2.07% (0.41) | -1.41% (0.28) | -1.20% (0.24) | -1.44% (0.29) |
| ss_n40C_1v28 | no | -1.99% (0.40) | -2.12% (0.42) | -1.04% (0.21) | -0.96% (0.19) | -1.58% (0.32) |
| ss_n40C_1v35 | no | -1.06% (0.21) | -1.15% (0.23) | -1.08% (0.22) | -0.98% (0.20) | -1.67% (0.33) |
| ss_n40C_1v40 | no | -1.36% (0.27) | -0.96% (0.19) | -1.73% (0.35) | -0.93% (0.19) | -1.72% (0.34) |
| ss_n40C_1v44 | no | -1.30% (0.26) | -1.12% (0.22) | -0.68% (0.14) | -1.71% (0.34) | -2.54% (0.51) |
| ss_n40C_1v60 | no | -0.67% (0.13) | -1.77% (0.35) | -1.12% (0.22) | +0.60% (0.12) | -1.74% (0.35) |
| ss_n40C_1v76 | no | -1.19% (0.24) | -1.53% (0.31) | -0.99% (0.20) | -0.87% (0.17) | -1.66% (0.33) |
| tt_025C_1v80 | no | -0.93% (0.19) | -1.11% (0.22) | +2.01% (0.18) | -0.87% (0.17) | -2.70% (0.54) |
| tt_100C_1v80 | no | -1.15% (0.23) | -1.09% (0.20) | -0.64% (0.13) | -1.17% (0.23) | -1.98% (0.40) |

Worst of `chains_plain`: sky130_fd_sc_hd__buf_8/ff_100C_1v95/delay/A-X/rise/between, +247.24% (+3.40 ps), 1.70 of the bound, fail.

The slew misses at 0.40 V are millions of picoseconds because the edges there last microseconds to milliseconds. The one failing item of `chains_plain` is buf_8's rising delay at ff_100C_1v95 between points, where the table's 4.77 ps sits near a zero crossing of the delay. Signoff's run of that point steps at up to 937 ps along an 8.37 ns ramp and reads 1.448 ps. Our own runs of the same point read 5.041 ps at a 5 ps step and 5.110 ps at 20 ps with the trapezoidal rule, 5.045 ps at 5 ps with Gear, and 2.696 ps at 200 ps, so the gap comes from the tool's step. The row starts with `tool:`, and our converged runs stand in.

## Left out

| Part | Figure | Row on `signoff/pending` |
|---|---|---|
| every cell at tt_n40C_0v50 | worst midpoint over the bound after 1200 transients a table: buf_2 7.27, buf_8 4.66, clkbuf_4 4.25, inv_4 2.19 (each on its falling table), nand2_1 15.16 (B falling) | `chains:liberty:tt_n40C_0v50/present` |
| the `rc` libraries of ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v44, ss_n40C_1v60 and ss_n40C_1v76 | kit median 10.06 to 14.57% (table above) | `chains:liberty:CORNER/present` |

At tt_n40C_0v50 the index runs to input slews of 20 to 50 ms, far longer than each cell's own edge, so the output follows the input and the delay crosses zero diagonally across every table. There only the 2 ps floor applies to values of milliseconds, which no grid of 24 points an axis can meet. The cells still switch there: every chain of run I1 (`reports/inversion.md`), built from buf_2, buf_8, clkbuf_4 and inv_4, settles within 10% of its rails at -40 C from 0.45 V up.
