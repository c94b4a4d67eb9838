Boosted driver
==============

``kurowire__boost_drv`` is the capacitively boosted wire driver of "A
High-Speed Variation-Tolerant Interconnect Technique for Sub-Threshold
Circuits Using Capacitive Boosting" (section 2.2, Figure 4), drawn in
sky130_fd_pr 1.8 V devices. An input inverter makes V_IN_BAR. Its edge is
coupled by C1 onto V_BOOST_N, the gate of the output pull-down N5, and by C2
onto V_BOOST_P, the gate of the output pull-up P5, so each output device
switches with a gate drive of about 1.7 VDD where the conventional repeater
has VDD. At the nine boost window corners a small static inverter from
V_IN_BAR, NH and PH, holds X at A's level once a boosted node has decayed.
``kurowire__conv_drv`` is the
conventional repeater: the same input inverter and the same N5 and P5, with
both gates on V_IN_BAR. Both cells have the kit's pins (A, X, VPWR, VGND,
VPB, VNB) and X = A.

Devices
-------

The design table ``cells/kurowire__boost_drv.csv`` is the one place where a
size is set. ``kurowire cells`` generates both netlists in ``cells/`` from
it, and ``kurowire cells --check`` and ``tests/test_owncells.py`` hold the
committed netlists equal to the generator's output; ``tests/test_owncells.py``
also holds the sizes below to the table's. The connections are fixed in
``kurowire/owncells.py``.

====== ======================================== =========================== ===============
Device Role                                     Drain, gate, source, body    W x L (um)
====== ======================================== =========================== ===============
N1, P1 input inverter                           in_bar, A, rail, rail        4 x 0.15, 2 x 0.15
N5     output pull-down                         X, boost_n, VGND, VNB        1 x 0.15
P5     output pull-up                           X, boost_p, VPWR, VPB        2 x 0.15
NH     holds X low, nfet_01v8_lvt               X, in_bar, VGND, VNB         4 x 0.15
PH     holds X high                             X, in_bar, VPWR, VPB         0.42 x 0.15
C1     N-side boost capacitor, pfet             in_bar, boost_n, in_bar      4.2 x 1
P4     presets V_BOOST_N to VDD                 boost_n, preset_n, VPWR      0.42 x 0.15
P3     joins V_PRESET_N to V_BOOST_N in boost   preset_n, A, boost_n         0.42 x 0.15
N2     holds V_PRESET_N low in preset           preset_n, A, VGND            0.42 x 0.15
C4     N-side preset signal capacitor, pfet     in_bar, preset_n, in_bar     0.75 x 1
C2     P-side boost capacitor, nfet             in_bar, boost_p, in_bar      12.6 x 1
N4     presets V_BOOST_P to 0                   boost_p, preset_p, VGND      2.1 x 0.15
N3     joins V_PRESET_P to V_BOOST_P in boost   preset_p, A, boost_p         0.42 x 0.15
P2     holds V_PRESET_P high in preset          preset_p, A, VPWR            0.42 x 0.15
C3     P-side preset signal capacitor, nfet     in_bar, preset_p, in_bar     0.75 x 1
====== ======================================== =========================== ===============

With A high, P4 holds V_BOOST_N at VDD while V_BOOST_P floats at its boosted
level. When A falls, P3 joins V_PRESET_N to V_BOOST_N and N2 lets go before
V_IN_BAR starts to rise, so P4 is off while C1 lifts V_BOOST_N. The preset
signal generators take their gate from A itself rather than from a buffered
copy for that reason: a copy of A arrives after V_IN_BAR, and in a first draft
P4 drained the boost through its still-low gate (the efficiency read about 0.2). C3
and C4 push V_PRESET_P and V_PRESET_N beyond the rails for a moment at the start
of each preset, which hastens it.

The four capacitors work in accumulation, each in a well of its own tied to
V_IN_BAR: C1 and C4 are pfets in an n-well, C2 and C3 nfets in an isolated
p-well. P3 and P4 sit in an n-well at V_BOOST_N and N3 and N4 in an isolated
p-well at V_BOOST_P, so that no junction of theirs is forward biased when the
node is boosted. The isolated p-wells stand in one deep n-well at VPWR.

