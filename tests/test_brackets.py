"""Predicted brackets and the grid bisection"""

import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, kit, windows
from onsetcontour.header import read_header
from onsetcontour.netlist import plain_netlist
from onsetcontour.spice import SpiceError
from onsetcontour.windows import Prediction, Ray
from test_windows import header, task

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
STEP = windows.LIMIT_RESOLUTION
SETTLED = "1.7e-10 1e-09 1.75 1 1 1"
LOST = "-999 -999 -999 0 0 0"
S_INF, H_INF, RADIUS = 40 * PS, -20 * PS, 31.5 * PS


def pt(phase, skew, passes):
    return f"@pt {phase} {skew!r} {SETTLED if passes else LOST}"


def grid_up(value):
    return -math.floor(-value / STEP) * STEP


def search(phase, crossing, low_end, high_end, predicted=None, floor=None, first=1):
    """The points of one search as the deck runs them, for a cell that passes from crossing up: the predicted bracket
    (first steps below the prediction to first - 1 above it) where one is given, the wide bracket where not or after
    a fall-back, then the grid bisection. Returns the lines and the closing (fail, pass) ends."""
    lines = []

    def run(skew):
        passes = skew >= crossing
        lines.append(pt(phase, skew, passes))
        return passes

    fell_back = True
    if predicted is not None:
        reach, doublings = first, 0
        low = (predicted - first) * STEP if floor is None else max((predicted - first) * STEP, floor)
        high = (predicted + first - 1) * STEP
        low_passes, high_passes = run(low), run(high)
        while low_passes or not high_passes:
            if doublings == windows.RAY_DOUBLINGS or (low_passes and floor is not None and low <= floor):
                break
            doublings, reach = doublings + 1, 2 * reach
            if not low_passes:
                low, high = high, (predicted + reach - 1) * STEP
                high_passes = run(high)
            else:
                low, high = (predicted - reach) * STEP, low
                if floor is not None:
                    low = max(low, floor)
                low_passes = run(low)
        else:
            fell_back = False
        lines.append(f"@bracket {phase} {predicted} {doublings} {int(fell_back)}")
    if fell_back:
        low, high = low_end, high_end
        assert not run(low) and run(high)
    below, above = math.floor(low / STEP + 0.001), round(high / STEP)
    while above - below > 1:
        middle = (below + above) // 2
        if run(middle * STEP):
            above, high = middle, middle * STEP
        else:
            below, low = middle, middle * STEP
    return lines, low, high


def shape():
    return windows.geometry(header(), 0.01, 0.5, "rise")


def limits_and_ray(predicted=None, crossings=(S_INF, H_INF, RADIUS)):
    """Every printed line of a limits-only task with its 45 degree ray."""
    geometry = shape()
    steps = (None, None, None) if predicted is None else (
        None if predicted.setup is None else round(predicted.setup / STEP),
        None if predicted.hold is None else round(predicted.hold / STEP),
        None if predicted.rays[0] is None else round(predicted.rays[0] / STEP))
    first = 1 if predicted is None else predicted.reach
    lines = ["@pt 0 0 " + SETTLED]
    setup, _, s_inf = search(1, crossings[0], math.floor(geometry.s_low / STEP) * STEP, grid_up(geometry.s_far), steps[0],
                             first=first)
    lines += setup + [f"@side 0 1.7e-10 {s_inf!r} 0 0"]
    hold, _, h_inf = search(6, crossings[1], math.floor(geometry.h_low / STEP) * STEP, grid_up(geometry.h_high), steps[1],
                            first=first)
    lines += hold + [f"@side 5 1.7e-10 {h_inf!r} 0 0"]
    r0 = windows.ray_start((s_inf, h_inf), Ray(45.0), geometry.data_ramp)
    span = windows.RAY_REACH + 2 * geometry.data_ramp
    ray, fail, radius = search(11, crossings[2], r0, grid_up(r0 + span), steps[2], floor=r0, first=first)
    lines += ray + [f"@ray 0 1 {r0!r} {fail!r} {radius!r}"]
    return lines + ["@end"]


def predicted_task(predicted):
    return dataclasses.replace(task(False), rays=windows.EQUAL_SLACK_RAY, predicted=predicted)


