"""The solver's own grid search and the agreement record that sets the bracket reach"""

import dataclasses
import math
import re
import shutil

import numpy as np
import pytest

from onsetcontour import characterise, records
from onsetcontour.solver import search
from onsetcontour.windows import LIMIT_RESOLUTION as STEP

PS = 1e-12


D_INF = 170 * PS
LIMIT = 1.1 * D_INF


def pushed(crossing, pole_gap=6 * PS):
    """A cell whose push-out past D_INF is 1 / (skew - pole) scaled so that it reaches the limit at crossing, and
    which never captures at or below the pole."""
    pole = crossing - pole_gap
    scale = (LIMIT - D_INF) * pole_gap

    def verdict(skew):
        if skew <= pole:
            return False, None
        delay = D_INF + scale / (skew - pole)
        return delay <= LIMIT, delay

    return verdict


def finish(found, cell):
    asked = []

    def simulate(points):
        asked.extend(points)
        return [cell(skew) for _, skew in points]

    search.run_rounds([found], simulate, D_INF, LIMIT)
    return found, len(asked)


def least_passing_step(cell, low, high):
    """The grid answer by testing every step of the bracket, as a search of the whole grid would give it."""
    for step in range(math.floor(low / STEP) + 1, math.floor(high / STEP + 0.5) + 1):
        if cell(step * STEP)[0]:
            return step * STEP
    return None


FIRST_ROUND = sorted(skew for skew in {rung * sign * search.LADDER_UNIT for rung in search.LADDER for sign in (1, -1)}
                     if -1016.75 * PS < skew < 2016.75 * PS)


@pytest.mark.parametrize("crossing", [35.4 * PS, -1016.25 * PS, 2016.5 * PS, 0.1 * PS, 36.1 * PS,
                                      # just past each end of the first round inside the bracket
                                      FIRST_ROUND[0] + 0.1 * PS, FIRST_ROUND[0] - 0.1 * PS,
                                      FIRST_ROUND[-1] + 0.1 * PS, FIRST_ROUND[-1] - 0.1 * PS])
def test_the_solver_search_gives_the_grid_answer(crossing):
    cell = pushed(crossing)
    found, asked = finish(search.Search("setup", -1016.75 * PS, 2016.75 * PS), cell)
    assert not found.problem
    assert found.found == pytest.approx(least_passing_step(cell, -1016.75 * PS, 2016.75 * PS), abs=1e-18)
    assert asked <= 60, f"{asked} solver transients for one crossing"


def test_a_cell_without_push_out_still_closes_by_splitting():
    def sharp(skew):
        return skew >= 36.1 * PS, D_INF if skew >= 36.1 * PS else None

    found, asked = finish(search.Search("setup", -1016.75 * PS, 2016.75 * PS), sharp)
    assert found.found == pytest.approx(36.25 * PS, abs=1e-18) and asked <= 120


@pytest.mark.parametrize("crossing, message", [(-2000 * PS, "passes at the lower end"), (3000 * PS, "fails at the upper end")])
def test_a_solver_bracket_that_misses_is_a_problem_not_a_point(crossing, message):
    found, _ = finish(search.Search("setup", -1016.75 * PS, 2016.75 * PS), pushed(crossing))
    assert message in found.problem and found.found is None


def test_a_ray_doubles_its_upper_end_as_the_deck_does():
    found, _ = finish(search.Search("ray", 3.1 * PS, 403.25 * PS, span=400 * PS, floor=3.1 * PS, centre=3.1 * PS),
                      pushed(699.9 * PS))
    assert found.doublings == 1 and found.found == pytest.approx(700 * PS, abs=1e-18)
    lost, _ = finish(search.Search("ray", 3.1 * PS, 403.25 * PS, span=400 * PS, floor=3.1 * PS, centre=3.1 * PS),
                     pushed(1e-8))
    assert "fails at the upper end" in lost.problem and lost.doublings == 4


@pytest.mark.parametrize("order", [(False, True), (True, False)])
def test_verdicts_out_of_order_keep_the_least_passing_step(order):
    found = search.Search("setup", 0.0, 10 * PS, low_passes=False, high_passes=True)
    first, second = order
    found.take({2.5 * PS: (first, None), 5.0 * PS: (second, None)})
    passing = [skew for skew, passes in ((2.5 * PS, first), (5.0 * PS, second)) if passes]
    assert found.high == min(passing)


@pytest.mark.parametrize("given", [((40 * PS, True, 180 * PS), (44 * PS, True, 176 * PS)),
                                   ((44 * PS, True, 176 * PS), (40 * PS, True, 180 * PS))])
