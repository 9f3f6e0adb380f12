CI budget
=========

The statement of work bounds ``.ci/run`` at 60 minutes on a 2-core machine.
The table gives the wall time of each step, as ``.ci/run`` printed it, on a
clean clone with an empty ``HOME``. The 8-core run used every core of this
machine at commit 6007cc0. The 2-core run was the same script under
``taskset -c 6,7`` at commit b956b58, so the ngspice pool and signoff's own
tools had two cores. Both runs found the pip packages already in the Python
installation and installed no Debian package.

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
     - 37
     - 41
   * - Rebuild the sample (``onsetcontour characterise --limits-only``)
     - 58
     - 199
   * - Rebuild the corner headers
     - 2
     - 1
   * - ``signoff run signoff/plain.toml``
     - 5
     - 6
   * - ``signoff run signoff/extracted.toml``
     - 0
     - 1
   * - Whole run
     - 103
     - 248

The rebuild is the only step that scales with cores. It runs 26 ngspice
sessions, each loading the models once: 18 limit searches (both data edges
at the 3 × 3 constraint slews), 7 delay-table rows and one capacitance
session. Signoff simulated only dfxtp_1 at
tt_025C_1v80 in these runs, because no other cell or corner has a library
yet, so its time will grow with each cell and corner that lands. The
extracted configuration ran no simulation, because no extracted Liberty is
written yet.

A fresh machine adds the download of the pip packages and, where they are
missing, of git and patch. These were not measured here.
