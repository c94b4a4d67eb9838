# Rings

Each ring is the enable nand2_1 and a chain of one cell kind, drawn in Magic as two serpentines of hairpins that close at the NAND, with every stage wire exactly the stage length (`doc/rings.rst`). Every stage wire is kept as a wire cell's RC, and the ring is extracted a second time with a halo wider than the gap between two wires to measure coupling. The rings stage simulates each ring at transistor level at every corner of its set, with the cells from the netlists their Liberty is characterised from and every wire R at the corner temperature. Stop time and step come from its own one-stage runs at the same corner, and the period is the mean of periods three to eight after the enable rises, at the NAND's B input.

## Runs

| Run | What |
|---|---|
| L1 | `kurowire --build /tmp/buildL1 --jobs 2 wires --rings all` on aaa7712: the ten rings drawn and extracted twice, 10 to 59 s a ring |
| G1 | `kurowire --jobs 7 rings` on 16268b9 with the rings stage uncommitted, as it was then committed in bb1a2de: 306 rows in 32 min 56 s on 7 cores, 185 min of CPU. Its kit-ring rows are the ones below. Its nine r_boost_m4_10mm rows failed the check of static output levels, which cannot hold for a boosted node, and run G2 replaces them |
| G2 | `kurowire --jobs 3 rings --rings r_boost_m4_10mm` on 580be3e, on G1's table: the boost window, 7 min 40 s on 3 cores |
| R11 | `kurowire --jobs 6 library` on c403d3a in the build of G1 and G2: 58 libraries (33 rc, 16 plain, 9 boost) in 25 min 0 s on 6 cores, 125 min of CPU |
| M1 | `kurowire map` on 103c795 in the same build: every one of R11's 58 libraries mapped and proved in 17 s |
| G3 | `kurowire --jobs 8 rings --report` on 103c795 in the same build, with R11's libraries and the reduce stage's SPEF: every ngspice period of G1 and G2 again from the cache, and every ring timed in OpenSTA with every library R11 wrote, in 14 min 40 s on 8 cores |
| G4 | `kurowire --jobs 7 rings --report` on a1105b0 in the same build: as G3, with the libraries, cells and edges on `signoff/pending` left out, in 16 min 44 s on 7 cores, 96 min of CPU |
| G5 | `kurowire --jobs 1 rings` on the work tree of 73c4115 in the same build, with R12's `rc` libraries (clkbuf_4 at tt_025C_0v40 on the index that the H-trees widened, inv_4 left out at the five tt 125 C corners of the list) and W12's boost libraries, for three subsets: r_clkbuf4_m2 and r_clkbuf4_m4 at tt_025C_0v40, r_inv4_m2 and r_inv4_m4 at tt_125C_0v40, 0v50, 0v60, 0v80 and 1v20, and r_boost_m4_10mm at tt_025C_0v40 and tt_040C_0v42 with `--report`: 74 s, 140 s and 210 s on one core; every ngspice period from the cache |
| G7 | `kurowire --jobs 3 rings --rings r_boost_m4_10mm` on the work tree of the boosted driver's holder (NH and PH, C3 and C4 0.75 um wide), after `kurowire wires --rings r_boost_m4_10mm` and `kurowire reduce` in the build of E4, with W16b's boost libraries (`reports/boost.md`): the boosted ring from its DC state with the enable low and no boosted node forced, its benches from their operating point; 20 min 41 s on 3 cores, 2612 s of CPU. Its rows replace the boosted ring's in `reports/rings_lab.csv`, whose other rows are G4's and G5's |

## Coupling (L1)

Magic's sidewall law in the kit's tech file is C = 50 aF/um / (s + 0.3 um) on met2 and 94 aF/um / (s + 0.57 um) on met4, so it falls only as 1/s. By that law a run at 25 um on met2 couples 2.5% of a wire's capacitance to each neighbour (50 aF/um over 25.16 um against the wire's 78 aF/um). Runs of two different wires are therefore 80 um (met2) and 150 um (met4) apart, centre to centre, while the two runs of one wire's hairpin keep 25 and 45 um. The halo is 1.2 times the gap between two wires, edge to edge. Coupling counts every `cap` line between the wire's net and the nets of the ring's other wires, after Magic's `merge` lines join cell pins to the wires, over the wire's ground capacitance plus all of its coupling.

