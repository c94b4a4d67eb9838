# Boosted driver: working range, efficiency, held input, window libraries and delay spread

`kurowire__boost_drv` is the capacitively boosted wire driver of `doc/boost.rst`. This report gives its working range and its boosting efficiency at the 17 tt ladder corners (0.40 to 1.80 V at 25 and 125 C, from 0.50 V at -40 C) and the nine boost window corners (0.38, 0.40 and 0.42 V at 0, 25 and 40 C), 25 corners in all because tt_025C_0v40 is in both sets; its output under a held input and the start of a ring of it at the window corners; the Liberty of the boost variant at the nine window corners and its sign-off; and the delay spread of one stage over the window beside the conventional driver `kurowire__conv_drv`.

## Runs

| Run | What |
|---|---|
| E1 | `kurowire --jobs 4 boost` on 3c0c32b, after `kurowire wires` in the same build, with every bench simulated afresh but those of tt_025C_0v40, which S3 had left in the cache: 4 min 25 s on 4 workers and 16 min 47 s of CPU |
| S3 | `signoff run signoff/sample_boost.toml` on the work tree of 3c0c32b, after `kurowire characterize --variant boost` at tt_025C_0v40: SIGNOFF OPEN, every check passing but the liberty item of `kurowire__conv_drv`, which stands on `signoff/pending`; the `boost_width` fault caught by `spec:eta_probe_n` at 0.155 |
| S4 | `signoff run signoff/sample_boost.toml` on cfa754f with W4's library at tt_025C_0v40 (the committed sample): SIGNOFF PASS; liberty 18 of 18 with conv_drv's falling edge left out and noted, logic 6 of 6, arcs 54 of 54, spec 6 of 6 (probe efficiency 0.727 and 0.750), the `boost_width` fault caught in 101 s |
| S5 | S4 on 0692dbb with W7's library at tt_025C_0v40 (the committed sample): SIGNOFF PASS; liberty 18 of 18, logic 6 of 6, arcs 54 of 54, spec 6 of 6, the `boost_width` fault caught in 89 s |
| D1 | a hand run with the design table of 466d788 (N4 0.42 um, C2 8.4 um wide), at tt_025C_0v40: the cell alone into 26 fF, started from the preset state with A high, A falling at 1 us in 50 ns and rising after a hold T with a 7.39 us ramp |
| D2 | D1 with N4 2.1 um and C2 12.6 um wide, before the holder, and its mirror for the falling edge |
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
| IB2 | `kurowire --jobs 8 bounds --variant boost --corners all` on the work tree of the holder (the cell with NH and PH, C3 and C4 0.75 um wide): boost_drv's and nand2_1's slew floors fall to half or less at tt_000C_0v40, tt_000C_0v42, tt_025C_0v38 and tt_025C_0v42, and nand2_1's to 100 ns at tt_040C_0v42; no upper bound moves; 88 s on 8 workers |
| E4 | `kurowire --jobs 8 boost` on the same work tree after IB2, with the held-input and ring-start benches at the window corners, every bench simulated afresh: 7 min 4 s on 8 workers |
| W16 | `kurowire --jobs 8 library --variants boost` on the same work tree after E4, in E4's build, whose cache held the points of conv_drv, nand2_1 and inv_4 from a run on a draft of the holder (their netlists did not change) and none of boost_drv's: 8 min 46 s on 8 workers, 1337 s of CPU |
| W17 | `signoff run signoff/boost.toml` on W16's libraries |
| W16b | W16 again from its cache, with boost_drv's falling edge at tt_025C_0v38 listed after W17: 1 min 10 s on 6 workers |
| W18 | `signoff run signoff/boost.toml` on W16b's libraries |
| EN6 | `kurowire --jobs 2 energy` on W16's libraries: 2 min 59 s |
| SP4 | `kurowire --jobs 2 spread --plot` on the same work tree with W16's library at tt_025C_0v40 |
| D9 | signoff's own deck of the item `kurowire__boost_drv/tt_040C_0v38/slew/A-X/fall` (input slew 25.9 us, 2.962 fF) from a signoff run on a draft's libraries, with A held high for 6.2 us (the characteriser's wait there) and for 27.2 us (signoff's) before the fall, on the netlist of 115f9b7, on a draft with PH 1 um wide and C3 and C4 1 um wide, and on the committed netlist |
| D10 | D2 on the committed netlist |
| D11 | the held-input and ring-start benches of E4 at ss_000C_0v38 on the committed netlist |
| D12 | the committed netlist alone into 1 fF at tt_000C_0v42, from the preset state with A high, A falling at 1 us in 167 ns: X within 2% of VDD of 0 after 3.45 us and in_bar within 2% of VDD of its rail after 13.1 us, both from the start of the edge |

