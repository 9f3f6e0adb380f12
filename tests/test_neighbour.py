"""Brackets from the neighbouring slew"""

import dataclasses
import math
import re
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, cli, slews, windows
from onsetcontour.header import read_header
from onsetcontour.spice import SpiceError
from onsetcontour.windows import Prediction, Ray
from test_brackets import SETTLED, STEP, committed_dfxtp, grid_up, search
from test_windows import task

PS = 1e-12

# s_inf, h_inf and 45 degree radius of the made-up cell at each data slew, None where the ray has no crossing
CROSSINGS = {0.5: (140 * PS, -200 * PS, None), 0.188: (83 * PS, -119 * PS, 107.25 * PS),
             0.0707: (55.5 * PS, -64.75 * PS, 63.75 * PS), 0.01: (36 * PS, -38 * PS, 40.25 * PS)}


# One task to copy, because each test header holds a ramp function of its own, which makes the tasks' groups differ
BASE = dataclasses.replace(task(False), netlist=SimpleNamespace(path=Path("unused.sp"), ports=task().netlist.ports,
                                                               source="case"))


def neighbour_task(data, **changes):
    return dataclasses.replace(BASE, **{"data_slew": data, "rays": windows.EQUAL_SLACK_RAY, "neighbour": True} | changes)


def expected_step(earlier, slew):
    """The rule in exact fractions: extrapolate from the last two where both crossed, else the one that did."""
    (slew_before, before), (slew_last, last) = ([(None, None), (None, None)] + list(earlier))[-2:]
    if last is None or before is None:
        return before if last is None else last
    exact = last + Fraction(last - before) * (slew - slew_last) / (slew_last - slew_before)
    return math.floor(exact + Fraction(1, 2))


def task_lines(one, steps, crossings):
    """The printed lines of one limits-only task with its 45 degree ray, each search from its predicted step where one
    is given."""
    shape = windows.geometry(one.header, one.clock_slew, one.data_slew, one.edge)
    lines = ["@pt 0 0 " + SETTLED]
    setup, _, s_inf = search(1, crossings[0], math.floor(shape.s_low / STEP) * STEP, grid_up(shape.s_far), steps[0])
    lines += setup + [f"@side 0 1.7e-10 {s_inf!r} 0 0"]
    hold, _, h_inf = search(6, crossings[1], math.floor(shape.h_low / STEP) * STEP, grid_up(shape.h_high), steps[1])
    lines += hold + [f"@side 5 1.7e-10 {h_inf!r} 0 0"]
    r0 = windows.ray_start((s_inf, h_inf), Ray(45.0), shape.data_ramp)
    span = windows.RAY_REACH + 2 * shape.data_ramp
    if crossings[2] is None:
        # Fail at every point: the predicted bracket doubles up four times and falls back, then the wide one doubles
        skews = []
        if steps[2] is not None:
            skews += [max((steps[2] - 1) * STEP, r0)]
            skews += [(steps[2] + 2 ** doubling - 1) * STEP for doubling in range(windows.RAY_DOUBLINGS + 1)]
        wide = [r0] + [grid_up(r0 + span * 2 ** doubling) for doubling in range(windows.RAY_DOUBLINGS + 1)]
        lines += [f"@pt 11 {skew!r} -999 -999 -999 0 0 0" for skew in skews]
        if steps[2] is not None:
            lines.append(f"@bracket 11 {steps[2]} {windows.RAY_DOUBLINGS} 1")
        lines += [f"@pt 11 {skew!r} -999 -999 -999 0 0 0" for skew in wide]
        return lines + [f"@ray 0 0 {r0!r} {wide[-1]!r} {wide[-1]!r}"]
    ray, fail, radius = search(11, crossings[2], r0, grid_up(r0 + span), steps[2], floor=r0)
    return lines + ray + [f"@ray 0 1 {r0!r} {fail!r} {radius!r}"]


def session_text(tasks, shift=None):
    """The printed lines of a neighbour session over the made-up cell, with the steps that the rule gives each task.
    shift moves one predicted step, as a deck with another rule would: (task, search, steps)."""
    lines, found, expected = [], [], []
    for at, one in enumerate(tasks):
        slew = windows.slew_femtoseconds(one)
        crossings = CROSSINGS[one.data_slew]
        steps = [expected_step([(earlier, values[search]) for earlier, values in found], slew) for search in range(3)]
        if shift is not None and shift[0] == at:
            steps[shift[1]] += shift[2]
        expected.append(steps)
        lines += [f"@task {at}", *task_lines(one, steps, crossings), f"@done {at}"]
        found.append((slew, [None if value is None else round(value / STEP) for value in crossings]))
    return "\n".join(lines + ["@end"]) + "\n", expected