| Ring | Halo (um) | Worst wire | Coupling | Nearest | Strap's coupling (fF) |
|---|---|---|---|---|---|
| r_buf2_m2 | 95.8 | s2 | 0.746% | s1 | 0.0676 to s5 |
| r_buf8_m2 | 95.8 | s2 | 0.758% | s1 | 0.0714 to s5 |
| r_clkbuf4_m2 | 95.8 | s2 | 0.768% | s1 | 0.0726 to s5 |
| r_inv4_m2 | 95.8 | s5 | 0.906% | s4 | 0.1207 to s6 |
| r_buf2_m4 | 179.6 | s2 | 0.684% | s1 | 0.0729 to s5 |
| r_buf8_m4 | 179.6 | s2 | 0.744% | s1 | 0.0821 to s5 |
| r_clkbuf4_m4 | 179.6 | s2 | 0.713% | s1 | 0.0778 to s5 |
| r_inv4_m4 | 179.6 | s5 | 0.960% | s4 | 0.1386 to s6 |
| r_buf8_m4_10mm | 179.6 | s6 | 0.866% | s7 | 0.0821 to s8 |
| r_boost_m4_10mm | 179.6 | s6 | 0.866% | s7 | 0.0821 to s8 |

Every stage wire of every ring is under 1%. The inv_4 rings have the least margin, because inv_4's input and output pins are 1.6 um apart and the cells' own pin coupling joins the wires' through the merge lines. The strap is not a run. Its coupling is to the NAND's B input, 0.46 um away inside the NAND, and is carried by the cell's own netlist in every simulation.

Second computation, r_buf2_m4, s1 to s2, over the one 402.44 um pair of runs that faces inside the halo at 149.7 um edge to edge:

| Figure | s1 to s2 (aF) | Magic over it |
|---|---|---|
| Magic, halo extraction | 259.8 | |
| Magic's sidewall law by hand, 94 aF/um / (149.7 + 0.57 um) over 402.44 um | 251.7 | 1.032 |
| Image method: thin lines of radius (w + t)/4 at met4's height over the substrate, silicon dioxide | 12.96 | 20.0 |

Our reading of Magic's figure agrees with its own law by hand within 3.2% (the rest is the cells' pin coupling that the merge lines add). It is 20 times the image-method estimate, because a line over a ground plane couples as 1/s² at this spacing. The image method misses the factor of 2 that its test asks for, so that test is a listed miss (`tests/test_rings_layout.py::test_magic_pair_against_image_method`, `signoff/pending` row `wires:coupling_image`). The 1% gate stands on Magic's figure, which is the larger.

## Period (G1, G7)

Period in ns, a corner a line and a ring a column. Every kit-cell ring has a period at every one of the 33 locked `rc` corners: no stage failed the rule that its output settles within 10% of each rail. tt_150C_1v80 is the one extrapolated corner, 25 C above the models' range.

