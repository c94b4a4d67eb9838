Design review
=============

Every figure that kurowire publishes comes from its own ngspice runs, and a
cell is simulated with one netlist wherever its Liberty is compared. Before any
design work the plan was worked through concrete failing cases, and the plan
was changed as the table shows. Rows 1 to 15 are the findings of the design
review of the architecture. Rows 16 to 18 were found later by reading the plan
against the specification. Rows 21 to 24 and 26 come from the review of
the session runner, the locked corner table and the temperature scaling, and
rows 25 and 27 were found while building the bounds and the playback at
every locked corner. Rows 28 to 31 come from the review of the boosted driver
and the rings, which reran one of the sign-off's own decks and built a boosted
driver of its own; rows 29, 30 and 31 are rows 21, 22 and 26 of the plan's
design review. Rows 32 to 35 were found while the boosted driver was built,
and rows 36 to 39 while the boost window was characterised, each by a
simulation named in ``doc/boost.rst`` or ``reports/boost.md``. Row 40 is row
24 of the plan's design review, and row 41 was found while the rings were
drawn. Rows 42 and 43 are rows 22 and 23 of the plan's design review, and row 44 is its row 32. Row 45 was
found while the boosted driver's energy item was traced, and rows 46 to 50 are rows 27 to 31 of the plan's
design review, for the H-tree study. Row 51 was found by holding the boosted driver's input. The figures of
rows 1 to 27 are hand estimates, not simulations, and each case holds for the
plan as it was written.