# The rule

EXTRAPOLATIONS = {
    "descending, above zero": ([(1500000, 400), (500000, 200)], 70700, 114),
    "ascending, below zero": ([(10000, -80), (70700, -160)], 188000, -315),
    "descending, below zero": ([(500000, -300), (188000, -150)], 70700, -94),
    "ascending, through zero": ([(10000, -10), (70700, 30)], 188000, 107),
    "a half step above zero rounds up": ([(100, 1), (300, 2)], 400, 3),
    "a half step below zero rounds up": ([(100, -2), (300, -3)], 400, -3),
}


@pytest.mark.parametrize("case", EXTRAPOLATIONS)
def test_extrapolation_in_data_slew_over_unequal_spacings(case):
    earlier, slew, step = EXTRAPOLATIONS[case]
    print(f"rule: {case}: steps {[found for _, found in earlier]} at {[at for at, _ in earlier]} fs give {step} at {slew} fs")
    assert windows.neighbour_step(earlier, slew) == step == expected_step(earlier, slew)


@pytest.mark.parametrize("earlier, step", [
    ([], None),
    ([(188000, 7)], 7),
    ([(188000, None)], None),
    ([(500000, None), (188000, 50)], 50),
    ([(500000, 50), (188000, None)], 50),
    ([(500000, None), (188000, None)], None),
    ([(1500000, 1), (500000, None), (188000, 50)], 50),
])
def test_a_neighbour_without_a_crossing_leaves_the_other_or_the_wide_bracket(earlier, step):
    print(f"rule: tasks before with steps {[found for _, found in earlier]} predict {step}")
    assert windows.neighbour_step(earlier, 70700) == step


def test_two_neighbours_at_one_slew_cannot_be_extrapolated():
    print("rule: two crossings at the same slew are an error, one of them alone is not")
    with pytest.raises(SpiceError, match="no neighbour bracket can be extrapolated"):
        windows.neighbour_step([(188000, 40), (188000, 41)], 70700)
    assert windows.neighbour_step([(188000, None), (188000, 41)], 70700) == 41


def test_windows_searches_predict_their_rays_and_keep_the_wide_limits():
    print("rule: a windows task predicts its ray from the task before and leaves both limits to the wide bracket")
    earlier = [SimpleNamespace(task=neighbour_task(0.5), setup=SimpleNamespace(limit=140 * PS),
                               hold=SimpleNamespace(limit=-200 * PS),
                               rays=[SimpleNamespace(status="crossing", radius=180 * PS)])]
    found = windows.neighbour_prediction(neighbour_task(0.188, windows=True), earlier)
    assert (found.setup, found.hold, found.rays, found.source) == (None, None, (180 * PS,), "neighbour")
    found = windows.neighbour_prediction(neighbour_task(0.188), earlier)
    assert (found.setup, found.hold) == (140 * PS, -200 * PS)
    assert windows.neighbour_prediction(neighbour_task(0.5, rays=windows.CONTOUR), []) == \
        Prediction(None, None, (None,) * 7, source="neighbour")


# Judging a session

ORDERS = {"descending": (0.5, 0.188, 0.0707, 0.01), "ascending": (0.0707, 0.188, 0.5)}


@pytest.mark.parametrize("order", ORDERS)
def test_each_task_is_judged_under_the_prediction_of_the_tasks_before(order):
    print(f"session: data slews {ORDERS[order]} ({order}); the 0.5 ns task's ray has no crossing")
    tasks = [neighbour_task(data) for data in ORDERS[order]]
    text, expected = session_text(tasks)
    results = windows.judge_session(tasks, text)
    for result, steps in zip(results, expected):
        predicted = result.task.predicted
        print(f"session: {result.name}: steps {steps}, {result.summary()}")
        assert predicted.source == "neighbour" and result.task.name == result.name
        assert [None if value is None else round(value / STEP) for value in (predicted.setup, predicted.hold, *predicted.rays)] == steps
        assert [bracket.predicted for _, bracket in result.crossings() if bracket is not None] == \
               [step for step in steps if step is not None]
        crossings = CROSSINGS[result.task.data_slew]
        assert (result.setup.limit, result.hold.limit) == pytest.approx(crossings[:2], abs=1e-18)
    assert expected[0] == [None, None, None]
    assert None not in expected[1][:2] and None not in expected[2]


