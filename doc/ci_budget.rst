CI budget
=========

The specification bounds ``.ci/run`` at 60 minutes on a 2-core machine, and no CI run lands past 120 minutes.
Every step of ``.ci/run`` prints its wall time and the CPU seconds of every process it waited for, ngspice
sessions under the worker pools included, read from the shell's own ``/proc`` entry. The table gives both for a clean
clone of 53e2ba9 with an empty ``HOME``, the whole run pinned to two cores of this otherwise idle 8-core machine with
``taskset -c 0,1`` (2026-12-25, 13:48 to 14:41 UTC), beside the same run of ebc0112 (2026-12-24, 22:38 to 23:14
UTC). The run of 53e2ba9 was green in 3149 s (52.5 minutes, 5993 CPU s), 451 s inside the bound, and left the clone
as it was committed. It found the pip packages already in the Python installation and installed no Debian package.
The unseen-point playback of the plain and the extracted dfxtp_1 takes 1583 s of it, half the run: at every unseen
pair it runs the t* sweep and the searches of s∞, h∞ and the 45° crossing (doc/checks.md, Unseen-point playback).

The run of 7167011 under the same conditions (2026-12-25, 13:13 to 13:45 UTC), the commit before the extracted
unseen-point playback joined ``.ci/run`` again, was green in 1854 s and 3466 CPU s. Its steps ran faster than the
same steps of 53e2ba9: the tests 278 s, the device tables 297 s, the rebuild 349 s and the plain unseen-point
playback 548 s, against 345, 377, 429 and 626 s. The same code on the same two cores thus took up to 27% longer in
one run than in the other, and a run that is that much slower again than the run of 53e2ba9 would pass the bound.
The ebc0112 run differed afterwards from its commit in six reports, whose findings moved with the Liberty that
ebc0112 had written again; they were committed after the run. A 2-core run of d4a31c2, before the budget work,
was green in 3818 s and 6695 CPU s. The 8-core clean-clone run of 37e7558 (2026-12-25, 03:17 to 03:32 UTC) was
green in 900 s and 4346 CPU s with 1115 tests.

