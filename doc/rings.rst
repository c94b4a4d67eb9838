Rings
=====

Each ring is the enable nand2_1 followed by a chain of one cell kind, with
an odd number of inversions round the loop. The rings are those of
``kurowire/structures.py``. The wires stage draws and extracts them, and the
rings stage (``kurowire rings``) simulates each one at transistor level at
every corner of its set. Timing the same rings in OpenSTA comes next.

Layout
------

Each ring is one Magic cell, written by ``kurowire/layout.py`` through the
template ``magic/ring_cell.tcl.j2`` (``kurowire wires --rings``). The kit's
cell layouts are placed by ``getcell``. The ``.mag`` files are written under
``build/wires/RING/`` and are not committed.

The ring is drawn as two serpentines of hairpins that close at the NAND. The
NAND sits left of the first stage. The first half of the stages climbs a
right-hand column, and each stage's wire is a hairpin to the right that ends
at the next stage's input. The rest of the stages come down a left-hand
column, each wire a hairpin to the left, and the last wire enters the NAND's
B input from below. Every stage wire is exactly the stage length from pin to
pin, along its centreline, at the drawn width of its layer (0.14 um on met2,
0.30 um on met4), with via stacks down to the cells' li1 pins. The NAND's
output reaches the first stage through a strap of about 1 um on met1.

.. list-table::
   :header-rows: 1

   * - Spacing (centre to centre)
     - met2
     - met4
   * - the two runs of one wire's hairpin
     - 25 um
     - 45 um
   * - runs of two different wires
     - 80 um
     - 150 um
   * - side halo of the coupling extraction
     - 95.8 um
     - 179.6 um

Every run is at least 20 um (met2) or 40 um (met4) from any parallel run,
edge to edge. Runs of two different wires are farther apart, because Magic's
sidewall law in the kit's tech file falls only as 1/s. By that law, 50 aF/um
over 25.2 um against the wire's 78 aF/um, a run at 25 um on met2 couples 2.5%
of a wire's capacitance to each neighbour. With the gaps above every wire
stays under 1% (run L1 of ``reports/rings.md``).

kurowire__boost_drv has no layout. Its ring is drawn with the kit's buf_8
in each stage's place, so that Magic extracts the wires between real pin
shapes. In every simulation the driver comes from its schematic netlist.

Two pins needed care. extresist merged the mcon on clkbuf_4's A input, two
.mag units from its poly contact, with the li1 into one resistor, so the
layer of the contact could not be told. A stage's input therefore takes its
mcon at least 12 .mag units from any contact under the pin's li1.

Extraction
----------

Magic extracts the flattened ring with ``extresist``, and each stage wire is
kept exactly as a wire cell's run: the R and C elements between the li1 feet
of the two via stacks, each R with its layer, and at least 50 segments on
the run layer (``build/wires/RING/RING_sK.rc.json``). The strap is kept as
its capacitance from the same extraction.

Coupling is extracted a second time from the same cell with a side halo of
1.2 times the gap between two wires (``magic/ring_coupling.tcl.j2``).
``build/wires/ring_coupling.csv`` gives each wire's coupling to the ring's
other wires over its whole capacitance, and the wires stage fails when any
stage wire reaches 1%. Coupling to the cells' own nets is counted in the
capacitance but not as coupling to a neighbour. The strap is not a run, and
its coupling to the NAND's B input, 0.46 um away inside the NAND, is
reported without a bound.

Period in ngspice
-----------------

One session serves a ring, variant, process and temperature, and takes each
supply by ``alter``. The deck holds the ring's cells from their own netlists
(``build/extracted`` for the kit cells, ``cells/`` for the own cells), the
same files that their Liberty was characterised from, and each stage wire
with every R scaled at the corner temperature by the kit's cards. Where the
characterisation record of the ring's variant at a corner exists, the stage
holds the ring's netlist paths equal to the record's and fails otherwise.

Before the ring runs, a second session at the same process and temperature
runs one bench for each stage: a cell of the preceding kind drives the
preceding wire, then come the stage's cell, its wire and the next cell's
input with its output open. Stage 0 is the NAND, with its A input high, and
the strap's capacitance takes the place of a wire on either side of it. All
benches switch from one input pulse, whose half-window grows by four from
1 ns until every stage is measured and is then set to three times the
slowest stage delay. Each bench gives the 50% delay and the 20 to 80% output
slew of both edges. Before that, every stage's output must settle within
10% of its rail with the input held low and held high. A supply where one
does not is outside the working range, and the ring's row says which stage
failed, as in the inversion stage.

The ring then runs from its DC state with the enable rising at 0. Its first
stop time is 12 times twice the summed loop delay of the benches, and its
largest step a tenth of the fastest bench edge. The loop input (the NAND's B
pin) is measured at mid-rail. The first two periods are dropped, and the
period is the mean of the next six. The rise share is the mean time from a
rising crossing to the next falling one over the period, which is the loop
delay of an edge that rises at the B input. A run that shows fewer than nine
rising crossings is repeated with twice the stop time, at most three times,
and then fails by name. The boosted ring runs the same way, with no boosted
node forced. Its benches start from their operating point, which holds no
boost, so the first edge out of it is not measured and the measures start
at the second.