def judged(predicted, crossings=(S_INF, H_INF, RADIUS), lines=None):
    lines = lines or limits_and_ray(predicted, crossings)
    return windows.judge(predicted_task(predicted), "\n".join(lines))


def figures(result):
    return result.setup.limit, result.hold.limit, result.rays[0].radius


# Brackets against the wide search

CASES = {
    "inside": (0, 0, False, 2),
    "just below the lower end": (1, 1, False, 3),
    "just above the upper end": (-1, 1, False, 3),
    "far above the upper end": (-40, 4, True, None),
    "far below the lower end": (40, 4, True, None),
}


@pytest.mark.parametrize("case", CASES)
def test_a_predicted_bracket_gives_the_wide_search_point(case):
    offset, doublings, fell_back, transients = CASES[case]
    print(f"brackets: a prediction {offset:+d} steps from the crossing ({case}): {doublings} doublings"
          f"{', then the wide bracket' if fell_back else ''}")
    wide = judged(None)
    assert wide.brackets() == []
    found = judged(Prediction(S_INF + offset * STEP, H_INF + offset * STEP, (RADIUS + offset * STEP,)))
    assert figures(found) == figures(wide)
    for count, bracket in found.crossings():
        assert bracket.doublings == doublings and bracket.fell_back is fell_back
        assert bracket.missed is (offset != 0)
        if transients is not None:
            assert count == transients
        else:
            assert count > 2 + windows.RAY_DOUBLINGS
    print(f"brackets: wide {wide.transients} transients, predicted {found.transients}")
    assert "3 predicted brackets" in found.summary()


# A solver bracket of reach 3 holds a crossing up to 2 steps either side of the prediction
WIDE_CASES = {
    "on the prediction": (0, 0, False),
    "two steps below it": (2, 0, False),
    "two steps above it": (-2, 0, False),
    "just past the lower end": (3, 1, False),
    "just past the upper end": (-3, 1, False),
    "far above": (-60, 4, True),
}


@pytest.mark.parametrize("case", WIDE_CASES)
def test_a_wider_first_bracket_gives_the_wide_search_point(case):
    offset, doublings, fell_back = WIDE_CASES[case]
    print(f"brackets: reach 3, a prediction {offset:+d} steps from the crossing ({case}): {doublings} doublings"
          f"{', then the wide bracket' if fell_back else ''}")
    wide = judged(None)
    found = judged(Prediction(S_INF + offset * STEP, H_INF + offset * STEP, (RADIUS + offset * STEP,), reach=3,
                              source="solver"))
    assert figures(found) == figures(wide)
    for count, bracket in found.crossings():
        assert bracket.doublings == doublings and bracket.fell_back is fell_back
        assert bracket.missed is (doublings > 0)
        if doublings == 0:
            # both ends and a bisection of five steps
            assert 3 <= count <= 5


@pytest.mark.parametrize("reach", [0, -1, 1.5, True, None])
def test_a_reach_that_is_not_a_whole_step_is_refused(reach):
    with pytest.raises(SpiceError, match="reach of at least one whole grid step"):
        Prediction(S_INF, H_INF, (RADIUS,), reach=reach)


def test_each_task_hands_its_reach_to_the_deck():
    assert windows._task_values(predicted_task(Prediction(S_INF, H_INF, (RADIUS,), reach=3)))["pred_reach"] == "3"
    assert windows._task_values(predicted_task(None))["pred_reach"] == "1"
    template = (ROOT / "decks" / "flop_search.sp").read_text()
    assert "let pred_reach = task_pred_reach[$&task]" in template and "let reach_steps = pred_reach" in template


def test_a_passing_predicted_lower_end_is_a_miss_not_an_error():
    print("brackets: the predicted lower end passes, so the reach doubles downward and the miss is counted")
    found = judged(Prediction(S_INF + 1 * STEP, None, (None,)))
    assert found.setup.bracket == windows.Bracket(round(S_INF / STEP) + 1, 1, False)
    assert found.hold.bracket is None and found.rays[0].bracket is None


