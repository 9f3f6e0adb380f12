CI budget
=========

The statement of work bounds ``.ci/run`` at 60 minutes on a 2-core machine.
The table gives the wall time of each step, as ``.ci/run`` printed it, on a
clean clone of commit a37669d with an empty ``HOME``. The 8-core run used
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
     - 46
     - 42
   * - Extract dfxtp_1 and dlclkp_2 with Magic
     - 1
     - 1
   * - Rebuild the sample (``onsetcontour characterise --limits-only``)
     - 106
     - 418
   * - Rebuild the plain and extracted corner headers
     - 2
     - 3
   * - Window playback, plain
     - 20
     - 57
   * - Window playback, extracted
     - 25
     - 62
   * - ``signoff run signoff/plain.toml``
     - 4
     - 5
   * - ``signoff run signoff/extracted.toml``
     - 5
     - 8
   * - Pending list guard
     - 0
     - 1
   * - Whole run
     - 209
     - 597

The rebuild and the window playback are the steps that scale with cores.
The rebuild runs 52 ngspice sessions, each loading the models once: for the
plain and the extracted netlist, 18 limit searches (both data edges at the
3 × 3 constraint slews), 7 delay-table rows and one capacitance session.
Each window playback runs four sessions, one per window at the 0.01/0.01 ns
pair. Signoff simulated only dfxtp_1 at tt_025C_1v80 in each configuration,
because no other cell or corner has a library yet, so its time will grow
with each cell and corner that lands.

A fresh machine adds the download of the pip packages and, where they are
missing, of git and patch. These were not measured here.
