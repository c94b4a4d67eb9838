# Release build

The release build characterises the five kit cells (buf_2, buf_8, clkbuf_4, inv_4 and nand2_1) at every corner of the locked corner table: the 33 `rc` corners on the `signoff extract` netlists and the 16 shipped corners on the kit's SPICE. `make library` runs it, and `make signoff` runs `signoff run` on `signoff/chains.toml` and `signoff/chains_plain.toml`. Both configurations include their locked limits and add only each corner's `lib`. `kurowire configs` writes them and leaves out every corner that stands on `signoff/pending`. The libraries stay in `build/`.

Since cfa754f `make library` also builds variant `boost`, the four cells of the boost window at its nine corners, and `make signoff` runs `signoff/boost.toml`; that part of the build and its sign-off are runs W4 to W6 of `reports/boost.md`, made with `kurowire library --variants boost`. The runs below cover variants `rc` and `plain` only.

Every ngspice run of the build reads the kit's compatibility mode (`set ngbehavior=hsa`) before its deck, as the sign-off does. Runs R1 to R6 were made in ngspice's default mode and are kept below for their cost and for comparison. Their libraries are superseded.

## Runs

| Run | What |
|---|---|
| R7 | `kurowire extract` and `kurowire --jobs 5 bounds --corners all` on a fresh clone of 862b86c, the first commit with the kit's mode in every run, in 5 min 28 s: one of the 330 index bounds moved (nand2_1's largest slew at ff_100C_1v65, from 5 to 2 ns, its slowest edge met now 1.994 ns against 2.018 ns), and the table was committed as cf5df25 |
| R8 | `kurowire --jobs 6 library` in the same clone with R7's bounds and an empty cache, under `/usr/bin/time -v`, while up to four other runs shared the 8 cores |
| R9 | `signoff run` on R8's libraries with every corner's `lib` in both configurations (`chains` written as `chains_every` for a second run that kept its reference tables) |
| R10 | `signoff run signoff/chains.toml` on R8's libraries with the configuration that `kurowire configs` writes from the pending list of this commit |
| R1 to R6 | the same build and sign-off in ngspice's default mode on 69976b6 to 911a701 |
| R11 | `kurowire --jobs 6 library` on c403d3a, in the build of the ring runs (`reports/rings.md`): 58 libraries in 25 min 0 s on 6 cores |
| R12 | `kurowire --jobs 1 library --variants rc` on the work tree of 73c4115, from R11's cache, with the index bounds of run HB1 of `reports/htree.md` and this commit's list: 5 min 22 s on one core; clkbuf_4 at tt_025C_0v40 was characterised afresh on its widened index (200 ns to 5 ms, up to 2 pF) in 939 transients, and inv_4 is left out at the five tt 125 C corners that the list holds |
| R13 | `signoff run signoff/chains.toml` on R12's libraries: SIGNOFF OPEN, open only on the listed rows (liberty 346 of 365), logic 90 of 90, reference 3 of 3, arcs 1349 of 1349, in 30 s |
| MS1 | `kurowire --build build/study_ngspice --models ngspice --jobs 6 characterize --variant rc --cells all --corners` (the 16 shipped corners) on 6158d5b: the five extracted cells on the kit's `libs.tech/ngspice` set, 80 cells written, none left out |
| MS2 | `signoff run signoff/study_models_combined.toml --only reference` on 6158d5b with R11's `rc` libraries at the 16 shipped corners |
| MS3 | `signoff run signoff/study_models_ngspice.toml --only reference` on 6158d5b with MS1's libraries |

## Cost

R8 took 34 min 28 s of wall time on 6 workers and 9527 s of CPU (8829 s user and 700 s system), on a machine that other runs shared. R1, the same build in the default mode with the machine to itself, took 17 min 45 s on 8 cores and 7454 s of CPU, and R4 took 52 min 19 s on 2 cores. R1 and R4 fit the release budget of 60 minutes on 8 cores and 150 minutes on 2. R8's wall time says nothing about the budget, because the cores were shared.