| Corner | Extrapolated | r_buf2_m2 | r_buf8_m2 | r_clkbuf4_m2 | r_inv4_m2 | r_buf2_m4 | r_buf8_m4 | r_clkbuf4_m4 | r_inv4_m4 | r_buf8_m4_10mm |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v56 | no | 5.2075 | 2.6047 | 4.0542 | 3.6265 | 4.9603 | 2.3421 | 3.8159 | 3.2919 | 20.702 |
| ff_n40C_1v65 | no | 4.5395 | 2.3047 | 3.5739 | 3.1894 | 4.3119 | 2.0542 | 3.3511 | 2.8734 | 18.373 |
| ff_n40C_1v76 | no | 3.9555 | 2.0411 | 3.1509 | 2.807 | 3.746 | 1.8031 | 2.9429 | 2.5092 | 16.327 |
| ff_n40C_1v95 | no | 3.3019 | 1.7422 | 2.6706 | 2.3756 | 3.1138 | 1.5215 | 2.4813 | 2.1014 | 14.085 |
| ff_100C_1v65 | no | 4.3547 | 2.3727 | 3.5255 | 3.2001 | 4.0716 | 2.019 | 3.2329 | 2.7599 | 20.037 |
| ff_100C_1v95 | no | 3.4733 | 1.9402 | 2.8594 | 2.5904 | 3.2163 | 1.6139 | 2.5919 | 2.1882 | 17.448 |
| ss_n40C_1v28 | no | 25.785 | 11.072 | 18.478 | 16.049 | 25.129 | 10.669 | 17.978 | 15.418 | 83.886 |
| ss_n40C_1v35 | no | 17.788 | 7.7382 | 12.997 | 11.135 | 17.282 | 7.3824 | 12.587 | 10.611 | 59.18 |
| ss_n40C_1v40 | no | 14.409 | 6.3321 | 10.661 | 9.0666 | 13.97 | 5.9979 | 10.292 | 8.5892 | 48.661 |
| ss_n40C_1v44 | no | 12.47 | 5.525 | 9.3107 | 7.881 | 12.07 | 5.2042 | 8.9676 | 7.4322 | 42.59 |
| ss_n40C_1v60 | no | 8.0761 | 3.6932 | 6.2123 | 5.1989 | 7.7715 | 3.4083 | 5.9338 | 4.8207 | 28.705 |
| ss_n40C_1v76 | no | 6.0349 | 2.8366 | 4.7422 | 3.9516 | 5.7803 | 2.5748 | 4.5002 | 3.6136 | 22.146 |
| ss_100C_1v40 | no | 9.6828 | 4.6252 | 7.8405 | 6.4175 | 9.2704 | 4.1936 | 7.4396 | 5.8473 | 35.791 |
| ss_100C_1v60 | no | 6.8459 | 3.4018 | 5.6535 | 4.6661 | 6.5011 | 3.0031 | 5.3053 | 4.1559 | 26.988 |
| tt_n40C_0v50 | no | 1.7839e+07 | 8.5423e+06 | 1.4117e+07 | 1.2926e+07 | 1.7509e+07 | 8.4483e+06 | 1.3925e+07 | 1.2674e+07 | 5.7654e+07 |
| tt_n40C_0v60 | no | 7.5238e+05 | 3.4912e+05 | 5.6267e+05 | 5.2705e+05 | 7.3844e+05 | 3.4518e+05 | 5.5475e+05 | 5.1672e+05 | 2.4616e+06 |
| tt_n40C_0v80 | no | 8293.2 | 3752.1 | 5922.8 | 5625.3 | 8143.7 | 3709.5 | 5838.9 | 5515 | 26877 |
| tt_n40C_1v20 | no | 23.919 | 10.795 | 17.232 | 15.668 | 23.287 | 10.389 | 16.745 | 15.035 | 81.681 |
| tt_n40C_1v80 | no | 4.5476 | 2.2662 | 3.6093 | 3.1302 | 4.3265 | 2.0186 | 3.3914 | 2.8177 | 17.975 |
| tt_025C_0v40 | no | 1.0537e+06 | 4.7271e+05 | 8.6243e+05 | 7.1738e+05 | 1.0347e+06 | 4.6741e+05 | 8.4967e+05 | 7.0341e+05 | 3.2788e+06 |
| tt_025C_0v50 | no | 94732 | 41959 | 73171 | 63404 | 93013 | 41482 | 72082 | 62166 | 3.0181e+05 |
| tt_025C_0v60 | no | 12585 | 5564 | 9189.2 | 8395.1 | 12359 | 5500.7 | 9053.9 | 8230.7 | 40094 |
| tt_025C_0v80 | no | 506.52 | 228.41 | 361.01 | 340.11 | 497.27 | 225.51 | 355.55 | 333.07 | 1628.7 |
| tt_025C_1v20 | no | 15.215 | 7.0419 | 11.343 | 10.025 | 14.715 | 6.6253 | 10.907 | 9.4353 | 53.967 |
| tt_025C_1v80 | no | 4.4201 | 2.2882 | 3.5808 | 3.1222 | 4.1702 | 1.9846 | 3.3252 | 2.7436 | 18.672 |
| tt_100C_1v80 | no | 4.341 | 2.3338 | 3.5765 | 3.1473 | 4.0581 | 1.9707 | 3.2794 | 2.6982 | 19.819 |
| tt_125C_0v40 | no | 10437 | 4647.5 | 9816.2 | 6865 | 10266 | 4595.9 | 9679.2 | 6736.3 | 32174 |
| tt_125C_0v50 | no | 2244.2 | 977.82 | 1906.7 | 1429.8 | 2205.3 | 966.4 | 1878.6 | 1402.4 | 7054.5 |
| tt_125C_0v60 | no | 562.84 | 244.44 | 443.16 | 354.25 | 552.64 | 241.23 | 436.2 | 346.96 | 1794 |
| tt_125C_0v80 | no | 66.947 | 30.118 | 50.093 | 43 | 65.474 | 29.325 | 48.983 | 41.592 | 218.47 |
| tt_125C_1v20 | no | 10.675 | 5.2475 | 8.3116 | 7.2854 | 10.225 | 4.7725 | 7.8746 | 6.6504 | 40.222 |
| tt_125C_1v80 | no | 4.3287 | 2.3523 | 3.5804 | 3.1612 | 4.0346 | 1.9704 | 3.2697 | 2.6899 | 20.287 |
| tt_150C_1v80 | yes | 4.3232 | 2.3722 | 3.5868 | 3.1774 | 4.0175 | 1.9718 | 3.2624 | 2.6845 | 20.789 |

