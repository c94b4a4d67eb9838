Reduced wires
=============

``kurowire reduce`` turns the wire-only RC of every wire cell into the three
forms of the architecture, writes SPEF for OpenSTA and plays each form back
in ngspice against the full RC.

Moments
-------

The moments of the sink's transfer function come from the conductance
matrix of the net with the driver node held, by sparse LU, so loops that
Magic leaves in a net need no special case. We write the transfer function as
H(s) = 1 - m1 s + m2 s^2 - ..., so m1 is the Elmore delay. R_path is the
sink's voltage for one ampere in with the driver grounded. No load is put at
the sink: OpenSTA adds the receiver's Liberty capacitance and the playback
adds the receiver's netlist.

Forms
-----

========== ============================== ==================================
Form       Network                        Matched with no load at the sink
========== ============================== ==================================
elmore     C_near, R_path, C_far          total C and m1
two_moment C1, R1, C2, R2, C3             R_path, total C, m1 and m2
npi5       five sections of R_path/5      R_path and total C
========== ============================== ==================================

The two-moment ladder has five elements and four conditions. The fifth fixes
R1 at 0.3 R_path and takes the smaller root of x (m1 - x) = (m1^2 - m2)
R_path / R2 for x = R1 C2, which on a uniform line gives C1 of about 4% of
the total. A positive ladder exists only for R1 between a quarter and a third
of R_path on a uniform line. Where a net is not uniform, R1 is searched from
0.20 to 0.34 of R_path, nearest 0.3 first. A fit that needs an element of
zero or less raises an error that names the net and the form, and no form is
given a default.

Playback and the gate
---------------------

Each form is placed between the driver's and the receiver's own netlists, the
files that the Liberty was characterised from, and compared with the full RC
between the same netlists. The compared figures are the delay from the
driver's input to the receiver's input, 50% to 50%, and the receiver's input
slew, 20 to 80%, for both edges. The points are the 3 and 7 mm runs of both
layers at the sample corners, with four input slews a run and corner drawn
from a fixed seed inside the driver's index bounds and clear of every index
value.

On each layer a form is written only when every point lies within the
specification's bound of 5% or 2 ps, whichever is larger. A form that misses
is written into no SPEF and must stand on ``signoff/pending`` as
``reduce:FORM/LAYER`` with its worst point. The stage fails when a missed
form is not listed, or when a listed one passes.

SPEF
----

SPEF follows IEEE 1481 in ps, fF and ohm, with the instance and pin names of
a Verilog netlist written for each wire cell (``drv`` driving net ``w`` into
``rcv``). The full RC is written too. OpenSTA reads each set with the
sample's ``rc`` Liberty through ``sta/read_check.tcl``, and any Warning or
Error line, or a wire whose driver is not annotated, fails the stage. Until
the metal temperature coefficients are built, R is at the extraction's
temperature and each SPEF says so in its header.