def test_the_task_after_a_ray_without_a_crossing_takes_no_ray_bracket():
    print("session: after 0.5 ns (no crossing), the 0.188 ns ray is wide and the 0.0707 ns ray takes the 0.188 ns step")
    tasks = [neighbour_task(data) for data in ORDERS["descending"][:3]]
    text, expected = session_text(tasks)
    results = windows.judge_session(tasks, text)
    assert results[1].rays[0].bracket is None and results[1].setup.bracket is not None
    assert results[2].task.predicted.rays == (107.25 * PS,)
    assert expected[2][2] == round(107.25 * PS / STEP)


@pytest.mark.parametrize("shift", [(1, 0, 1), (2, 1, -1), (2, 2, 3)])
def test_a_deck_bracket_off_the_rule_is_an_error_that_names_the_task(shift):
    print(f"session: task {shift[0]} ran search {shift[1]} from a step {shift[2]:+d} off the rule")
    tasks = [neighbour_task(data) for data in ORDERS["descending"][:3]]
    text, _ = session_text(tasks, shift)
    with pytest.raises(SpiceError, match=re.escape(tasks[shift[0]].name)):
        windows.judge_session(tasks, text)


def test_a_printed_bracket_record_off_the_rule_is_an_error():
    print("session: the 0.0707 ns task's setup record names another step than its points give")
    tasks = [neighbour_task(data) for data in ORDERS["descending"][:3]]
    text, expected = session_text(tasks)
    blocks = text.split("@task 2\n")
    record = f"@bracket 1 {expected[2][0]} "
    assert record in blocks[1]
    patched = blocks[0] + "@task 2\n" + blocks[1].replace(record, f"@bracket 1 {expected[2][0] + 1} ")
    with pytest.raises(SpiceError, match=re.escape(tasks[2].name) + ".*closed the predicted bracket"):
        windows.judge_session(tasks, patched)


def test_a_first_task_with_a_bracket_is_an_error():
    print("session: a bracket record in the first task, which searches from the wide bracket, is an error")
    tasks = [neighbour_task(data) for data in ORDERS["descending"][:2]]
    text, _ = session_text(tasks)
    lines = task_lines(tasks[0], [round(140 * PS / STEP), None, None], CROSSINGS[0.5])
    text = "\n".join(["@task 0", *lines, "@done 0"]) + "\n" + text[text.index("@task 1"):]
    with pytest.raises(SpiceError, match=re.escape(tasks[0].name) + ".*none was given"):
        windows.judge_session(tasks, text)


def test_a_garbled_neighbour_session_is_an_error():
    print("session: a session without its last task is an error")
    tasks = [neighbour_task(data) for data in ORDERS["descending"][:3]]
    text, _ = session_text(tasks[:2])
    with pytest.raises(SpiceError, match="2 tasks were reported, 3 were run"):
        windows.judge_session(tasks, text)


# The deck and the plan

def test_the_deck_flags_each_neighbour_task_and_hands_it_no_prediction():
    print("deck: three neighbour tasks carry their flag and slew in femtoseconds, and no predicted step of their own")
    tasks = [neighbour_task(data, predicted=Prediction(reach=2, source="neighbour")) for data in (0.5, 0.188, 0.0707)]
    text = windows.deck(tasks).text
    for at, slew in enumerate((500000, 188000, 70700)):
        assert f"let task_neighbour[{at}] = 1\n" in text and f"let task_slew_fs[{at}] = {slew}\n" in text
        assert f"let task_has_s[{at}] = 0\n" in text and f"let task_pred_reach[{at}] = 2\n" in text
    assert "compose task_ray_known values 0 0 0 0" in text and "let task_ray_known[1] = 0" in text
    plain = windows.deck([dataclasses.replace(one, neighbour=False, predicted=None) for one in tasks]).text
    assert "let task_neighbour[0] = 0\n" in plain and "let task_slew_fs[0] = 0\n" in plain


def test_a_neighbour_task_with_another_prediction_is_refused():
    print("deck: a neighbour task that also carries committed brackets is refused")
    tasks = [neighbour_task(0.5), neighbour_task(0.188, predicted=Prediction(80 * PS, -120 * PS, (100 * PS,)))]
    with pytest.raises(SpiceError, match="cannot also take committed brackets"):
        windows.deck(tasks)


def test_two_neighbour_tasks_in_a_row_at_one_slew_are_refused():
    print("deck: 0.188 ns twice in a row leaves nothing to extrapolate between, and is refused")
    with pytest.raises(SpiceError, match="two tasks in a row at data slew 0.188"):
        windows.deck([neighbour_task(0.5), neighbour_task(0.188), neighbour_task(0.188)])


