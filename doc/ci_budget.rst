CI budget
=========

The statement of work bounds ``.ci/run`` at 60 minutes on a 2-core machine.
The table gives the wall time of each step, as ``.ci/run`` printed it, on
clean clones with an empty ``HOME``. The 2-core column is commit 721ad72 run
under ``taskset -c 6,7``, so the ngspice pool and signoff's own tools had two
cores. The 8-core column is commit c2e8b79 on every core of this machine. Both
runs found the pip packages already in the Python installation and installed
no Debian package. 721ad72 and c2e8b79 differ in documents, the benchmark report and the
loop that writes the table of the contour agreement report.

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
     - 136
     - 167
   * - Extract dfxtp_1 and dlclkp_2 with Magic
     - 2
     - 2
   * - Rebuild the sample (``onsetcontour characterise --limits-only --origins results``)
     - 534
     - 2374
   * - Rebuild the plain and extracted corner headers
     - 3
     - 2
   * - Window playback, plain
     - 21
     - 38
   * - Contour agreement, plain
     - 32
     - 35
   * - Constraint playback, plain
     - 11
     - 48
   * - Window playback, extracted
     - 24
     - 43
   * - Contour agreement, extracted
     - 35
     - 35
   * - Constraint playback, extracted
     - 6
     - 10
   * - Mapping check
     - 1
     - 1
   * - ``signoff run signoff/plain.toml`` (with its three faults)
     - 65
     - 98
   * - ``signoff run signoff/extracted.toml``
     - 3
     - 4
   * - Pending list guard
     - 0
     - 0
   * - Whole run
     - 873
     - 2857

The rebuild is the step that scales with cells and cores. It runs 213
ngspice sessions, each loading the models once: 144 searches (both data edges
at the 3 × 3 constraint slews, in every side state of every constrained pin of
the five written plain cells and of the extracted dfxtp_1), 63 delay-table
sessions and one capacitance session per cell. Each search finds s∞ and h∞
and then the 45° ray, which adds 13 to 17 transients to the 30 or so of the
limits. The edfxtp_1 DE pin has two side states, whose rays must leave a
common origin. ``--origins results`` takes that origin from the committed
contour file, so those rays run in the same session as the limits, and the
run stops if the origin is not exactly the larger s∞ and h∞ that the session
finds again. Without it the 36 DE searches would each need a second session.

Contour agreement runs two sessions per netlist, one per data edge of dfxtp_1
at the 0.01/0.01 ns pair, each with seven dense sweeps of about 16
transients. Constraint playback runs one session per pulse, side state and
table point, 16 for the plain libraries and 4 for the extracted one. The
signoff faults step reruns playback on dfrtp_4 and dlxtp_1 and contour
agreement on dfxtp_1, each on a clean and a patched copy of the project, which
is most of the 98 s of the plain signoff step.

The plain sdfxtp_1 is not rebuilt, because its library is not written (its
plain model misses the kit median). A fresh machine adds the download of the
pip packages and, where they are missing, of git and patch. These were not
measured here.