The boosted ring runs at the nine boost window corners, every one inside the boosted driver's measured range, which G7 measured again with the boost stage before the ring ran. The ring starts from its DC state with the enable low, and no boosted node is forced. Its one-stage benches hold every stage's output within 10% of its rail with the input held low and high, as the kit rings' do, and leave their operating point on a first input edge that is not measured, because that point holds no boost (G7).

| Corner | Period (us) | Rise share | Twice the loop delay (us) | Against the period | NAND and first stage's share of the loop |
|---|---|---|---|---|---|
| tt_000C_0v38 | 812.34 | 0.157 | 778.00 | -4.23% | 82% |
| tt_000C_0v40 | 464.30 | 0.172 | 451.59 | -2.74% | 81% |
| tt_000C_0v42 | 268.15 | 0.187 | 262.00 | -2.29% | 80% |
| tt_025C_0v38 | 140.62 | 0.292 | 135.45 | -3.68% | 67% |
| tt_025C_0v40 | 87.101 | 0.307 | 84.399 | -3.10% | 66% |
| tt_025C_0v42 | 54.414 | 0.322 | 52.871 | -2.84% | 64% |
| tt_040C_0v38 | 62.600 | 0.364 | 60.475 | -3.40% | 59% |
| tt_040C_0v40 | 40.196 | 0.375 | 38.987 | -3.01% | 57% |
| tt_040C_0v42 | 26.062 | 0.388 | 25.352 | -2.72% | 56% |

The enable NAND drives the first boosted driver's input, whose devices and boost capacitors are far larger than a kit cell's, and at 0.38 to 0.42 V that one stage and the NAND's own edge carry 56 to 82% of the loop delay. The ring's period therefore says more about nand2_1 near threshold than about the boosted drivers, and its spread over the window follows the NAND's. A ring that measures the drivers needs a stronger enable stage, or the eight boosted stages timed between two taps of the ring.

## Second computation (G1)

At every measured corner, twice the loop delay summed from the one-stage runs (each stage's rising and falling delay, the NAND's stage included) is set against the ring period. The bound of 10% is a gate at tt_025C_1v80. Elsewhere the figure is reported.

| Ring | At tt_025C_1v80 | Lowest, at | Highest, at | Stop doublings | Most time points |
|---|---|---|---|---|---|
| r_buf2_m2 | -0.71% | -4.01% (tt_n40C_0v50) | -0.54% (ss_n40C_1v35) | 0 | 37099 |
| r_buf8_m2 | -0.28% | -1.07% (tt_n40C_0v50) | +0.03% (tt_125C_0v60) | 0 | 10844 |
| r_clkbuf4_m2 | -0.47% | -1.72% (tt_n40C_0v50) | -0.35% (tt_125C_0v80) | 0 | 12335 |
| r_inv4_m2 | -2.38% | -10.39% (tt_n40C_0v50) | -0.77% (ff_100C_1v95) | 0 | 8293 |
| r_buf2_m4 | -0.66% | -3.94% (tt_n40C_0v50) | -0.52% (ss_n40C_1v35) | 0 | 36579 |
| r_buf8_m4 | -0.18% | -1.05% (tt_n40C_0v50) | +0.03% (tt_125C_0v60) | 0 | 10920 |
| r_clkbuf4_m4 | -0.41% | -1.68% (tt_n40C_0v50) | -0.32% (tt_125C_0v80) | 0 | 12235 |
| r_inv4_m4 | -2.78% | -10.39% (tt_n40C_0v50) | -1.26% (ff_100C_1v95) | 0 | 8290 |
| r_buf8_m4_10mm | -1.27% | -3.34% (tt_n40C_0v50) | -0.51% (ss_n40C_1v28) | 0 | 45157 |

