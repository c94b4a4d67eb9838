# Boosted driver: working range, efficiency, window libraries and delay spread

`kurowire__boost_drv` is the capacitively boosted wire driver of `doc/boost.rst`. This report gives its working range and its boosting efficiency at the 17 tt ladder corners (0.40 to 1.80 V at 25 and 125 C, from 0.50 V at -40 C) and the nine boost window corners (0.38, 0.40 and 0.42 V at 0, 25 and 40 C), 25 corners in all because tt_025C_0v40 is in both sets; the Liberty of the boost variant at the nine window corners and its sign-off; and the delay spread of one stage over the window beside the conventional driver `kurowire__conv_drv`.

## Runs

| Run | What |
|---|---|
| E1 | `kurowire --jobs 4 boost` on 3c0c32b, after `kurowire wires` in the same build, with every bench simulated afresh but those of tt_025C_0v40, which S3 had left in the cache: 4 min 25 s on 4 workers and 16 min 47 s of CPU |
| S3 | `signoff run signoff/sample_boost.toml` on the work tree of 3c0c32b, after `kurowire characterize --variant boost` at tt_025C_0v40: SIGNOFF OPEN, every check passing but the liberty item of `kurowire__conv_drv`, which stands on `signoff/pending`; the `boost_width` fault caught by `spec:eta_probe_n` at 0.155 |
| S4 | `signoff run signoff/sample_boost.toml` on cfa754f with W4's library at tt_025C_0v40 (the committed sample): SIGNOFF PASS; liberty 18 of 18 with conv_drv's falling edge left out and noted, logic 6 of 6, arcs 54 of 54, spec 6 of 6 (probe efficiency 0.727 and 0.750), the `boost_width` fault caught in 101 s |
| S5 | S4 on 0692dbb with W7's library at tt_025C_0v40 (the committed sample): SIGNOFF PASS; liberty 18 of 18, logic 6 of 6, arcs 54 of 54, spec 6 of 6, the `boost_width` fault caught in 89 s |
| D1 | a hand run with the design table of 466d788 (N4 0.42 um, C2 8.4 um wide), at tt_025C_0v40: the cell alone into 26 fF, started from the preset state with A high, A falling at 1 us in 50 ns and rising after a hold T with a 7.39 us ramp |
| D2 | D1 with the committed table (N4 2.1 um, C2 12.6 um), and its mirror for the falling edge |
| D3 | signoff's own deck for `kurowire__boost_drv/tt_025C_0v40/slew/A-X/fall` (input slew 5.273 us, 51.48 fF), run again at a 10 ns step, and with the cell started from the preset state and its first rise made in 50 ns, 1 us and 8.79 us |
| W1 | `kurowire --build /work/relb --jobs 5 library --variants boost` on 92f49ee (the work tree also held the spread stage, not yet committed, which this command does not run), into a build folder with the wires and extracted netlists copied and an empty cache: 14 min 23 s on 5 workers, 3486 s of CPU, 31,066 transients in 12 sessions |
| W2 | `signoff run signoff/boost.toml` on W1's libraries: SIGNOFF FAIL, arcs 373 of 376 |
| W3 | W1 with the own cells' first switch ten times faster and the short waits, started on 44320dc (its record names 5d8ee2c, the commit at its end): 9 min 21 s on 5 workers; the held-state change let boost_drv in at tt_000C_0v40 and 0v42, while its corner probes at tt_000C_0v38 and tt_040C_0v38 still waited their whole window and failed |
| W4 | W1 on ed4b1df (Gear in the own cells' bench, corner probes that wait the least that settles) into an empty cache: 9 min 24 s on 6 workers, 2534 s of CPU, 32,128 transients in 12 sessions, 9 libraries |
| W4b | W4 again on cfa754f's list, from W4's cache, so that the edges listed after W5 stay out: 58 s |
| W5 | `signoff run signoff/boost.toml` on W4's libraries: SIGNOFF FAIL, arcs 485 of 488 |
| W6 | `signoff run signoff/boost.toml` on W4b's libraries (below) |
| W7 | W4b again on 0692dbb, with the boost window's own index bounds table (nand2_1 and inv_4 at tt_025C_0v40 now take the boost structures' range, 0.5 to 100 us and 0.2 to 20 us of slew, 0.1 to 10 fF), from W4's cache: 66 s on 6 workers; only those two tables were simulated afresh |
| W8 | `signoff run signoff/boost.toml` on W7's libraries (below) |
| D8 | hand runs at tt_000C_0v42 and tt_025C_0v40 of boost_drv alone into 1 fF, on the committed netlist of f6560e2: one cycle of A (1 us slew) from A low with V_BOOST_N at 1.72 VDD and holds of 10 to 40 us; the supply power over the last 10 us of 20 to 40 us holds; W7's own rise point at tt_000C_0v42 (slew 1 us, 1 fF) with its 9.05 us wait and windows of 4 to 30 us, and again with waits of 21 to 60 us; a fast first switch of A from the preset state with the time at which X and in_bar come within 2% of VDD of their rails, at five window corners |
| EN1 | `kurowire energy --corners tt_000C_0v42,tt_025C_0v40` on the work tree of the in_bar wait (f6560e2 and the change), against W7's libraries |
| W9 | `kurowire --jobs 6 library --variants boost` on the work tree of the in_bar wait, with the edges of tt_025C_0v38 and tt_040C_0v42 off the list, from W7's cache: 6 min 24 s on 6 workers, 1428 s of CPU; the own cells were simulated afresh |
| EN2 | `kurowire --jobs 3 energy` on W9's libraries: 52 s |
| W10 | `signoff run signoff/boost.toml` on W9's libraries: SIGNOFF FAIL, arcs 487 of 489 |
| W9b | W9 again from its cache, with boost_drv's falling edge at tt_025C_0v38 listed again after W10: 45 s |
| W11 | `signoff run signoff/boost.toml` on W9b's libraries: SIGNOFF PASS |
| EN3 | EN2 on W9b's libraries |
| W12 | W9b again on 73c4115's work tree, with the index bounds of run HB1 of `reports/htree.md` (boost_drv's and conv_drv's slew floors at tt_025C_0v40 lowered to 200 ns for the H-trees), from W9b's cache: 2 min 21 s on 2 workers; only the two own cells at tt_025C_0v40 were simulated afresh |
| W13 | `signoff run signoff/boost.toml` on W12's libraries: SIGNOFF PASS |
| EN4 | `kurowire energy --corners tt_025C_0v40` on W12's library: -0.76% |
| K3 | `kurowire --build /tmp/s2 --jobs 3 characterize --variant boost --cells all --corners tt_025C_0v40,tt_025C_0v38` on 44320dc, and again from its cache on 5d8ee2c so that the missed edge stayed out alone (first switch ten times faster, short waits, trapezoidal integration), into a build with the wires and extracted netlists copied; its libraries are not kept: conv_drv's pin capacitance read 8.32 fF falling and 5.77 fF rising at tt_025C_0v40 |
| S6 | `signoff run signoff/sample_boost.toml` on K3's library at tt_025C_0v40: SIGNOFF FAIL on conv_drv's falling pin capacitance, 8.319 fF against charge over swing of 5.989 to 5.993 fF, and on its Verilog fall delay of 1.1 ms outside its tables; both mended before W4 |
| SP1 | `kurowire --jobs 1 spread --plot` on 3b8902c: 12 min 39 s on one worker while W2 ran |
| SP2 | `kurowire --jobs 2 spread --plot` on ed4b1df with the sample Liberty of W4, the stages read back from SP1's cache: OpenSTA's figures only are new |
| D4 | a hand run of the characteriser's held-state deck of W1 at tt_000C_0v38, with A falling at 40 us in 3.3 us and measures at 50 us, 100 us, 1 ms and 4 ms, at the deck's step and at a hundredth of it |
| D5 | signoff's own deck of W2's item `kurowire__boost_drv/tt_025C_0v38/slew/A-X/fall/between`, with A rising at 19 us in 77 ns and falling after holds of 92 us, 300 us, 1 ms and 3 ms |
| D6 | signoff's own deck of a `sample_boost` item at tt_025C_0v40 (falling slew at 16.53 us and 841 fF), with holds of 8 to 50 us and first rises of 48 ns to 0.83 us |
| D7 | conv_drv alone at tt_025C_0v40 into 63 fF, A rising in 1.67 us and falling 3 ms later in 16.7 to 333 us, the input's charge integrated at steps of a twelfth and a hundredth of the ramp, by the trapezoidal rule and by Gear |