| Variant | Corners | Libraries | Wall (s) | CPU (s) | Transients | Sessions | ngspice CPU in points (s) | ngspice CPU loading models (s) |
|---|---|---|---|---|---|---|---|---|
| rc | 33 | 32 | 1465 | 6590 | 89635 | 45 | 5901 | 401 |
| plain | 16 | 16 | 598 | 2931 | 43296 | 30 | 2575 | 234 |

Of R8's CPU, ngspice spent 8476 s in points and 635 s loading models in 75 sessions, so the whole over the points alone is 1.12 (R1: 1.13). The transient counts are within 0.6% of R1's.

## Sign-off

- `chains_plain` (R9): SIGNOFF PASS. Every check passes, with 1193 of 1193 arc items. The item that R3 had left open under a `tool:` row, buf_8's rising delay between points at ff_100C_1v95 (slew 5023 ps, load 105.3 fF), now reads 0.871 ps in the table against 1.448 ps in signoff's run, inside the 2 ps floor. In the default mode the table had read 4.769 ps, and our own converged runs 5.04 to 5.11 ps. The kit's mode moves this point near a zero delay by about 4 ps, and signoff's time step by about 0.25 ps, so the row's reason did not hold and the row is gone.
- `chains` (R10): SIGNOFF OPEN. The logic, reference and arcs checks pass at the 19 corners that keep their library (1414 of 1414 arc items). The liberty check is open on the 14 corners that have no library in the configuration, each on the pending list.
- `chains` with every corner (R9): the arcs check passes at all 32 built corners (2382 of 2382 items), and the reference check fails at the 13 corners below.

## Kit median at the shipped corners

Medians of R9 against the kit's own tables of each corner, with R2's extracted medians in the default mode beside them.

| Shipped corner | Extrapolated | Extracted (%, at most 10) | Extracted, default mode (R2) | Plain (%, at most 25) |
|---|---|---|---|---|
| ff_100C_1v65 | no | 14.51 (left out) | 14.49 | 7.96 |
| ff_100C_1v95 | no | 13.67 (left out) | 14.56 | 9.01 |
| ff_n40C_1v56 | no | 10.68 (left out) | 11.18 | 7.95 |
| ff_n40C_1v65 | no | 11.11 (left out) | 11.88 | 7.85 |
| ff_n40C_1v76 | no | 12.62 (left out) | 13.58 | 8.17 |
| ff_n40C_1v95 | no | 12.60 (left out) | 13.50 | 8.45 |
| ss_100C_1v40 | no | 12.26 (left out) | 12.21 | 19.24 |
| ss_100C_1v60 | no | 12.09 (left out) | 12.29 | 19.71 |
| ss_n40C_1v28 | no | 11.85 (left out) | 11.95 | 15.25 |
| ss_n40C_1v35 | no | 10.26 (left out) | 10.08 | 15.14 |
| ss_n40C_1v40 | no | 9.30 | 9.26 | 15.06 |
| ss_n40C_1v44 | no | 10.18 (left out) | 10.06 | 15.88 |
| ss_n40C_1v60 | no | 10.50 (left out) | 10.50 | 16.75 |
| ss_n40C_1v76 | no | 10.15 (left out) | 10.19 | 18.38 |
| tt_025C_1v80 | no | 5.99 | 5.99 | 10.78 |
| tt_100C_1v80 | no | 5.16 | 5.16 | 10.42 |