A part marked "not built yet" stands on the pending list, which CI prints,
until it lands with its test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - r_buf2_m2 at tt_025C_1v80. OpenSTA timed Liberty made from the cell
       netlists of ``signoff extract``, but the ngspice ring came from Magic
       extracting the whole ring in place. The two extractions can be 15%
       apart and the cells make up about 90% of the period, so the 10% path
       bound would have compared two different circuits.
     - high
     - A cell has one netlist in every characterisation, playback, ring and
       sweep. Magic contributes only the wire-only RC between cell pins.
     - Every characterisation record
       (``build/lib/VARIANT/CORNER/record.json``) names each netlist file and
       its SHA-256. The rings stage holds each ring deck's netlist paths equal
       to the record's wherever one exists, and fails otherwise
       (``tests/test_rings.py::test_deck_netlists_equal_to_the_record``,
       ``test_deck_netlist_other_than_the_record_is_named`` and
       ``test_ring_takes_the_characterisation_netlists``); in CI the sample
       ring r_buf2_m2 is checked against the sample records at tt_025C_1v80
       and tt_025C_0v60.
   * - 2
     - r_inv4_m2. The receiver's pin capacitance was fitted into the reduced
       forms and then added a second time by OpenSTA and by the playback
       netlist, which made the ring about 7% slow. The reduction also needed a
       pin capacitance that no earlier stage wrote.
     - high
     - Forms are fitted to the wire alone with no load at the sink. C_L is
       used only in the moment test.
     - ``tests/test_reduce.py``: the uniform-line moments with and without
       C_L, and every form's total capacitance equal to the wire's. The
       5-pi playback against the full RC (``kurowire reduce``,
       ``reports/reduce.md``) has a median error of 0.003% on met2 and
       0.005% on met4.
   * - 3
     - 10 mm of minimum-width met2 driven by buf_8. A single Elmore pi is
       about 7% fast in delay and 15 to 20% off in slew. The plan both listed
       this form as a miss and gated it, and the lengths meant for playback
       did not exist.
     - high
     - The bound applies to every form that is written. A form that misses is
       not written and is listed with its measured error. Runs of 3 and 7 mm
       are drawn for playback only, and timing uses the 5-pi form.
     - ``kurowire reduce`` plays every form back on the 3 and 7 mm runs of
       both layers at tt_025C_1v80 and tt_025C_0v60. The Elmore pi misses by
       19.1% on met2 and 8.0% on met4, both on the receiver's input slew,
       is written into no SPEF and stands on the pending list
       (``reports/reduce.md``). The stage fails when a missed form is not
       listed or a passing one is.
   * - 4
     - Planted fault that divides the boost capacitor's width by ten. Both
       efficiency methods see the same narrow capacitor (about 0.19 each), so
       their 0.03 agreement still holds and the fault is not caught.
     - high
     - A design floor is added. The probe efficiency must be at least 0.50 at
       every boost corner, as a spec row, and C_boost must lie within 25% of
       W × L × Cox from the design table. The fault's build recharacterises
       the cell.
     - Boost stage, not built yet. Its ``[[fault]]`` entry must fail on the
       efficiency floor row.
   * - 5
     - Boosted driver at tt_125C_1v00. V_BOOST_N rises about 0.7 V above the
       n-well of P3 and P4, which sits at VDD, so the well junction clamps the
       boost while the 1.95 V device rule never trips.
     - high
     - The well of P3 and P4 is tied to V_BOOST_N, and N3 and N4 sit in an
       isolated p-well tied to V_BOOST_P. The working range is measured at
       each corner (junction forward bias at most 0.3 V, no device above
       1.95 V, outputs within 10% of the rails).
     - Boost stage, not built yet. A range table per boost corner in the
       boost report, with a test on each of its limits.
   * - 6
     - The whole boost window run in CI. That is 90 characterisation runs
       between 0.38 and 0.42 V, about 96 minutes on 2 cores before any
       refinement.
     - high
     - CI runs only the sample configurations. The boost window runs in
       ``make signoff`` on a release build, and CI gains
       ``signoff/sample_boost.toml`` (two own cells at one corner) once the
       boosted driver exists.
     - CI runs ``signoff/sample_rc.toml`` and ``signoff/sample_plain.toml``,
       and the CI time is recorded in ``reports/characterisation.md``. The
       boost sample comes with the boost stage, which is not built yet.
   * - 7
     - A CI sample with no bound on its worst case. Fourteen runs at the
       refinement caps take about 67 minutes on 2 cores, and a 0.40 V point
       run at the time step of a 1.80 V point costs a hundred times more.
     - high
     - The sample is named (buf_2 and inv_4 at tt_025C_1v80 and tt_025C_0v60,
       plain buf_2 at tt_025C_1v80, nand2_1 once the rings exist). A run has
       at most 300 transients, and each transient's stop time and step scale
       with its expected delay.
     - ``tests/test_spice.py::test_point_over_cap_fails_by_name`` tests the
       cap, and the cost of one transient at 1.80 and 0.60 V is recorded in
       ``reports/characterisation.md``.
   * - 8
     - Release build of 31 corners at the caps. It would take about 610
       minutes on 8 cores, and a later session may have only 2 cores and an
       empty work tree.
     - high
     - The ladder is cut to 0.40, 0.50, 0.60, 0.80, 1.20 and 1.80 V. The
       release must fit 150 minutes on 2 cores at the caps. The locked table
       (row 21) has 33 ``rc`` corners, so the runner keeps one ngspice session
       per cell, process and temperature to afford them.
     - The projected release time is recorded in
       ``reports/characterisation.md``. A timed release build needs every
       stage and is not built yet.
   * - 9
     - r_buf8_m4_10mm at tt_n40C_0v40. Counting periods and passes does not
       bound simulated time or memory, and eight periods at a 1 ps step come
       to about 1.7e7 steps and 80 GB of vectors.
     - high
     - Stop time and step come from the expected delay or period, time points
       per transient are capped by count, only measured nodes are saved and
       each plot is destroyed after it is read. A point that hits a cap is
       rerun once with a window four times longer and then fails by name.
     - ``tests/test_spice.py::test_point_over_cap_fails_by_name`` and
       ``tests/test_spice.py::test_failed_measure_is_error_and_not_cached``.
       The ring transient itself comes with the rings stage, which is not
       built yet.
   * - 10
     - A 2% change to one ring stage moved buf_8's load index and nand2_1's
       slew index at every corner, which voided about 186 cached runs. One
       failed measure also voided a whole grid.
     - medium
     - Index bounds are fixed per cell and corner in a generated table that is
       committed, rounded up on a 1-2-5 series. Results are cached per point.
     - ``tests/test_bounds.py::test_layout_change_leaves_bounds`` and
       ``tests/test_spice.py::test_one_failed_point_reruns_alone``.
   * - 11
     - r_buf2_m4 drawn as a serpentine at 10 um spacing. Each neighbour adds
       about 8.5% coupling on met4 and 2.5% on met2, and Magic's side halo of
       8 um reports none of it.
     - medium
     - Parallel runs are at least 40 um apart on met4 and 20 um on met2. Each
       ring is extracted a second time with a halo wider than the spacing,
       and coupling must stay below 1% of a run's capacitance. Magic's
       sidewall law falls only as 1/s, and by that law 25 um on met2 gives 2.5% a
       wire, so runs of two different wires are 80 um (met2) and 150 um
       (met4) apart, centre to centre; a wire's own two runs keep 25 and
       45 um.
     - Run L1 (``reports/rings.md``): every stage wire of the ten rings under
       1%, worst 0.864%. ``tests/test_rings_layout.py`` (spacing of every
       facing run, the shares and their limit, and the image-method second
       computation, whose miss stands on ``signoff/pending`` as
       ``wires:coupling_image``).
   * - 12
     - tt_025C_0v40 is a corner of both the ladder and the boost window, and
       both wrote the same Liberty path with different cells in it.
     - medium
     - The boost window is a variant of its own, written under
       ``build/lib/boost/``.
     - ``tests/test_liberty.py::test_two_variants_write_two_files``.
   * - 13
     - buf_2 left out at tt_025C_1v80 after a missed kit median. The ring
       that uses it cannot be timed, and a check that cannot run fails.
     - medium
     - A ring is timed at a corner only when all of its cells and its 5-pi
       form are written. Otherwise its row carries the ngspice period and the
       pending row that explains the gap.
     - ``tests/test_ring_sta.py::test_time_all_carries_the_gap`` (one cell
       missing from the corner's library, with and without the pending row
       that explains it) and ``test_a_library_or_cell_on_the_pending_list_is_not_timed``.
       Every ring has an ngspice period at every corner of its set whether
       or not a Liberty exists (runs G1 and G2), and run G4 times 177 ring
       corners and leaves 129 untimed, each with its pending row
       (``reports/rings.md``).
   * - 14
     - The li1, met1 and met3 resistors of the via stacks had no temperature
       coefficient, so a run at 125 C would scale them wrongly or stop.
     - medium
     - Coefficients are read for every layer that carries R
       (``res_generic_l1``, ``_m1`` to ``_m5``, ``mrcl1``, ``mrcvia`` to
       ``mrcvia4``), each with the card's own ``tref``. A layer with no card
       fails the run.
     - The wires stage gives every element of the wire-only RC its layer
       (mcon and via to via3 told by the tech file's contact resistances
       along each stack) and fails on an element whose layer cannot be told:
       ``tests/test_wires.py::test_unknown_layer_fails``. ``kurowire/thermal.py``
       reads the card of every layer and fails on a layer with none:
       ``tests/test_thermal.py::test_r_at_125_against_hand_value`` (one
       element per layer), ``test_unknown_layer_fails``,
       ``test_missing_card_fails`` and ``test_met4_r_at_125_against_ngspice``.
   * - 15
     - One sample configuration for both plain and extracted buf_2, although
       ``signoff`` takes one netlist per cell.
     - medium
     - Plain and extracted netlists get separate configurations.
     - ``signoff/sample_rc.toml`` and ``signoff/sample_plain.toml``, both run
       by ``make test``.
   * - 16
     - The boosted driver is characterised only between 0.38 and 0.42 V and
       0 to 40 C, although it must be characterised like the other cells from
       near-threshold up to nominal, with its efficiency at each supply. At
       tt_025C_0v60 it has no range, efficiency, table or listed miss, and a
       0.42 V supply can never find the 1.95 V upper limit.
     - high
     - The range and efficiency benches of the own cells run at every ladder
       corner as well. Each corner inside the range is characterised, and the
       others are listed with the figure that failed.
     - Boost stage, not built yet (pending row ``boost:all_corners``).
   * - 17
     - The two-moment ladder has five elements but only four conditions. For
       a uniform wire with R = C = 1 (m1 = 1/2, m2 = 5/24) and R1 = R2, the
       product of R1·C2 and C3 must be 1/12, but two numbers that add to 1/2
       give at most 1/16. Setting C1 = C3 forces the same split, and matching
       the next driving-point moment gives C1 = 0. A positive ladder exists
       only for R1 between 1/4 and 1/3 of R_path.
     - high
     - A fifth condition fixes R1 = 0.3 R_path and takes the smaller root for
       R1·C2. Where vias make the net non-uniform, R1 is searched for a
       positive solution.
     - ``kurowire/rcnet.py`` (``two_moment_ladder``) and
       ``tests/test_reduce.py`` on a uniform line. On the extracted nets the
       ladder met the bound at R1 = 0.3 R_path (``reports/reduce.md``).
   * - 18
     - The slew index was sized from the cell's own output slew, not from the
       slowest transition that reaches its input. In r_buf8_m4_10mm the last
       10 mm wire (about 1.6 kohm and 0.8 pF) gives the nand2_1 input a slew
       of 0.6 ns or more even from an ideal driver, while its largest slew index is about 0.2 ns at
       1.80 V. OpenSTA then extrapolates the table threefold, sign-off tests
       only points inside the table, and the 10% period bound hides one bad
       stage.
     - high
     - The largest slew is 1.5 times the greater of the cell's own output
       slew at its largest load and the slowest input transition in any chain
       or ring at that corner, wire included. A ring whose STA slew or load
       leaves a table fails.
     - ``lib/index_bounds.csv`` and its generator ``kurowire/bounds.py``,
       tested by ``tests/test_bounds.py::test_slew_bound_takes_wire_input``.
       The bounds run for the sample corners (``kurowire bounds --corners
       tt_025C_1v80,tt_025C_0v60``, recorded in
       ``lib/index_bounds_basis.csv``) showed the case. For nand2_1 at tt_025C_1v80 the own output
       slew at its largest load is 0.13 ns, which gave a 0.2 ns index under
       the old rule, while the slowest input (buf_8 through 10 mm of met4)
       arrives at 1.21 ns, so the index now ends at 2 ns.
       The ring check comes with the rings stage, not built yet (pending row
       ``rings:index_range_check``).
   * - 19
     - Found while building the sample. At tt_025C_0v60 the tables of buf_2
       (falling output) and inv_4 (both edges), and buf_8's rising table at
       tt_025C_1v80, reached the cap of 300 transients with a midpoint still
       missed by more than the 2.5% that triggers a split. The knee of the
       slew table runs diagonally across the grid, and buf_8's delay crosses
       zero at the largest slews, where only the 2 ps floor applies, so each
       split costs a whole row and column.
     - medium
     - The 2.5% trigger stays. Splits are ranked by the miss over the
       specification's bound, a pass spends at most half of the transients
       left, and a cell splits both axes only when their predicted misses lie
       within a factor of two. A table is written only when every simulated
       midpoint lies within the specification's bound (5% or 2 ps), and the
       worst midpoint of each table is recorded. With one session per cell a
       transient became cheap, so the caps were raised to 1200 transients a
       table and 24 points an axis. buf_8's rising table at tt_025C_1v80,
       which missed by 2.08 times the bound at 300 transients, meets it with
       800 transients and 19 by 18 points.
     - ``tests/test_characterize.py`` (``choose_splits``, ``bound_ratio``),
       ``tests/test_grid.py`` (axis choice); the worst midpoints in
       ``reports/characterisation.md`` (run C1); signoff's between-point arcs
       in ``signoff/sample_rc.toml`` and the release configurations
       (``reports/release.md``).
   * - 20
     - Found while building the sample. With the smallest index at the
       largest over 100, buf_2 at tt_025C_1v80 started at 50 ps, while
       nand2_1 drives the first stage of a ring directly with an edge of
       about 20 ps, so OpenSTA would have extrapolated below the table.
     - medium
     - The smallest index is the smaller of the largest over 100 and the
       least slew or load met in any chain or ring over 1.5, rounded down on
       the 1-2-5 series.
     - ``tests/test_bounds.py::test_lower_bound``.
   * - 21
     - The corner table held 4 of the 16 corners for which the kit ships
       sky130_fd_sc_hd Liberty, although the kit median applies at the
       shipped corners, and it was spelled out in the corner module, so a
       ladder supply changed from 0.80 to 1.6 V passed every test. At
       tt_n40C_0v40 no kit cell settles within 10% of its rails (buf_2's
       high output stops at 60% of VDD), so that corner would hold an empty
       library.
     - high
     - The corner table is locked in ``signoff/chains.limits.toml`` (33
       ``rc`` corners, the -40 C ladder from 0.50 V) and
       ``signoff/chains_plain.limits.toml`` (the 16 shipped corners), copied
       unchanged from the lock. ``kurowire/corners.py`` reads both and spells
       out only the sample and the boost window. A file that is missing, a
       corner with no name or a garbled one, and a name that disagrees with
       its own process, supply or temperature fail with the path and the
       corner.
     - ``tests/test_corners.py::test_variant_corners_are_the_locked_table``,
       ``test_sample_corners_are_locked_corners`` and
       ``test_bad_locked_table_fails_with_path_and_corner``; ``signoff lock``
       prints LOCK PASS.
   * - 22
     - A session opened at 1.80 V and moved to 0.60 V with ``alterparam vdd``
       kept the input ramp and the side inputs at 1.8 V, because the deck
       wrote them as numbers. buf_2 read 136.2 ns instead of 165.2 ns, and
       the cache would have stored that value under the key of a correct
       deck.
     - high
     - The bench deck opens unpowered, and every point sets the supply, each
       held input, the input ramp (``alter @vin_a[pwl]``) and the load. The
       cache key is the deck exactly as the session sourced it, the point's
       commands, the included files outside the kit, the model path and the
       ngspice version.
     - ``tests/test_session.py::test_session_moved_in_supply_matches_session_opened_there``
       (1e-6) and ``test_cache_key_holds_the_point_commands``.
   * - 23
     - A ``reset`` per point reloads the circuit, which cost 65 ms of the
       150 ms a point took, put the release near 29,900 s of one core, and
       dropped a ``stop after`` count cap.
     - high
     - Points change the circuit with ``alter`` alone and no ``reset`` is
       sent. ``stop after`` is set once when the session opens, so ngspice
       itself stops a transient at the cap of time points, and the point then
       fails like a failed measure. Temperature and process get a session of
       their own, because a ``reset`` after ``option temp`` leaves the devices
       at the temperature the deck was sourced at.
     - ``tests/test_session.py``: ``test_point_over_the_cap_is_stopped_by_ngspice``,
       ``test_temperature_needs_a_new_session``,
       ``test_session_and_batch_deck_agree_to_the_printed_digits`` and
       ``test_point_after_a_failed_one_is_unaffected``. ``make bench`` and the
       release build give the cost (``reports/release.md``).
   * - 24
     - The kit's ss tables are slower than ngspice on the kit's own models,
       by a median of 15 to 23% for buf_2 on the kit's SPICE and 7.5 to 10.8%
       on the extracted netlist, so buf_2 would miss the 10% median at
       ss_100C_1v40, and the CI sample held only tt corners.
     - medium
     - No bound is widened and ``unlike_kit`` is not set, because these are
       the kit's own corners. A corner that misses is left out of its
       configuration and listed with its median, and the gap is reported as a
       finding about the kit. An ss corner joins both CI samples.
     - The kit median at every shipped corner in ``reports/release.md``
       (``make signoff``); the ss corner in ``signoff/sample_rc.toml`` and
       ``signoff/sample_plain.toml``.
   * - 25
     - Found while building the index bounds at every locked corner. The
       first ``kurowire bounds --corners all`` found no output edge of
       buf_2 at tt_025C_0v40 within its longest probe window of 16 us (a
       step into 10 fF), and with windows to 1 ms nand2_1's rising output at
       tt_n40C_0v50 gave a delay of 535 us and no 80% crossing, so the
       bounds of those corners could not be made.
     - medium
     - The probe's windows grow by four up to 1 s. A probe that finds no
       edge in the last window still fails by name.
     - ``kurowire bounds --corners all`` (``lib/index_bounds.csv``, every
       locked corner of the five kit cells).
   * - 26
     - The second computation of a scaled R ran the kit's
       ``res_generic_m4`` card at ngspice's TNOM of 27 C, while the card's
       ``tref`` is 30 C. At 125 C that reads 0.75% high, so the check would
       either fail or need a wider tolerance.
     - medium
     - The bench sets ``.option tnom=30``, the card's own ``tref``, and the
       check holds 0.1%. The project scales every R itself and never relies
       on a ``tc1`` on a bare ngspice resistor.
     - ``tests/test_thermal.py::test_met4_r_at_125_against_ngspice``: 2e-7
       from the hand value with the option, and more than 0.5% off without
       it.
   * - 27
     - Found while playing the forms back at tt_n40C_0v50. The window was
       sized from the driver's index slews of up to 50 ms, so the first
       run put 1 to 6 time points on 13 of the 16 falling edges at the
       receiver (80 to 400 us long) and read the full RC's falling slew up
       to 28.7% off.
     - medium
     - Every transient counts the accepted time points inside each receiver
       edge. An edge with fewer than 10 is run again with a step of a
       twentieth of its fastest measured slew, and one still short fails the
       stage.
     - ``tests/test_reduce.py`` (edge resolution at 9 and 10 points, the
       refined window); ``kurowire reduce`` (``reports/reduce.md``).
   * - 28
     - buf_8 at ff_100C_1v95, rising delay between grid points (slew 5023 ps,
       load 105.3 fF). The project ran ngspice in its default mode, while the
       kit's ``spinit`` and the sign-off set ``ngbehavior=hsa``. The table read
       4.769 ps, our converged default-mode runs 5.04 to 5.11 ps and
       signoff's deck 1.448 ps, and the item had been listed as signoff's
       time step. In the kit's mode the same deck reads 1.201 ps at a 1 ps
       step, so the step cost only 0.25 ps. buf_2 at ff, 1.8 V, 10 fF and a
       0.1 ns ramp reads 96.38 ps in the default mode and 95.47 ps in hsa.
     - high
     - Every ngspice run of the project writes the ``set ngbehavior`` line of
       the kit's ``spinit`` into a ``.spiceinit`` in its own run folder, which
       ngspice reads before any deck and instead of one in HOME. The cache key
       holds the mode, and a session or batch run whose log reports another
       mode, or none, fails by name. The release was rebuilt and signed off
       again, and the ``tool:`` row is gone.
     - ``tests/test_mode.py``: a log without the kit's mode fails, a session
       that reports none fails by name, the cache key holds the mode, a batch
       run ignores a ``.spiceinit`` in HOME, and buf_2 at ff reads 95.47 ps
       within 0.2%. Runs R7 to R10 (``reports/release.md``): the table now
       reads 0.871 ps against signoff's 1.448 ps, and ``chains_plain`` is
       SIGNOFF PASS.
   * - 29
     - Boost capacitor as an nfet in inversion with its body at VGND: about
       0.47 efficiency at tt_000C_0v38 with no other node capacitance and 0.37
       with 20 fF, so the floor of 0.50 fails at every cold window corner and
       the fault that divides the capacitor's width by ten has no passing row
       to turn into a failing one.
     - high
     - C1 to C4 work in accumulation in wells of their own at V_IN_BAR (pfets
       in an n-well on the N side, nfets in an isolated p-well on the P side),
       and C1 and C2 are sized for about 70% at 0.40 V and 25 C.
     - Run E1 (``reports/boost.md``): 0.70 to 0.78 at every window corner. The
       ``boost_width`` fault of ``signoff/sample_boost.toml`` fails
       ``spec:eta_probe_n`` on a value in every CI run.
   * - 30
     - ``abc -liberty`` refuses a library of fewer than three function
       classes, and the boost libraries would hold two buffers.
     - medium
     - Every library of variant ``boost`` holds nand2_1 and inv_4, the sample
       too. The mapping itself comes with the rings.
     - ``tests/test_boost_variant.py`` (each cell of the variant in the
       committed sample); run W6 (``reports/boost.md``), every cell at every
       window corner; Yosys mapping stands on the pending list.
   * - 31
     - The boosted driver holds only one DC state: with A low, V_BOOST_N has no
       DC path once P4 is off, so a bench that starts from an operating point
       starts from an arbitrary boosted level. Found further here: from the
       preset levels themselves both output devices conduct, and signoff's
       logic check read X at 0.393 V with A low at tt_025C_0v40.
     - medium
     - Every bench starts the cell from its preset state and switches once
       before it measures. ``signoff/sample_boost.toml`` starts the cell in
       the state it holds with A low (V_BOOST_N at 1.75 VDD, V_BOOST_P at 0),
       because signoff begins each run with A low.
     - ``tests/test_boost_variant.py`` (the preset start and single switch);
       ``sample_boost``'s logic and arcs checks pass in CI, and run W6 passes
       the logic check at all nine window corners.
   * - 32
     - The kit's parasitic diode cards carry a series resistance of about
       1e-9 ohm on the anode. A pw2dn whose p-well is fed from 0.4 V through
       1 Mohm at zero bias reads 0.21 V, and at other sizes ngspice finds no
       operating point, so a well on V_IN_BAR or V_BOOST_P would leak
       tens of nanoamperes that do not exist.
     - high
     - The generator copies the kit's three cards into the netlist without
       ``rs`` and ``trs``.
     - ``tests/test_owncells.py``: the copy holds a floating p-well at its
       feed and the kit's card does not.
   * - 33
     - With N4 at minimum width, V_BOOST_P took 20 to 50 us at 0.40 V and
       25 C to return to 0 after the edge that lifts it, longer than a ring's
       half period of about 12 us, so the next rising edge's slew moved by
       22% with the time since the last edge.
     - high
     - N4 is five times wider and C2 1.5 times wider to keep its efficiency.
       The slew now moves by under 2% for holds of 4 to 50 us.
     - Design runs D1 and D2 (``reports/boost.md``).
   * - 34
     - The characteriser first switched an own cell's input at the measured
       edge's slew. After a 5 us edge V_BOOST_P is boosted to -0.285 V instead
       of -0.300 V, and the following falling edge's slew read 10% over
       signoff's run of the same point, which starts the cell from its A-low
       state and switches it in 50 ns.
     - medium
     - The switch out of the preset state takes the fastest slew of the
       index. An NLDM table cannot hold the history of the edge before, so
       the table is of the cell after a fast edge.
     - Design run D3 (``reports/boost.md``); the arcs check of
       ``sample_boost`` passes in CI, 46 of 46 items.
   * - 35
     - ``kurowire__conv_drv`` in the boost window: its index reaches 0.5 to
       5 ms of input slew (its own falling slew into 2 pF is 488 us at
       tt_025C_0v40, ``lib/index_bounds_boost_basis.csv``), and there the
       falling delay crosses zero along a diagonal of the table. Near zero
       the bound is 2 ps, while a hand estimate from the curvature of run
       W1's final falling table at tt_025C_0v40, read back from its cache,
       gives a bilinear miss of about 6 ns between slews 8 us apart where the
       delay turns from positive to negative.
     - medium
     - None in the design, as at tt_n40C_0v50: one edge crosses zero at any
       trip point once the input edge outlasts the cell's own, and the
       specification allows a wider bound of at most twice its own. The
       falling edge is left out alone at all nine corners and listed with
       its miss, 2.45 to 27.87 times the bound after 1133 to 1192
       transients; the rising edge is written. ``sample_boost`` cannot be
       SIGNOFF PASS with the whole cell in it.
     - ``signoff/pending`` (``characterize:kurowire__conv_drv/...``); runs W1
       and W4 (``reports/boost.md``); a listed miss in
       ``tests/test_boost_variant.py``.
   * - 36
     - ``kurowire__boost_drv`` at 0 C and at tt_040C_0v38 holds X low with A
       low only while V_BOOST_N stays boosted, because P5's gate is preset to
       0 and P5 conducts, as in the paper. At tt_000C_0v38 V_BOOST_N falls
       from 0.656 V at 100 us to 0.472 V at 4 ms and X rises from 0.3 mV to
       88 mV. The characteriser held each state for four times the largest
       slew index, 1 ms there (the enable NAND's 491 us slew into the
       driver), and its corner probes waited their whole window after the
       first switch, so the cell was left out at four corners in run W1.
     - high
     - The held states come after the arcs, over the window of the cell's
       fastest edge at the smallest load, and an own cell's corner probe
       waits the least that settles after the first switch, from four times
       that switch's slew up by fours. In run W4 the cell is written at all
       nine corners; its falling table at tt_000C_0v38 still misses (8.82
       times) and is left out alone.
     - Runs W1 and W4 and hand run D4 (``reports/boost.md``);
       ``tests/test_boost_variant.py`` (held-state wait, corner probe wait).
   * - 37
     - Signoff's ``start`` key takes one expression for every corner, so
       ``signoff/boost.toml`` starts the cell with V_BOOST_N at 1.75 VDD at
       all nine window corners, where the A-low state holds 1.739 to 1.755
       VDD (run E4).
     - low
     - Kept: the start level is at most 0.011 VDD from the state the cell
       holds, and the first edge of every run boosts the node afresh.
     - Run W2 (``reports/boost.md``), the logic and arcs checks at each
       corner.
   * - 38
     - ``kurowire__boost_drv`` at tt_025C_0v38: every own-cell table point
       waited the window of the opposite edge at its own slew before the
       measured edge, up to about 1 ms for the slowest slews. V_BOOST_P
       decays meanwhile (from -0.274 V after 92 us to -0.186 V after 1 ms),
       and signoff's run of the falling slew at 87.95 us and 563 fF read
       6.98 us against the table's 8.06 us (+15.5%, run W2). On signoff's
       own deck the falling slew reads 6.97, 8.37 and 10.96 us after holds
       of 92 us, 300 us and 1 ms (hand run D5).
     - high
     - The first switch is ten times faster than the fastest slew of the
       index, and each point waits only the window of the index's fastest
       slew at the point's load. The falling edge still depends on the
       hold: with the short wait the same item reads 6.254 us against
       signoff's 6.979 us (-10.4%, run W5), and at tt_040C_0v42 a grid
       point of the falling slew reads +7.0%. Those two falling edges are
       left out and listed; no one hold fits every history.
     - Runs W2, W4 and W5 and hand run D5 (``reports/boost.md``);
       ``tests/test_boost_variant.py`` (the wait of each grid point, the
       first switch); ``signoff/pending``.
   * - 39
     - ``kurowire__conv_drv``'s pin capacitance at tt_025C_0v40 read 8.32 fF
       falling and 5.77 fF rising (run K3), against signoff's 5.99 fF (run
       S6, 1.39 times).
       The pin current of a 100 us edge at 0.4 V is a few picoamperes, and
       the trapezoidal rule rings on it: a hand run of the same edge with
       the step at a twelfth of the ramp read 5.6 to 8.3 fF as the ramp
       went from 17 to 333 us, and 5.7 to 6.2 fF with Gear (hand run D7).
     - medium
     - The own cells' bench integrates by Gear, as the held-state deck
       already did and as signoff's decks do. Kit cells keep their bench,
       whose cache the release holds.
     - Runs K3, S6 and W4 (``reports/boost.md``), and ``sample_boost`` in CI
       (pin capacitance within 1.35 times for every cell).
   * - 40
     - Ring stop time and step were to come from the direct chain runs. Those
       are the inversion sweep's tt ladder corners only, so 16 of the 33
       ``rc`` corners and 8 of the 9 boost window corners had no source, and
       kurowire__boost_drv had none at all.
     - medium
     - The rings stage makes its own one-stage runs at every ring corner, in
       the ring's variant, and takes the stop time and step from them.
     - Run G1 (``reports/rings.md``): the ring table has an ngspice period or
       a named working-range failure at every corner of each ring's set.
       ``tests/test_rings.py`` (stop time and step, the doubling of a short
       run and its limit).
   * - 41
     - clkbuf_4's A input in a ring: the mcon landed on li1 two .mag units
       from the pin's poly contact, and extresist merged it with the li1 into
       one 10.4 ohm resistor (9.3 ohm expected) in a trial extraction of
       r_clkbuf4_m2 before run L1, so the stack's layers could
       not be told and the ring did not extract.
     - low
     - A stage's input takes its mcon at least 12 .mag units from any contact
       under the pin's li1. The wire cells keep their landings.
     - Run L1; ``tests/test_rings_layout.py`` (R of every stage wire against
       the hand value).
   * - 42
     - ``abc -liberty`` on a library of buffers and inverters stops with
       "Library with only 2 cell classes cannot be used". sample_plain held
       buf_2 only, and sample_boost two X = A cells.
     - high
     - Every written library holds nand2_1 and inv_4, the CI samples too
       (sample_plain gained both). A library with fewer than three function
       classes is mapped with a ``techmap`` file from its own function
       strings, with the same proof; a library of buffers alone fails by
       name.
     - ``kurowire map`` on every Liberty that CI writes (``make test``);
       ``tests/test_mapping.py`` (``test_abc_refuses_the_two_class_library``,
       ``test_two_class_library_maps_through_techmap_and_is_proved``,
       ``test_planted_wrong_function_fails_the_proof``).
   * - 43
     - The cut ring in OpenSTA with SPEF in the uncut ring's names: "Warning
       1650: net n2 not found", the last stage's wire dropped (about 1,570
       ohm and 0.76 pF for 10 mm of met4), the last stage read 0.158 ns
       instead of 0.260 ns and the slew at the cut 0.022 ns instead of
       0.166 ns.
     - high
     - The reduce stage writes each ring's SPEF in the cut netlist's names,
       with the output port as the loop net's sink, and the NAND's B pin
       capacitance is ``set_load`` on that port. Every timing pass fails on
       any warning or an unannotated driver.
     - ``tests/test_ring_sta.py`` (the cut netlist and its SPEF read with no
       warning and no driver unannotated, and a SPEF without the loop net
       refused); every ring timed in run G3.
   * - 44
     - The 13 extracted shipped corners that miss the kit median were put down
       to the kit without a cause. The kit's ss and ff tables follow the older
       ``libs.tech/ngspice`` model set, not the combined set that the release
       uses.
     - medium
     - A study characterises the five extracted cells at the 16 shipped
       corners on the older set, in a build folder of its own, and reports
       both medians side by side. The release keeps the combined set, and the
       13 corners stay left out and listed with both medians.
     - Runs MS1 to MS3 (``reports/release.md``): on the older set 15 of the
       16 corners meet the median, ff_100C_1v95 misses at 10.75%.
       ``tests/test_kit.py`` and ``tests/test_configs.py`` (the model set's
       library, the study configurations, and the refusal of another set
       outside a study).
   * - 45
     - An own cell's measured edge began while in_bar, the input inverter's
       output, still charged the boost capacitors after the first switch: at
       tt_000C_0v42 the rise point waited 9.05 us and in_bar was at 0.866 VDD
       when its edge began. The rise energy read 12.85 fJ against 19.5 fJ
       from a settled cell, and the held leakage was taken the same way.
     - high
     - Every switched point and held state measures in_bar when it starts and
       fails outside 2% of VDD of its rail. Each table point waits 1.5 times
       the in_bar settling of the arc's corner probes, where that is longer
       than the first switch's window. ``kurowire energy`` holds the rise plus
       fall energy to 5% of a settled cycle of A in ngspice.
     - Hand run D8 and runs W9 to W11 and EN1 to EN3 (``reports/boost.md``):
       the check at +50.43% on the former library and within -3.42% to
       +0.81% after, and ``signoff/boost.toml`` SIGNOFF PASS.
       ``tests/test_boost_variant.py`` (the in_bar band just inside and past
       at either rail, the wait from the probes) and ``tests/test_energy.py``.
   * - 46
     - The second computation compared the sigma of each sample's global skew
       with the formula for the skew between two sinks; with equal level sigma
       the first is about half the second, so a correct tree fails a 20% check.
       Level benches that varied one driver alone also missed the carry of its
       slow edge into the next stage's delay.
     - high
     - The pair skew over sinks that share only the root is the compared
       statistic, and the global skew is reported only. Each level's bench
       holds the next level's drivers with their nets at nominal and takes
       sigma through to their outputs.
     - ``tests/test_htree_stats.py`` (pair and global skew of made-up
       arrivals against hand values, the latest and earliest picked in both
       orders); the second computation of run HT3 (``reports/htree.md``).
   * - 47
     - Every pfet_01v8_hvt of clkbuf_4 loads with ``delvto`` of -14.0 mV from
       the kit's model card, so an ``alter`` to the shift alone would throw it
       away and move a stage by tens of percent.
     - high
     - Each session reads every instance's loaded ``delvto`` and sets loaded
       plus shift. |V_T| is measured for every device model in any tree.
     - ``tests/test_variation.py`` (a sample with every z at zero reproduces
       the nominal run, the loaded -14.0 mV kept, a planted wrong instance
       name fails); the |V_T| table of run HT3.
   * - 48
     - No rule set the root clock's edge spacing. A clkbuf_4 into a 3 mm net at
       0.40 V is at 75% of VDD 200 us after its input edge, so a fixed clock
       would cut the swing while every sink still crosses 50% and reads fast.
     - high
     - The root's half period is three times the nominal tree's latest 98%
       settling after a root edge. Every sample checks every driver output's
       98% swing before the next edge, and a miss reruns with every edge time
       doubled, at most twice, then fails by name.
     - ``tests/test_htree_stats.py`` (a made-up partial swing fails),
       ``tests/test_htree_runs.py``; the rerun count of run HT3.
   * - 49
     - At 0.40 V a ramp input misses the slow tail of a real edge. The clkbuf
       tree's path, each level driven by a straight ramp of the nominal tree's
       own slew at its input, sums 10.13% fast falling and 3.26% fast rising
       (run HT2); the boost tree's sums are +1.06% and +0.11% (run HT7), the
       conv tree's -2.79% and -0.26%.
     - medium
     - The class of clkbuf paths falling at tt_025C_0v40 takes the
       specification's widest bound of 20% (the path bound on top of the ramp
       error), set in ``kurowire/htree_runs.py`` before the timed-path gate ran
       on any full tree. One hand OpenSTA timing of the full clkbuf tree, at
       a 2 us input slew while the OpenSTA script was written, was on hand
       then (676.9 us falling). Every other class keeps 10%.
     - The ramp comparison of run HT2 and the timed paths of run HT4
       (``reports/htree.md``).
   * - 50
     - The budget priced the conv and clkbuf trees at the boost tree's cost a
       sample, while their edges are about a hundred times slower.
     - medium
     - Each tree's clock and step come from its own nominal run, and sessions
       take 40 samples. ``reports/htree.md`` gives each tree's cost, and a
       missed budget stands on the list.
     - The cost table of run HT3.
   * - 51
     - Held, a boosted node decays, N5 and P5 both conduct and X leaves
       A's rail; the ring stalls at 0 C.
     - high
     - NH and PH, an inverter from V_IN_BAR, hold X.
     - Spec rows hold_low to ring_start_ramp; run E4.