Corners
-------

The nine kit-cell rings run at the 33 locked corners of variant ``rc``, and
``r_boost_m4_10mm`` at the boost window corners inside the boosted driver's
measured range (``kurowire boost``). The ``extrapolated`` flag marks a
corner whose temperature lies outside the models' -40 to 125 C.

Second computation
------------------

At every measured corner, twice the loop delay summed from the benches (each
stage's rising and falling delay) is held to the ring period within 10%. A
lost edge or a factor of 2 moves it by about half.

Timing in OpenSTA
-----------------

OpenSTA does not time a loop, so the ring's Verilog is cut at the NAND's B
input (``build/reduce/verilog/RING.v``). The cut net is the input port
``loop_in``, the enable is the input port ``en`` with a case analysis of 1,
and the last stage drives the output port ``loop_out``. The reduce stage
writes each ring's SPEF in the cut netlist's names at every corner of its
set (``build/reduce/spef/CORNER/RING/FORM.spef``), for the full RC and for
each form written on the ring's layer. The loop net keeps its wire with the
output port as its sink (``*P loop_out O``), and the NAND's B pin
capacitance from the corner's library is ``set_load`` on that port. The
strap is written as its capacitance at the NAND's pin and a 1 mOhm element
to the first stage, because the ngspice ring takes it as one node.

The input transition at the cut starts at the last stage's slew from the
one-stage runs. Each pass sets the rising and the falling transition at
``loop_in`` to those that OpenSTA reports for the same edge at ``loop_out``,
until neither moves by 1%, in at most 8 passes. A ring that does not settle
fails by name. The period is the path delay of an edge that rises at the cut
round the loop plus that of an edge that falls, with the corner's Liberty of
the ring's variant and the ring's 5-pi SPEF. The same figure with the full
RC is printed beside it. Every pass must read the netlist and its SPEF with
no warning or error line and no driver left unannotated, the ports aside
(``sta/ring_period.tcl``).

The path bound is the specification's: the OpenSTA period within 10% of the
ngspice period at every corner where the ring is timed. It is an accuracy
gate, so ``kurowire rings`` fails on a miss and no ring stands on the pending
list for it. The cell whose model misses is left out of that corner's library
and listed by name with the ring's error, and the ring is then not timed
there. A ring is timed at a corner only when both of its cells are in that
corner's written library, with both edges of the arcs the loop takes, and
its 5-pi form is written. A library, cell or edge that stands on the pending
list is left out of the release, so the ring is not timed with it even where
a build wrote it. Otherwise its row keeps the ngspice period and names the
gap, and the pending list must hold the row that explains it (the corner's
or the cell's ``liberty`` row, the edge's ``characterize`` row, or
``reduce:npi5/LAYER``); ``kurowire rings`` fails when it does not.

Each cell pin on both paths is checked against the index range of the arc
that OpenSTA took through it: an input pin's slew against the arc's slew
index, an output pin's load against its load index. A point outside is an
extrapolation of the Liberty and is named in the ring's row.

OpenSTA writes SDF for every timed ring and corner from the settled pass, and
a second OpenSTA process reads it back onto the cut netlist with no warning.
The first stage's IOPATH in the SDF is held to ``report_dcalc`` of the same
arc in the same run within 1e-5 of the delay.

``kurowire rings`` also draws frequency against supply for each ring, a line
a process and temperature for ngspice and for OpenSTA, under
``build/report/``.

Mapping
-------

Yosys maps ``yosys/parity_mux.v`` (a four-input parity tree and a two-level
four-to-one mux) onto every Liberty the build holds with ``abc -liberty`` and
no other cells (``kurowire map``, ``kurowire/mapping.py``). ``equiv_make``,
``equiv_simple`` and ``equiv_status -assert`` then prove the mapped netlist
equal to the RTL, with each cell's function read from the same Liberty.
ABC refuses a library with fewer than three function classes, and such a
library is mapped with a ``techmap`` file built from its own function
strings when it holds a two-input NAND, with the same proof. A library of
buffers alone cannot make the design and fails by name. ABC asserts on a
table whose index differs in length from its template's, and every kurowire
table carries its own grid, so ABC reads a copy in which those tables name
no template. Every CI library holds nand2_1 and inv_4, so each has three
classes.

Lab CSV
-------

``reports/rings_lab.csv`` has one row per ring and corner, keyed by ring and
corner, with the ring's chain, layer, stage length and stages, the corner's
process, supply and temperature, the extrapolated flag, the ngspice period,
the OpenSTA period where the ring is timed, and empty columns for the die, the
measured frequency and the measurement conditions. Its first line
names its generator. ``kurowire/lab.py`` joins a lab file on the key and
fails on a duplicate or unknown key.
