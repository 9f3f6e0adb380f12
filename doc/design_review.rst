Design review
=============

The plan was reviewed once before design work began, by three reviewers who
had no part in writing it. Each review looked across the whole design for one
kind of failure: ordinary operation, limits and mode changes, or budgets. The
ten serious findings are listed below with the fix that went into the design
and the test or run that covers it in this first landing. If you change one of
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
     - Not built yet (contour). The index grids are read from each corner's
       header, covered by ``tests/test_header.py``.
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
       −(supply + 0.1 V) to +0.3 V. A refused point is logged as a solver
       miss. A unit test is placed at a transmission gate's steady state.
     - Not built yet (solver).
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
     - Not built yet.
   * - 7
     - CI could not fit in 60 minutes.
     - One ngspice session per bisection cost 162 model loads (25 minutes)
       for the sample contours alone, and each job used one core.
     - Serious (CI over budget)
     - One session per task runs all of its searches, and tasks are spread
       over every core. CI rebuilds only what the Liberty needs (s∞, h∞, the
       45° ray and the tables) and runs the other checks on one slew pair.
       Every CI step has a measured row.
     - ``doc/ci_budget.rst``
   * - 8
     - The fault entries re-characterised cells that CI never built.
     - contour_edge_swap needs a dfrtp_4 contour and latch_setup_rising a
       dlxtp_1 contour, each about 30 minutes of one core per corner.
     - Serious (CI over budget)
     - Contour results are committed under ``results/``, so the writer
       faults replay without ngspice. Faults that need new runs use one slew
       pair and the rays that show the shift.
     - The ``results/`` CSV is committed for dfxtp_1. Faults are not built
       yet.
   * - 9
     - Two faults were not caught on a value.
     - Signoff only checks that a constraint is long enough, so a latch setup
       written as setup_rising still passes, and a writer patch leaves the
       contour points unchanged.
     - Serious (wrong Liberty accepted)
     - Constraint playback reads each written group back. The pulse at the
       written (S, H) must pass and the pulse 2 ps inward along 45° must
       fail.
     - Not built yet.
   * - 10
     - Contour agreement spent most of its 3 ps bound on resolution.
     - The dense sweep's 2 ps steps and the 6.43° crossing of fixed hold
       rows let a 4 ps contour shift read as 2 ps and pass.
     - Serious (fault missed)
     - The dense sweep runs along the same ray in 2 ps steps over ±12 ps and
       then bisects to 0.25 ps. The bound is 3 ps along the ray. Fault arcs
       and transistors are chosen where the shift is at least 6 ps.
     - Not built yet.

Cases from the second review
----------------------------

A second review of the plan found four more cases. One is fixed in this
landing, and the rule for each of the others is part of the design.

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
     - Side states built, playback not built yet (it comes with the contour)
     - The largest setup and the largest hold are written separately, entry
       by entry, as
       ``tests/test_characterise.py::test_side_states_give_the_larger_setup_and_hold_apart``
       checks in both orders. The written pair must pass in every allowed
       side state, and the inward failure test is applied to each state's
       own contour point.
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
     - Not built yet (contour)
     - The lower end is r0 = max(0, −(s∞ + h∞ + one full data ramp) /
       (cos θ + sin θ)). It must fail before bisection starts, and a passing
       lower end is an error.
