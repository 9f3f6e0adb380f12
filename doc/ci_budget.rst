CI budget
=========

The statement of work bounds ``.ci/run`` at 60 minutes on a 2-core machine.
The table gives the wall time of each step, as ``.ci/run`` printed it, on a
clean clone of commit d6d4916 with an empty ``HOME``. The 8-core run used
every core of this machine. The 2-core run was the same script under
``taskset -c 6,7``, so the ngspice pool and signoff's own tools had two
cores. Both runs found the pip packages already in the Python installation
and installed no Debian package.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - Debian packages (git, patch)
     - 0
     - 0
   * - Tools and PDK present
     - 0
     - 0
   * - Tests (``pip install -e . && python3 -m pytest -v``)
     - 105
     - 106
   * - Extract dfxtp_1 and dlclkp_2 with Magic
     - 2
     - 1
   * - Rebuild the sample (``onsetcontour characterise --limits-only``)
     - 554
     - 1746
   * - Rebuild the plain and extracted corner headers
     - 3
     - 2
   * - Window playback, plain
     - 22
     - 39
   * - Window playback, extracted
     - 34
     - 47
   * - Mapping check
     - 2
     - 1
   * - ``signoff run signoff/plain.toml``
     - 11
     - 16
   * - ``signoff run signoff/extracted.toml``
     - 6
     - 4
   * - Pending list guard
     - 1
     - 1
   * - Whole run
     - 740
     - 1963

The rebuild is the step that scales with cells and cores. It runs 213
ngspice sessions, each loading the models once: 144 limit searches (both
data edges at the 3 × 3 constraint slews, in every side state of every
constrained pin of the five written plain cells and of the extracted
dfxtp_1), 63 delay-table sessions (one per arc, side state and input slew)
and one capacitance session per cell. The searches at 1.5 ns slews run
longest, so the 8-core run gains only a factor of about 3 over two cores.
Each window playback runs four sessions, one per window of dfxtp_1 at the
0.01/0.01 ns pair. Signoff simulates the five plain cells and the extracted
dfxtp_1 at tt_025C_1v80, because no other corner has a cell yet, so its
time will grow with each corner that lands.

The plain sdfxtp_1 is not rebuilt, because its library is not written (its
plain model misses the kit median). It would add 108 limit searches and 15
other sessions. At this run's average of 16 core-seconds a session that is
about 17 minutes on two cores, an estimate that was not measured.

A fresh machine adds the download of the pip packages and, where they are
missing, of git and patch. These were not measured here.
