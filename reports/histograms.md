# Error histograms

Every written library is held against three references, and each gives one histogram per cell and one per corner:

| Source | What the error is |
|---|---|
| signoff | the Liberty table against signoff's own ngspice run of the same point, from the arcs items of its `report.json`, on and between grid points (delay and slew) |
| kit | our table against the kit's shipped table of the same corner, at the kit's grid points, from signoff's `models/reference.CORNER.csv` |
| midpoints | the bilinear value of our table against our own simulation at the midpoint of every table cell in the characteriser's last refinement pass |

The error is (ours − reference) / |reference|. The tables give the median of its magnitude and the worst entry with its sign. Entries near a zero delay, where only the 2 ps floor of the specification's bound applies, give large percentages while missing by a few picoseconds, so the worst of a group can run to hundreds of percent without any bound being missed. The figures clip entries beyond the 0.5th and 99.5th percentiles into their end bins. `kurowire report` writes one PNG per source, configuration and grouping under `build/report/`, with the rows in `build/report/histograms.csv`. The per-layer histograms of the reduced wires come from `kurowire reduce` (`reports/reduce.md`).

## Runs

| Run | What |
|---|---|
| C2 | `.ci/run` on a fresh clone of 911a701, `HOME` empty, `CI=true`, under `taskset -c 0,1`: 19 min 2 s, both samples SIGNOFF PASS and the three planted faults caught |
| R6 | `make signoff` on 911a701 in the clone of run R1 (`reports/release.md`), after `kurowire library` rebuilt R1's libraries from its point cache: `chains` and `chains_plain` both SIGNOFF OPEN, as in run R3 |
| H1 | `kurowire report` on the build of C2, and `kurowire report --release` on the build of R6, with the report code of 0f46962 |

## Sample (C2)

`signoff/sample_rc.toml`:

| Group | Extrapolated | signoff: median, worst (%) | kit: median, worst (%) | midpoints: median, worst (%) |
|---|---|---|---|---|
| buf_2 |  | 0.26, -2.175 | 5.31, -21.17 | 0.26, +2.416 |
| buf_8 |  | 0.18, -1.446 | 11.58, +101.1 | 0.26, -56.58 |
| clkbuf_4 |  | 0.20, -1.053 | 6.53, -18.01 | 0.17, +2.219 |
| inv_4 |  | 0.25, -2.084 | 4.98, +37.46 | 0.33, -38.81 |
| nand2_1 |  | 0.33, -2.515 | 9.09, -39.36 | 0.46, -10.67 |
| ss_n40C_1v40 | no | 0.36, -2.085 | 9.26, -39.36 | 0.34, +2.497 |
| tt_025C_0v60 | no | 0.19, -2.515 | none | 0.17, +2.435 |
| tt_025C_1v80 | no | 0.29, -2.296 | 5.99, +101.1 | 0.44, -56.58 |

`signoff/sample_plain.toml`:

| Group | Extrapolated | signoff: median, worst (%) | kit: median, worst (%) | midpoints: median, worst (%) |
|---|---|---|---|---|
| buf_2 |  | 0.28, -1.364 | 8.99, -29.94 | 0.37, +3.319 |
| ss_n40C_1v40 | no | 0.36, -1.364 | 13.20, -29.94 | 0.27, +2.337 |
| tt_025C_1v80 | no | 0.25, -0.9329 | 7.67, -23.32 | 0.40, +3.319 |

## Release (R6)

The midpoints cover every built corner of the variant, also those that stand on the pending list and are left out of the configuration. The signoff and kit columns cover only the corners that keep their library.

`signoff/chains.toml`:

| Group | Extrapolated | signoff: median, worst (%) | kit: median, worst (%) | midpoints: median, worst (%) |
|---|---|---|---|---|
| buf_2 |  | 0.27, -4.822 | 5.23, -21.17 | 0.26, +36.36 |
| buf_8 |  | 0.27, -3.255 | 9.60, +101.1 | 0.30, -56.58 |
| clkbuf_4 |  | 0.19, -2.512 | 5.97, -18.01 | 0.15, +21.24 |
| inv_4 |  | 0.28, -3.079 | 4.02, +37.46 | 0.35, -38.81 |
| nand2_1 |  | 0.39, -3.052 | 8.48, -39.36 | 0.50, -86.09 |
| ff_100C_1v65 | no | none | none | 0.59, -20.8 |
| ff_100C_1v95 | no | none | none | 0.47, -86.09 |
| ff_n40C_1v56 | no | none | none | 0.56, -26.59 |
| ff_n40C_1v65 | no | none | none | 0.55, -16.33 |
| ff_n40C_1v76 | no | none | none | 0.53, -29.71 |
| ff_n40C_1v95 | no | none | none | 0.43, -40.49 |
| ss_100C_1v40 | no | none | none | 0.42, +3.498 |
| ss_100C_1v60 | no | none | none | 0.55, +3.466 |
| ss_n40C_1v28 | no | none | none | 0.22, +2.408 |
| ss_n40C_1v35 | no | none | none | 0.26, +2.786 |
| ss_n40C_1v40 | no | 0.36, -2.085 | 9.26, -39.36 | 0.34, +2.497 |
| ss_n40C_1v44 | no | none | none | 0.36, +2.608 |
| ss_n40C_1v60 | no | none | none | 0.47, +3.024 |
| ss_n40C_1v76 | no | none | none | 0.52, -9.329 |
| tt_025C_0v40 | no | 0.47, -4.822 | none | 0.27, -2.485 |
| tt_025C_0v50 | no | 0.33, -2.242 | none | 0.17, +2.486 |
| tt_025C_0v60 | no | 0.19, -2.515 | none | 0.17, +2.435 |
| tt_025C_0v80 | no | 0.19, -2.621 | none | 0.25, +2.386 |
| tt_025C_1v20 | no | 0.26, -3.052 | none | 0.33, +3.065 |
| tt_025C_1v80 | no | 0.29, -2.296 | 5.99, +101.1 | 0.44, -56.58 |
| tt_100C_1v80 | no | 0.25, -1.732 | 5.16, +50.14 | 0.53, -51.64 |
| tt_125C_0v40 | no | 0.24, -3.255 | none | 0.33, +2.462 |
| tt_125C_0v50 | no | 0.28, -3.247 | none | 0.20, -2.419 |
| tt_125C_0v60 | no | 0.25, -2.925 | none | 0.16, +2.429 |
| tt_125C_0v80 | no | 0.17, -1.833 | none | 0.17, +2.394 |
| tt_125C_1v20 | no | 0.39, -1.735 | none | 0.37, +3.521 |
| tt_125C_1v80 | no | 0.29, -2.038 | none | 0.58, -30.17 |
| tt_150C_1v80 | yes | 0.28, -1.766 | none | 0.57, +4.512 |
| tt_n40C_0v50 | no | none | none | 0.10, -75.79 |
| tt_n40C_0v60 | no | 0.30, -3.079 | none | 0.28, +2.477 |
| tt_n40C_0v80 | no | 0.31, -2.492 | none | 0.27, +2.496 |
| tt_n40C_1v20 | no | 0.28, -2.046 | none | 0.24, +2.989 |
| tt_n40C_1v80 | no | 0.30, -2.475 | none | 0.53, -20.48 |

`signoff/chains_plain.toml`:

| Group | Extrapolated | signoff: median, worst (%) | kit: median, worst (%) | midpoints: median, worst (%) |
|---|---|---|---|---|
| buf_2 |  | 0.46, +2.776 | 10.32, +43.5 | 0.35, -42.44 |
| buf_8 |  | 0.49, +247.2 | 16.30, +4.681e+04 | 0.40, -63.24 |
| clkbuf_4 |  | 0.55, +2.587 | 15.92, -42.45 | 0.27, +3.398 |
| inv_4 |  | 0.52, +415.7 | 10.82, +1.037e+05 | 0.51, -87.1 |
| nand2_1 |  | 0.70, +166.2 | 10.09, +2.146e+04 | 0.66, -98.78 |
| ff_100C_1v65 | no | 0.73, +415.7 | 8.28, +5519 | 0.57, -40.5 |
| ff_100C_1v95 | no | 0.79, +247.2 | 9.11, +6656 | 0.44, -87.1 |
| ff_n40C_1v56 | no | 0.75, -12.68 | 7.92, +1.784e+04 | 0.53, -98.78 |
| ff_n40C_1v65 | no | 0.72, -3.244 | 7.93, +4211 | 0.56, -43.11 |
| ff_n40C_1v76 | no | 0.76, +3.684 | 8.13, +1.037e+05 | 0.50, -49.74 |
| ff_n40C_1v95 | no | 0.99, -69.56 | 8.51, +1.703e+04 | 0.45, -78.92 |
| ss_100C_1v40 | no | 0.61, -1.892 | 19.52, -66.31 | 0.50, +4.409 |
| ss_100C_1v60 | no | 0.59, -2.074 | 19.65, -101.2 | 0.57, -16.96 |
| ss_n40C_1v28 | no | 0.45, -2.12 | 15.36, -52.59 | 0.25, +2.491 |
| ss_n40C_1v35 | no | 0.62, -1.666 | 15.12, -49.22 | 0.31, +2.567 |
| ss_n40C_1v40 | no | 0.50, -1.732 | 15.23, -51.97 | 0.37, +2.393 |
| ss_n40C_1v44 | no | 0.35, -2.54 | 15.94, -53.68 | 0.37, +2.818 |
| ss_n40C_1v60 | no | 0.39, -1.766 | 16.88, -73.32 | 0.50, +3.398 |
| ss_n40C_1v76 | no | 0.36, +1.739 | 18.50, -91.93 | 0.53, -32.41 |
| tt_025C_1v80 | no | 0.34, -2.697 | 10.78, -1038 | 0.47, -66.85 |
| tt_100C_1v80 | no | 0.35, -1.978 | 10.42, -997.2 | 0.53, -33.13 |

Against signoff's runs the median error is 0.17 to 0.99% at every corner of both configurations, and every item but the one `tool:` row lies within the specification's bound. Against the kit the medians are those of `reports/release.md`. The midpoint medians stay below 0.6% at every corner. Their worst entries, down to −99%, sit at midpoints where the delay crosses zero, and each table still meets the bound of 5% or 2 ps there, or is left out and listed.