Sizes
-----

C1 and C2 are sized for the paper's design point of about 70% efficiency at
0.40 V and 25 C (section 2.3), not for the largest efficiency. In operation C1
gives about 0.8 of W x L x Cox and C2 about 0.45, because an nfet over a p-well
is in depletion over much of its swing, so C2 has three times the area of C1.
N5 and P5 are small, as in the paper. N4 is five times the minimum width: at
0.4 V a minimum N4 took 20 to 50 us to preset V_BOOST_P after an edge, longer
than a ring's half period, and the slew of the next rising edge moved by 20%
with the time since the last one. The wider N4 brings V_BOOST_P within 36 mV
of 0 in 4 us and holds that slew within 2.2% for holds of 4 to 50 us (hand
run D10 of ``reports/boost.md``).

NH and PH must outdraw the output device that sits at its preset level,
because a boosted node decays within milliseconds and N5 and P5 then both
conduct with a gate drive of VDD. At 0.40 V and 25 C the preset P5 carries
13.2 nA there and N5 1.49 nA, so a regular nfet would have to be about 17 um
wide to draw twice P5's current with N5. NH is therefore an lvt nfet of 4 um,
which carries 44 nA, and PH, which faces only N5, is a minimum pfet.

NH's gate loads V_IN_BAR, and a slower V_IN_BAR makes the falling edge at slow
input slews depend more on how long the cell held before it (design review
row 38). C3 and C4, which also hang on V_IN_BAR, are 0.75 um wide for that
reason. On signoff's deck at tt_040C_0v38, a 25.9 us input slew and 3 fF, the
falling slew reads 3.7% slower after a 27 us hold than after 6 us; with 1 um
capacitors and a 1 um PH it read 5.3%, and without the holder 3.1% (hand run
D9 of ``reports/boost.md``).

The widths of C1 and C2 are at least ten times the minimum width of their
device, so the ``boost_width`` fault, which divides both by ten, still gives a
netlist that ngspice can simulate and fails on its efficiency, not on a model
bin.

No layout exists, so the area is estimated. Each well is the footprint of the
devices it holds (the diffusion 0.29 um beyond the gate and 0.18 um of well
enclosure, devices 0.27 um apart), the deep n-well adds 1.5 um around its
p-wells, and the other devices add their footprints. By that estimate the
capacitors take 28% of the cell's 135 um2, against the paper's 40%; the deep
n-well is most of the rest.

Wells and their junctions
-------------------------

Each well junction is a diode in the netlist, with the area and perimeter of
the estimate above: the n-wells to the substrate with the kit's
``sky130_fd_pr__model__parasitic__diode_pd2nw``, the isolated p-wells to the
deep n-well with ``diode_pw2dn`` and the deep n-well to the substrate with
``diode_ps2dn``. Every junction of the cell has a kit model. The netlist holds
copies of the kit's three cards, taken from the kit's model file by the
generator, without the cards' series resistance of about 1e-9 ohm. With it,
ngspice loses the nanoampere currents of a 0.4 V cell in its matrix: a pw2dn
whose p-well is fed from 0.4 V through 1 Mohm at zero bias reads 0.21 V, and
at other sizes ngspice finds no operating point
(``tests/test_owncells.py``).

Preset state and start-up
-------------------------

A boosted node has no DC level. With A low, V_BOOST_N is held only by the
charge on C1 once P4 is off, and it leaks back to VDD through P4 within 1 to
20 ms over the window. With A high, V_BOOST_P leaks up to about +0.1 V, where
N4 balances it. In that preset state N5 and P5 both conduct. At the nine
boost window corners the holder sets X: whichever of NH and PH V_IN_BAR
turns on outdraws the preset output device, so X stays at A's level for a
hold of any length, and an operating point is a state of the cell. An input
edge too slow to finish a boost is held the same way there.

Outside the window a held level is not kept. With A held high it fails at
-40 C and 25 C from 0.50 to 0.80 V and at 125 C and 0.80 V: above threshold
N5 outdraws PH and the weakened P5. With A held low it fails at 125 C and
0.40 V, where the preset P5 outdraws NH. At the ladder corners the working
range therefore holds for a switching input only.

