# H-tree clock skew at tt_025C_0v40

Three four-level H-trees of 85 drivers and 256 sinks on an 8 mm square (`doc/htree.rst`), one of boosted drivers (`boost`), one of the paper's conventional driver (`conv`) and one of the kit's clkbuf_4 (`clkbuf`), under local supply and threshold variation with 3σ at 5% of nominal. The capacitive boosting paper (section 3) reports a mean clock-tree delay of 251 ns conventional against 51 ns boosted, a σ of 30.7 against 5.1 ns and a 9 times smaller 3σ skew; its figures are set beside ours below and compared only, since its process, tree and drivers are its own.

## Runs

| Run | What |
|---|---|
| HB1 | `kurowire --jobs 2 bounds --corners tt_025C_0v40` and `kurowire --jobs 2 bounds --variant boost --corners tt_025C_0v40` with the trees among the structures: clkbuf_4's index at tt_025C_0v40 becomes 200 ns to 5 ms and 1 fF to 2 pF (from 5 us to 0.5 ms and to 0.2 pF), boost_drv's and conv_drv's slew floors 200 ns (from 500 ns and 10 us) |
| W12 | `kurowire --jobs 2 library --variants boost` on HB1's bounds, from W9b's cache (`reports/boost.md`) |
| R12 | `kurowire --jobs 1 library --variants rc` on HB1's bounds, from R11's cache: 5 min 22 s; clkbuf_4 at tt_025C_0v40 written after 939 transients (`reports/release.md`) |
| HT0 | the two-level boost tree's nominal run with its largest step at a twentieth, a tenth and a fifth of its fastest 20 to 80% edge, on the work tree of 73c4115: 3.3202, 3.3177 and 3.3131 us rising, 2.5913, 2.5924 and 2.5939 us falling, in 2546, 1292 and 663 time points |
| HT1 | the nominal run of each full tree, on the work tree of 73c4115 |
| HT2 | the ramp comparison of each full tree on HT1's nominal runs |
| HT3 | `kurowire --jobs 7 htree` on the work tree of 73c4115: the Monte Carlo of 200 samples a tree and the level benches of 200 samples a level, with HT1's and HT2's runs read back from the cache; restarted once on 7 workers from the cache of a first start on 5 workers. Beside it a second process on the same code ran the level benches of the clkbuf tree (levels 4 to 1) and of the conv tree (levels 4 and 3), which HT3 read back from the cache |
| HT4 | the timed path of each full tree with W12's and R12's libraries, after HT1 |
| HT5 | the level benches of the boost tree with the input held high for 6.56 us and for the tree's own hold before the falling edge |
| HT6 | `kurowire --jobs 1 htree --ci` on the work tree of 73c4115 with W12's library |
| HM1 | `tests/test_htree.py`'s run of `magic_h_check` on the work tree of 73c4115: one level-1 H drawn and extracted with Magic at 25 C |
| HT7 | `kurowire --jobs 7 htree --trees boost` on the work tree of the boosted driver's holder (NH and PH, C3 and C4 0.75 um wide, `reports/boost.md`), with W16b's library: the boost tree's nominal run, ramp comparison, timed path, Monte Carlo of 200 samples and level benches of 200 samples a level, every run afresh; 81 min 28 s and 393 min of CPU, on six of eight cores from its first quarter hour, while other runs took the rest |
| HT8 | HT5 on HT7's nominal tree, with the input held high for 6.91 us (W16b's bench hold at the last level's load) and for the tree's own hold |
| HT9 | `kurowire htree --ci` in `.ci/run` on the holder's commit, with W16b's library at tt_025C_0v40, and again in every `make test` since |

Every run is in the kit's ngspice mode, each ngspice process on one thread. HT0 to HT6 ran on the boosted driver before NH and PH were added and C3 and C4 narrowed; the boost tree's figures below are HT7's to HT9's, the conv and clkbuf trees' HT1's to HT4's, since neither tree holds a boosted driver.

## Nominal trees (HT1, HT7)

The half period is three times the latest 98% settling of any driver output after a root edge, and the step a tenth of the tree's fastest 20 to 80% driver edge.

| Tree | Half period | Step | Insertion delay, rising | Insertion delay, falling | Every sink equal |
|---|---|---|---|---|---|
| boost | 27.02 us | 33.9 ns | 8.121 us | 5.946 us | yes |
| conv | 1.283 ms | 443 ns | 58.63 us | 301.2 us | yes |
| clkbuf | 5.076 ms | 3.78 us | 1573 us | 751.5 us | yes |