The decks of D1 to D12 are not kept in the project; each was run through ngspice in the kit's mode, D1 to D3 with the netlist generated from the table named, D4 to D8 with the netlists committed then, and D9 to D12 with the netlists named. Runs E1 to W13, EN1 to EN4 and SP1 to SP2 ran on the cell before NH and PH were added and C3 and C4 narrowed.

## Range and efficiency (E4)

The edge time is the probe window in which the far end of the 10 mm met4 wire crossed mid-rail after both later input edges. The forward bias is the greatest over the whole run, the first edge after power-up included; the device voltage is the greatest between two terminals of any device. The idle output is X at the end of each 20-edge hold. The efficiency from capacitance is given only inside the range.

| Corner | Set | Extrapolated | V_BOOST_N high (V) | V_BOOST_P low (V) | Worst forward bias (V) | Greatest device voltage (V) | Idle X low, high (% of VDD) | η probe N, P | η capacitance N, P | C1, C2 in operation (fF) | Fall, rise delay (ns) | Inside the range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v40 | both | no | 0.701 | -0.304 | 0.092 (N4 source) | 0.717 (N2 preset_n-VGND) | 0.1, 100.0 | 0.752, 0.761 | 0.746, 0.760 | 27.8, 42.3 | 1451, 1942 | yes |
| tt_125C_0v40 | ladder | no | 0.665 | -0.284 | 0.176 (N4 source) | 0.684 (P5 boost_p-VPWR) | 5.9, 99.9 | 0.668, 0.714 | 0.680, 0.717 | 19.5, 39.6 | 99.8, 98.57 | yes |
| tt_n40C_0v50 | ladder | no | 0.875 | -0.404 | 0.087 (N4 source) | 0.918 (P5 boost_p-VPWR) | 0.0, 100.0 | 0.751, 0.807 | 0.743, 0.807 | 31.0, 50.2 | 4398, 2190 | yes |
| tt_025C_0v50 | ladder | no | 0.872 | -0.381 | 0.111 (N4 source) | 0.908 (P2 preset_p-VPWR) | 0.1, 99.9 | 0.754, 0.781 | 0.750, 0.775 | 29.8, 46.1 | 245.6, 190.4 | yes |
| tt_125C_0v50 | ladder | no | 0.858 | -0.374 | 0.164 (N4 source) | 0.885 (P2 preset_p-VPWR) | 1.9, 99.8 | 0.718, 0.749 | 0.717, 0.749 | 23.9, 42.6 | 21.68, 24.22 | yes |
| tt_n40C_0v60 | ladder | no | 0.908 | -0.338 | 0.108 (N4 source) | 0.968 (P2 preset_p-VPWR) | 0.0, 99.7 | 0.710, 0.781 | 0.710, 0.794 | 31.8, 46.2 | 777.3, 161.4 | yes |
| tt_025C_0v60 | ladder | no | 1.040 | -0.464 | 0.137 (N4 source) | 1.099 (P2 preset_p-VPWR) | 0.1, 99.8 | 0.753, 0.798 | 0.750, 0.781 | 30.9, 51.3 | 52.59, 24.6 | yes |
| tt_125C_0v60 | ladder | no | 1.045 | -0.462 | 0.189 (N4 source) | 1.091 (P2 preset_p-VPWR) | 1.9, 99.3 | 0.743, 0.770 | 0.740, 0.771 | 27.5, 46.8 | 7.831, 7.792 | yes |
| tt_n40C_0v80 | ladder | no | 1.378 | -0.656 | 0.170 (N4 source) | 1.493 (P2 preset_p-VPWR) | 0.0, 97.9 | 0.751, 0.851 | 0.744, 0.852 | 33.0, 74.3 | 23.41, 4.3 | yes |
| tt_025C_0v80 | ladder | no | 1.405 | -0.675 | 0.205 (N4 source) | 1.515 (P2 preset_p-VPWR) | 0.5, 96.9 | 0.756, 0.844 | 0.748, 0.847 | 32.3, 70.7 | 5.076, 3.094 | yes |
| tt_125C_0v80 | ladder | no | 1.404 | -0.652 | 0.227 (N4 source) | 1.497 (P2 preset_p-VPWR) | 2.3, 95.6 | 0.755, 0.815 | 0.751, 0.818 | 30.9, 60.6 | 2.509, 2.685 | yes |
| tt_n40C_1v20 | ladder | no | 2.104 | -1.025 | 0.270 (N4 source) | 2.286 (P2 preset_p-VPWR) | 1.0, 80.5 | 0.753, 0.854 |  |  | 1.002, 1.903 | no: P2 preset_p-VPWR sees 2.286 V; idle high output at 80.5% of VDD |
| tt_025C_1v20 | ladder | no | 2.106 | -1.022 | 0.266 (N4 source) | 2.276 (P2 preset_p-VPWR) | 1.7, 81.3 | 0.755, 0.852 |  |  | 0.9562, 2.002 | no: P2 preset_p-VPWR sees 2.276 V; idle high output at 81.3% of VDD |
| tt_125C_1v20 | ladder | no | 2.110 | -1.017 | 0.272 (N4 source) | 2.258 (P2 preset_p-VPWR) | 3.1, 82.4 | 0.759, 0.848 |  |  | 1.028, 2.113 | no: P2 preset_p-VPWR sees 2.258 V; idle high output at 82.4% of VDD |
| tt_n40C_1v80 | ladder | no | 3.150 | -1.478 | 0.329 (N4 source) | 3.315 (P2 preset_p-VPWR) | 2.2, 59.8 | 0.750, 0.821 |  |  | 0.3665, 3.152 | no: N4 source forward biased by 0.329 V; P2 preset_p-VPWR sees 3.315 V; idle high output at 59.8% of VDD |
| tt_025C_1v80 | ladder | no | 3.153 | -1.482 | 0.324 (N4 source) | 3.315 (P2 preset_p-VPWR) | 2.9, 62.6 | 0.752, 0.823 |  |  | 0.4503, 3 | no: N4 source forward biased by 0.324 V; P2 preset_p-VPWR sees 3.315 V; idle high output at 62.6% of VDD |
| tt_125C_1v80 | ladder | no | 3.160 | -1.486 | 0.329 (N4 source) | 3.315 (P2 preset_p-VPWR) | 4.1, 66.8 | 0.756, 0.826 |  |  | 0.6029, 2.859 | no: N4 source forward biased by 0.329 V; P2 preset_p-VPWR sees 3.315 V; idle high output at 66.8% of VDD |
| tt_000C_0v38 | window | no | 0.666 | -0.289 | 0.080 (N4 source) | 0.680 (N2 preset_n-VGND) | 0.1, 100.0 | 0.753, 0.761 | 0.747, 0.765 | 28.7, 42.4 | 6631, 9157 | yes |
| tt_000C_0v40 | window | no | 0.702 | -0.307 | 0.083 (N4 source) | 0.716 (P2 preset_p-VPWR) | 0.0, 100.0 | 0.756, 0.769 | 0.751, 0.770 | 29.1, 43.2 | 4351, 5563 | yes |
| tt_000C_0v42 | window | no | 0.737 | -0.324 | 0.086 (N4 source) | 0.760 (P2 preset_p-VPWR) | 0.0, 100.0 | 0.755, 0.772 | 0.749, 0.768 | 29.4, 44.0 | 2817, 3288 | yes |
| tt_025C_0v38 | window | no | 0.664 | -0.287 | 0.094 (N4 source) | 0.681 (N2 preset_n-VGND) | 0.2, 100.0 | 0.747, 0.754 | 0.741, 0.753 | 27.2, 41.6 | 2112, 3058 | yes |
| tt_025C_0v42 | window | no | 0.735 | -0.319 | 0.095 (N4 source) | 0.759 (N2 preset_n-VGND) | 0.1, 100.0 | 0.752, 0.765 | 0.747, 0.762 | 28.3, 43.0 | 990.7, 1211 | yes |
| tt_040C_0v38 | window | no | 0.661 | -0.285 | 0.105 (N4 source) | 0.674 (N2 preset_n-VGND) | 0.3, 100.0 | 0.741, 0.750 | 0.739, 0.752 | 26.1, 41.2 | 1190, 1724 | yes |
| tt_040C_0v40 | window | no | 0.697 | -0.301 | 0.099 (N4 source) | 0.720 (N2 preset_n-VGND) | 0.2, 100.0 | 0.744, 0.754 | 0.738, 0.753 | 26.8, 41.8 | 816.9, 1106 | yes |
| tt_040C_0v42 | window | no | 0.734 | -0.319 | 0.100 (N4 source) | 0.756 (N2 preset_n-VGND) | 0.2, 100.0 | 0.748, 0.760 | 0.742, 0.758 | 27.5, 42.5 | 575.7, 715.3 | yes |