The decks of D1 to D8 are not kept in the project; each was run through ngspice in the kit's mode, D1 to D3 with the netlist generated from the table named, D4 to D8 with the committed netlists.

## Range and efficiency (E1)

The edge time is the probe window in which the far end of the 10 mm met4 wire crossed mid-rail after both later input edges. The forward bias is the greatest over the whole run, the first edge after power-up included; the device voltage is the greatest between two terminals of any device. The idle output is X at the end of each 20-edge hold. The efficiency from capacitance is given only inside the range.

| Corner | Set | Extrapolated | V_BOOST_N high (V) | V_BOOST_P low (V) | Worst forward bias (V) | Greatest device voltage (V) | Idle X low, high (% of VDD) | η probe N, P | η capacitance N, P | C1, C2 in operation (fF) | Fall, rise delay (ns) | Inside the range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v40 | both | no | 0.691 | -0.300 | 0.102 (N4 source) | 0.711 (P2 preset_p-VPWR) | 0.2, 100.0 | 0.727, 0.750 | 0.721, 0.750 | 27.6, 42.3 | 1467, 1859 | yes |
| tt_125C_0v40 | ladder | no | 0.658 | -0.280 | 0.180 (N4 source) | 0.680 (P5 boost_p-VPWR) | 11.9, 99.9 | 0.650, 0.705 |  |  | 126, 90.18 | no: idle low output at 11.9% of VDD |
| tt_n40C_0v50 | ladder | no | 0.861 | -0.399 | 0.099 (N4 source) | 0.914 (P5 boost_p-VPWR) | 0.0, 100.0 | 0.723, 0.797 | 0.715, 0.798 | 30.9, 50.0 | 4821, 2093 | yes |
| tt_025C_0v50 | ladder | no | 0.861 | -0.379 | 0.124 (N4 source) | 0.906 (P2 preset_p-VPWR) | 0.1, 99.9 | 0.729, 0.771 | 0.725, 0.772 | 29.7, 46.1 | 252.8, 180.6 | yes |
| tt_125C_0v50 | ladder | no | 0.848 | -0.369 | 0.177 (N4 source) | 0.881 (P2 preset_p-VPWR) | 2.7, 99.8 | 0.697, 0.739 | 0.696, 0.740 | 23.6, 42.5 | 22.92, 23.16 | yes |
| tt_n40C_0v60 | ladder | no | 0.898 | -0.341 | 0.122 (N4 source) | 0.972 (P2 preset_p-VPWR) | 0.0, 99.7 | 0.672, 0.770 | 0.675, 0.787 | 31.7, 46.6 | 836.6, 152.8 | yes |
| tt_025C_0v60 | ladder | no | 1.030 | -0.464 | 0.152 (N4 source) | 1.099 (P2 preset_p-VPWR) | 0.1, 99.8 | 0.728, 0.790 | 0.725, 0.791 | 30.8, 51.5 | 55.28, 23.34 | yes |
| tt_125C_0v60 | ladder | no | 1.033 | -0.456 | 0.205 (N4 source) | 1.086 (P2 preset_p-VPWR) | 3.0, 99.3 | 0.722, 0.761 | 0.719, 0.761 | 27.3, 46.7 | 8.249, 7.499 | yes |
| tt_n40C_0v80 | ladder | no | 1.361 | -0.655 | 0.188 (N4 source) | 1.493 (P2 preset_p-VPWR) | 0.1, 97.9 | 0.722, 0.841 | 0.715, 0.843 | 33.0, 74.6 | 25.79, 4.218 | yes |
| tt_025C_0v80 | ladder | no | 1.384 | -0.670 | 0.224 (N4 source) | 1.509 (P2 preset_p-VPWR) | 1.1, 96.8 | 0.730, 0.836 | 0.722, 0.837 | 32.2, 70.3 | 5.306, 3.049 | yes |
| tt_125C_0v80 | ladder | no | 1.387 | -0.644 | 0.249 (N4 source) | 1.491 (P2 preset_p-VPWR) | 5.6, 95.3 | 0.734, 0.805 | 0.730, 0.808 | 30.8, 60.3 | 3.024, 2.601 | yes |
| tt_n40C_1v20 | ladder | no | 2.069 | -1.017 | 0.297 (N4 source) | 2.274 (P2 preset_p-VPWR) | 3.4, 79.3 | 0.724, 0.843 |  |  | 1.197, 1.858 | no: P2 preset_p-VPWR sees 2.274 V; idle high output at 79.3% of VDD |
| tt_025C_1v20 | ladder | no | 2.074 | -1.011 | 0.293 (N4 source) | 2.264 (P2 preset_p-VPWR) | 6.0, 79.8 | 0.728, 0.841 |  |  | 1.244, 1.947 | no: P2 preset_p-VPWR sees 2.264 V; idle high output at 79.8% of VDD |
| tt_125C_1v20 | ladder | no | 2.083 | -1.002 | 0.301 (N4 source) | 2.245 (P2 preset_p-VPWR) | 11.3, 80.6 | 0.736, 0.835 |  |  | 1.503, 1.985 | no: N4 source forward biased by 0.301 V; P2 preset_p-VPWR sees 2.245 V; idle low output at 11.3% of VDD; idle high output at 80.6% of VDD |
| tt_n40C_1v80 | ladder | no | 3.097 | -1.461 | 0.363 (N4 source) | 3.285 (P2 preset_p-VPWR) | 9.7, 54.6 | 0.720, 0.809 |  |  | 0.3669, 4.153 | no: N4 source forward biased by 0.363 V; P2 preset_p-VPWR sees 3.285 V; idle high output at 54.6% of VDD |
| tt_025C_1v80 | ladder | no | 3.104 | -1.462 | 0.359 (N4 source) | 3.285 (P2 preset_p-VPWR) | 12.9, 57.3 | 0.724, 0.812 |  |  | 0.5069, 3.586 | no: N4 source forward biased by 0.359 V; P2 preset_p-VPWR sees 3.285 V; idle low output at 12.9% of VDD; idle high output at 57.3% of VDD |
| tt_125C_1v80 | ladder | no | 3.116 | -1.461 | 0.367 (N4 source) | 3.286 (P2 preset_p-VPWR) | 18.7, 61.5 | 0.731, 0.812 |  |  | 0.8181, 2.953 | no: N4 source forward biased by 0.367 V; P2 preset_p-VPWR sees 3.286 V; idle low output at 18.7% of VDD; idle high output at 61.5% of VDD |
| tt_000C_0v38 | window | no | 0.656 | -0.286 | 0.089 (N4 source) | 0.675 (P2 preset_p-VPWR) | 0.1, 100.0 | 0.727, 0.753 | 0.721, 0.756 | 28.5, 42.4 | 6728, 8774 | yes |
| tt_000C_0v40 | window | no | 0.692 | -0.304 | 0.093 (N4 source) | 0.712 (P2 preset_p-VPWR) | 0.1, 100.0 | 0.730, 0.760 | 0.725, 0.762 | 28.9, 43.1 | 4432, 5328 | yes |
| tt_000C_0v42 | window | no | 0.726 | -0.320 | 0.097 (N4 source) | 0.756 (P2 preset_p-VPWR) | 0.0, 100.0 | 0.729, 0.763 | 0.722, 0.765 | 29.3, 43.9 | 2887, 3144 | yes |
| tt_025C_0v38 | window | no | 0.654 | -0.283 | 0.100 (N4 source) | 0.674 (P2 preset_p-VPWR) | 0.2, 100.0 | 0.723, 0.744 | 0.716, 0.743 | 27.0, 41.5 | 2136, 2930 | yes |
| tt_025C_0v42 | window | no | 0.725 | -0.315 | 0.105 (N4 source) | 0.754 (P2 preset_p-VPWR) | 0.1, 100.0 | 0.727, 0.754 | 0.722, 0.752 | 28.2, 42.9 | 1004, 1157 | yes |
| tt_040C_0v38 | window | no | 0.652 | -0.281 | 0.110 (N4 source) | 0.667 (P2 preset_p-VPWR) | 0.4, 100.0 | 0.717, 0.740 | 0.715, 0.742 | 25.8, 41.1 | 1208, 1653 | yes |
| tt_040C_0v40 | window | no | 0.688 | -0.297 | 0.108 (N4 source) | 0.713 (P2 preset_p-VPWR) | 0.3, 100.0 | 0.720, 0.744 | 0.714, 0.743 | 26.6, 41.8 | 825.8, 1059 | yes |
| tt_040C_0v42 | window | no | 0.724 | -0.315 | 0.111 (N4 source) | 0.750 (P2 preset_p-VPWR) | 0.2, 100.0 | 0.724, 0.749 | 0.718, 0.747 | 27.3, 42.5 | 581.9, 684.3 | yes |