The conventional tree is 7.2 times slower than the boosted one rising and 51 times slower falling, and the clkbuf_4 tree 194 and 126 times slower.

## Ramp comparison (HT2, HT7)

Each level's bench, its driver with its H net and the next level's drivers with their nets, is driven by a straight ramp of the nominal tree's own 20 to 80% slew at that level's input, and the four stage delays along a root-to-sink path are summed.

| Tree | Edge | Ramp sum | Nominal tree | Error |
|---|---|---|---|---|
| boost | rise | 8.207 us | 8.121 us | +1.06% |
| boost | fall | 5.953 us | 5.946 us | +0.11% |
| conv | rise | 56.99 us | 58.63 us | -2.79% |
| conv | fall | 300.4 us | 301.2 us | -0.26% |
| clkbuf | rise | 1522 us | 1573 us | -3.26% |
| clkbuf | fall | 675.4 us | 751.5 us | -10.13% |

The clkbuf tree's falling path misses half the path bound on the ramp alone, because a clkbuf_4 edge at 0.40 V has a long tail that a ramp lacks. That class (clkbuf, fall, tt_025C_0v40) takes the specification's widest bound of 20%, which was written into `kurowire/htree_runs.py` and design review row 49 before the timed-path gate ran on any full tree; one hand OpenSTA timing of the full clkbuf tree at a 2 us input slew (676.9 us falling), made while the OpenSTA script was written, was on hand then. Every other class keeps 10%.

## Timed path (HT4, HT7)

OpenSTA times every sink of the nominal tree from its Verilog, the SPEF of its H nets at 25 C and the corner's Liberty of the tree's variant, with the clock's 0.6 us slew at the root and inv_4's A pin capacitance on every sink, and reads it with no warning. Every driver pin's slew and load lies inside the index of the table it uses.

| Tree | Edge | OpenSTA | ngspice | Error | Bound |
|---|---|---|---|---|---|
| boost | rise | 8.213 us | 8.121 us | +1.14% | 10% |
| boost | fall | 5.975 us | 5.946 us | +0.49% | 10% |
| conv | rise | 56.99 us | 58.63 us | -2.78% | 10% |
| conv | fall | not timed | 301.2 us | | |
| clkbuf | rise | 1519 us | 1573 us | -3.44% | 10% |
| clkbuf | fall | 676.0 us | 751.5 us | -10.05% | 20% |

Every sink gives the same figure. The conv tree's falling paths are not timed, because conv_drv's falling edge is left out of the boost library at tt_025C_0v40 (its delay crosses zero inside the slew index) and stands on `signoff/pending`. OpenSTA's errors follow the ramp comparison to within 0.4 points, so the tables themselves add little; what remains is the ramp input.

Before HB1 the same timing failed its index range check: the boost tree's last-level inputs fall at 400 ns against boost_drv's 500 ns floor, and the clkbuf tree's root drives 0.918 pF against clkbuf_4's 0.2 pF top.

## Hold history (HT8)

The boosted driver's falling edge depends on how long it held before it (design review row 38). In the nominal boost tree every driver holds its input high for about 26 us before the falling edge, while the characterisation bench held it 6.91 us at the last level's load (run W16b). One level bench run at both holds gives the difference that this alone makes.

| Level | Hold in the tree | Falling stage delay, 6.91 us hold | Falling stage delay, tree's hold | Difference |
|---|---|---|---|---|
| 1 | 27.02 us | 1.809 us | 1.816 us | +0.38% |
| 2 | 26.47 us | 1.607 us | 1.613 us | +0.39% |
| 3 | 25.86 us | 1.352 us | 1.356 us | +0.33% |
| 4 | 25.33 us | 1.163 us | 1.167 us | +0.29% |

## Threshold voltages (HT3, HT7)

|V_T| at tt and 25 C, W/L 1/0.15, is the gate voltage at which |I_D| is 100 nA times W/L at |V_DS| of 50 mV, with the model's own loaded `delvto` in place.

| Model | \|V_T\| |
|---|---|
| sky130_fd_pr__nfet_01v8 | 0.6941 V |
| sky130_fd_pr__nfet_01v8_lvt | 0.6113 V |
| sky130_fd_pr__pfet_01v8 | 0.7663 V |
| sky130_fd_pr__pfet_01v8_hvt | 0.8971 V |