The gate holds at tt_025C_1v80 for every ring (worst -2.78%, r_inv4_m4). The one-stage runs are faster than the ring at every near-threshold corner, most of all for the inv_4 rings, whose sum misses by 10.39% at tt_n40C_0v50 and by 5 to 9% at the other cold or low corners. Each bench's shaping cell is driven by a ramp of a tenth of the slowest stage delay, much faster than a ring edge at those corners, and an inverter's delay follows its input edge more than a buffer's does. This is the ramp error that the plan expects at near-threshold corners, and it stands on `signoff/pending` as `rings:second_computation`. No run needed a longer stop time than the first.

## OpenSTA against ngspice (G4)

The OpenSTA period is the rising plus the falling path delay round the cut ring, with the corner's library of R11 and the ring's 5-pi SPEF, the input transition at the cut settled to that at `loop_out`. Every ring settled in two passes. The error is OpenSTA's period over ngspice's, less one, and the path bound is 10%. A corner whose library, cell or edge stands on `signoff/pending` is left out of the release, so the ring is not timed there and keeps its ngspice period. That is 14 of the 33 `rc` corners for every kit-cell ring (the 13 ff and ss corners that miss the kit median, and tt_n40C_0v50), and two boost window corners, tt_000C_0v38 and tt_025C_0v38, where kurowire__boost_drv's falling table is left out (G7). Run G3, on the commit before, timed the rings with those libraries too (294 corners) and found the same nine misses.

| Ring | Timed | Worst error, at | Median error | At tt_025C_1v80 | Full RC against 5-pi, worst | Corners with a point outside the index |
|---|---|---|---|---|---|---|
| r_buf2_m2 | 19 of 33 | -8.13% (tt_125C_0v60) | -5.00% | -1.82% | -0.14% | 3 |
| r_buf8_m2 | 19 of 33 | -8.80% (tt_125C_0v80) | -5.33% | -4.56% | -0.20% | 10 |
| r_clkbuf4_m2 | 19 of 33 | -9.17% (tt_125C_0v80) | -5.92% | -3.58% | -0.22% | 0 |
| r_inv4_m2 | 19 of 33 | -13.48% (tt_125C_0v80) | -7.68% | -5.06% | -0.19% | 4 |
| r_buf2_m4 | 19 of 33 | -7.74% (tt_125C_0v60) | -5.00% | -1.53% | -0.11% | 3 |
| r_buf8_m4 | 19 of 33 | -8.38% (tt_125C_0v60) | -4.81% | -2.72% | -0.20% | 10 |
| r_clkbuf4_m4 | 19 of 33 | -8.91% (tt_125C_0v60) | -5.56% | -3.11% | +0.41% | 1 |
| r_inv4_m4 | 19 of 33 | -12.96% (tt_125C_0v80) | -7.34% | -4.12% | -0.17% | 4 |
| r_buf8_m4_10mm | 19 of 33 | -6.12% (tt_n40C_1v20) | -3.75% | -0.48% | -0.58% | 2 |
| r_boost_m4_10mm | 7 of 9 | -1.93% (tt_040C_0v38) | -0.32% |  | -0.00% | 1 |

Error in percent, a corner a line and a ring a column. "listed" is a corner left out of the release by a row of `signoff/pending`, and "miss" a corner past the path bound.