@pytest.mark.parametrize("offset", [0.3, 0.7])
def test_a_crossing_between_grid_steps_closes_on_the_step_above(offset):
    print(f"brackets: a crossing {offset} of a step above a grid step closes on the next step, from either bracket")
    crossings = (S_INF + offset * STEP, H_INF + offset * STEP, RADIUS + offset * STEP)
    wide = judged(None, crossings)
    found = judged(Prediction(S_INF, H_INF, (RADIUS,)), crossings)
    assert figures(found) == figures(wide) == (S_INF + STEP, H_INF + STEP, RADIUS + STEP)


def test_a_ray_bracket_stops_at_the_vanished_pulse():
    print("brackets: a ray predicted at 0.25 ps whose origin passes clamps its lower end at r0 = 0 and falls back")
    lines = limits_and_ray()[:-2]
    lines = [line for line in lines if not line.startswith("@pt 11")]
    predicted = Prediction(None, None, (STEP,))
    lines += [pt(11, 0.0, True), pt(11, STEP, True), "@bracket 11 1 0 1", pt(11, 0.0, True), "@ray 0 3 0 0 0", "@end"]
    found = judged(predicted, lines=lines)
    assert found.rays[0].status == "origin" and found.rays[0].bracket.fell_back


# Records that disagree with the points

def test_a_bracket_record_that_the_points_do_not_give_is_an_error():
    print("brackets: ngspice reporting no doubling where the points show one is an error")
    predicted = Prediction(S_INF - STEP, None, (None,))
    lines = limits_and_ray(predicted)
    assert "@bracket 1 159 1 0" in lines
    lines = [line.replace("@bracket 1 159 1 0", "@bracket 1 159 0 0") for line in lines]
    with pytest.raises(SpiceError, match="closed the predicted bracket"):
        judged(predicted, lines=lines)


def test_a_bracket_point_off_the_rule_is_an_error():
    print("brackets: a predicted upper end run one step too far out is an error")
    predicted = Prediction(S_INF, None, (None,))
    lines = limits_and_ray(predicted)
    at = lines.index(pt(1, S_INF, True))
    lines[at] = pt(1, S_INF + STEP, True)
    with pytest.raises(SpiceError, match="where the bracket puts it"):
        judged(predicted, lines=lines)


def test_a_bracket_record_without_a_prediction_is_an_error():
    print("brackets: a bracket record for a search that had no prediction is an error")
    lines = limits_and_ray(Prediction(S_INF, None, (None,)))
    with pytest.raises(SpiceError, match="none was given"):
        judged(None, lines=lines)


def test_a_prediction_without_a_bracket_record_is_an_error():
    print("brackets: a predicted search that closes with no bracket record is an error")
    predicted = Prediction(None, H_INF, (None,))
    lines = [line for line in limits_and_ray(predicted) if not line.startswith("@bracket")]
    with pytest.raises(SpiceError, match="ngspice reported none"):
        judged(predicted, lines=lines)


def test_a_bracket_that_passes_below_and_fails_above_is_an_error():
    print("brackets: a predicted lower end that passes under an upper end that fails is an error")
    predicted = Prediction(S_INF, None, (None,))
    lines = limits_and_ray(predicted)
    at = lines.index(pt(1, S_INF - STEP, False))
    lines[at], lines[at + 1] = pt(1, S_INF - STEP, True), pt(1, S_INF, False)
    with pytest.raises(SpiceError, match="passes at its lower end and fails at its upper end"):
        judged(predicted, lines=lines)


@pytest.mark.parametrize("value", [S_INF + 0.5 * STEP, S_INF - 0.25 * STEP])
def test_a_limit_off_the_grid_is_an_error(value):
    print(f"grid: a limit closing at {value / PS:.4f} ps is an error")
    points = [windows.Point(0, 2e-9, 170 * PS, 1e-9, 1.75, True, True, True),
              windows.Point(1, value - STEP, 999 * PS, 1e-9, 1.75, True, False, False),
              windows.Point(1, value, 180 * PS, 1e-9, 1.75, True, True, False)]
    record = SimpleNamespace(number=lambda at: [0, 1.7e-10, value, 0, 0][at], line="@side 0")
    with pytest.raises(SpiceError, match="off the 0.25 ps grid"):
        windows._side(task(False), points, 0, record)

    print("grid: the same points one grid step apart on the grid are accepted")
    record = SimpleNamespace(number=lambda at: [0, 1.7e-10, S_INF, 0, 0][at], line="@side 0")
    moved = [points[0]] + [dataclasses.replace(point, skew=point.skew - value + S_INF) for point in points[1:]]
    assert windows._side(task(False), moved, 0, record).limit == S_INF