The working range ends between 0.80 and 1.20 V at every temperature. At 1.20 V P2 sees 2.25 to 2.27 V between its drain and source, because V_PRESET_P follows V_BOOST_P down to -1.0 V while P2's source stays at VPWR, and the idle high output stops at 79 to 81% of VDD, because the preset N5 then carries enough current to fight the boosted P5. tt_125C_0v40 is outside the range by its idle low output, 11.9% of VDD after 20 edge times: at 125 C the boosted V_BOOST_N leaks back towards VDD within the hold, and the preset P5 pulls X up. Every window corner lies inside the range, with at most 0.4% of VDD on the idle output and at most 0.111 V of forward bias, both at 40 C.

The two methods agree within 0.017 everywhere inside the range (tt_n40C_0v60, P side), and within 0.008 at the window corners. Over the window the probe efficiency lies between 0.717 and 0.730 on the N side and 0.740 and 0.763 on the P side.

## Beside the paper

"A High-Speed Variation-Tolerant Interconnect Technique for Sub-Threshold Circuits Using Capacitive Boosting" reports 70% at 0.4 V, a maximum near 0.6 V and 59% at 0.3 V (section 2.3, Figure 6). These figures are compared only, never used as a limit. At 25 C in E1 the N side reads 0.727, 0.729, 0.728 and 0.730 at 0.40, 0.50, 0.60 and 0.80 V, and the P side 0.750, 0.771, 0.790 and 0.836, so the N side is flat over the range and the P side still rises at 0.80 V. The ladder does not go below 0.40 V, and the window's 0.38 V gives 0.723 and 0.744.

