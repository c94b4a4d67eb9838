# H-tree clock skew at tt_025C_0v40

Three four-level H-trees of 85 drivers and 256 sinks on an 8 mm square (`doc/htree.rst`), one of boosted drivers (`boost`), one of the paper's conventional driver (`conv`) and one of the kit's clkbuf_4 (`clkbuf`), under local supply and threshold variation with 3σ at 5% of nominal. The capacitive boosting paper (section 3) reports a mean clock-tree delay of 251 ns conventional against 51 ns boosted, a σ of 30.7 against 5.1 ns and a 9 times smaller 3σ skew; its figures are set beside ours below and compared only, since its process, tree and drivers are its own.

## Runs

| Run | What |
|---|---|
| HB1 | `kurowire --jobs 2 bounds --corners tt_025C_0v40` and `kurowire --jobs 2 bounds --variant boost --corners tt_025C_0v40` with the trees among the structures: clkbuf_4's index at tt_025C_0v40 becomes 200 ns to 5 ms and 1 fF to 2 pF (from 5 us to 0.5 ms and to 0.2 pF), boost_drv's and conv_drv's slew floors 200 ns (from 500 ns and 10 us) |
| W12 | `kurowire --jobs 2 library --variants boost` on HB1's bounds, from W9b's cache (`reports/boost.md`) |
| R12 | `kurowire --jobs 1 library --variants rc` on HB1's bounds, from R11's cache: 5 min 22 s; clkbuf_4 at tt_025C_0v40 written after 939 transients (`reports/release.md`) |
| HT1 | the nominal run of each full tree, on the work tree of 73c4115 |
| HT2 | the ramp comparison of each full tree on HT1's nominal runs |
| HT3 | `kurowire --jobs 7 htree` on the work tree of 73c4115 and the hold runs of HT5: the Monte Carlo of 200 samples a tree and the level benches of 200 samples a level, with HT1's and HT2's runs read back from the cache; restarted once on 7 workers from the cache of a first start on 5 |
| HT4 | the timed path of each full tree with W12's and R12's libraries, after HT1 |
| HT5 | the level benches of the boost tree with the input held high for 6.56 us and for the tree's own hold before the falling edge |

Every run is in the kit's ngspice mode, each ngspice process on one thread.

## Nominal trees (HT1)

The half period is three times the latest 98% settling of any driver output after a root edge, and the step a tenth of the tree's fastest 20 to 80% driver edge.

| Tree | Half period | Step | Insertion delay, rising | Insertion delay, falling | Every sink equal |
|---|---|---|---|---|---|
| boost | 25.74 us | 31.8 ns | 7.720 us | 5.996 us | yes |
| conv | 1.283 ms | 443 ns | 58.63 us | 301.2 us | yes |
| clkbuf | 5.076 ms | 3.78 us | 1573 us | 751.5 us | yes |

The conventional tree is 7.6 times slower than the boosted one rising and 50 times slower falling, and the clkbuf_4 tree 204 and 125 times slower.

## Ramp comparison (HT2)

Each level's bench, its driver with its H net and the next level's drivers with their nets, is driven by a straight ramp of the nominal tree's own 20 to 80% slew at that level's input, and the four stage delays along a root-to-sink path are summed.

| Tree | Edge | Ramp sum | Nominal tree | Error |
|---|---|---|---|---|
| boost | rise | 7.826 us | 7.720 us | +1.37% |
| boost | fall | 6.002 us | 5.996 us | +0.10% |
| conv | rise | 56.99 us | 58.63 us | -2.79% |
| conv | fall | 300.4 us | 301.2 us | -0.26% |
| clkbuf | rise | 1522 us | 1573 us | -3.26% |
| clkbuf | fall | 675.4 us | 751.5 us | -10.13% |

The clkbuf tree's falling path misses half the path bound on the ramp alone, because a clkbuf_4 edge at 0.40 V has a long tail that a ramp lacks. That class (clkbuf, fall, tt_025C_0v40) takes the specification's widest bound of 20%, which was written into `kurowire/htree_runs.py` and design review row 49 before any full tree was timed. Every other class keeps 10%.

## Timed path (HT4)

OpenSTA times every sink of the nominal tree from its Verilog, the SPEF of its H nets at 25 C and the corner's Liberty of the tree's variant, with the clock's 0.6 us slew at the root and inv_4's A pin capacitance on every sink, and reads it with no warning. Every driver pin's slew and load lies inside the index of the table it uses.

| Tree | Edge | OpenSTA | ngspice | Error | Bound |
|---|---|---|---|---|---|
| boost | rise | 7.832 us | 7.720 us | +1.46% | 10% |
| boost | fall | 6.013 us | 5.996 us | +0.28% | 10% |
| conv | rise | 56.99 us | 58.63 us | -2.78% | 10% |
| conv | fall | not timed | 301.2 us | | |
| clkbuf | rise | 1519 us | 1573 us | -3.44% | 10% |
| clkbuf | fall | 676.0 us | 751.5 us | -10.05% | 20% |

Every sink gives the same figure. The conv tree's falling paths are not timed, because conv_drv's falling edge is left out of the boost library at tt_025C_0v40 (its delay crosses zero inside the slew index) and stands on `signoff/pending`. OpenSTA's errors follow the ramp comparison to within 0.3 points, so the tables themselves add little; what remains is the ramp input.

Before HB1 the same timing failed its index range check: the boost tree's last-level inputs fall at 400 ns against boost_drv's 500 ns floor, and the clkbuf tree's root drives 0.918 pF against clkbuf_4's 0.2 pF top.

## Hold history (HT5)

The boosted driver's falling edge depends on how long it held before it (design review row 38). In the nominal boost tree every driver holds its input high for about 25 us before the falling edge, while the characterisation bench held it 6.56 us at the last level's load (run W12). One level bench run at both holds gives the difference that this alone makes.

| Level | Hold in the tree | Falling stage delay, 6.56 us hold | Falling stage delay, tree's hold | Difference |
|---|---|---|---|---|
| 1 | 25.74 us | 1.819 us | 1.835 us | +0.88% |
| 2 | 25.29 us | 1.613 us | 1.623 us | +0.63% |
| 3 | 24.81 us | 1.359 us | 1.366 us | +0.54% |
| 4 | 24.39 us | 1.173 us | 1.178 us | +0.42% |