Plain netlists meet the bound at all 16 corners. The extracted netlists meet it at tt_025C_1v80, tt_100C_1v80 and ss_n40C_1v40 only, as in R2. The kit's mode lowers five of the six extracted ff medians by 0.5 to 1.0 point, and ff_n40C_1v56 comes closest to the bound, at 10.68%. The signed medians of R9's entries show the direction: our delays and slews are 14.4% slower than the kit's ff tables at ff_100C_1v65 and 12.2% slower at ff_n40C_1v95, and 11.0% faster than its ss tables at ss_100C_1v40 and 6.3% faster at ss_n40C_1v40, while at tt_025C_1v80 they are 1.3% slower. The kit's ss and ff tables therefore spread wider around tt than the combined models do on the extracted cells. This is a finding about the kit. No bound was widened and `unlike_kit` was not set, because these are the kit's own corners. The 13 corners that miss are left out of `signoff/chains.toml` and stand on the list with R9's medians.

## Kit median by model set

The kit's ss and ff tables follow the older model set in `libs.tech/ngspice`, not the combined set that the release uses. MS1 characterises the five extracted cells at the 16 shipped corners on that set, into a study folder of its own, and signoff's reference check sets each set's libraries against the kit's tables (MS2 and MS3, from the study configurations that `kurowire configs` writes). No study library is written into `lib/` or any release configuration.

| Shipped corner | Combined set (%, MS2) | `libs.tech/ngspice` set (%, MS3) |
|---|---|---|
| ff_100C_1v65 | 14.51 (left out) | 9.82 |
| ff_100C_1v95 | 13.67 (left out) | 10.75 (over 10) |
| ff_n40C_1v56 | 10.68 (left out) | 8.02 |
| ff_n40C_1v65 | 11.11 (left out) | 9.20 |
| ff_n40C_1v76 | 12.62 (left out) | 9.12 |
| ff_n40C_1v95 | 12.60 (left out) | 9.20 |
| ss_100C_1v40 | 12.26 (left out) | 5.90 |
| ss_100C_1v60 | 12.09 (left out) | 5.68 |
| ss_n40C_1v28 | 11.85 (left out) | 8.92 |
| ss_n40C_1v35 | 10.26 (left out) | 6.83 |
| ss_n40C_1v40 | 9.30 | 6.03 |
| ss_n40C_1v44 | 10.18 (left out) | 6.16 |
| ss_n40C_1v60 | 10.50 (left out) | 6.21 |
| ss_n40C_1v76 | 10.15 (left out) | 5.58 |
| tt_025C_1v80 | 5.99 | 8.14 |
| tt_100C_1v80 | 5.16 | 8.33 |

On the older set 15 of the 16 corners meet the bound, and every ss corner falls to 5.6 to 8.9%. ff_100C_1v95 still misses at 10.75% (buf_8 is furthest, at 24.9%). At tt the combined set is the closer one, 5.99% and 5.16% against 8.14% and 8.33%, so the kit's tt tables follow the combined set. MS2 gives R9's medians again to the second decimal. The release keeps the combined set, and the 13 corners stay left out and listed, each row now with the older set's median beside its own.

## Worst arcs

Printed by `kurowire summary --release` on the reports of R10 (`chains`) and R9 (`chains_plain`). The error is that of the table against signoff's ngspice run, and the figure in parentheses is the miss over the bound of 5% or 2 ps. At the tt corners every figure equals R6's in the default mode.

Worst delay or slew item of each cell and corner in `chains`: its error, and its miss over the bound of 5% or 2 ps in parentheses.

