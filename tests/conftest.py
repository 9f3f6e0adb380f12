"""Parallel test workers"""

import os

from onsetcontour import spice


def pytest_xdist_auto_num_workers(config):
    # Count the cores of the CPU affinity. xdist's own count comes from psutil, which sees every core of the machine
    # and starts 8 workers under taskset -c 0,1.
    return spice.cores()


def pytest_configure(config):
    # Give each xdist worker its share of the ngspice pool width, so that the pools of all workers together fill the
    # cores once
    count = os.environ.get("PYTEST_XDIST_WORKER_COUNT")
    if count is None:
        return
    os.environ["ONSETCONTOUR_WORKERS"] = str(max(1, spice.width() // int(count)))