The working range ends between 0.80 and 1.20 V at every temperature. At 1.20 V P2 sees 2.26 to 2.29 V between its drain and source, because V_PRESET_P follows V_BOOST_P down to -1.0 V while P2's source stays at VPWR, and the idle high output stops at 80 to 82% of VDD, because the preset N5 then carries enough current to fight the boosted P5 and PH together. At 125 C and 0.40 V the boosted V_BOOST_N leaks back towards VDD within the hold, and NH keeps the idle low output at 5.9% of VDD, inside the range; that figure is read at the end of the 20-edge hold, and over a longer hold X does not stay low there. Every window corner lies inside the range, with at most 0.3% of VDD on the idle output and at most 0.105 V of forward bias, at tt_040C_0v38.

The two methods agree within 0.017 everywhere inside the range (tt_025C_0v60, P side), and within 0.006 at the window corners. Over the window the probe efficiency lies between 0.741 and 0.756 on the N side and 0.750 and 0.772 on the P side. The holder's devices hang on X and V_IN_BAR, not on a boosted node, and the narrower C3 and C4 take less from each boosted node in its boost phase, so both sides gain about 0.02 over the cell without the holder.

## Beside the paper

"A High-Speed Variation-Tolerant Interconnect Technique for Sub-Threshold Circuits Using Capacitive Boosting" reports 70% at 0.4 V, a maximum near 0.6 V and 59% at 0.3 V (section 2.3, Figure 6). These figures are compared only, never used as a limit. At 25 C in E1 the N side reads 0.727, 0.729, 0.728 and 0.730 at 0.40, 0.50, 0.60 and 0.80 V, and the P side 0.750, 0.771, 0.790 and 0.836, so the N side is flat over the range and the P side still rises at 0.80 V. The ladder does not go below 0.40 V, and the window's 0.38 V gives 0.723 and 0.744.