def test_windows_searches_keep_the_wide_limit_bracket():
    print("brackets: a search with windows takes no limit prediction, and a limits-only one does")
    predicted = Prediction(S_INF, H_INF, (RADIUS,))
    assert dataclasses.replace(task(True), predicted=predicted).limit_prediction(0) is None
    assert dataclasses.replace(task(False), predicted=predicted).limit_prediction(1) == round(H_INF / STEP)


def test_predicted_tasks_are_named_apart():
    print("brackets: a task with predictions runs in a folder of its own")
    assert predicted_task(Prediction()).name.endswith("-ray45-predicted")
    assert not predicted_task(None).name.endswith("-predicted")


# Committed files

def committed_folder(tmp_path):
    source = ROOT / "results" / "plain" / "tt_025C_1v80"
    folder = tmp_path / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    for suffix in ("limits.csv", "contour.csv"):
        name = f"sky130_fd_sc_hd__dfxtp_1.{suffix}"
        (folder / name).write_text((source / name).read_text())
    return folder


def test_committed_crossings_place_the_brackets(tmp_path):
    print("committed: the limits and 45 degree radius of dfxtp_1 at 0.01/0.01 ns become its prediction")
    committed_folder(tmp_path)
    job = characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")
    committed = characterise.committed_crossings(job, tmp_path)
    state = characterise.cellbook.cell(job.cell).constrained_pin("D").states[0]
    found = characterise.prediction(committed, "D", "rise", 0.01, 0.01, state, windows.CONTOUR)
    limits = committed[0][("D", "rise", 0.01, 0.01, state.label)]
    assert (found.setup, found.hold) == limits and len(found.rays) == 7
    assert all(windows.on_grid(value) for value in (*limits, *found.rays))
    assert characterise.prediction(committed, "D", "rise", 0.02, 0.01, state, windows.CONTOUR) == Prediction(None, None, (None,) * 7)