## Capacitance against the design table

C_boost from its own bench at 1.8 V across the capacitor and 25 C, in the sense that it sees in operation, against W x L x Cox with Cox from the kit's `toxe` and `epsrox` of the device (E1):

| Capacitor | C at 1.8 V, 25 C (fF) | W L Cox (fF) | Ratio |
|---|---|---|---|
| C1 | 36.04 | 34.29 | 1.051 |
| C2 | 102.54 | 104.89 | 0.978 |

In operation at tt_025C_0v40 C1 gives 27.6 fF, 0.80 of its W x L x Cox, and C2 42.3 fF, 0.40 of its own, because the nfet over its p-well is depleted over much of the swing.

## Preset time and edge history (D1 to D3)

With N4 at minimum width (D1), V_BOOST_P was still 0.165 V above 0 after a 4 us hold and 0.072 V after 10 us, and the following rising slew read 331, 298, 272 and 314 ns after holds of 4, 10, 50 and 300 us; after 300 us V_BOOST_N had leaked from 0.689 to 0.659 V. With the committed table (D2) V_BOOST_P is within 0.033 V of 0 after 4 us, the rising slew reads 304, 300 and 302 ns after 4, 10 and 50 us, and the falling slew after a rise 221, 215 and 221 ns.

In D3 signoff's deck gives 309 ns at its own step and 307 ns at 10 ns. Started from the preset state with a first rise of 50 ns, 1 us and 8.79 us the cell gives 305, 300 and 340 ns, with V_BOOST_P at -0.300, -0.303 and -0.285 V before the measured fall. The characteriser had made its first switch at the measured edge's slew and its table read 339 ns there; it now makes it at the fastest slew of the index, and S3's arcs check passes all 46 items.