## Capacitance against the design table

C_boost from its own bench at 1.8 V across the capacitor and 25 C, in the sense that it sees in operation, against W x L x Cox with Cox from the kit's `toxe` and `epsrox` of the device (E1):

| Capacitor | C at 1.8 V, 25 C (fF) | W L Cox (fF) | Ratio |
|---|---|---|---|
| C1 | 36.04 | 34.29 | 1.051 |
| C2 | 102.54 | 104.89 | 0.978 |

In operation at tt_025C_0v40 C1 gives 27.6 fF, 0.80 of its W x L x Cox, and C2 42.3 fF, 0.40 of its own, because the nfet over its p-well is depleted over much of the swing.

## Held input and ring start (E4, D11)

Each level of A is held for 20 ms after a clean 1 us edge in the probe run's circuit, and X is judged from 400 us after the edge. The ring is the enable NAND and eight boosted drivers, each into the wire-only RC of `w_met4_10mm` at the corner temperature, started with no boosted node forced, once from its DC state with the enable low and once after a 1 us supply ramp with the enable raised 20 ms later (`doc/boost.rst`). A swing is a rise of the loop input from below 20% to above 80% of VDD within 64 loop delays of eight probe stages after the enable; the rows ask for six.

| Corner | X from its rail after 20 ms, A low, A high (% of VDD) | Ring swings from DC, after the ramp | Ring period from DC, after the ramp (ns) | Holds and starts |
|---|---|---|---|---|
| tt_025C_0v40 | 3.1, 2.6 | 19, 19 | 87286, 87286 | yes |
| tt_000C_0v38 | 2.5, 2.7 | 9, 9 | 8.0764e+05, 8.0763e+05 | yes |
| tt_000C_0v40 | 1.9, 3.6 | 10, 10 | 4.6213e+05, 4.6245e+05 | yes |
| tt_000C_0v42 | 1.5, 5.0 | 11, 11 | 2.6705e+05, 2.6705e+05 | yes |
| tt_025C_0v38 | 4.0, 2.0 | 18, 18 | 1.4088e+05, 1.4088e+05 | yes |
| tt_025C_0v42 | 2.5, 3.4 | 20, 20 | 54597, 54597 | yes |
| tt_040C_0v38 | 5.3, 1.8 | 23, 23 | 62946, 62947 | yes |
| tt_040C_0v40 | 4.1, 2.3 | 24, 24 | 40422, 40422 | yes |
| tt_040C_0v42 | 3.3, 2.9 | 25, 25 | 26214, 26214 | yes |

