Design review
=============

The plan was reviewed once before design work began, by three reviewers who
had no part in writing it. Each review looked across the whole design for one
kind of failure: ordinary operation, limits and mode changes, or budgets. The
ten serious findings are listed below with the fix that went into the design
and the test or run that covers it. If you change one of
these areas, run the covering test before you commit.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 10 26 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - The pass rule needed an output edge.
     - With GATE falling, dlclkp_2 leaves GCLK low, and edfxtp_1 with DE
       falling and D ≠ Q holds Q. Every skew failed, so s∞ or h∞ could not
       be written.
     - Serious (constraint missing)
     - An output that should stand passes while it stays within 10% of its
       rail. An output that switches must stay at its new rail to the end of
       the run. Windows of standing outputs are measured by excursion.
     - Each task takes its outcome (rise, fall, or standing low or high)
       from the cell's next-state function. The tests in
       tests/test_windows.py cover dlclkp_2 with GATE falling, edfxtp_1
       with DE falling, the latch's Q after it closes, and an excursion
       0.1 mV either side of 10% of the supply at both rails.
       test_standing_and_latch_searches_in_ngspice runs the three cases in
       ngspice.
   * - 2
     - The ray bracket of 0 to 400 ps broke at slow slews.
     - Plain dfxtp_1 at tt with a 0.01 ns clock and 1.5 ns data puts the ray
       origin at S + H ≈ −310 ps, so the 6.43° and 83.57° rays still fail at
       400 ps. The ss corners ship slews up to 5.0 ns.
     - Serious (outer rays lost)
     - Index grids are read from each corner's header. A ray starts at
       r0 = max(0, −(s∞ + h∞ + one full data ramp) / (cos θ + sin θ)), where
       the pulse has vanished (case 4 below). Its upper end is r0 + 400 ps +
       two full data ramps and may double at most four times. A ray with no
       passing end is recorded as no crossing and never reported.
     - The rays of decks/flop_search.sp, judged again in Python
       (``windows._rays``), with the cases in ``tests/test_contour.py``: r0
       either side of zero, a lower end that passes, a ray with no crossing
       and the refused variants. ``test_overlapping_ramps_peak_where_they_meet``
       runs pulses whose ramps overlap in ngspice. The plain dfxtp_1 at
       0.01/1.5 ns now crosses on every ray, the 6.43° ray at 464.6 ps. The
       index grids are read from each corner's header, covered by
       ``tests/test_header.py``. ``onsetcontour pending`` fails CI on a ray
       with no crossing that stands on no pending row.
   * - 3
     - A failed measure inside an ngspice control loop read as a pass.
     - A ``meas ... when`` that never crosses prints "failed!" and leaves no
       vector (or the last run's), the loop takes its else branch and
       ngspice exits 0. Points where Q never changed passed, so s∞ came out
       too low.
     - Serious (optimistic setup)
     - A sentinel is set before every transient and each point prints one
       line. Python decides pass or fail, a missing line or sentinel fails,
       the exit code is never trusted, and the loop's decisions are checked
       against Python's.
     - ``tests/test_spice.py::test_output_that_never_switches_fails`` and
       ``tests/test_spice.py::test_loop_decisions_checked``
   * - 4
     - The device tables left out transmission gates held off by a full
       supply.
     - In dfxtp_1 with CLK high, X17 (special_nfet_01v8) sits at
       Vgs = −1.8 V against a grid that started at −0.1 V, so the solver
       refused every cell at its steady state.
     - Serious (solver unusable)
     - Vgs and Vds span ±(supply + 0.1 V) and Vbs runs from
       −(supply + 0.1 V) to +0.3 V, mirrored for a p-channel device so that
       its source can sit a full supply below its n-well. A refused point is
       logged as a solver miss. A unit test is placed at a transmission
       gate's steady state.
     - The tables are built (``onsetcontour devices``).
       ``tests/test_device_roundtrip.py::test_transmission_gate_held_off_reads``
       reads an n- and a p-channel table at four held-off states, and table
       playback's point "held off, gate a supply low" compares one with
       ngspice. The solver names every refused point with its device, nodes
       and time (solver round, case 2).
   * - 5
     - Mode changes kept the wrong reference.
     - ss_125C_1v60 took the header of ss_100C_1v60 and wrote 100 C. The
       reference sweep of an extracted job read the plain netlist (CLK to Q
       179 ps against about 265 ps). The cache key missed the netlist
       contents.
     - Serious (wrong corner or netlist)
     - A borrowed header gives only thresholds, units, derate, waveform,
       grids and the degrade percentage. Temperature, supply and names stay
       the job's own. The reference sweep uses the job's netlist by hash, CI
       extracts both cells, and the cache key holds the contents of every
       included file.
     - ``tests/test_header.py`` (a borrowed header keeps the job's corner),
       ``tests/test_liberty.py`` (the 125 C corner keeps its own temperature
       and name) and
       ``tests/test_spice.py::test_cache_key_holds_included_files``.
       ``.ci/run`` extracts dfxtp_1 and dlclkp_2 with Magic before it
       rebuilds the sample, and each extraction is compared with the kit's
       netlist device by device (``tests/test_netlist.py``). The reference
       sweep and the ``.temp`` check of a 125 C deck are not built yet.
   * - 6
     - The timed-path check could not match a Liberty that holds equal-slack
       values.
     - At 0.01/0.01 ns the equal-slack point lies 20 to 30 ps beyond s∞ and
       h∞, so the transistor-level and OpenSTA slacks differ by more than
       10% of a path of about 180 ps.
     - Serious (check fails on a good library)
     - The equal-slack offset is measured by ngspice at the path's own slews
       and subtracted from the transistor-level slack. The result must be
       within 10% of the path, and the raw difference is printed.
     - The offset (S_eq − s∞, H_eq − h∞) is measured by the contour and
       written to ``reports/NETLIST/CORNER/CELL.contour.md`` for every task.
       The two-flop design and the timed path check are not built yet
       (``onsetcontour:path_design`` on the pending list).
   * - 7
     - CI could not fit in 60 minutes.
     - One ngspice session per bisection cost 162 model loads (25 minutes)
       for the sample contours alone, and each job used one core.
     - Serious (CI over budget)
     - One session per task runs all of its searches, and tasks are spread
       over every core. CI rebuilds only what the Liberty needs (s∞, h∞, the
       45° ray and the tables) and runs the other checks on one slew pair.
       Every CI step has a measured row.
     - ``doc/ci_budget.rst``: a clean-clone run of 721ad72 took 2857 s on
       two cores, with the 45° ray of every rebuilt search, contour
       agreement, constraint playback and the three faults.
   * - 8
     - The fault entries re-characterised cells that CI never built.
     - contour_edge_swap needs a dfrtp_4 contour and latch_setup_rising a
       dlxtp_1 contour, each about 30 minutes of one core per corner.
     - Serious (CI over budget)
     - Contour results are committed under ``results/``, so the writer
       faults replay without ngspice. Faults that need new runs use one slew
       pair and the rays that show the shift.
     - The contour points, delay tables and capacitances of every cell are
       committed under ``results/``, and ``onsetcontour liberty`` writes the
       Liberty from them without ngspice. The contour_edge_swap and
       latch_setup_rising faults rebuild one library that way and run
       constraint playback of the falling pulse at the 0.01/0.01 ns pair
       only. master_length runs contour agreement on one ray (falling data,
       6.43°) of the subset that CI already sweeps, and kit_index_only plays
       one interval of one pulse (doc/checks.md, Faults).
   * - 9
     - Two faults were not caught on a value.
     - Signoff only checks that a constraint is long enough, so a latch setup
       written as setup_rising still passes, and a writer patch leaves the
       contour points unchanged.
     - Serious (wrong Liberty accepted)
     - Constraint playback reads each written group back. The pulse at the
       written (S, H) must pass and the pulse 2 ps inward along 45° must
       fail.
     - ``onsetcontour check playback`` in CI, with
       ``tests/test_contour_check.py``. The faults contour_edge_swap and
       latch_setup_rising in ``signoff/plain.toml`` must make it fail.
   * - 10
     - Contour agreement spent most of its 3 ps bound on resolution.
     - The dense sweep's 2 ps steps and the 6.43° crossing of fixed hold
       rows let a 4 ps contour shift read as 2 ps and pass.
     - Serious (fault missed)
     - The dense sweep runs along the same ray in 2 ps steps over ±12 ps and
       then bisects to 0.25 ps. The bound is 3 ps along the ray. Fault arcs
       and transistors are chosen where the shift is at least 6 ps.
     - ``onsetcontour check agreement`` in CI for the plain and the
       extracted dfxtp_1, with ``tests/test_contour_check.py``. The
       master_length fault doubles the length of X7, which moved the
       equal-slack setup by 11.9 ps (rising data) and 26.0 ps (falling data)
       in a run at 0.01/0.01 ns.

Cases from the second review
----------------------------

A second review of the plan found four more cases, and a run found a fifth.
Four are fixed, and the rule for the other is part of the design. Cases 6
to 8 were found in the landed library and its decks, and are fixed. Cases 9
to 11 were found by a first run on a clean clone with an empty HOME and two
cores, and are fixed. Case 12 was found by the first table playback, and is
fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 12 42

   * - No.
     - Case
     - Where
     - Status
     - What the project does
   * - 1
     - The kit's constraint pairs come from layout, but findings would judge
       them against plain contours that are about 40% faster. An unsafe kit
       pair could then be reported safe.
     - Findings
     - Not built yet
     - Findings judge kit pairs only against contours from extracted
       netlists. Cells with only a plain netlist stay on the pending list for
       findings until they are extracted.
   * - 2
     - Writing the larger setup and the larger hold over the side states and
       then demanding that 2 ps inward fails rejects a correct model.
     - Constraint playback
     - Fixed
     - The states' rays leave one common origin, the larger s∞ and the
       larger h∞ over the states, and the written entry is the outermost 45°
       crossing among them (``characterise.outermost``, tested with unequal
       radii in both orders in ``tests/test_characterise.py``). That point
       lies on one state's contour and beyond the others' along the same
       ray, so the written pulse passes in every state and the pulse 2 ps
       inward fails in the outermost one, which is what constraint playback
       demands.
   * - 3
     - The output load for the 10% push-out limit was never fixed, so decks
       at different loads disagreed.
     - Constraint runs
     - Fixed
     - Every constraint run (d∞, s∞, h∞, windows, and later the contours and
       check decks) uses the smallest load index of the cell's delay table,
       where the 10% limit is tightest. For dfxtp_1 at tt_025C_1v80 this is
       0.5 fF. ``tests/test_windows.py::test_load_is_the_smallest_delay_index``
       covers the choice.
   * - 4
     - The ray search started at S + H = 0, where a slow pulse can still be
       captured.
     - Contour
     - Fixed
     - The lower end is r0 = max(0, −(s∞ + h∞ + one full data ramp) /
       (cos θ + sin θ)). It must fail before bisection starts, and a passing
       lower end is an error.
   * - 5
     - The plan took (s∞, h∞) to fail because both sides sit at their limit
       together. A run of the plain dlxtp_1 with rising data at the 1.5/0.5 ns
       pair showed the origin passing: its return edge overlaps the capture
       ramp, and the D-to-Q delay came out at 283.41 ps against a limit of
       283.76 ps, below the 283.71 ps of the setup search alone.
     - Contour
     - Fixed
     - Where r0 is 0 and the origin passes, the origin is the ray's point,
       written with status "origin". The contour is searched only where the
       setup and the hold each meet their own limit, because signoff checks
       each written constraint on its own. A passing lower end at the
       vanished pulse (r0 > 0) is still an error.
       ``tests/test_contour.py::test_origin_that_passes_is_the_point`` and
       ``test_origin_status_that_the_points_do_not_show_is_an_error``.
   * - 6
     - The written constraints were right at the index points and optimistic
       between them. The equal-slack offset bends with data slew (28 ps at
       0.01 ns, 100 to 230 ps once the two ramps of the pulse overlap), so
       bilinear reading of the kit's 3 × 3 index fell short of the contour.
       Unseen-point playback of the plain dfxtp_1 library landed at 4445aa5
       found t* up to 10.00 ps, and the extracted one beyond 12 ps.
     - Liberty
     - Fixed
     - ``onsetcontour check unseen`` (``onsetcontour/unseen.py``) is an
       accuracy gate in CI with a bound of 3 ps, and slews are added to the
       constraint index where it misses, each at the geometric mean of the
       interval that holds the missing pair (``slews.split`` and
       ``slews.next_points``), the data axis first. Four rounds added four to
       eight data slews per job and one clock slew for edfxtp_1 (README,
       Constraint index). The kit's points stay in the index. The kit_index_only fault writes
       dfxtp_1 on the kit's index alone and must fail the gate. The lookup
       (``onsetcontour/interpolate.py``) is tested off the grid, in the last
       interval, on grid lines and just outside in
       ``tests/test_interpolate.py``, and against OpenSTA's own lookup in
       ``tests/test_sta_interpolation.py``.
   * - 7
     - With slow data the pulse at the lower end of the hold bracket had its
       return ramp start exactly where its capture ramp ended, a repeated PWL
       time that ngspice warns about.
     - Search deck
     - Fixed
     - At that one point the deck starts the return ramp one 10 fs grid step
       later. The active clock edge stays where it was, so every other point
       of the search runs exactly as before. An earlier try that moved the
       clock edge instead shifted h∞ of edfxtp_1's DE pin (D low, Q high,
       falling data, 0.01/1.5 ns) by 0.14 ps and was dropped.
       ``tests/test_geometry.py`` walks every slew pair of every corner, the
       added data slews included, and fails without the step.
   * - 8
     - Two delay arcs tried fewer side states than their ``when`` allows: the
       sdfxtp_1 CLK-to-Q arc never had SCD high with SCE low, and the clear
       arc never had D low.
     - Delay tables
     - Fixed
     - Both arcs try every level of their free side inputs, and the slowest
       state is written entry by entry (``tests/test_tables.py``).
   * - 9
     - ``onsetcontour characterise`` with no option rebuilt the whole sample
       with windows and every ray, hours on two cores, and wrote over the
       committed results, reports and Liberty.
     - Command line
     - Fixed
     - With no option it runs dfxtp_1 at tt_025C_1v80 (plain) and writes under
       build/characterised/. ``--sample`` runs the fixed sample, and only
       ``--in-place`` writes over the committed files; an ``--out`` that names
       the project's root is refused. Before the sessions start the run says
       how many there are and how many the cache holds, and each one that ends
       prints "k of N". ``tests/test_repair.py`` holds each refusal and the
       count.
   * - 10
     - A check given an unreadable input still wrote its report (window
       playback wrote "0 of 4 windows" over the committed one), every check
       rewrote its report on every run, and run from another folder the
       checks made a stray reports/ and build/ there.
     - Checks
     - Fixed
     - Inputs are read before any session, and a read that fails ends with
       one line and no report. A report, and a Liberty file, is written only
       when its content differs from the file's other than in the line that
       names the run and the elapsed seconds (``project.write_report``).
       Every default folder is the clone's own, found from the installed
       package, and a package installed outside a clone refuses. Each check
       takes ``--out`` for its reports.
   * - 11
     - Garbled inputs ended in tracebacks or in messages that named no file,
       a row with an extra field was read silently, short cell names were
       refused, and the plain and the extracted library of one cell at one
       corner shared a name.
     - Readers, Liberty
     - Fixed
     - The CSV reader refuses a file that is not text, a header that differs
       from the expected columns and a row whose field count differs, naming
       the file and line; a capacitance file must hold one row for each input
       of the cell. Short names resolve to the one full name, and a cell that
       the project does not characterise is refused with the six before any
       netlist is written. The library name holds the netlist kind
       (onsetcontour_plain_tt_025C_1v80_CELL), and OpenSTA reads both
       dfxtp_1 libraries together without a warning.
   * - 12
     - The model's junction capacitance jumps where its junction voltage
       crosses zero (the drain of pfet_01v8_hvt w=1 l=0.15 from 0.155 to
       0.248 fF). One 0.1 V grid cell that the jump crosses was read up to
       30% off, and three of the eight dfxtp_1 devices failed table
       playback at the point in the last or first interval of every axis.
       Subtracting a junction table taken at the terminal voltages left four
       failing, because a conducting device's junction sits up to 74 mV from
       its terminals behind the series resistances, so the jump moves off the
       Vds = Vbs diagonal with the current.
     - Device tables
     - Fixed
     - The capacitance table holds each terminal's capacitance less its
       junctions, as ngspice took them at that point. The junctions have 1-D
       tables against their own voltage, 20 mV apart from 0.1 mV either side
       of zero, and a 3-D table gives that voltage (the model's own Vbs and
       Vds behind the series resistances). The reader adds the junctions
       back and reads each side of zero from its own points, so the jump
       lands where ngspice puts it. All eight devices then pass.
   * - 13
     - Read between the kit's clock slews, dfxtp_1's setup and hold slid
       along the contour from the pair's own equal-slack point, up to 8.4
       times the bound.
     - Constraint index
     - Fixed for dfxtp_1
     - Unseen playback bounds both; clock slews added.

Fourth round
------------

A fourth review read the plan with the work items that extend it and found
five serious cases. The two below concern the CI budget and the predicted
brackets of the rebuild, and are fixed. The other three (side states,
findings, timed paths) belong to parts that the pending list names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 26 24

   * - No.
     - Finding
     - Failing case
     - Fix in the design
     - Covered by
   * - 1
     - CI could not fit 60 minutes on 2 cores, and the sample grew by
       itself.
     - The rebuild spent about 49 transients a task on bisections from
       brackets hundreds of ps wide, 9,500 of the run's 12,322 CPU seconds
       at b33f5eb. The sample was every committed library at tt, so each
       new extraction would have joined it.
     - Limits and rays are bisected on a fixed 0.25 ps grid, and the
       rebuild starts each bisection from a bracket one grid step either
       side of the committed crossing (``--predict results``). The sample is
       a named list of six jobs (``cli.SAMPLE``), and the ``[[rebuilt]]``
       entries of ``signoff/plain.toml`` and ``signoff/extracted.toml`` name
       their files. Delay rows and unseen pairs share sessions.
       ``.ci/run`` prints the CPU seconds of every step.
     - The clean-clone runs of ``.ci/run`` on 2 and 8 cores in
       ``doc/ci_budget.rst``, each step with its wall and CPU seconds, and
       the rebuild benchmark
       (reports/plain/tt_025C_1v80/rebuild_benchmark.md). signoff's rebuilt
       check holds the predicted rebuild to the committed Liberty, which the
       wide search wrote.
   * - 2
     - A predicted bracket that ran out of doublings ended the search.
     - A one-step bracket doubled four times reaches 4 ps, short of the
       6 ps or more that master_length moves the contour, so that fault
       would have stopped on the count limit and not on a value.
     - After four doublings the search falls back to the wide bracket,
       whose search alone may end in "no crossing". A passing end of a
       predicted bracket is a counted miss, and only a passing r0 of the
       wide bracket is an error. Python replays each bracket from its
       points.
     - ``tests/test_brackets.py``: a crossing inside the bracket, just past
       each end (one doubling), far past each end (four doublings, then the
       wide bracket), a passing predicted lower end, a ray clamped at r0,
       records that disagree with the points, and missing or garbled
       committed files. Its ngspice case shifts each prediction of two
       dfxtp_1 tasks and gets the committed points. The master_length patch,
       run by command through the predicted rebuild, fell back to the wide
       bracket and stopped on a moved s∞ (doc/checks.md, Faults).

Solver round
------------

Building the transient solver against ngspice on the plain dfxtp_1 at
tt_025C_1v80 found four serious cases in the device tables and the solver
equations, each shown by an ngspice run of the same stimulus.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 26 24

   * - No.
     - Finding
     - Failing case
     - Fix in the design
     - Covered by
   * - 1
     - Terminal capacitances to ground leave out the coupling between
       terminals.
     - With each terminal's own capacitance grounded, the solver's settled
       clock-to-Q of rising data was 147.7 ps against ngspice's 168.0 ps
       (−12%).
     - The capacitance deck measures the gate, drain and source block of
       the capacitance matrix (three copies a gate voltage, the other
       terminals held through 0 V sources), and the bulk row and column
       follow from charge conservation. The same settled delay then read
       168.1 ps, and 169.9 ps once the solver stepped on charges (case 4).
     - ``tests/test_device_tables.py::test_bulk_row_and_column_by_hand``,
       table playback of the bulk capacitance against ngspice's own bulk
       copy, and solver agreement.
   * - 2
     - A grid of ±(supply + 0.1 V) is too narrow for the solver.
     - In ngspice at 10 ps edges, a_27_47# overshoots to 1.98 V, the node
       between X10 and X2 is bootstrapped to 2.28 V and a_1017_47# falls to
       −0.34 V, so devices see Vds of 2.28 V and a forward Vbs of 0.48 V.
       The solver stopped at the first clock edge.
     - Currents span ±(supply + 0.6 V), capacitances add points at 0.25,
       0.4 and 0.6 V past the supply, and Vbs runs to 0.5 V forward. A
       Newton iterate that leaves the tables halves the step, and a
       converged point outside them stops the run with the device, its
       nodes and the time.
     - ``tests/test_device_tables.py::test_current_axis_reaches_past_the_bootstrapped_nodes``
       and ``tests/test_solver.py::test_a_device_outside_its_table_fails``.
   * - 3
     - Taking the drain current to leave through the source moves the drain
       junction's leakage onto the source node.
     - The node between X10 and X2, held only by pA leakage, settled at
       0 V in the solver and at 1.80 V in ngspice, and the next clock edge
       pushed it to −0.5 V, off the tables.
     - The current deck reads the source's own 0 V source as well, the
       tables hold both currents, and the solver returns their sum through
       the bulk.
     - ``tests/test_device_tables.py::test_currents_land_gate_fastest``
       with a source current that differs from the drain's, and solver
       agreement on falling data.
   * - 4
     - Stepping on C·dV does not conserve charge on a floating node.
     - With capacitances in place of charges, the same node drifted within
       one clock cycle.
     - Charges are integrated from the capacitance matrix when the tables
       are loaded, and the solver steps on them.
     - ``tests/test_solver.py`` (RC ramp against its hand solution) and
       solver agreement.

Bracket round
-------------

Found while the solver's own search was put in front of the contour search
(issue 11), on the plain dfxtp_1 at tt_025C_1v80, 0.01/0.01 ns.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Evidence
     - Fix in the design
     - Covered by
   * - 1
     - The bulk axis ran 0.5 V forward, and the solver's search reaches
       setup skews where a p-channel source rises further.
     - At setup skews from 105 to 200 ps (D rising) the solver stopped with
       pfet_01v8_hvt w=0.42 at Vbs −0.50 V; ngspice runs of the same points
       put the node a_561_413# at 2.29 to 2.31 V under the 1.8 V n-well.
     - The bulk axis runs 0.7 V forward.
     - ``tests/test_device_roundtrip.py::test_round_trip_keeps_units_axes_and_names``
       and ``onsetcontour check brackets``.
   * - 2
     - A bracket of one grid step cannot hold a solver crossing, whose
       measured error is 0.5 ps.
     - The agreement record gives crossing errors of −0.50, +0.50, +0.50
       and 0.00 ps.
     - A prediction carries its first reach in grid steps, one more than
       the crossing error in whole steps (3 for 0.5 ps); the deck and its
       Python replay run from reach steps below the prediction to reach − 1
       above it, and double as before.
     - ``tests/test_brackets.py::test_a_wider_first_bracket_gives_the_wide_search_point``,
       ``tests/test_brackets.py::test_a_wider_bracket_in_ngspice_gives_the_committed_points``
       and ``tests/test_solver_search.py``.
   * - 3
     - The solver's own search costs more CPU than the ngspice transients it
       saves.
     - ``onsetcontour check brackets`` on 8 cores: 481 and 488 solver
       transients in 8 batches each, 128 and 131 CPU s, for the rise and
       fall tasks; ngspice then ran 45 and 43 transients. The benchmark
       (``python3 -m onsetcontour.benchmark --brackets`` at a1e6464) gives
       15.74 CPU s a bisection with brackets against 6.04 by ngspice alone.
     - Not fixed: open on signoff/pending under
       ``onsetcontour:solver:brackets``.
     - Nothing yet.