## Monte Carlo figures (HT3, HT7)

Insertion delay runs from the root input's 50% to the sink's 50%, over every sink and sample. Pair skew is the arrival of the sink first by name less the other's, over every pair of sinks that share only the root, and global skew is each sample's latest sink less its earliest. Every σ is taken with ddof=1.

| Tree | Edge | Run | Samples | Rerun samples | Sinks | Delay mean | Delay σ | Pair-skew σ | Global skew mean | Global skew σ | Global skew mean + 3σ | Largest global skew |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| boost | rise | HT7 | 200 | 0 | 256 | 8.461 us | 1.045 us | 1.112 us | 3.071 us | 676.4 ns | 5.1 us | 5.201 us |
| boost | fall | HT7 | 200 | 0 | 256 | 6.139 us | 564.3 ns | 590 ns | 1.6 us | 355.4 ns | 2.666 us | 2.658 us |
| conv | rise | HT3 | 200 | 0 | 256 | 60.12 us | 6.521 us | 5.004 us | 11.91 us | 2.863 us | 20.5 us | 20.95 us |
| conv | fall | HT3 | 200 | 0 | 256 | 313.8 us | 67.86 us | 50.33 us | 121.4 us | 33.86 us | 223 us | 248.2 us |
| clkbuf | rise | HT3 | 200 | 0 | 256 | 1.579 ms | 255.6 us | 188.5 us | 433 us | 119 us | 790 us | 885.3 us |
| clkbuf | fall | HT3 | 200 | 0 | 256 | 759.7 us | 112.3 us | 96.93 us | 240.3 us | 56.46 us | 409.7 us | 403.1 us |

## Ratios between trees (HT3, HT7)

| Ratio | Edge | Runs | Delay mean | Delay σ | Pair-skew σ | Global skew mean | Global skew σ | Global skew mean + 3σ | Largest global skew |
|---|---|---|---|---|---|---|---|---|---|
| conv over boost | rise | HT3, HT7 | 7.11 | 6.24 | 4.5 | 3.88 | 4.23 | 4.02 | 4.03 |
| conv over boost | fall | HT3, HT7 | 51.1 | 120 | 85.3 | 75.9 | 95.3 | 83.7 | 93.4 |
| clkbuf over boost | rise | HT3, HT7 | 187 | 245 | 169 | 141 | 176 | 155 | 170 |
| clkbuf over boost | fall | HT3, HT7 | 124 | 199 | 164 | 150 | 159 | 154 | 152 |

## The paper's figures, compared only (HT3, HT7)

These are the figures of the capacitive boosting paper, section 3. They come from the paper's own process and design, not from these runs, and stand beside ours for comparison only. No check is held to them. The paper gives one 3σ skew ratio, which is set beside both of our skews.

| Figure | Paper | This study, rise | This study, fall | Run |
|---|---|---|---|---|
| Mean delay, conv | 251 ns | 60.12 us | 313.8 us | HT3 |
| Mean delay, boost | 51 ns | 8.461 us | 6.139 us | HT7 |
| Mean delay, conv over boost | 4.92 | 7.11 | 51.1 | HT3, HT7 |
| Delay σ, conv | 30.7 ns | 6.521 us | 67.86 us | HT3 |
| Delay σ, boost | 5.1 ns | 1.045 us | 564.3 ns | HT7 |
| Delay σ, conv over boost | 6.02 | 6.24 | 120 | HT3, HT7 |
| 3σ skew, conv over boost, beside our pair-skew 3σ | 9 | 4.5 | 85.3 | HT3, HT7 |
| 3σ skew, conv over boost, beside our global skew mean + 3σ | 9 | 4.02 | 83.7 | HT3, HT7 |

No sample of either run was rerun with doubled edge times, and no sample failed. The global-skew histograms of the three trees are drawn into `build/report/htree_skew.png` by `kurowire htree --merge` over one build's slices of all three.