## Window libraries (W9, W9b, W12)

`kurowire library --variants boost` measures the range at the nine window corners first (all inside in every run, as in E1), then characterises the four cells of the variant at each, with the own cells on their schematic netlists and nand2_1 and inv_4 extracted. Each entry is the transients spent on the cell and the worst midpoint over the bound of 5% or 2 ps, or the edge left out; a falling edge left out by its own miss is "miss", one left out because signoff's run W10 disagreed with it is "listed". nand2_1 and inv_4 come from W7's cache.

| Corner | boost_drv | conv_drv | nand2_1 | inv_4 |
|---|---|---|---|---|
| tt_000C_0v38 | 1522, fall left out (miss, 275.54) | 1427, fall left out (miss, 4.68) | 1149, 0.49 | 370, 0.49 |
| tt_000C_0v40 | 906, 0.48 | 1412, fall left out (miss, 27.87) | 954, 0.49 | 326, 0.45 |
| tt_000C_0v42 | 901, 0.48 | 1375, fall left out (miss, 21.36) | 1067, 0.50 | 304, 0.36 |
| tt_025C_0v38 | 839, fall left out (listed) | 1448, fall left out (miss, 2.96) | 724, 0.47 | 348, 0.40 |
| tt_025C_0v40 | 761, 0.50 (W12) | 1710, fall left out (miss, 49.99, W12) | 836, 0.49 | 326, 0.43 |
| tt_025C_0v42 | 702, 0.48 | 1485, fall left out (miss, 2.45) | 718, 0.41 | 326, 0.39 |
| tt_040C_0v38 | 887, 0.47 | 1480, fall left out (miss, 2.77) | 762, 0.48 | 326, 0.43 |
| tt_040C_0v40 | 722, 0.43 | 1470, fall left out (miss, 27.23) | 696, 0.39 | 326, 0.42 |
| tt_040C_0v42 | 719, 0.44 | 1467, fall left out (miss, 4.49) | 762, 0.45 | 304, 0.41 |