.. list-table::
   :header-rows: 1
   :widths: 48 13 13 13 13

   * - Step
     - 53e2ba9, wall (s)
     - 53e2ba9, CPU (s)
     - ebc0112, wall (s)
     - ebc0112, CPU (s)
   * - Debian packages (git, patch)
     - 0
     - 0
     - 0
     - 0
   * - Tools and PDK present
     - 0
     - 0
     - 0
     - 0
   * - Tool versions
     - 1
     - 1
     - 1
     - 1
   * - Tests (README's command: ``python3 -m pytest -v -n auto`` on two xdist workers; 1214 tests at 53e2ba9, 1028 at ebc0112)
     - 345
     - 603
     - 281
     - 552
   * - Extract dfxtp_1 and dlclkp_2 with Magic
     - 3
     - 2
     - 2
     - 3
   * - Device tables of dfxtp_1 at tt_025C_1v80 (16 sessions)
     - 377
     - 688
     - 358
     - 659
   * - Table playback, plain
     - 7
     - 7
     - 9
     - 8
   * - Solver agreement, plain
     - 43
     - 70
     - 38
     - 70
   * - Solver brackets, plain
     - 42
     - 73
     - 92
     - 174
   * - Rebuild the sample (``--limits-only --origins results --predict results``; 36 sessions of the plain and the extracted dfxtp_1 at 53e2ba9, 71 sessions of five plain cells and the extracted dfxtp_1 at ebc0112)
     - 429
     - 841
     - 822
     - 1630
   * - Rebuild the plain corner headers
     - 2
     - 2
     - 2
     - 1
   * - Rebuild the extracted corner headers
     - 2
     - 2
     - 2
     - 2
   * - Window playback, plain
     - 46
     - 88
     - 42
     - 81
   * - Contour agreement, plain
     - 45
     - 88
     - 42
     - 76
   * - Constraint playback, plain
     - 14
     - 25
     - 44
     - 81
   * - Window playback, extracted
     - 44
     - 86
     - 37
     - 72
   * - Contour agreement, extracted
     - 44
     - 82
     - 34
     - 66
   * - Constraint playback, extracted
     - 15
     - 28
     - 10
     - 19
   * - Unseen-point playback, plain (dfxtp_1: 96 pairs, t* and the equal-slack searches, 24 sessions, at 53e2ba9; dfxtp_1 and dlxtp_1, t* alone, 8 sessions, at ebc0112)
     - 626
     - 1228
     - 144
     - 280
   * - Unseen-point playback, extracted (dfxtp_1: 128 pairs, 32 sessions, at 53e2ba9; t* alone, 4 sessions, at ebc0112)
     - 957
     - 1881
     - 116
     - 227
   * - Mapping check
     - 1
     - 1
     - 2
     - 2
   * - ``signoff run signoff/plain.toml`` (with its five faults)
     - 72
     - 138
     - 54
     - 101
   * - ``signoff run signoff/extracted.toml`` (with its fault at 53e2ba9)
     - 33
     - 58
     - 3
     - 6
   * - Pending list guard
     - 1
     - 1
     - 1
     - 1
   * - Whole run
     - 3149
     - 5993
     - 2136
     - 4112

Allowances
----------

Each step's 2-core wall time above is its allowance. A change that makes a
step slower measures the whole run on 2 cores again before it lands. A new
step, such as the playback at ss_n40C_1v60, ss_125C_1v60 and ss_100C_1v60
that the corner work asks for, joins ``.ci/run`` only with a measured 2-core
time and only while the sum stays within 60 minutes. At 53e2ba9 the sum
leaves 451 s, less than the spread between two runs of the same commit, so a
step that costs more than that runs by command, with its report committed and
a row here naming it, until another step is made cheaper. Solver agreement
and solver brackets joined ``.ci/run`` while the sum was still over the
bound, because each is an accuracy gate that must fail CI when missed. Their
measured 38 s and 92 s stand above.

The tests step runs the suite on pytest-xdist (``python3 -m pytest -v -n auto``)
with one worker for each core of its CPU affinity, two under
``taskset -c 0,1``. In the clean-clone run of ebc0112 above it took 281 s on
2 cores for 1028 tests. The clean-clone run of 6c4aecb on all 8 cores of the
machine took 165 s for 1013 tests, one of which failed there (the hand count
of ray transients, on results that a predicted search had written) and passes
since the sample was written again with the wide bracket. The suite alone, without the pip install, was measured
from clean clones with no build/ folder, pinned with ``taskset -c 0,1`` while
other work ran ngspice on the machine's other six cores. No test failed or
was skipped in any of these runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 13 13

   * - Command
     - Commit
     - Passed
     - Wall (s)
     - CPU (s)
   * - ``python3 -m pytest -v``
     - d4a31c2
     - 878
     - 409
     - 523
   * - ``python3 -m pytest -v``
     - c8ac279
     - 887
     - 384
     - 493
   * - ``python3 -m pytest -v -n auto --durations=40``
     - c8ac279
     - 887
     - 278
     - 552
   * - ``python3 -m pytest -v -n auto``
     - c16e565
     - 887
     - 273
     - 534

c16e565 changes only the README and doc/checks.md against c8ac279. The runs
at d4a31c2 and c8ac279 set ``ONSETCONTOUR_WORKERS=2``, which equals the core
count. The serial runs kept 1.28 cores busy on average and the parallel runs
1.95 and 1.99, so a parallel run is bound by its CPU time. The nine added
tests cover the worker count, the pool share and the cache write.

The rebuild
-----------

At 53e2ba9 the rebuild runs 36 ngspice sessions: 32 search sessions that hold
the 288 search tasks of the sample (both data edges at every slew pair of the
constraint index of the plain and the extracted dfxtp_1, the two cells of the
sample since the other plain cells left the tt library), two delay sessions and
two capacitance sessions. In the run above the 288 tasks took 2016 transients,
7.0 a task and 2.00 a bisection, and all 864 bisections started from a
predicted bracket, none of which missed.

At ebc0112 the rebuild ran 71 ngspice sessions: 54 search sessions that hold the 504
search tasks of the sample (both data edges at every slew pair of the grown
constraint index, in every side state of every constrained pin of the five
written plain cells and of the extracted dfxtp_1), 11 delay sessions, one
for every arc and side state of a cell with all its slews, and one
capacitance session a job. Each search task finds s∞ and h∞ and then the 45°
ray, and ``--predict results`` starts every bisection from the committed
crossing and the 0.25 ps grid step below it. In the run above the 504 tasks
took 3522 transients, 7.0 a task and 2.00 a bisection, at both commits. 1506 of the 1512
bisections started from a predicted bracket (the other six are dlxtp_1 rays
whose committed point is the origin), and none missed. signoff's rebuilt
check then found the rebuilt Liberty equal to the committed one, which the
wide search wrote. At ebc0112 the rebuild took 1630 CPU s, 0.46 CPU s for each
of the 3522 search transients with the delay and capacitance sessions and the
model loads counted in, against 2823 CPU s and 0.80 s in the 2-core run of
d4a31c2, 0.58 times as much. The delay sessions gained from the 10 ps step
as the search did.

Before this change the rebuild ran 137 sessions (54 search sessions, 77 delay
sessions of one slew each and 6 capacitance sessions), about 49 transients a
task from brackets hundreds of ps wide. At b33f5eb the clean-clone run took
1965 s on 8 cores and 12,322 CPU seconds, 9500 of them in the rebuild. At
bdbedc2 the run took 2019 s on 8 cores, the rebuild 1340 s of it. The last
2-core run before this change, at 721ad72 under ``taskset -c 6,7`` and before
the constraint index grew, took 2857 s, the rebuild 2374 s of it.

The rebuild ran the same 3522 transients at cd9f689 as at bc3f335 and took
4701 CPU s against 3778, while the unseen-point playback of dfxtp_1 and
dlxtp_1 took 703 against 752. The time a transient takes on this machine
therefore varies by up to a quarter between runs on the same cores, and a
difference of that size between two runs says nothing about the code.

CPU seconds on this machine read about a quarter higher when all eight
cores are busy. The search session of dfxtp_1 with falling data at the
0.5 ns clock slew (8 tasks, 80 transients) ran for 68 s inside the 8-core run
at 48af3cb and took 54.7 s of CPU when run again alone on one core of the idle
machine. Compare CPU seconds of runs at the same core count only.

Where the time goes
-------------------

The solver's work added 167 s to the 2-core run: its agreement step takes
77 s, two pool jobs of 13 ngspice transients and 33 solver transients each
plus the inverter, and its device tables grew from 333 to 423 s, because the
capacitance decks measure the coupling block of each device over a grid that
reaches 0.6 V past the rails and each current session reads the source's
current too. Saving only the printed vectors in the capacitance sessions cut
them from 180 to 100 s a device on 8 cores.

At 53e2ba9 unseen-point playback takes half of the 2-core run. At each unseen
pair the t* sweep takes 29 transients and the searches of s∞, h∞ and the 45°
crossing 19, about 6 a bisection from brackets eight grid steps wide, where
the rebuild's brackets from the committed crossings take 2. At cd9f689 the
rebuild took 47% of the 2-core run, mostly edfxtp_1's 264 tasks and the
delay sessions, and the tests 591 s, of which the ngspice cases are the
larger part (their durations were not broken down). ``signoff run
signoff/plain.toml`` spent 514 s on its faults at cd9f689, each of which runs
a check on a clean and on a patched copy, and the kit_index_only fault ran the
whole unseen-point playback of dfxtp_1 twice. The fault commands have since
been narrowed (below). The device tables take 16 sessions, two a device. These
are the places where the next savings can be sought.

CPU a transient
---------------

``python3 -m onsetcontour.benchmark --profile`` runs one search session of
the rebuild (the plain dfxtp_1, rising D at the 0.01 ns clock slew, eight
data slews) with the search deck of d4a31c2, with today's, and with today's at
a 1 ps maximum step, and reads ngspice's own account of each
(reports/plain/tt_025C_1v80/search_profile.md, at ba2b1ac on one core of the
idle machine). With the deck of d4a31c2 a transient simulated 8.18 ns in
2164 accepted time points and 6292 Newton iterations, 0.280 s of analysis.
Device evaluation and the matrix load took 72% of the analysis, and the
factor and solve 17%. The model load took 4.6 s a session, the control
script and its measures 0.5 s, and the operating point of each run 25
iterations, under 0.5% of the run's. A 5 ps maximum step holds a run to at
least 200 time points a ns, which is 1636 of the 2164 points of an 8.18 ns
run, whether or not anything moves.

Two changes cut it. Each run now ends 1.5 ns after the last edge of its own
stimulus, where it went on to the task's far hold end before (6.37 ns a
transient in place of 8.18). The search, the delay tables and the playback of
written values step at most 10 ps. In the profile a transient then took 1250
time points, 4376 iterations and 0.209 s of analysis, 0.75 times as long. The
run end alone changes nothing before the end of a run, so it moved no point.