The characterisation benches still start the cell from the preset state and
switch the input once before they measure, because a table is of the cell
right after a fast edge, whose boosted node has not decayed.
The characteriser makes that first switch ten times faster than the fastest
slew of the table's index. A slower first switch boosts the idle node less
(V_BOOST_P at -0.285 V after a 5 us edge, -0.300 V after a 50 ns one at
tt_025C_0v40), and the following edge's slew moves by up to 11%. The measured
edge then follows as soon as the first switch has settled: each point waits
the window of the first edge at the index's fastest slew and the point's load,
its ramp and three times its delay and slew, or 1.5 times the time that
in_bar takes to come within 2% of VDD of its rail in the corner probes,
whichever is longer. Near threshold in_bar charges C1 to C4 through P1 and
settles long after X: after a 167 ns first edge at tt_000C_0v42, X settles
in 3.4 us and in_bar in 13.1 us (hand run D12 of ``reports/boost.md``). An
edge measured while in_bar still charges starts from another state, and on
the cell before the holder at tt_000C_0v42 it gave a rising energy of
12.85 fJ against 19.5 fJ from a settled cell (hand run D8, design review row
45). A point at whose edge in_bar is
more than 2% of VDD from its rail fails and is rerun with a longer wait.
A boosted node decays while it
holds, so a longer wait gives another cell: on signoff's own deck at
tt_025C_0v38 and 563 fF the cell before the holder gave a falling slew of
6.97, 8.37 and 10.96 us after holds of 92 us, 300 us and 1 ms (hand run D5
of ``reports/boost.md``, design review row 38), and on the committed cell at
tt_040C_0v38 the slew moves 3.7% between holds of 6.2 and 27.2 us (D9). An NLDM table cannot
hold that history, and the table is of the cell right after a fast edge, which
is also how signoff's runs start it and how a ring drives it. The held states
for leakage are taken after the arcs, each over the window of the cell's
fastest edge at the smallest load or the in_bar wait, whichever is longer.

Energy check
------------

Signoff compares energy only within a factor of 1.35, so ``kurowire energy``
holds the boosted driver's rise plus fall energy at 1 us and 1 fF to 5%. Its
ngspice run starts the cell as signoff does, A low with V_BOOST_N at 1.75 VDD,
and makes two cycles of A at that slew into that load. Each level is held
twice as long as X and in_bar take to settle after either edge in a first
run with long holds, and the hold is doubled while a boosted node still moves
more than 0.5% of VDD over its last quarter. The supply charge of the second
cycle times VDD, less the library's leakage of each state over its time and
the load's CV2, is compared with the table. The second cycle starts from the
state that the cell's own edges leave, as every table point's edge does. The
first cycle, from signoff's start, is printed beside it, and at 0 C it reads
about 1 fJ less (run EN6 of ``reports/boost.md``). A corner whose library
leaves an edge out has no rise plus fall to check, and the check fails there.

Signoff begins each run with A low, so ``signoff/boost_cells.toml``, which
``signoff/sample_boost.toml`` and the release configuration
``signoff/boost.toml`` include, starts the cell in the state that a fast fall
of A leaves, which is the state the tables are of: V_BOOST_N at 1.75 VDD (the
probe run's boosted level at tt_025C_0v40; the window's corners hold 1.739 to
1.755 VDD in run E4) and V_BOOST_P at 0.

Working range and efficiency
----------------------------

``kurowire boost`` measures both at the 17 ladder corners and the nine
boost window corners (``reports/boost.md``).

The probe run is the cell driving the wire-only RC of ``w_met4_10mm``, with
every R scaled to the corner's temperature, into a second boosted driver. It
starts from the preset state with A high, and A falls, rises and falls again,
each level held for 20 edge times, which is longer than a ring half period.
The edge time comes from windows that grow by four until the far end crosses
mid-rail after both later edges.

A corner is inside the working range when, over the whole run, no junction is
forward biased by more than 0.3 V and no two terminals of a device are more
than 1.95 V apart, and the idle output at the end of each hold lies within
10% of VDD from its rail. The range thus holds each level for 20 edge
times, and a longer hold fails at the ladder corners named in Preset state
and start-up. Every MOS junction (body to drain and to source) and
every well diode is watched. The run includes the first edge after power-up,
in which V_BOOST_P is lifted above 0 before N4 pulls it back, so the forward
bias includes that start-up.