Every cell is written at every corner, and each edge left out stands on `signoff/pending` under `characterize:CELL/CORNER/A-X/fall` with its figure. conv_drv's falling delay crosses zero inside its index, whose slews reach 0.5 to 5 ms (design review row 35). boost_drv's falling edge at tt_040C_0v42, left out after W5, is written again, and signoff passes it in W11. At tt_000C_0v38 its falling table misses by more than in W4 (8.82 times); the edge was left out there before as well. In W1, with the characteriser's former waits, boost_drv was left out whole at tt_000C_0v38, 0v40, 0v42 and tt_040C_0v38, because its held state decays within four times the largest slew index (X at 0.397 V of 0.40 V after 8 ms at tt_000C_0v40), and conv_drv was left out whole at all nine; D4 shows the decay: V_BOOST_N falls from 0.656 V at 100 us to 0.472 V at 4 ms with A low, and X rises from 0.3 mV to 88 mV (design review row 36).

## Energy (D8, EN1 to EN3)

W5 to W8 left an energy item open at tt_000C_0v42: 14.37 fJ of rise plus fall in the table at 1 us and 1 fF, against 19.44 fJ from the supplies in signoff's run. D8 ruled the three candidate causes in or out.

| Candidate | D8's figure at tt_000C_0v42 | Ruled |
|---|---|---|
| The held leakage still carries a boosted node's decay | W7's leakage of 2.007 nW (A low) and 0.436 nW (A high) against 2.057 and 0.411 nW over the last 10 us of 40 us holds; over W7's 9 us energy window the difference moves the sum by under 0.5 fJ | out |
| The energy window ends before V_IN_BAR, V_BOOST_N or V_BOOST_P settles | V_BOOST_N is at 0.89 VDD at the end of the rise point's 9 us window and 1.00 VDD after 20 us; a 30 us window gives 0.5 fJ less rise energy and 0.2 fJ less fall energy | a small part, the other way |
| The start state | W7's rise point waited 9.05 us after its 167 ns first switch, while in_bar took 12.6 us to come within 2% of VDD (20.9 us at tt_000C_0v38); in_bar was at 0.866 VDD when the measured edge began, and the rise energy read 12.85 fJ against 19.5 fJ with in_bar settled first | in |

