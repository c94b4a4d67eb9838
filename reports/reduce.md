# Reduced wires against the full RC

Every wire cell's wire-only RC is reduced to the three forms of the architecture, each fitted with no load at the sink. Each form is played back in ngspice between the cells' own `rc` netlists (the files the Liberty was characterised from) and compared with the full RC between the same netlists. The figures below come from `kurowire reduce` on commit 4fbebc0 in the work tree, after `kurowire run` and `kurowire wires`. `.ci/run` on a fresh clone of commit 00bc1df gave the same figures.

## Playback points

The points are the 3 mm and 7 mm runs of met2 and met4, which are drawn for playback only, at tt_025C_1v80 and tt_025C_0v60. Each run and corner gets four input slews, drawn with a fixed seed log-uniformly inside the driver's index bounds and at least 1% away from every index value of its tables. One transient gives the rising and falling edge, so each form has 16 points a layer, each with four figures: delay from the driver's input to the receiver's input (50% to 50%) and the receiver's input slew (20 to 80%), rising and falling.

## Result

The bound is the specification's: at every point the error is at most 5% or 2 ps, whichever is larger. A form that misses on a layer is written into no SPEF and stands on `signoff/pending` with its worst point.

| Layer | Form | Figures | Median error | Worst error | Worst over the bound | Written |
|---|---|---|---|---|---|---|
| met2 | elmore | 64 | 0.40% | +19.12% | 3.82 | no |
| met2 | two_moment | 64 | 0.004% | +2.42% | 0.48 | yes |
| met2 | npi5 | 64 | 0.003% | +0.85% | 0.17 | yes |
| met4 | elmore | 64 | 0.013% | +8.01% | 1.60 | no |
| met4 | two_moment | 64 | 0.015% | +1.57% | 0.31 | yes |
| met4 | npi5 | 64 | 0.005% | +0.68% | 0.14 | yes |

The Elmore pi misses on the receiver's input slew, as the design review worked out by hand for long met2: its far end settles with a single time constant, which stretches the 20 to 80% time of a distributed line. Its worst points are the falling slew of w_met2_7mm at an input slew of 88 ps and of w_met4_7mm at 206 ps, both at tt_025C_1v80. The two-moment ladder and the 5-pi form meet the bound on both layers, and the rings will be timed with the 5-pi form.

The error histograms per layer are written to `build/reduce/histogram_met2.png` and `histogram_met4.png`.

## SPEF

Every wire cell gets a SPEF of its full RC and of each form written on its layer, with a Verilog netlist of the cell whose names it uses. OpenSTA reads each set with the sample's `rc` Liberty and must give no warning or error and annotate the wire's driver. The run wrote and read 42 SPEF files. R is at the extraction's temperature, and each SPEF says so in its header, until the metal temperature coefficients are built.
