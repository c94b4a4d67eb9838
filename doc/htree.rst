H-tree clock skew
=================

We ask what the capacitive boosting paper asks in its section 3: how much the
boosted driver narrows clock skew under local supply and threshold variation,
here in sky130 on the project's own cells and wires, and how well our models
predict it. ``kurowire htree`` runs the study at tt_025C_0v40 and
``reports/htree.md`` holds its figures.

Tree
----

Four levels of drivers on an 8 mm square, each at the centre of its square,
each driving an H of met4 to the centres of the next level's four squares.
The 64 last drivers drive 256 sinks.

========  =======  ============  ========  ======================
Level     Drivers  Side (mm)     Arm (mm)  Wire in the net (mm)
========  =======  ============  ========  ======================
1         1        8             2         12
2         4        4             1         6
3         16       2             0.5       3
4         64       1             0.25      1.5
========  =======  ============  ========  ======================

Every root-to-sink path holds 7.5 mm of wire. The nets take r and c per
length from the wires stage's extraction of ``w_met4_10mm``, in pi segments
of at most 250 um, and every R is scaled at the corner temperature by the
kit's card. Each sink is a capacitor of inv_4's A pin capacitance from the
corner's library of the tree's variant, in ngspice and OpenSTA alike.
``kurowire/htree.py`` builds the tree, its SPICE lines, its Verilog and its
SPEF. A level-1 H drawn and extracted with Magic gives total R and C within
2% of the generated net (``magic_h_check``).

========  ======================  ==========  ===================
Tree      Driver                  Netlist     Library
========  ======================  ==========  ===================
boost     kurowire__boost_drv     schematic   ``boost``
conv      kurowire__conv_drv      schematic   ``boost``
clkbuf    sky130_fd_sc_hd__clkbuf_4  extracted  ``rc``
========  ======================  ==========  ===================

Names follow the path from the root: the root driver is ``d``, its children
``d0`` to ``d3``, then ``d00`` and so on, and the sinks ``s0000`` to
``s3333``. Two sinks share only the root exactly when their first digits
differ.

Runs
----

Each driver has its own supply source. The root input is an ideal clock
with 1 us ramps: a first falling edge leaves the preset state of every
boosted driver, and the next rising and falling edges are measured at every
sink, 50% to 50%.

The nominal tree runs first and sets the tree's own clock and step. Its half
period starts at 5 us and doubles until every driver output reaches 98% of
its swing, and is then set to three times the latest 98% settling after a
root edge. The largest step is a tenth of the tree's fastest 20 to 80% driver
edge. A tenth against a twentieth moved the two-level boost tree's delays by
under 0.1% (run HT0 of ``reports/htree.md``). The conv and clkbuf trees' edges are about a hundred times slower
than the boost tree's, so each tree takes its own step.

Each Monte Carlo sample sets every driver's supply to V_DD (1 + 0.05/3 z) and
every MOS device's ``delvto`` to its loaded value plus 0.05/3 |V_T| z, by
``alter`` on the device's full instance name, then runs the same transient.
The kit loads ``delvto`` itself on some models (every pfet_01v8_hvt of
clkbuf_4 reads -14.0 mV), so each session reads every instance's loaded value
once. ngspice adds ``delvto`` to the signed threshold, so the shift takes the
model's sign and z > 0 raises |V_T| for both device types. |V_T| is measured
for every device model in any tree at tt and 25 C, W/L 1/0.15, as the gate
voltage at which |I_D| is 100 nA times W/L at |V_DS| of 50 mV. z comes from
numpy's PCG64 seeded with the base seed plus the sample index, drawn
driver by driver in name order, supply first and then the devices in netlist
order, so a sample draws the same values alone or in any slice.

A session loads the tree once and takes 40 samples, each by ``alter`` and
``tran``; ngspice goes on after an ``alter`` of an unknown name, so any error
line in a sample's output fails it. Every sample checks that every driver
output reached 98% of its own supply before the next edge. A sample that
misses, or whose sink does not cross, runs again with every edge time
doubled, at most twice, and then fails by name. ``--samples A:B`` runs a
slice into a CSV of its own and ``--merge`` joins the slices, so a batch
system's array job can spread the study over machines.

Checks
------

- Ramp comparison: each level's stage, driven by a straight ramp of the
  nominal tree's own 20 to 80% slew at that level's input, summed along a
  root-to-sink path against the nominal tree. Where the ramp error alone
  exceeds half the path bound, that class of paths (tree, edge, corner) takes
  a measured wider bound of at most 20%, written with its run into the design
  review before OpenSTA is compared.
- Timed path: OpenSTA times the nominal tree to every sink on each edge the
  library holds, after every driver pin's slew and load are checked against
  the index range of the table it uses, and each sink's insertion delay must
  lie within the path bound of the nominal ngspice tree. An edge that a
  library leaves out is not timed and stands on the list.
- Second computation: a bench for each level holds its driver, its H net and
  the next level's four drivers with their nets at nominal, and varies only
  its own driver over 200 samples. The sigma of its delay through to the next
  drivers' outputs, root-sum-square over the four levels, is held within 20%
  of the tree's insertion-delay sigma, and sqrt(2) times the root-sum-square
  over levels 2 to 4 within 20% of its pair-skew sigma. The global skew is
  reported only.
- Hold history: the hold before each level's falling edge in the nominal
  tree is reported beside the characterisation bench's.