def test_the_estimate_reads_the_two_least_passing_points_in_either_order(given):
    found = search.Search("setup", 20 * PS, 60 * PS, low_passes=False, high_passes=True)
    found.take({skew: (passes, delay) for skew, passes, delay in given})
    # 1 / (d - d_inf) is 1 / 10 and 1 / 6 per ps at 40 and 44 ps, so the limit's 1 / 17 lies near 37.53 ps
    expected = 40 + (1 / 17 - 1 / 10) * 4 / (1 / 6 - 1 / 10)
    assert 37.5 < expected < 37.55
    assert found.estimate(D_INF, LIMIT) == math.ceil(expected / 0.25 - 1e-6)


def test_a_late_failing_point_takes_part_in_the_estimate():
    found = search.Search("setup", 20 * PS, 60 * PS, low_passes=False, high_passes=True)
    found.take({36 * PS: (False, 190 * PS), 40 * PS: (True, 180 * PS), 44 * PS: (True, 176 * PS)})
    # Between 36 ps (1 / 20) and 40 ps (1 / 10) the limit's 1 / 17 lies at 36 + 4 * (1/17 - 1/20) / (1/10 - 1/20)
    expected = 36 + 4 * (1 / 17 - 1 / 20) / (1 / 10 - 1 / 20)
    assert found.estimate(D_INF, LIMIT) == math.ceil(expected / 0.25 - 1e-6)


def test_no_estimate_without_push_out():
    found = search.Search("setup", 20 * PS, 60 * PS, low_passes=False, high_passes=True)
    found.take({40 * PS: (True, D_INF), 44 * PS: (True, D_INF)})
    assert found.estimate(D_INF, LIMIT) is None
    found.take({41 * PS: (True, None)})
    assert found.estimate(D_INF, LIMIT) is None


JOB = characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "plain")
RECORD = """# generated by onsetcontour check solver at test
# job sky130_fd_sc_hd__dfxtp_1 plain tt_025C_1v80
kind,data_edge,side,skew_ps,ngspice_ps,solver_ps,error_ps,bound_ps,verdict
point,rise,setup,39.375,180.30,181.67,1.37,9.01,pass
crossing,rise,setup,,36.00,35.50,{error},,reported
crossing,rise,hold,,-38.00,-37.50,0.25,,reported
"""


@pytest.mark.parametrize("error, reach", [("-0.50", 3), ("0.50", 3), ("0.51", 4), ("0.00", 2), ("0.25", 2)])
def test_the_reach_holds_the_measured_crossing_error(tmp_path, error, reach):
    print(f"record: a crossing error of {error} ps gives a first reach of {reach} grid steps")
    path = tmp_path / "cell.solver.csv"
    path.write_text(RECORD.format(error=error))
    record = records.read_record(path, JOB)
    assert record.passed and record.reach == max(reach, 2)


@pytest.mark.parametrize("first, second", [("0.75", "-1.00"), ("-1.00", "0.75")])
def test_the_largest_crossing_error_sets_the_reach_in_either_order(tmp_path, first, second):
    print(f"record: crossing errors {first} and {second} ps give the reach of 1.00 ps, whichever comes first")
    path = tmp_path / "cell.solver.csv"
    path.write_text(RECORD.format(error=first).replace("-37.50,0.25", f"-37.50,{second}"))
    record = records.read_record(path, JOB)
    assert record.crossing_error == pytest.approx(1e-12) and record.reach == 5


def test_a_missing_record_is_none_and_a_missed_point_names_itself(tmp_path):
    print("record: a missing file is None, a missed point is named in the reason")
    assert records.read_record(tmp_path / "none.solver.csv", JOB) is None
    path = tmp_path / "cell.solver.csv"
    path.write_text(RECORD.format(error="0.5").replace("9.01,pass", "9.01,miss: outside the bound"))
    record = records.read_record(path, JOB)
    assert not record.passed and "39.375 ps miss" in record.reason


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("pass\n", "maybe\n"), "unknown verdict"),
    (lambda text: text.replace("crossing,", "cross,"), "unknown kind"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("crossing")), "no crossings"),
    (lambda text: text.replace("35.50,-0.5", "35.50,x"), "not a number"),
    (lambda text: text.splitlines(True)[1:], "does not say what generated it"),
    (lambda text: text.replace("# job sky130_fd_sc_hd__dfxtp_1 plain tt_025C_1v80\n", ""), "does not name its job"),
    (lambda text: text.replace("# job sky130_fd_sc_hd__dfxtp_1 plain tt_025C_1v80", "# job sky130_fd_sc_hd__dfxtp_1 plain"),
     "does not name its job"),
    (lambda text: text.replace("# job ", "# jobs "), "does not name its job"),
])
def test_a_garbled_record_is_an_error(tmp_path, garble, message):
    path = tmp_path / "cell.solver.csv"
    text = garble(RECORD.format(error="-0.5"))
    print(f"record: a garbled record fails with {message!r}")
    path.write_text(text if isinstance(text, str) else "".join(text))
    with pytest.raises(ValueError, match=message):
        records.read_record(path, JOB)