X stays within 5.3% of VDD of its rail at every window corner, worst with A low at tt_040C_0v38, where the preset P5 is strongest against NH. Both starts give the same period to within 0.07%, and the periods lie within 0.6% of the lab CSV's, run G7's, whose ring has the drawn wires and the strap. The 0 C corners show the fewest swings, 9 to 11 against the six asked for, because there the ring's period is the largest multiple of the eight drivers' loop delay (6.4 times at tt_000C_0v38 against 3.2 at tt_025C_0v40).

At ss_000C_0v38, outside the window and the ring's corner set, the same benches (D11) hold X within 2.6% of VDD of its rail with A low and 1.9% with A high, and the ring runs from both starts at 4.26 ms, with six swings in its window, the least the rows accept.

## Preset time and edge history (D1 to D3)

With N4 at minimum width (D1), V_BOOST_P was still 0.165 V above 0 after a 4 us hold and 0.072 V after 10 us, and the following rising slew read 331, 298, 272 and 314 ns after holds of 4, 10, 50 and 300 us; after 300 us V_BOOST_N had leaked from 0.689 to 0.659 V. With N4 at 2.1 um and C2 at 12.6 um, before the holder (D2), V_BOOST_P was within 0.033 V of 0 after 4 us, the rising slew read 304, 300 and 302 ns after 4, 10 and 50 us, and the falling slew after a rise 221, 215 and 221 ns. On the committed netlist (D10) V_BOOST_P is within 0.036 V of 0 after 4 us, and the rising slew reads 331, 324 and 329 ns after 4, 10 and 50 us.

