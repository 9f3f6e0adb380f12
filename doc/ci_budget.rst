CI budget
=========

The statement of work bounds ``.ci/run`` at 60 minutes on a 2-core machine,
and the current run misses that bound (signoff/pending,
``onsetcontour:budget:ci_two_cores``). The table gives the wall time of each
step, as ``.ci/run`` printed it, on clean clones with an empty ``HOME``. The
first column is commit bdbedc2 on every core of this 8-core machine. The
second column is the last 2-core measurement, commit 721ad72 under
``taskset -c 6,7``, from before the constraint index grew. It is kept for
comparison and does not describe bdbedc2. Both runs found the pip packages
already in the Python installation and installed no Debian package.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Step
     - 8 cores at bdbedc2 (s)
     - 2 cores at 721ad72 (s)
   * - Debian packages (git, patch)
     - 0
     - 0
   * - Tools and PDK present, and their versions
     - 0
     - 0
   * - Tests (``pip install -e . && python3 -m pytest -v``)
     - 260
     - 167
   * - Extract dfxtp_1 and dlclkp_2 with Magic
     - 2
     - 2
   * - Device tables of dfxtp_1 at tt_025C_1v80 (``onsetcontour devices``)
     - 64
     - not in that run
   * - Table playback, plain (``onsetcontour check tables``)
     - 6
     - not in that run
   * - Rebuild the sample (``onsetcontour characterise --sample --limits-only --origins results``)
     - 1340
     - 2374
   * - Rebuild the plain and extracted corner headers
     - 2
     - 2
   * - Window playback, plain
     - 18
     - 38
   * - Contour agreement, plain
     - 31
     - 35
   * - Constraint playback, plain
     - 15
     - 48
   * - Window playback, extracted
     - 22
     - 43
   * - Contour agreement, extracted
     - 30
     - 35
   * - Constraint playback, extracted
     - 6
     - 10
   * - Unseen-point playback, plain (dfxtp_1 and dlxtp_1)
     - 71
     - not in that run
   * - Unseen-point playback, extracted (dfxtp_1)
     - 53
     - not in that run
   * - Mapping check
     - 2
     - 1
   * - ``signoff run signoff/plain.toml`` (with its five faults)
     - 94
     - 98
   * - ``signoff run signoff/extracted.toml``
     - 3
     - 4
   * - Pending list guard
     - 0
     - 0
   * - Whole run
     - 2019
     - 2857

The rebuild is the step that scales with cells, slews and cores. At bdbedc2,
as at ea6cb87 and cc330b1, it runs 137 ngspice sessions. It took 1340 s at
bdbedc2 against 1176 s at ea6cb87 with the same sessions, and the run does not
show why. 54 of them are search sessions that hold 504
search tasks, one session for every data slew of a pin, data edge, side state
and clock slew, so the models load once per session. The other 83 are 77
delay-table sessions and one capacitance session per job. The 504 tasks
cover both data edges at every slew pair of the grown constraint index, in
every side state of every constrained pin of the five written plain cells and
of the extracted dfxtp_1. edfxtp_1 alone holds 264 of them, because its
index has four clock slews and eleven data slews and its DE pin has two side
states. Each task finds s∞ and h∞ and then the 45° ray. ``--origins results``
takes the common origin of the DE pin from the committed contour file, so
those rays run in the first session.

Unseen-point playback runs one session per unseen pair, pulse and side
state: 56 for the plain dfxtp_1 and dlxtp_1 and 32 for the extracted
dfxtp_1. The signoff faults step plays back dfrtp_4 and dlxtp_1, sweeps
dfxtp_1's contour densely, and runs unseen-point playback on dfxtp_1, each on
a clean and a patched copy of the project, and the fifth fault plays back
dfxtp_1's device tables on both copies.

The device tables of the plain dfxtp_1 take 16 sessions, two a device, and
table playback one more. The tests grew from 183 s to 260 s. On a clean
clone the second opinion on the tables builds one device table first, whose
two sessions took 8 s and 48 s when run alone; the rest of the growth was
not broken down.

The 2-core time of cc330b1 was not measured in full, because by the estimate
below it would take longer than this machine could be spared. The rebuild of
the plain dfxtp_1 alone (``--cell sky130_fd_sc_hd__dfxtp_1``, 48 tasks in 6
search sessions and 8 table sessions) was measured under ``taskset -c 6,7``
instead, at cc330b1 from an empty cache. It took 388 s of wall time and
771 s of CPU time, and wrote a Liberty equal to the committed one. The 504
tasks of the whole rebuild are 10.5 times its 48, and 8 cores busy for the
1195 s of the 8-core rebuild are 9560 CPU seconds, so the whole rebuild would
take about 4000 to 4800 s on 2 cores, and the whole run about 85 to 100
minutes. These are estimates from those two runs, not a measurement. The
grouped search sessions cut the model loads from one per task to one per
session (a 22% cut of CPU time on the dfxtp_1 rebuild), and the rest of the
growth comes from the added slews, which the unseen-point gate needs.

Single-cell runs on 2 cores
---------------------------

The README's quick start and the other modes of ``onsetcontour characterise``
for one cell, each on a clean clone or a fresh build folder with an empty
ngspice cache, pinned to cores 6 and 7 of this otherwise idle 8-core machine
with ``taskset -c 6,7``. Each run is the plain dfxtp_1 at tt_025C_1v80, 20
ngspice sessions (12 search sessions and 8 table sessions).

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