@pytest.mark.parametrize("line, part", [
    ("sky130_fd_sc_hd__dfxtp_1 plain ss_n40C_1v60", "corner"),
    ("sky130_fd_sc_hd__dfxtp_1 extracted tt_025C_1v80", "netlist"),
    ("sky130_fd_sc_hd__dfxtp_2 plain tt_025C_1v80", "cell"),
])
def test_a_record_of_another_job_is_refused_with_its_file_named(tmp_path, line, part):
    print(f"record: a record of {line} is refused for {JOB.cell} plain tt_025C_1v80, naming the file and its {part}")
    folder = tmp_path / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    path = records.record_path(folder, JOB.cell)
    path.write_text(RECORD.format(error="0.25").replace("sky130_fd_sc_hd__dfxtp_1 plain tt_025C_1v80", line))
    with pytest.raises(ValueError, match=f"^{re.escape(str(path))} is the record of {line}, .*its {part} differs"):
        records.read_record(path, JOB)
    with pytest.raises(ValueError, match=re.escape(str(path))):
        records.solver_record(JOB, tmp_path)


def test_each_corner_reads_only_its_own_record(tmp_path):
    print("record: a job at ss_n40C_1v60 finds no record where only tt_025C_1v80 holds one, and the tt record is not "
          "read for it")
    folder = tmp_path / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    records.record_path(folder, JOB.cell).write_text(RECORD.format(error="0.25"))
    other = dataclasses.replace(JOB, corner="ss_n40C_1v60")
    record, reason = records.solver_record(other, tmp_path)
    assert record is None and "plain/ss_n40C_1v60" in reason
    assert records.solver_record(JOB, tmp_path)[1] == ""

    # Copy the tt record into the ss folder, where its job line gives it away
    moved = tmp_path / "plain" / "ss_n40C_1v60"
    moved.mkdir()
    shutil.copyfile(records.record_path(folder, JOB.cell), records.record_path(moved, JOB.cell))
    with pytest.raises(ValueError, match="is the record of sky130_fd_sc_hd__dfxtp_1 plain tt_025C_1v80, .*corner differs"):
        records.solver_record(other, tmp_path)


# Ray stimulus and the shared head of a batch

from onsetcontour import windows  # noqa: E402
from onsetcontour.solver import circuit as circuits  # noqa: E402
from test_windows import header  # noqa: E402


def test_ray_sources_follow_the_deck_by_hand():
    shape = windows.geometry(header(), 0.01, 0.5, "rise")
    vdd, grid = 1.8, windows.TIME_GRID
    far = shape.h_capture + 30 * PS
    clock, data, edges = circuits.ray_sources(shape, vdd, "rise", [(40 * PS, -20 * PS), (far, 5 * PS)])

    # The first point keeps the clock; its ramps overlap, so the top is the lower of the two ramps
    a1 = windows.snap(shape.tc - 40 * PS - shape.lead_capture)
    b2 = windows.snap(shape.tc - 20 * PS - shape.lead_return + shape.data_ramp)
    assert edges[0] == shape.tc
    assert data.times[0][1] == a1 and data.times[0][4] == b2
    assert data.levels[0][2] == pytest.approx(vdd * (b2 - a1) / (2 * shape.data_ramp))
    assert data.times[0][3] - data.times[0][2] == pytest.approx(grid)

    # The second moves the active clock edge out by S - h_capture and keeps the full swing
    assert edges[1] == pytest.approx(shape.tc + 30 * PS)
    assert clock.times[1][-2] == windows.snap(edges[1] - shape.clock_lead)
    assert list(clock.times[1][:-2]) == list(clock.times[0][:-2])
    assert data.levels[1][2] == vdd


def test_members_share_the_run_up_to_their_first_difference():
    same = circuits.Source("x", np.array([[0.0, 1.0, 2.0], [0.0, 1.0, 2.0]]), np.array([[0.0, 0.0, 1.0], [0.0, 0.0, 1.0]]))
    assert circuits.common_until(same) == np.inf
    moved = circuits.Source("x", np.array([[0.0, 3.0, 4.0], [0.0, 2.0, 4.0]]), np.array([[0.0, 0.0, 1.0], [0.0, 0.0, 1.0]]))
    assert circuits.common_until(moved) == 2.0
    ramp = circuits.Source("x", np.array([[0.0, 1.0, 3.0], [0.0, 1.0, 2.0]]), np.array([[0.0, 1.0, 1.0], [0.0, 0.5, 1.0]]))
    assert circuits.common_until(ramp) == 0.0
    start = circuits.Source("x", np.array([[0.0, 1.0], [0.0, 1.0]]), np.array([[0.0, 1.0], [1.0, 1.0]]))
    assert circuits.common_until(start) == 0.0