In D3 signoff's deck gives 309 ns at its own step and 307 ns at 10 ns. Started from the preset state with a first rise of 50 ns, 1 us and 8.79 us the cell gives 305, 300 and 340 ns, with V_BOOST_P at -0.300, -0.303 and -0.285 V before the measured fall. The characteriser had made its first switch at the measured edge's slew and its table read 339 ns there; it now makes it at the fastest slew of the index, and S3's arcs check passes all 46 items.

## Window libraries (W16, W16b)

`kurowire library --variants boost` measures the range at the nine window corners first (all inside, as in E4), then characterises the four cells of the variant at each, with the own cells on their schematic netlists and nand2_1 and inv_4 extracted. Each entry is the transients spent on the cell and the worst midpoint over the bound of 5% or 2 ps, or the edge left out; a falling edge left out by its own miss is "miss", one left out because signoff's run W17 disagreed with it is "listed". W16b is W16 again from its cache with that edge on the list, and its libraries are the ones released.

| Corner | boost_drv | conv_drv | nand2_1 | inv_4 |
|---|---|---|---|---|
| tt_000C_0v38 | 1344, fall left out (miss, 2.81) | 1427, fall left out (miss, 4.68) | 1149, 0.49 | 370, 0.49 |
| tt_000C_0v40 | 960, 0.48 | 1412, fall left out (miss, 27.87) | 1004, 0.46 | 326, 0.45 |
| tt_000C_0v42 | 1019, 0.49 | 1375, fall left out (miss, 21.36) | 1045, 0.48 | 304, 0.36 |
| tt_025C_0v38 | 889, fall left out (listed) | 1448, fall left out (miss, 2.96) | 740, 0.50 | 348, 0.40 |
| tt_025C_0v40 | 767, 0.49 | 1710, fall left out (miss, 49.99) | 836, 0.49 | 326, 0.43 |
| tt_025C_0v42 | 778, 0.49 | 1485, fall left out (miss, 2.45) | 740, 0.49 | 326, 0.39 |
| tt_040C_0v38 | 850, 0.47 | 1480, fall left out (miss, 2.77) | 762, 0.48 | 326, 0.43 |
| tt_040C_0v40 | 697, 0.45 | 1470, fall left out (miss, 27.23) | 696, 0.39 | 326, 0.42 |
| tt_040C_0v42 | 672, 0.49 | 1467, fall left out (miss, 4.49) | 762, 0.48 | 304, 0.41 |

Every cell is written at every corner, and each edge left out stands on `signoff/pending` under `characterize:CELL/CORNER/A-X/fall` with its figure. conv_drv's falling delay crosses zero inside its index, whose slews reach 0.5 to 5 ms (design review row 35). boost_drv's falling table at tt_000C_0v38 misses by 2.81 times, against 275.54 times in W9 on the cell before the holder. At tt_025C_0v38 the falling table fits, but signoff's own run between grid points reads its falling slew 6.2% slower than the table after a longer hold (design review row 38). In W1, with the characteriser's former waits, boost_drv was left out whole at tt_000C_0v38, 0v40, 0v42 and tt_040C_0v38, because its held state decays within four times the largest slew index (X at 0.397 V of 0.40 V after 8 ms at tt_000C_0v40), and conv_drv was left out whole at all nine; D4 shows the decay on that cell: V_BOOST_N falls from 0.656 V at 100 us to 0.472 V at 4 ms with A low, and X rises from 0.3 mV to 88 mV (design review row 36).

## Energy (D8, EN6)

W5 to W8 left an energy item open at tt_000C_0v42: 14.37 fJ of rise plus fall in the table at 1 us and 1 fF, against 19.44 fJ from the supplies in signoff's run. D8 ruled the three candidate causes in or out.