@pytest.mark.parametrize("name", ["limits.csv", "contour.csv"])
def test_a_missing_committed_file_is_an_error(tmp_path, name):
    print(f"committed: a missing {name} stops the run and names the file")
    folder = committed_folder(tmp_path)
    (folder / f"sky130_fd_sc_hd__dfxtp_1.{name}").unlink()
    with pytest.raises(ValueError, match=f"dfxtp_1.{name} is missing"):
        characterise.committed_crossings(characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"), tmp_path)


@pytest.mark.parametrize("garble, message", [(lambda text: text.replace(",36.", ",3x.", 1), "s_inf_ps is not a number"),
                                             (lambda text: text.replace("h_inf_ps", "hold_ps"), "differ from the expected"),
                                             (lambda text: text + text.splitlines()[-1] + "\n", "more than one row")])
def test_a_garbled_limits_file_is_an_error(tmp_path, garble, message):
    print(f"committed: a garbled limits file stops the run ({message})")
    folder = committed_folder(tmp_path)
    path = folder / "sky130_fd_sc_hd__dfxtp_1.limits.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(ValueError, match=message) as caught:
        characterise.committed_crossings(characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"), tmp_path)
    assert "dfxtp_1.limits.csv" in str(caught.value)


# ngspice

def committed_dfxtp(tmp_path):
    """The plain dfxtp_1 at tt_025C_1v80 with its committed limits and contour, for searches held to them."""
    corner = kit.corner("tt_025C_1v80")
    cell = "sky130_fd_sc_hd__dfxtp_1"
    head = read_header("sky130hd", corner.name, cell)
    netlist = plain_netlist(cell, tmp_path / "build")
    limits, contour = characterise.committed_crossings(characterise.Job(cell, corner.name), ROOT / "results")
    state = characterise.cellbook.cell(cell).constrained_pin("D").states[0]
    return corner, cell, head, netlist, limits, contour, state

@pytest.mark.spice
def test_predicted_brackets_in_ngspice_give_the_committed_points(tmp_path):
    print("ngspice: dfxtp_1 rising data at 0.01 ns clock, data 0.01 and 0.0707 ns, each search predicted off its "
          "committed crossing by a different amount, against the committed points of the wide search")
    corner, cell, head, netlist, limits, contour, state = committed_dfxtp(tmp_path)

    # Shift each prediction in steps: exact, a passing lower end, far below and far above the crossing, two steps
    # short of it
    offsets = {0.01: (0, 1, -40), 0.0707: (-2, 40, 1)}
    tasks, expected = [], []
    for data, (setup, hold, ray) in offsets.items():
        s_inf, h_inf = limits[("D", "rise", 0.01, data, state.label)]
        radius = contour[("D", "rise", 0.01, data, state.label, 45.0, None)].radius
        expected.append((s_inf, h_inf, radius))
        predicted = Prediction(s_inf + setup * STEP, h_inf + hold * STEP, (radius + ray * STEP,))
        tasks.append(windows.Task(cell, "D", "rise", 0.01, data, corner, head, netlist, False, rays=windows.EQUAL_SLACK_RAY,
                                  predicted=predicted))
    session = windows.run_group(tasks, tmp_path / "build")
    for result, wanted, (setup, hold, ray) in zip(session.results, expected, offsets.values()):
        print(f"ngspice: {result.name}: {result.summary()}")
        assert figures(result) == pytest.approx(wanted, abs=1e-18)
        counts = result.crossings()
        for (count, bracket), offset in zip(counts, (setup, hold, ray)):
            assert bracket.fell_back is (abs(offset) == 40)
            assert bracket.missed is (offset != 0)
            if abs(offset) != 40:
                assert count <= 5


def test_bracket_summary_counts_each_kind_of_miss():
    print("summary: one task inside, one whose setup doubled once, one whose ray fell back; transients per task and "
          "per bisection")
    inside = judged(Prediction(S_INF, H_INF, (RADIUS,)))
    doubled = judged(Prediction(S_INF + STEP, H_INF, (RADIUS,)))
    fallen = judged(Prediction(S_INF, H_INF, (RADIUS - 40 * STEP,)))
    wide = judged(None)
    for order in (1, -1):
        searches = [inside, doubled, fallen, wide][::order]
        text = characterise.bracket_summary(searches)
        transients = sum(result.transients for result in searches)
        bisections = sum(count for result in searches for count, _ in result.crossings())
        print(f"summary: {text}")
        assert text.startswith(f"4 search tasks, {transients} transients ({transients / 4:.1f} a task), "
                               f"12 bisections ({bisections / 12:.2f} transients each)")
        assert text.endswith("9 of them from predicted brackets, 2 missed, 1 fell back to the wide bracket")


@pytest.mark.spice
def test_a_wider_bracket_in_ngspice_gives_the_committed_points(tmp_path):
    print("ngspice: dfxtp_1 rising data at 0.01/0.01 ns with brackets of reach 3: s_inf predicted two steps low "
          "(held), h_inf three steps high (one doubling), the ray exact, against the committed points")
    corner, cell, head, netlist, limits, contour, state = committed_dfxtp(tmp_path)
    s_inf, h_inf = limits[("D", "rise", 0.01, 0.01, state.label)]
    radius = contour[("D", "rise", 0.01, 0.01, state.label, 45.0, None)].radius
    predicted = Prediction(s_inf - 2 * STEP, h_inf + 3 * STEP, (radius,), reach=3, source="solver")
    task = windows.Task(cell, "D", "rise", 0.01, 0.01, corner, head, netlist, False, rays=windows.EQUAL_SLACK_RAY,
                        predicted=predicted)
    result = windows.run_group([task], tmp_path / "build").results[0]
    print(f"ngspice: {result.name}: {result.summary()}")
    assert figures(result) == pytest.approx((s_inf, h_inf, radius), abs=1e-18)
    assert [(bracket.doublings, bracket.fell_back) for bracket in result.brackets()] == [(0, False), (1, False), (0, False)]