``python3 -m onsetcontour.benchmark --decks`` runs the rebuild's searches of
the five written plain cells (the 274 tasks of pins with one side state) with
both decks from empty caches, on 4 workers while other work ran on the
other cores (reports/plain/tt_025C_1v80/deck_benchmark.md). A transient took
0.258 CPU s against 0.356 s with the model load left out, 0.72 times as much,
and 0.328 against 0.429 s with it. 77 of the 822 s∞, h∞ and 45° points moved,
each by one 0.25 ps grid step. The same benchmark with a 20 ps step
(deck_benchmark_20ps.md) gave 0.58 times the CPU, but one s∞ and six
crossings moved by two grid steps, so the step is 10 ps. In the profile,
against the 1 ps run, 4 of the session's 24 points moved by one step at 5 ps
and 7 at 10 ps, and none by more.

The goal of half the CPU a transient is not met, and signoff/pending says so
(``onsetcontour:budget:transient_cpu``). What is left in every run is the
first clock cycle, which stores the starting value, and the capture itself.

Fault commands
--------------

Each fault command runs only the part of its check that the fault moves past
its bound, as the table of faults in doc/checks.md gives. The commands of
d4a31c2 and the narrowed ones were timed with the same code and build folder,
pinned with ``taskset -c 2,3`` to two cores while other jobs ran on the other
six, with ``ONSETCONTOUR_WORKERS=2``, the device tables of dfxtp_1 already
built and an empty ngspice cache. Both whole runs failed the rebuilt check at
once, because build/rebuilt/ was not built for them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - d4a31c2 commands, wall (s)
     - d4a31c2 commands, CPU (s)
     - narrowed, wall (s)
     - narrowed, CPU (s)
   * - ``signoff run signoff/plain.toml --only faults``
     - 287
     - 543
     - 75
     - 107
   * - ``signoff run signoff/plain.toml``
     - 320
     - 613
     - 60
     - 114

