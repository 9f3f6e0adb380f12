"""Parallel test workers"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import conftest
from onsetcontour import spice

TESTS = Path(__file__).resolve().parent


def test_worker_count_follows_the_cpu_affinity():
    print("workers: xdist's auto count is the number of cores the process may run on")
    assert conftest.pytest_xdist_auto_num_workers(None) == len(os.sched_getaffinity(0))
    core = min(os.sched_getaffinity(0))
    one = subprocess.run(["taskset", "-c", str(core), sys.executable, "-c",
                          "import conftest; print(conftest.pytest_xdist_auto_num_workers(None))"],
                         cwd=TESTS, capture_output=True, text=True, check=True,
                         env=os.environ | {"PYTHONPATH": os.pathsep.join([str(TESTS.parent), os.environ.get("PYTHONPATH", "")])})
    assert one.stdout.strip() == "1"


@pytest.mark.parametrize("count, width, share", [("2", "8", "4"), ("3", "8", "2"), ("8", "2", "1"), ("2", "1", "1")])
def test_each_worker_takes_its_share_of_the_pool(monkeypatch, count, width, share):
    print(f"workers: {count} xdist workers share a pool width of {width}, {share} each")
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", count)
    monkeypatch.setenv("ONSETCONTOUR_WORKERS", width)
    conftest.pytest_configure(None)
    assert os.environ["ONSETCONTOUR_WORKERS"] == share


def test_the_pool_width_defaults_to_the_cores(monkeypatch):
    print("workers: without ONSETCONTOUR_WORKERS the width shared out is the core count")
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", "2")
    monkeypatch.delenv("ONSETCONTOUR_WORKERS", raising=False)
    monkeypatch.setattr(spice, "cores", lambda: 6)
    conftest.pytest_configure(None)
    assert os.environ["ONSETCONTOUR_WORKERS"] == "3"


def test_a_serial_run_keeps_the_pool_width(monkeypatch):
    print("workers: without xdist the pool width is left as it was")
    monkeypatch.delenv("PYTEST_XDIST_WORKER_COUNT", raising=False)
    monkeypatch.setenv("ONSETCONTOUR_WORKERS", "5")
    conftest.pytest_configure(None)
    assert os.environ["ONSETCONTOUR_WORKERS"] == "5"


@pytest.mark.parametrize("given", ["two", "0", "-2", "1.5"])
def test_a_garbled_pool_width_is_an_error(monkeypatch, given):
    print(f"workers: ONSETCONTOUR_WORKERS={given} stops the run, in the tests and in a pool")
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", "2")
    monkeypatch.setenv("ONSETCONTOUR_WORKERS", given)
    with pytest.raises(spice.SpiceError, match="ONSETCONTOUR_WORKERS"):
        conftest.pytest_configure(None)
    with pytest.raises(spice.SpiceError, match="ONSETCONTOUR_WORKERS"):
        spice.pool([], label="empty")


def test_one_session_is_the_least_pool_width(monkeypatch):
    print("workers: ONSETCONTOUR_WORKERS=1 runs one session at a time")
    monkeypatch.setenv("ONSETCONTOUR_WORKERS", "1")
    assert spice.width() == 1