| Candidate | D8's figure at tt_000C_0v42 | Ruled |
|---|---|---|
| The held leakage still carries a boosted node's decay | W7's leakage of 2.007 nW (A low) and 0.436 nW (A high) against 2.057 and 0.411 nW over the last 10 us of 40 us holds; over W7's 9 us energy window the difference moves the sum by under 0.5 fJ | out |
| The energy window ends before V_IN_BAR, V_BOOST_N or V_BOOST_P settles | V_BOOST_N is at 0.89 VDD at the end of the rise point's 9 us window and 1.00 VDD after 20 us; a 30 us window gives 0.5 fJ less rise energy and 0.2 fJ less fall energy | a small part, the other way |
| The start state | W7's rise point waited 9.05 us after its 167 ns first switch, while in_bar took 12.6 us to come within 2% of VDD (20.9 us at tt_000C_0v38); in_bar was at 0.866 VDD when the measured edge began, and the rise energy read 12.85 fJ against 19.5 fJ with in_bar settled first | in |

The mend is the in_bar wait of `doc/boost.rst` (design review row 45): every point of an own cell now starts its measured edge, and every held state its hold, with in_bar settled. The own check, `kurowire energy`, holds the table's rise plus fall to 5% of the second of two settled cycles of A in ngspice, less the library's leakage over the cycle.

| Corner | Table, rise plus fall (fJ) | Second cycle (fJ) | Error | Leakage, A low and A high (nW) |
|---|---|---|---|---|
| tt_000C_0v38 | not checked: the falling edge is left out | | | |
| tt_000C_0v40 | 23.249 | 22.922 | -1.41% | 1.382, 0.2149 |
| tt_000C_0v42 | 25.825 | 26.180 | +1.38% | 2.057, 0.4115 |
| tt_025C_0v38 | 20.030 (W16; W16b leaves the fall out) | 19.869 | -0.80% | 3.616, 0.331 |
| tt_025C_0v40 | 23.156 | 22.895 | -1.13% | 5.248, 0.6026 |
| tt_025C_0v42 | 26.149 | 25.861 | -1.10% | 7.59, 1.093 |
| tt_040C_0v38 | 19.477 | 19.391 | -0.44% | 7.415, 0.5897 |
| tt_040C_0v40 | 23.043 | 22.665 | -1.64% | 10.61, 1.04 |
| tt_040C_0v42 | 27.076 | 26.412 | -2.45% | 15.12, 1.83 |

Run EN6 on W16's libraries checks eight corners within -2.45% to +1.38%; W16b's libraries are the same but at tt_025C_0v38, whose falling edge they leave out, so the check cannot run there and the corner stands on the list. The library's leakage lies within 0.3% of the run's own held power at every corner. The first cycle, from signoff's start state, reads 0.2 to 1.1 fJ less than the second at 0 and 25 C and up to 0.5 fJ more at 40 C. tt_000C_0v38, whose falling edge is left out in both, has no rise plus fall to check and stands on the list as well.

## Sign-off of the window (W17, W18)