signoff prints no time for each fault. The wall times below are read from the
times of its log files, and the clean and patched runs of different faults
overlap on the two cores, so they are not the time of a run alone.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Fault
     - d4a31c2, clean (s)
     - d4a31c2, patched (s)
     - narrowed, clean (s)
     - narrowed, patched (s)
   * - contour_edge_swap
     - 12.1
     - 10.6
     - 8.6
     - 11.6
   * - latch_setup_rising
     - 11.5
     - 17.9
     - 14.0
     - 19.5
   * - kit_index_only
     - 212.9
     - 46.6
     - 19.3
     - 13.7
   * - master_length
     - 67.4
     - 62.3
     - 10.2
     - 11.4
   * - solver_cap_pf
     - 12.8
     - 10.7
     - 7.4
     - 7.5

Unseen-point playback now runs one session per pulse, side state and clock
slew, with each data slew a part of its own: 8 sessions for the plain
dfxtp_1 and dlxtp_1 (56 before) and 4 for the extracted dfxtp_1 (32
before), the same 812 transients a cell and the same t* to the femtosecond.

Single-cell runs on 2 cores
---------------------------

The README's quick start and the other modes of ``onsetcontour characterise``
for one cell, each on a clean clone or a fresh build folder with an empty
ngspice cache, pinned to cores 6 and 7 of this otherwise idle 8-core machine
with ``taskset -c 6,7``. Each run is the plain dfxtp_1 at tt_025C_1v80, 20
ngspice sessions (12 search sessions and 8 table sessions). They predate the
grid search and the grouped delay sessions.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15

   * - Command
     - Commit
     - Wall time (s)
   * - ``onsetcontour characterise --contour-only`` (the quick start, clean
       clone, empty HOME)
     - 94721de
     - 629
   * - ``onsetcontour characterise --contour-only``
     - 94721de's changes, not yet committed
     - 600
   * - ``onsetcontour characterise --cell sky130_fd_sc_hd__dfxtp_1`` (windows
       and every ray)
     - dd0967c
     - 1200
   * - ``onsetcontour characterise --cell sky130_fd_sc_hd__dfxtp_1 --limits-only --origins results``
     - cc330b1
     - 388