The boosted tree's insertion delay and its spread are 7.1 and 6.2 times smaller than the conventional tree's rising, and 51 and 120 times smaller falling, because conv_drv's falling edge near threshold is its weak one. The paper's conventional-over-boosted ratio of 9 in 3σ skew lies between our two edges, and its 4.9 in mean delay and 6.0 in σ lie just below our rising edge's 7.1 and 6.2. Against the kit's clkbuf_4 the boosted tree is 187 and 124 times faster and its σ 245 and 199 times smaller. The absolute figures are not comparable with the paper's: its tree, drivers and process are its own, and our nets are 7.5 mm of met4 from root to sink at 0.40 V.

## Second computation (HT3, HT7)

Each level's bench holds its driver, its H net and the next level's four drivers with their nets at nominal, and varies only its own driver over 200 samples (seeds of their own). Its σ is that of the delay from the driver's input to the next drivers' outputs, or to the sinks at the last level. The sink-delay σ is the root-sum-square over the four levels, and the pair-skew σ is sqrt(2) times that over levels 2 to 4. Each is held within 20% of the tree Monte Carlo's.

| Tree | Edge | Level 1 σ | Level 2 σ | Level 3 σ | Level 4 σ | Sink-delay σ, levels | Monte Carlo | Error | Pair-skew σ, levels | Monte Carlo | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| boost | rise | 623.5 ns | 476.5 ns | 448.9 ns | 323.4 ns | 960.2 ns | 1.045 us | -8.1% | 1.033 us | 1.112 us | -7.2% |
| boost | fall | 397.3 ns | 273.6 ns | 242.9 ns | 179.2 ns | 569.0 ns | 564.3 ns | +0.8% | 576.1 ns | 590.0 ns | -2.3% |
| conv | rise | 5.500 us | 3.021 us | 1.893 us | 609.7 ns | 6.583 us | 6.521 us | +0.9% | 5.115 us | 5.004 us | +2.2% |
| conv | fall | 58.17 us | 30.77 us | 16.96 us | 10.28 us | 68.73 us | 67.86 us | +1.3% | 51.78 us | 50.33 us | +2.9% |
| clkbuf | rise | 188.4 us | 124.8 us | 61.25 us | 21.25 us | 235.1 us | 255.6 us | -8.0% | 198.9 us | 188.5 us | +5.5% |
| clkbuf | fall | 82.34 us | 43.20 us | 30.56 us | 19.57 us | 99.81 us | 112.3 us | -11.1% | 79.78 us | 96.93 us | -17.7% |

Every figure lies within 20%. The global skew is reported only; it is a maximum over 256 sinks, not a sum of level variances.

## Magic's H (HM1)

`magic_h_check` draws one level-1 H (arms of 2 mm, met4 at the wire cells' width) with Magic and extracts it; `tests/test_htree.py` runs it on every `make test`. At 25 C Magic's H gives 1847.69 ohm and 910.68 fF against the generated net's 1847.76 ohm and 911.18 fF (-0.004% and -0.056%, bound 2%), and 615.90 against 615.92 ohm to each tip.

## Cost (HT3, HT7)

| Tree | Transient of the nominal run | CPU a sample, while seven sessions ran | 200 samples |
|---|---|---|---|
| boost | 2491 points, step 33.9 ns | about 110 s (HT7, five sessions on six cores) | about 6.1 h |
| conv | 8727 points, step 443 ns | about 32 s | about 1.8 h |
| clkbuf | 4066 points, step 3.78 us | about 65 s | about 3.6 h |

A session loads its tree in 5 to 9 s of CPU, so loading is a small share of a session of 40. The figures a sample are each session's wall time over its samples simulated afresh, with seven sessions on eight cores. HT3 took 92 min 42 s on 7 workers and 482 min of CPU, after a first start on 5 workers of about 22 minutes whose samples it read back from the cache, so `make htree` misses its budget of 45 minutes on 8 cores; the miss stands on the list as `htree:budget`. A level bench costs from about 1.5 s a sample (clkbuf, level 4) to about 7 s (boost, level 1, in HT3). HT7 ran the boost tree alone in 81 min 28 s on seven workers and 393 min of CPU, its five sessions of 40 samples in 73 to 75 min each.

## CI tree (HT9)

`make test` runs `kurowire htree --ci`: the last two levels of the boost tree (5 drivers, 16 sinks, on a 2 mm square) at tt_025C_0v40, its nominal run, 8 samples and OpenSTA's timed path. With W16b's library it gives 3.511 us rising and 2.561 us falling, and OpenSTA +0.70% at worst (3.318 and 2.592 us and +1.05% in HT6, on the cell before the holder).