The mend is the in_bar wait of `doc/boost.rst` (design review row 45): every point of an own cell now starts its measured edge, and every held state its hold, with in_bar settled. The own check, `kurowire energy`, holds the table's rise plus fall to 5% of the second of two settled cycles of A in ngspice, less the library's leakage over the cycle.

| Corner | EN1 (W7's library) | EN2 (W9's library) | EN3 (W9b's library) |
|---|---|---|---|
| tt_000C_0v38 | | not checked, falling edge left out | not checked |
| tt_000C_0v40 | | -2.54% | -2.54% |
| tt_000C_0v42 | +50.43% (table 14.37 fJ, cycle 21.62 fJ) | -2.40% (21.15 and 20.64 fJ) | -2.40% |
| tt_025C_0v38 | | +0.81% | not checked, falling edge left out |
| tt_025C_0v40 | +24.94% (16.71 and 20.88 fJ) | -0.28% (18.98 and 18.93 fJ) | -0.28% |
| tt_025C_0v42 | | -1.37% | -1.37% |
| tt_040C_0v38 | | -0.94% | -0.94% |
| tt_040C_0v40 | | -2.46% | -2.46% |
| tt_040C_0v42 | | -3.42% | -3.42% |

In EN2 the library's leakage lies within 0.5% of the run's own held power at every corner (at tt_000C_0v42, 2.057 and 0.4111 nW in both). The first cycle, from signoff's start state, reads 0.3 to 1.1 fJ less than the second at 0 and 25 C, because V_BOOST_N starts at 1.72 VDD where the cell's own fall leaves 1.73 VDD. The two corners whose falling edge is left out have no rise plus fall to check and stand on the list.

## Sign-off of the window (W10, W11)

| Run | Verdict | lock | liberty | logic | spec | arcs |
|---|---|---|---|---|---|---|
| W2 (W1's libraries) | SIGNOFF FAIL | pass | open, 106 of 119 (13 cells left out) | 28 of 28 | 6 of 6 | fail, 373 of 376 |
| W5 (W4's libraries) | SIGNOFF FAIL | pass | 146 of 146 | 54 of 54 | 6 of 6 | fail, 485 of 488 |
| W8 (W7's libraries) | SIGNOFF OPEN | pass | 146 of 146 | 54 of 54 | 6 of 6 | open, 477 of 478 |
| W10 (W9's libraries) | SIGNOFF FAIL | pass | 146 of 146 | 54 of 54 | 6 of 6 | fail, 487 of 489 |
| W11 (W9b's libraries) | SIGNOFF PASS | pass | 146 of 146 | 54 of 54 | 6 of 6 | 483 of 483 |
| W13 (W12's libraries) | SIGNOFF PASS | pass | 146 of 146 | 54 of 54 | 6 of 6 | 483 of 483 |

W12 rebuilt tt_025C_0v40 on the index that the H-trees widened (`reports/htree.md`): boost_drv is written after 761 transients, conv_drv's falling edge still misses, now by 49.99 times, and the energy check reads -0.76% (EN4). W8 was open only on the energy item. In W10 the energy item passed, and the list's row was no longer needed; boost_drv's falling slew at tt_025C_0v38 read -10.4% between grid points again, as in W5, so that edge is listed again, while its falling edge at tt_040C_0v42 passed. W11 passes every check. The kit ships no table in the window, so no kit median is compared.

## Delay spread (SP1, SP2)

One stage of each driver: a driver of the same kind shapes the input edge, then the driver under test, the wire-only RC of `w_met4_10mm` at the corner temperature and a third driver as the far-end load (`doc/boost.rst`). Delays are 50% at the driver's input to 50% at the far end, in ns.

| Corner | Use | Boosted rise (ns) | Boosted fall (ns) | Conventional rise (ns) | Conventional fall (ns) | Speed-up rise | Speed-up fall |
|---|---|---|---|---|---|---|---|
| tt_000C_0v38 | extreme | 9661 | 7031 | 7.696e+04 | 6.196e+05 | 7.97 | 88.13 |
| tt_000C_0v40 |  | 5767 | 4549 | 5.713e+04 | 3.567e+05 | 9.91 | 78.41 |
| tt_000C_0v42 | extreme | 3448 | 2976 | 4.241e+04 | 2.055e+05 | 12.30 | 69.03 |
| tt_025C_0v38 |  | 3273 | 2258 | 1.929e+04 | 2.086e+05 | 5.89 | 92.39 |
| tt_025C_0v40 | centre | 2051 | 1529 | 1.479e+04 | 1.264e+05 | 7.21 | 82.66 |
| tt_025C_0v42 |  | 1279 | 1046 | 1.13e+04 | 7.665e+04 | 8.83 | 73.27 |
| tt_040C_0v38 | extreme | 1841 | 1272 | 9422 | 1.183e+05 | 5.12 | 93.00 |
| tt_040C_0v40 |  | 1189 | 872.8 | 7249 | 7.355e+04 | 6.10 | 84.27 |
| tt_040C_0v42 | extreme | 761.8 | 608.8 | 5636 | 4.582e+04 | 7.40 | 75.26 |

| Spread over 0.38 and 0.42 V at 0 and 40 C | Rise (ns) | Fall (ns) | Paper rise (ns) | Paper fall (ns) |
|---|---|---|---|---|
| boosted | 8899 | 6422 | 50.2 | 45.1 |
| conventional | 7.133e+04 | 5.738e+05 | 167.5 | 161.2 |
| ratio, conventional over boosted | 8.01 | 89.35 | 3.34 | 3.57 |

The paper's figures ("A High-Speed Variation-Tolerant Interconnect Technique for Sub-Threshold Circuits Using Capacitive Boosting", section 2.4 and Figure 7) are compared only. The spreads here are 140 to 3,600 times the paper's, whose process and wire differ, and the boost buys far more than the paper's 2.6 times: 5.1 to 12.3 on the rising edge and 69 to 93 on the falling one. The conventional driver's falling edge is the slow one, pulled down by N5 with its gate at V_IN_BAR, while the boosted driver's N5 sees V_BOOST_N at about 1.72 VDD. The spread shrinks by 8 times on the rising edge and 89 times on the falling edge against the paper's 3.3 and 3.6. `kurowire spread --plot` draws delay against supply at 0 and 40 C into `build/report/boost_spread.png`, which is not committed.

Second computation at tt_025C_0v40 (SP2): OpenSTA with the boost Liberty of W4 and the wire in its 5-pi form at 25 C gives the boosted stage 1946 ns rising against ngspice's 2051 ns (-5.1%) and 1462 ns falling against 1529 ns (-4.4%), and the conventional stage 16,220 ns rising against 14,790 ns (+9.7%); the conventional falling edge is not timed, because its tables are left out. All three lie within the path bound of 10%, which gates the rings, not this stage.
