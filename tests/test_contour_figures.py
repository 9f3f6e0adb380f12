"""Contour figures against a hand count and a second search"""

import math
from pathlib import Path

import pytest

from onsetcontour import characterise, kit, records, windows
from onsetcontour.header import read_header
from onsetcontour.netlist import plain_netlist

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
CONTOUR = ROOT / "results" / "plain" / "tt_025C_1v80" / f"{CELL}.contour.csv"


def committed_rows():
    rows = records.read_rows(CONTOUR, characterise.CONTOUR_COLUMNS)
    return [row for row in rows if row["clock_slew_ns"] == "0.01" and row["data_slew_ns"] == "0.01"]


def test_ray_transients_match_a_hand_count():
    print("figures: each committed ray at 0.01/0.01 ns ran both ends and one grid bisection step per halving of the "
          "0.25 ps steps between them")
    header = read_header("sky130hd", "tt_025C_1v80", CELL)
    rows = committed_rows()
    assert len(rows) == 2 * len(windows.RAY_ANGLES)
    step = windows.LIMIT_RESOLUTION
    for row in rows:
        assert row["status"] == "crossing"
        ramp = header.ramp(0.01, row["data_edge"]) * header.time_scale
        r0 = float(row["r0_ps"]) * 1e-12
        steps = math.ceil((r0 + windows.RAY_REACH + 2 * ramp) / step) - math.floor(r0 / step + 0.001)

        # Halving a bracket of n steps at its lower middle takes floor(log2 n) or ceil(log2 n) runs
        fewest, most = 2 + math.floor(math.log2(steps)), 2 + math.ceil(math.log2(steps))
        print(f"figures: {row['data_edge']} {float(row['angle_deg']):.2f} degrees: {row['transients']} transients, "
              f"hand count {fewest} to {most} for {steps} steps")
        assert fewest <= int(row["transients"]) <= most


def test_least_setup_at_the_equal_slack_hold_meets_the_contour(tmp_path):
    print("figures: the least setup at H_eq, bisected along the setup axis, lies within the two searches' "
          "resolution of S_eq")
    rows = [row for row in committed_rows() if row["data_edge"] == "rise" and float(row["angle_deg"]) == 45.0]
    assert len(rows) == 1
    setup_eq, hold_eq = float(rows[0]["setup_ps"]) * 1e-12, float(rows[0]["hold_ps"]) * 1e-12
    corner = kit.corner("tt_025C_1v80")
    header = read_header("sky130hd", corner.name, CELL)
    netlist = plain_netlist(CELL, tmp_path / "build")
    task = windows.Task(CELL, "D", "rise", 0.01, 0.01, corner, header, netlist, False,
                        rays=windows.least_setup_rays([hold_eq]))
    result = windows.run_task(task, tmp_path)
    found = characterise.least_setup(result.rays)
    print(f"figures: S_eq {setup_eq * 1e12:.3f} ps at H_eq {hold_eq * 1e12:.3f} ps, least setup {found.setup * 1e12:.3f} ps")

    # Each search stops within 0.25 ps of its crossing, on its passing side
    assert found.setup == pytest.approx(setup_eq, abs=0.5e-12)
