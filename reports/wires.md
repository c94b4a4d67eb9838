# Wire extraction against the kit's tech data

Each wire cell is a repeater, a straight minimum-width run and a second repeater, drawn by `kurowire wires` and extracted by Magic with `extresist`. The figures below come from one run, `kurowire wires --report` on commit 8726519, 8 workers, which also wrote `wire_table.csv` and `wire_findings.csv` beside this note. `.ci/run` on a fresh clone of commit 00bc1df gave the same r, c and segment counts.

## r and c per unit length

r is the run layer's resistance over the drawn run, and c is the net's capacitance over the nominal length, so c includes the via stacks and pads at both ends. The stack resistance is the path's resistance less the run's (27.6 ohm on met2, 41.3 ohm on met4, for both stacks).

| Layer | Length (mm) | Segments | r (ohm/um) | c (fF/um) | Extraction (s) |
|---|---|---|---|---|---|
| met2 | 0.5 | 61 | 0.89241 | 0.07853 | 1.5 |
| met2 | 1 | 61 | 0.89263 | 0.07825 | 1.5 |
| met2 | 2 | 61 | 0.89275 | 0.07811 | 1.6 |
| met2 | 3 | 61 | 0.89278 | 0.07806 | 1.4 |
| met2 | 5 | 61 | 0.89282 | 0.07802 | 1.8 |
| met2 | 7 | 61 | 0.89284 | 0.07800 | 1.7 |
| met2 | 10 | 61 | 0.89284 | 0.07799 | 1.8 |
| met4 | 0.5 | 61 | 0.15659 | 0.07692 | 1.5 |
| met4 | 1 | 61 | 0.15663 | 0.07640 | 0.9 |
| met4 | 2 | 61 | 0.15665 | 0.07614 | 1.0 |
| met4 | 3 | 61 | 0.15665 | 0.07606 | 0.9 |
| met4 | 5 | 61 | 0.15666 | 0.07598 | 1.1 |
| met4 | 7 | 61 | 0.15666 | 0.07595 | 1.0 |
| met4 | 10 | 61 | 0.15667 | 0.07593 | 0.9 |

The extraction time covers Magic's drawing, extraction and `extresist` of one cell, while 8 cells ran at once.

## Sources

| Source | met2 r (ohm/um) | met2 c (fF/um) | met4 r (ohm/um) | met4 c (fF/um) |
|---|---|---|---|---|
| tech LEF, nominal | 0.89286 | 0.07789 | 0.15667 | 0.07588 |
| tech LEF, minimum | 0.75000 | 0.07789 | 0.12667 | 0.07588 |
| tech LEF, maximum | 1.03571 | 0.07789 | 0.18667 | 0.07588 |
| resistor card, sheet resistance and width bias | 1.22772 | | 0.16727 | |

The card value is an ngspice operating point of `sky130_fd_pr__res_generic_m2` (and `_m4`) at the drawn width. ngspice applies the card's coefficients from its own TNOM of 27 C and ignores the card's `tref` of 30 C, so the card is read at 27 C, where no coefficient applies.

## Findings

Every difference above 2% of the nominal value is one row of `wire_findings.csv`, 42 rows in all. They fall into three groups.

- The minimum and maximum tech LEFs differ from the extraction by about 16% (met2) and 19% (met4) in r, as their RPERSQ values are meant to. Their capacitances equal the nominal ones.
- The resistor cards give 37.5% more r than the extraction on met2 and 6.8% more on met4. The cards narrow the drawn width by 0.039 um (met2) and 0.025 um (met4) as their width bias, and use sheet resistances of 0.124 and 0.046 ohm/sq, while the tech LEF and Magic use 0.125 and 0.047 ohm/sq on the drawn width. On a 0.14 um met2 run the bias alone is 28% of the width.
- No capacitance differs from the nominal LEF by more than 2%. The extracted c lies 0.1 to 0.8% above it on met2 and 0.1 to 1.4% above it on met4, the most on the shortest runs, where the stacks weigh most.

The wires are not rescaled to any of these sources. The timing stages use Magic's values.

## Temperature coefficients

`kurowire.thermal` scales each R element with its own layer's resistor model card, R(T) = R (1 + tc1 (T - tref) + tc2 (T - tref)²), at the card's own tref of 30 C. The reduce stage applies it at every locked corner (`reports/reduce.md`), while the figures above are at the extraction's temperature. The table lists the cards of the layers that carry R in the wire cells, as `python -m kurowire.thermal` printed them from the kit's `models_resistors.spice`. The last row is the copper coefficient of the thesis "Global Interconnects in the Presence of Uncertainty" (section 3.2), and the last column is each tc1 over it.

| Layer | Card | tc1 (1/C) | tc2 (1/C²) | tref (C) | tc1 over copper |
|---|---|---|---|---|---|
| li1 | `sky130_fd_pr__res_generic_l1` | 6.045e-04 | -3.693e-07 | 30 | 0.15 |
| met1 | `sky130_fd_pr__res_generic_m1` | 3.179e-03 | 3.094e-07 | 30 | 0.82 |
| met2 | `sky130_fd_pr__res_generic_m2` | 3.161e-03 | -7.272e-07 | 30 | 0.81 |
| met3 | `sky130_fd_pr__res_generic_m3` | 3.424e-03 | -7.739e-07 | 30 | 0.88 |
| met4 | `sky130_fd_pr__res_generic_m4` | 3.424e-03 | -7.739e-07 | 30 | 0.88 |
| mcon | `mrcl1` | 1.067e-03 | -5.324e-06 | 30 | 0.27 |
| via | `mrcvia` | 1.081e-03 | -1.903e-07 | 30 | 0.28 |
| via2 | `mrcvia2` | 2.366e-03 | -1.025e-05 | 30 | 0.61 |
| via3 | `mrcvia3` | 2.366e-03 | -1.025e-05 | 30 | 0.61 |
| copper (thesis) | | 3.900e-03 | | | 1.00 |

The copper figure is printed for comparison only and is used in no scaling. From 30 to 125 C the kit's cards raise met2 by 29.4% and met4 by 31.8%, where the copper tc1 alone would give 37.1%. The contacts and vias move far less (5.3% for mcon, 13.2% for via2 and via3).

ngspice applies tc1 and tc2 from its own TNOM of 27 C and ignores the card's tref, so the second computation in `tests/test_thermal.py` sets `.option tnom=30`. With it, an operating point of `sky130_fd_pr__res_generic_m4` at 125 C lies 0.00002% from the hand value, against a bound of 0.1%. Without it, the same point is 0.75% high.