| Run | Verdict | lock | liberty | logic | spec | arcs |
|---|---|---|---|---|---|---|
| W2 (W1's libraries) | SIGNOFF FAIL | pass | open, 106 of 119 (13 cells left out) | 28 of 28 | 6 of 6 | fail, 373 of 376 |
| W5 (W4's libraries) | SIGNOFF FAIL | pass | 146 of 146 | 54 of 54 | 6 of 6 | fail, 485 of 488 |
| W8 (W7's libraries) | SIGNOFF OPEN | pass | 146 of 146 | 54 of 54 | 6 of 6 | open, 477 of 478 |
| W10 (W9's libraries) | SIGNOFF FAIL | pass | 146 of 146 | 54 of 54 | 6 of 6 | fail, 487 of 489 |
| W11 (W9b's libraries) | SIGNOFF PASS | pass | 146 of 146 | 54 of 54 | 6 of 6 | 483 of 483 |
| W13 (W12's libraries) | SIGNOFF PASS | pass | 146 of 146 | 54 of 54 | 6 of 6 | 483 of 483 |
| W17 (W16's libraries) | SIGNOFF FAIL | pass | 146 of 146 | 54 of 54 | 10 of 10 | fail, 502 of 503 |
| W18 (W16b's libraries) | SIGNOFF PASS | pass | 146 of 146 | 54 of 54 | 10 of 10 | 498 of 498 |

W2 to W13 signed off the cell before the holder. W17 runs the four rows of the held input and the ring start at every window corner with the former six, and all ten pass. Its arcs fail once, on boost_drv's falling slew at tt_025C_0v38 between grid points (-6.2%, -10.4% on the former cell in W10), so that edge is listed and W16b leaves it out. W18 passes every check. The kit ships no table in the window, so no kit median is compared.

## Delay spread (SP4)

One stage of each driver: a driver of the same kind shapes the input edge, then the driver under test, the wire-only RC of `w_met4_10mm` at the corner temperature and a third driver as the far-end load (`doc/boost.rst`). Delays are 50% at the driver's input to 50% at the far end, in ns.

| Corner | Use | Boosted rise (ns) | Boosted fall (ns) | Conventional rise (ns) | Conventional fall (ns) | Speed-up rise | Speed-up fall |
|---|---|---|---|---|---|---|---|
| tt_000C_0v38 | extreme | 1.016e+04 | 7003 | 7.696e+04 | 6.196e+05 | 7.58 | 88.48 |
| tt_000C_0v40 |  | 6100 | 4505 | 5.713e+04 | 3.567e+05 | 9.37 | 79.17 |
| tt_000C_0v42 | extreme | 3656 | 2923 | 4.241e+04 | 2.055e+05 | 11.60 | 70.29 |
| tt_025C_0v38 |  | 3435 | 2254 | 1.929e+04 | 2.086e+05 | 5.61 | 92.55 |
| tt_025C_0v40 | centre | 2156 | 1526 | 1.479e+04 | 1.264e+05 | 6.86 | 82.81 |
| tt_025C_0v42 |  | 1353 | 1040 | 1.13e+04 | 7.665e+04 | 8.35 | 73.70 |
| tt_040C_0v38 | extreme | 1935 | 1264 | 9422 | 1.183e+05 | 4.87 | 93.61 |
| tt_040C_0v40 |  | 1248 | 871.5 | 7249 | 7.355e+04 | 5.81 | 84.40 |
| tt_040C_0v42 | extreme | 802.1 | 607.5 | 5636 | 4.582e+04 | 7.03 | 75.41 |

| Spread over 0.38 and 0.42 V at 0 and 40 C | Rise (ns) | Fall (ns) | Paper rise (ns) | Paper fall (ns) |
|---|---|---|---|---|
| boosted | 9357 | 6395 | 50.2 | 45.1 |
| conventional | 7.133e+04 | 5.738e+05 | 167.5 | 161.2 |
| ratio, conventional over boosted | 7.62 | 89.72 | 3.34 | 3.57 |

The paper's figures ("A High-Speed Variation-Tolerant Interconnect Technique for Sub-Threshold Circuits Using Capacitive Boosting", section 2.4 and Figure 7) are compared only. The spreads here are 140 to 3,600 times the paper's, whose process and wire differ, and the boost buys far more than the paper's 2.6 times: 4.9 to 11.6 on the rising edge and 70 to 94 on the falling one. The conventional driver's falling edge is the slow one, pulled down by N5 with its gate at V_IN_BAR, while the boosted driver's N5 sees V_BOOST_N at about 1.75 VDD. The spread shrinks by 7.6 times on the rising edge and 90 times on the falling edge against the paper's 3.3 and 3.6. `kurowire spread --plot` draws delay against supply at 0 and 40 C into `build/report/boost_spread.png`, which is not committed.

Second computation at tt_025C_0v40 (SP4): OpenSTA with W16's boost Liberty and the wire in its 5-pi form at 25 C gives the boosted stage 2052 ns rising against ngspice's 2156 ns (-4.8%) and 1469 ns falling against 1526 ns (-3.7%), and the conventional stage 14,740 ns rising against 14,790 ns (-0.3%); the conventional falling edge is not timed, because its tables are left out. All three lie within the path bound of 10%, which gates the rings, not this stage.