The efficiency is taken two ways at every corner inside the range:

* from the probe run: the swing of the boosted node over that of V_IN_BAR at
  its boost edge, on each side;
* from capacitance: C_boost is the boost capacitor alone, charge over voltage
  across the gate-to-plate swing that the probe run shows, and C_node is the
  cell with that capacitor removed and its node driven along the probe run's
  path, charge over the node's swing; efficiency is C_boost over their sum.

The two must agree within 0.03, and the probe efficiency must be at least
0.50; both are ``[[spec]]`` rows of ``signoff/boost_cells.toml``, whose bench
runs ``kurowire boost --bench`` on the netlist that signoff hands over, at
the sample's corner in CI and at every window corner in ``make signoff``. As a
second computation, C1 and C2 at 1.8 V across them and 25 C are held within
25% of the design table's W x L x Cox, with Cox from the kit's ``toxe`` and
``epsrox`` of each device (``tests/test_boost.py``).

Held input and ring start
-------------------------

``kurowire boost`` holds each input level and starts a ring of the cell at
the nine window corners, and signoff's bench does the same at each corner it
runs. Four ``[[spec]]`` rows of ``signoff/boost_cells.toml`` hold the
figures.

* Held input. The probe run's circuit starts from the preset state with A
  high. A falls in 1 us and is held low for 20 ms; in a second run it rises
  again in 1 us after 20 probe edge times and is held high for 20 ms. X must
  stay within 10% of VDD of its rail from 400 us after the edge to the end of
  the hold.
* Ring start. The enable NAND and eight boosted drivers, each into the
  wire-only RC of ``w_met4_10mm`` at the corner temperature, with no boosted
  node forced. One run starts from the DC state with the enable low, the
  other from a 1 us supply ramp with every node at 0 and the enable raised
  20 ms later. Each runs for 64 loop delays of eight probe stages after the
  enable, and the loop input must swing from below 20% to above 80% of VDD
  at least six times in that window.

The ``no_holder`` fault of ``signoff/sample_boost.toml`` takes NH and PH out
of a copy of the netlist, and ``hold_low`` must then fail.

Delay spread
------------

``kurowire spread`` times one stage of each driver at the nine window corners
(``reports/boost.md``). A driver of the same kind shapes the input edge; then
come the driver under test, the wire-only RC of ``w_met4_10mm`` with every R
scaled at the corner temperature, and the input of a third driver of the same
kind as the far-end load. The stage starts from the preset state with A high,
and A falls, rises and falls again with the probe run's timing, in windows
that grow by four until the far end follows both later edges within a quarter
of the hold. The delay is 50% at the driver's input to 50% at the far end,
taken at the second (rising) and third (falling) edges, so every measured
edge comes after a switch out of the preset state.

The spread is the greatest less the least delay over 0.38 and 0.42 V at 0 and
40 C, rise and fall apart, for the boosted driver and for
``kurowire__conv_drv``, whose output devices are the same N5 and P5 driven
straight from V_IN_BAR. The speed-up at a corner is the conventional delay
over the boosted one. The paper's figures (167.5 ns to 50.2 ns rise spread,
161.2 ns to 45.1 ns fall spread, 2.6 times speed-up at 0.4 V) are printed
beside them and are not limits.

As a second computation, OpenSTA times the same stage at tt_025C_0v40 with
the boost variant's Liberty and the wire in its 5-pi form at 25 C (the same
reduction that the reduce stage writes into SPEF), from the driver's input
pin to the far-end pin, with the shaping driver's input transition set to the
ngspice ramp's 20 to 80% time. The figure is printed beside ngspice's with
the error; a miss of 10% is said, and the gate on timed paths is the rings'.
A driver left out of that Liberty has no OpenSTA figure, and the table says
so. ``tests/test_spread.py`` holds OpenSTA's stage delay on a lumped wire to
the driver's own tables, looked up by hand at the shaping driver's output
slew, within 1% on each edge.