def test_neighbour_tasks_are_named_and_grouped_apart():
    print("names: a neighbour task runs in a folder and session of its own")
    one = neighbour_task(0.5)
    assert one.name.endswith("-limits-ray45-neighbour")
    assert dataclasses.replace(one, predicted=Prediction(source="neighbour")).name == one.name
    assert windows.groups([one, dataclasses.replace(one, neighbour=False)]) == [(one,), (dataclasses.replace(one, neighbour=False),)]


def test_plan_sets_the_flag_on_every_search_task(tmp_path):
    job = characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")
    index_1, index_2 = slews.constraint_index(read_header("sky130hd", job.corner, job.cell), job.cell, job.source)
    points = 2 * len(index_1) * len(index_2)
    print(f"plan: dfxtp_1 limits only with neighbour brackets flags every search task ({points}, both data edges at "
          f"{len(index_1)} x {len(index_2)} slews), and without it none")
    for flag in (True, False):
        _, _, sessions = characterise.plan(job, tmp_path, False, windows.EQUAL_SLACK_RAY, neighbour=flag)
        searches = [one for function, arguments in sessions if function is windows.run_group for one in arguments[0]]
        assert len(searches) == points and all(one.neighbour is flag for one in searches)
        assert all(one.predicted is None for one in searches)


@pytest.mark.parametrize("option", [{"predict": Path("results")}, {"solver": Path("results")}])
def test_neighbour_brackets_exclude_the_other_sources(tmp_path, option):
    print(f"option: neighbour brackets with {next(iter(option))} are refused before anything runs")
    job = characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")
    with pytest.raises(ValueError, match="exclude committed brackets .*--predict.* and solver brackets"):
        characterise.characterise([job], tmp_path / "out", tmp_path / "build", neighbour=True, **option)
    assert not (tmp_path / "build").exists()
    with pytest.raises(ValueError, match="neighbour brackets and committed brackets exclude each other"):
        characterise.plan(job, tmp_path / "build", predict=Path("results"), neighbour=True)


@pytest.mark.parametrize("flag", ["--predict", "--solver-brackets"])
def test_the_command_refuses_neighbour_brackets_with_another_source(tmp_path, capsys, flag):
    print(f"option: --neighbour-brackets with {flag} ends in one line and exit 1")
    given = [flag, "results"] if flag == "--predict" else [flag]
    status = cli.main(["characterise", "--neighbour-brackets", *given, "--limits-only", "--out", str(tmp_path / "out"),
                       "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    assert status == 1 and "exclude committed brackets (--predict) and solver brackets (--solver-brackets)" in error


# ngspice

@pytest.mark.spice
def test_neighbour_brackets_in_ngspice_give_the_committed_points(tmp_path):
    print("ngspice: dfxtp_1 rising data at 0.01 ns clock, data 0.188, 0.0707 and 0.01 ns in one neighbour session, "
          "limits and the 45 degree ray, against the committed points")
    corner, cell, head, netlist, limits, contour, state = committed_dfxtp(tmp_path)
    slews = (0.188, 0.0707, 0.01)
    tasks = [windows.Task(cell, "D", "rise", 0.01, data, corner, head, netlist, False, rays=windows.EQUAL_SLACK_RAY,
                          neighbour=True) for data in slews]
    session = windows.run_group(tasks, tmp_path / "build")
    print(f"ngspice: {session.name}: {session.summary()}")
    for result, data in zip(session.results, slews):
        print(f"ngspice: {result.name}: {result.summary()}")
        wanted = (*limits[("D", "rise", 0.01, data, state.label)],
                  contour[("D", "rise", 0.01, data, state.label, 45.0, None)].radius)
        assert (result.setup.limit, result.hold.limit, result.rays[0].radius) == pytest.approx(wanted, abs=1e-18)
        assert result.task.predicted.source == "neighbour"
    assert session.results[0].brackets() == [] and len(session.results[1].brackets()) == 3
    print(f"ngspice: {characterise.bracket_summary(session.results)}")

    # Move the third task's printed setup bracket by one step, which Python must refuse
    log = (tmp_path / "build" / "runs" / session.name / f"{session.name}.log").read_text()
    head_part, third = log.split("@task 2\n")
    record = re.search(r"^@bracket 1 (-?\d+) ", third, re.M)
    assert record, "the third task printed no setup bracket"
    patched = head_part + "@task 2\n" + third.replace(record.group(0), f"@bracket 1 {int(record.group(1)) + 1} ", 1)
    with pytest.raises(SpiceError, match=re.escape(tasks[2].name) + " setup: ngspice closed the predicted bracket"):
        windows.judge_session(tasks, patched)
