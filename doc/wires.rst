Wires
=====

Each wire cell is drawn and extracted by ``kurowire wires``. The cells are
listed in ``magic/wire_cells.csv``: one run on met2 or met4 at minimum width,
at 0.5, 1, 2, 5 and 10 mm for fitting and 3 and 7 mm for playback only. The
repeater is buf_2 below 5 mm and buf_8 from 5 mm up, and the same cell sits
at both ends.

Layout
------

``kurowire/layout.py`` renders ``magic/wire_cell.tcl.j2`` for each cell and
runs Magic in batch mode with the kit's ``sky130A.magicrc``. The repeaters
are the kit's own layouts, placed by ``getcell`` and renamed ``drv`` and
``rcv``. A via stack of single-cut contacts (mcon, via, and via2 and via3
for met4) stands on each pin, and the run joins the two stacks with a short
jog on its own layer where the pins differ in height.

Each stack stands on plain li1 of the pin's own shape, found from the kit's
``.mag`` file. We avoid diffusion and poly contacts under the mcon because
``extresist`` then merges the li1 and the mcon into one resistor, and the
mcon's layer can no longer be told. A pin that is only a pad around its poly
contact (the A pin of buf_2) takes the mcon on its label.

The ``.mag`` files are written afresh from the template on every run and are
not committed.

Extraction recipe
-----------------

The cell is extracted whole, repeaters included, with the ``ngspice()``
style, then ``ext2sim`` and ``extresist`` with simplification off. Four
things make this work.

- ``extresist`` crashed on a cell that held only wire, so the repeaters stay
  in the cell and are cut out of the network afterwards.
- ``extresist`` resolves only nets that hold a port. The first run label is
  therefore made a port. Without it, the run was left without resistance.
- A straight run is a single Magic tile and would come out as one resistor.
  Sixty labels along the run each become a node, which splits it into 61
  segments. Labels on each layer of the stacks keep every contact a resistor
  of its own.
- ``extract path .`` keeps the repeaters' ``.ext`` files in the run folder,
  out of the kit.

``kurowire/extract.py`` then reads the ``.res.ext`` network and the net's
capacitance from the top cell's ``.ext`` file. Label ties below 0.01 ohm are
merged. The network is cut at the li1 foot of each stack, which is the end of
the mcon resistor that the repeater's pin reaches, and only the biconnected
block that joins the two feet is kept. The repeaters' own li1 and poly fall
outside it, because in every simulation the cells come from their own
netlists.

Each element gets its layer by walking up the stack from each foot. An
element whose resistance equals the next contact's tech value within 2% is
that contact, and everything between contacts is the metal of that level.
A stack that does not reach the run layer fails the run, and so does a
network that is not a chain of series and parallel elements.

Magic gives the net's capacitance as one figure. We spread it over the run's
segments in proportion to their drawn length, half to each end node. The
stacks carry no capacitance of their own in this model, so their share sits
on the run next to them.

Outputs
-------

Each cell's folder under ``build/wires/`` holds the Tcl script, the ``.mag``
file, Magic's files, the wire-only RC as a SPICE subcircuit
(``NAME.rc.sp``, with the layer in each resistor's name) and as JSON
(``NAME.rc.json``). ``wire_table.csv`` and ``wire_findings.csv`` cover all
cells of the run.

Findings
--------

r and c per unit length of each cell are compared with the nominal, minimum
and maximum tech LEFs and with the kit's resistor card at the drawn width.
A difference above 2% of the nominal value is a finding: a result, not a
failure. A missing source value or an unparsed LEF line fails the stage.
The findings of the full table and what they mean are in
``reports/wires.md``.