| Corner | Extrapolated | buf_2 | buf_8 | clkbuf_4 | inv_4 | nand2_1 |
|---|---|---|---|---|---|---|
| ss_n40C_1v40 | no | -1.28% (0.26) | -0.82% (0.16) | -0.76% (0.15) | -1.99% (0.40) | -2.11% (0.42) |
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
| ff_100C_1v65 | no | -0.54% (0.11) | -0.66% (0.13) | -1.46% (0.29) | -0.79% (0.16) | -1.76% (0.27) |
| ff_100C_1v95 | no | -1.13% (0.23) | -39.81% (0.29) | -1.82% (0.34) | -1.80% (0.36) | -1.61% (0.32) |
| ff_n40C_1v56 | no | -2.12% (0.42) | -1.62% (0.32) | -1.64% (0.33) | -1.17% (0.23) | -1.69% (0.34) |
| ff_n40C_1v65 | no | -1.11% (0.22) | -1.71% (0.34) | -0.72% (0.14) | -0.16% (0.03) | -1.46% (0.29) |
| ff_n40C_1v76 | no | -0.62% (0.12) | -1.44% (0.29) | -2.11% (0.42) | +1.23% (0.15) | -1.81% (0.36) |
| ff_n40C_1v95 | no | -0.38% (0.07) | -2.36% (0.47) | -0.42% (0.08) | -1.25% (0.25) | -2.35% (0.47) |
| ss_100C_1v40 | no | -1.89% (0.38) | -1.20% (0.24) | -0.68% (0.14) | -0.43% (0.09) | -1.68% (0.34) |
| ss_100C_1v60 | no | -1.03% (0.21) | -1.83% (0.37) | -1.33% (0.27) | -1.13% (0.23) | -1.27% (0.25) |
| ss_n40C_1v28 | no | -1.91% (0.38) | -2.07% (0.41) | +0.25% (0.05) | -0.93% (0.19) | -1.59% (0.32) |
| ss_n40C_1v35 | no | -0.60% (0.12) | -0.99% (0.20) | -0.45% (0.09) | -0.57% (0.08) | -1.68% (0.34) |
| ss_n40C_1v40 | no | -1.30% (0.26) | -0.83% (0.17) | -1.73% (0.35) | -0.94% (0.19) | -1.73% (0.35) |
| ss_n40C_1v44 | no | -1.20% (0.24) | +1.32% (0.23) | -0.28% (0.06) | -1.72% (0.34) | -2.55% (0.51) |
| ss_n40C_1v60 | no | -0.46% (0.09) | -1.71% (0.34) | -1.06% (0.21) | +0.59% (0.12) | -1.78% (0.36) |
| ss_n40C_1v76 | no | -1.19% (0.24) | -1.48% (0.30) | -0.82% (0.16) | -0.90% (0.18) | -1.66% (0.33) |
| tt_025C_1v80 | no | -0.93% (0.19) | -1.11% (0.22) | +2.01% (0.18) | -0.87% (0.17) | -2.70% (0.54) |
| tt_100C_1v80 | no | -1.15% (0.23) | -1.09% (0.20) | -0.64% (0.13) | -1.17% (0.23) | -1.98% (0.40) |

Worst of `chains_plain`: sky130_fd_sc_hd__nand2_1/tt_025C_1v80/slew/A-Y/rise/between, -2.70% (-6.78 ps), 0.54 of the bound, pass.

The slew misses at 0.40 V are millions of picoseconds because the edges there last microseconds to milliseconds. The worst `chains_plain` entries at ff (−39.81% on buf_8 at ff_100C_1v95, and in `reports/histograms.md` −338% on inv_4 at ff_100C_1v65) are delays of under 2 ps, which the 2 ps floor covers.

## Left out

| Part | Figure | Row on `signoff/pending` |
|---|---|---|
| every cell at tt_n40C_0v50 | worst midpoint over the bound after 1200 transients a table: buf_2 7.27, buf_8 4.66, clkbuf_4 4.25, inv_4 2.19 (each on its falling table), nand2_1 15.16 (B falling), the same in R8 as in R1 | `chains:liberty:tt_n40C_0v50/present` |
| the `rc` libraries of ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v44, ss_n40C_1v60 and ss_n40C_1v76 | kit median 10.15 to 14.51% (table above) | `chains:liberty:CORNER/present` |

At tt_n40C_0v50 the index runs to input slews of 20 to 50 ms, far longer than each cell's own edge, so the output follows the input and the delay crosses zero diagonally across every table. There only the 2 ps floor applies to values of milliseconds, which no grid of 24 points an axis can meet. The cells still switch there: every chain of the inversion runs (`reports/inversion.md`), built from buf_2, buf_8, clkbuf_4 and inv_4, settles within 10% of its rails at -40 C from 0.45 V up.