| Corner | r_buf2_m2 | r_buf8_m2 | r_clkbuf4_m2 | r_inv4_m2 | r_buf2_m4 | r_buf8_m4 | r_clkbuf4_m4 | r_inv4_m4 | r_buf8_m4_10mm | r_boost_m4_10mm |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v56 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ff_n40C_1v65 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ff_n40C_1v76 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ff_n40C_1v95 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ff_100C_1v65 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ff_100C_1v95 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_n40C_1v28 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_n40C_1v35 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_n40C_1v40 | -3.24 | -4.08 | -5.05 | -4.36 | -2.90 | -2.90 | -4.41 | -3.54 | -4.64 |  |
| ss_n40C_1v44 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_n40C_1v60 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_n40C_1v76 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_100C_1v40 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| ss_100C_1v60 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| tt_n40C_0v50 | listed | listed | listed | listed | listed | listed | listed | listed | listed |  |
| tt_n40C_0v60 | -5.42 | -4.81 | -5.92 | -7.29 | -5.41 | -4.81 | -5.95 | -7.34 | -2.82 |  |
| tt_n40C_0v80 | -5.24 | -4.76 | -5.64 | -7.15 | -5.22 | -4.72 | -5.56 | -7.20 | -3.42 |  |
| tt_n40C_1v20 | -4.11 | -4.55 | -5.07 | -5.47 | -3.84 | -3.68 | -4.59 | -4.79 | -6.12 |  |
| tt_n40C_1v80 | -1.75 | -4.08 | -3.40 | -3.53 | -1.49 | -2.30 | -2.91 | -2.85 | -0.27 |  |
| tt_025C_0v40 | -6.01 | -5.33 | -7.85 | -7.78 | -6.08 | -5.33 | -7.85 | -7.79 | -3.75 | +0.10 |
| tt_025C_0v50 | -6.89 | -6.67 | -8.53 | -9.87 | -6.96 | -6.67 | -8.53 | -9.87 | -5.11 |  |
| tt_025C_0v60 | -6.71 | -6.42 | -7.74 | -9.62 | -6.75 | -6.33 | -7.71 | -9.59 | -5.51 |  |
| tt_025C_0v80 | -6.29 | -6.01 | -6.78 | -8.85 | -5.74 | -5.95 | -6.19 | -8.02 | -5.09 |  |
| tt_025C_1v20 | -4.22 | -5.88 | -6.17 | -7.68 | -3.86 | -4.55 | -5.51 | -6.81 | -4.71 |  |
| tt_025C_1v80 | -1.82 | -4.56 | -3.58 | -5.06 | -1.53 | -2.72 | -3.11 | -4.12 | -0.48 |  |
| tt_100C_1v80 | -1.75 | -4.79 | -3.62 | -6.03 | -1.41 | -3.02 | -3.00 | -5.23 | -1.02 |  |
| tt_125C_0v40 | -5.00 | -6.33 | -4.43 | -10.18 miss | -5.00 | -6.31 | -4.40 | -10.17 miss | -3.25 |  |
| tt_125C_0v50 | -6.52 | -8.01 | -6.96 | -11.71 miss | -6.59 | -7.24 | -6.73 | -11.16 miss | -4.59 |  |
| tt_125C_0v60 | -8.13 | -8.50 | -8.95 | -12.33 miss | -7.74 | -8.38 | -8.91 | -12.25 miss | -5.28 |  |
| tt_125C_0v80 | -6.94 | -8.80 | -9.17 | -13.48 miss | -6.85 | -8.21 | -8.90 | -12.96 miss | -5.30 |  |
| tt_125C_1v20 | -4.07 | -7.49 | -6.54 | -10.85 miss | -3.74 | -5.80 | -5.99 | -9.74 | -2.25 |  |
| tt_125C_1v80 | -1.72 | -5.04 | -3.64 | -6.16 | -1.31 | -3.12 | -2.93 | -5.49 | -1.31 |  |
| tt_150C_1v80 | -1.70 | -4.97 | -3.60 | -6.23 | -1.23 | -3.10 | -2.86 | -5.71 | -1.58 |  |
| tt_000C_0v38 |  |  |  |  |  |  |  |  |  | listed |
| tt_000C_0v40 |  |  |  |  |  |  |  |  |  | +0.26 |
| tt_000C_0v42 |  |  |  |  |  |  |  |  |  | +0.75 |
| tt_025C_0v38 |  |  |  |  |  |  |  |  |  | listed |
| tt_025C_0v42 |  |  |  |  |  |  |  |  |  | -0.32 |
| tt_040C_0v38 |  |  |  |  |  |  |  |  |  | -1.93 |
| tt_040C_0v40 |  |  |  |  |  |  |  |  |  | -0.77 |
| tt_040C_0v42 |  |  |  |  |  |  |  |  |  | -0.87 |

OpenSTA is faster than ngspice at 175 of the 178 timed corners (the three others are boost corners, +0.26% and +0.75% at 0 C and +0.10% at tt_025C_0v40), and the error grows at the hot corners below 1.2 V. The two inv_4 rings miss the path bound at nine corners, all at 125 C:

| Ring | Corner | ngspice (ns) | OpenSTA (ns) | Error |
|---|---|---|---|---|
| r_inv4_m2 | tt_125C_0v40 | 6865 | 6166.2 | -10.18% |
| r_inv4_m2 | tt_125C_0v50 | 1429.8 | 1262.4 | -11.71% |
| r_inv4_m2 | tt_125C_0v60 | 354.25 | 310.57 | -12.33% |
| r_inv4_m2 | tt_125C_0v80 | 43 | 37.203 | -13.48% |
| r_inv4_m2 | tt_125C_1v20 | 7.2854 | 6.4951 | -10.85% |
| r_inv4_m4 | tt_125C_0v40 | 6736.3 | 6051.1 | -10.17% |
| r_inv4_m4 | tt_125C_0v50 | 1402.4 | 1245.9 | -11.16% |
| r_inv4_m4 | tt_125C_0v60 | 346.96 | 304.45 | -12.25% |
| r_inv4_m4 | tt_125C_0v80 | 41.592 | 36.2 | -12.96% |

The path bound is an accuracy gate, so no ring row stands on `signoff/pending` for these. The model that misses is inv_4's at those corners: it stands on the list as `chains:liberty:sky130_fd_sc_hd__inv_4/CORNER/present` at the five corners with both rings' figures, so a release build leaves it out of those libraries, and a rerun of `kurowire rings` leaves the two inv_4 rings untimed there, explained by those rows. G4 ran before the rows were added and failed on the nine misses. The inv_4 rings also have the widest one-stage second computation, and the same cause is likely: a table point's ramp input is faster than a ring edge at these corners, and an inverter's delay follows its input edge more than a buffer's does. This was not tested by a run. The sample ring r_buf2_m2 is within the bound at its three sample corners: -1.82% at tt_025C_1v80, -6.71% at tt_025C_0v60 and -3.24% at ss_n40C_1v40.

The index range check names 39 timed corners with at least one pin outside the index of the arc that OpenSTA took, 164 points in all. All but eight are input slews below the lowest slew index, because the ring's edges are faster than the edges the index bounds were drawn from. For buf_8 that holds at most tt corners at 1.2 V and below and at ss_n40C_1v40. For buf_2 and inv_4 it holds at the cold and low corners, and for inv_4 also at 1.8 V and 100 or 125 C. The other eight are the NAND's output load in the two inv_4 rings, just above the top of its load index (0.0100 to 0.0102 pF against 0.01 pF), because inv_4's input is the largest of the kit cells'. Each point is named in the ring's row of `build/rings/rings.json`.

Every timed ring and corner wrote SDF from the settled pass, a second OpenSTA process read it back with no warning, and the first stage's IOPATH equalled `report_dcalc` of the same arc in the same run within 1e-5 (r_buf2_m2 at tt_025C_1v80: 0.370973 ns rising and 0.267480 ns falling, both ways). The full-RC SPEF moves a period by at most 0.58% from the 5-pi form's.

G5 reran three subsets after R12 and W12. R12 leaves inv_4 out at the five listed tt 125 C corners, so both inv_4 rings are not timed there, and each row names the library that leaves the cell out. With clkbuf_4 at tt_025C_0v40 on the index that the H-trees widened, r_clkbuf4_m2 and r_clkbuf4_m4 time at -7.85% and -7.86% (-7.85% in G4). The other kit-ring rows and tables above are G4's. The boosted ring's rows and its column are G7's, on the driver with its holder: it is timed at seven corners within -1.93% to +0.75%, and its one corner with a point outside the index is tt_040C_0v38, where the edges at the stage inputs (about 495 ns) lie just below the 500 ns floor.

## Mapping (M1)

Yosys maps `yosys/parity_mux.v` onto each of R11's 58 libraries and proves the netlist equal to the RTL with each cell's function from the same Liberty. 57 map through `abc -liberty` to 24 nand2_1 and 6 inv_4. The partial rc library at tt_n40C_0v50 holds two function classes and maps through the techmap from its own function strings, to 21 nand2_1 and 3 inv_4.

## Lab CSV

`reports/rings_lab.csv` is written by G4 (`kurowire rings --report`), one row per ring and corner, with the ngspice period of G1 and G4's OpenSTA period wherever the ring is timed; the boosted ring's rows are G7's, written by the same command into G7's build and copied in place of G2's.
