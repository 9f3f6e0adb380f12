"""Interdependent setup-hold contours of sky130_fd_sc_hd sequential cells."""

import os

# Keep numpy's linear algebra on one thread: the solver's systems are a dozen nodes, and the pool already runs one
# worker a core, so threads inside a worker only fight the other workers
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
