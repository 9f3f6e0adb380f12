"""Search sessions of several tasks"""

import dataclasses
import random
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import cells, characterise, kit, spice, windows
from onsetcontour.header import read_header
from onsetcontour.netlist import plain_netlist
from onsetcontour.spice import SpiceError
from test_windows import header

CELL = "sky130_fd_sc_hd__dfxtp_1"
HEADER = header()
SETTLED = "@pt 0 0 1.7e-10 3e-09 1.75 1 1 1"


def task(data=0.01, **changes):
    netlist = SimpleNamespace(path=Path("unused.sp"), ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
    found = windows.Task(CELL, "D", "rise", 0.01, data, kit.corner("tt_025C_1v80"), HEADER, netlist, False,
                         rays=windows.EQUAL_SLACK_RAY)
    return dataclasses.replace(found, **changes)


def block(at, lines=(SETTLED,)):
    return [f"@task {at}", *lines, f"@done {at}"]


# Grouping

def variants():
    """One task for each group field, differing from task() in that field alone."""
    edfxtp = cells.cell("sky130_fd_sc_hd__edfxtp_1")
    other_header = SimpleNamespace(**vars(HEADER))
    other_header.degrade_pct = 20.0
    return {
        "cell": task(cell="sky130_fd_sc_hd__dfrtp_4"),
        "pin": task(pin="DE"),
        "data edge": task(edge="fall"),
        "side state": task(state=edfxtp.constrained_pin("DE").states[1]),
        "clock slew": task(clock_slew=0.5),
        "netlist": task(netlist=SimpleNamespace(path=Path("other.sp"), ports=task().netlist.ports, source="extracted")),
        "corner": task(corner=kit.corner("ss_n40C_1v60")),
        "header": task(header=other_header),
        "windows flag": task(windows=True),
        "rays": task(rays=windows.CONTOUR),
        "origin given": task(origin=(50e-12, -20e-12)),
        "output load": task(output_load=2e-15),
        "neighbour flag": task(neighbour=True),
    }


def test_tasks_that_differ_in_a_group_field_run_apart():
    print("groups: a task that differs from the others in any group field gets a session of its own")
    base = [task(0.01), task(0.5), task(1.5)]
    found = variants()
    assert set(found) == set(windows.GROUP_FIELDS)
    for field, other in found.items():
        groups = windows.groups([base[0], other, base[1], base[2]])
        print(f"groups: {field} differs")
        assert groups == [tuple(base), (other,)], field
        with pytest.raises(SpiceError, match=f"its {field} differs"):
            windows.one_group([base[0], other])


def test_data_slew_and_origin_value_share_a_session():
    print("groups: tasks that differ only in data slew and in the value of a given origin share one session")
    first = task(0.01, origin=(40e-12, -20e-12))
    second = task(0.5, origin=(120e-12, -220e-12))
    assert windows.groups([first, second]) == [(first, second)]
    assert windows.session_name([first, second]).endswith("-D-rise-0.01-0.01+0.5-limits-ray45-common")
    assert windows.session_name([first]) == first.name


def test_group_deck_sets_every_task_from_its_vectors():
    print("deck: two tasks give vectors of three values, set element by element, and a one-task deck of the same kind")
    tasks = [task(0.01), task(0.5)]
    text = windows.deck(tasks).text
    assert re.search(r"^let n_tasks = 2$", text, re.M)
    shapes = [windows.geometry(header(), 0.01, data, "rise") for data in (0.01, 0.5)]
    for name in ("tc", "s_low", "h_low", "t_end"):
        assert re.search(rf"^compose task_{name} values 0 0 0$", text, re.M), name
        for at, shape in enumerate(shapes):
            assert f"let task_{name}[{at}] = {spice.seconds(getattr(shape, name))}\n" in text, (name, at)

    # Check the negative settings, which compose would read as subtractions
    assert not re.search(r"^compose \S+ values .*-", text, re.M)
    assert shapes[1].s_low < 0 and f"let task_s_low[1] = {spice.seconds(shapes[1].s_low)}" in text

    # Check that the deck has no value left over
    assert "{{" not in text and "n_tasks = 1" in windows.deck(tasks[:1]).text


def test_every_run_steps_at_the_deck_step_and_ends_a_tail_after_its_last_edge():
    print("deck: one tran line, to the run's own stop time, at most 10 ps a step; an earlier step is taken when asked")
    text = windows.deck([task(0.01)]).text
    runs = re.findall(r"^\s*tran .*$", text, re.M)
    assert [line.split() for line in runs] == [["tran", "1p", "$&tstop", "$&tsave", "1e-11"]]
    assert "to=t_end" not in text
    assert re.search(r"^  let tstop = tstop \+ tail$", text, re.M)
    assert re.findall(r"^\s*tran .*$", windows.deck([task(0.01)], max_step=5e-12).text, re.M)[0].split()[-1] == "5e-12"


def test_earlier_template_needs_the_same_values():
    print("deck: a template given as text renders with the same values, and one that wants another value is refused")
    template = (windows.spice.DECKS / "flop_search.sp").read_text()
    assert windows.deck([task(0.01)], template).text == windows.deck([task(0.01)]).text
    with pytest.raises(SpiceError, match="no value for extra"):
        windows.deck([task(0.01)], template + "* {{extra}}\n")


def test_results_come_back_in_the_order_of_plans_tasks():
    print("order: results of sessions in any order come back as plan sorts its tasks, the longest first")
    cell = cells.cell("sky130_fd_sc_hd__edfxtp_1")
    made = [task(data, cell=cell.name, pin=item.pin, state=state, edge=edge, clock_slew=clock)
            for item in cell.constrained for state in item.states for edge in characterise.EDGES
            for clock in (0.01, 0.5, 1.5) for data in (0.01, 0.0707, 0.5, 1.5)]
    expected = sorted(made, key=lambda one: -(one.clock_slew + 2 * one.data_slew))
    assert sorted(made, key=characterise.task_order) == expected

    # Run nothing, and hand the groups back shuffled with a table row among them
    groups = windows.groups(made)
    random.Random(3).shuffle(groups)
    sessions = [windows.Session("case", [SimpleNamespace(task=one) for one in group]) for group in groups]
    row = SimpleNamespace(name="row")
    found = characterise.searched(sessions[:2] + [row] + sessions[2:])
    assert [result.task for result in found[:-1]] == expected and found[-1] is row


# Splitting the printed lines

def test_each_task_gets_its_own_lines_closed_with_end():
    print("split: each @task block becomes one task's lines, closed with @end")
    tasks = [task(0.01), task(0.5)]
    text = "\n".join(block(0, [SETTLED, "@pt 1 1e-11 -999 -999 -999 0 0 0"]) + block(1) + ["@end"]) + "\n"
    parts = windows.split(tasks, text)
    assert parts == [f"{SETTLED}\n@pt 1 1e-11 -999 -999 -999 0 0 0\n@end\n", f"{SETTLED}\n@end\n"]


@pytest.mark.parametrize("case, lines, message", [
    ("a missing block", block(0) + ["@end"], "1 tasks were reported, 2 were run"),
    ("an extra block", block(0) + block(1) + block(2) + ["@end"], "@task 2 came where task 2 was to begin"),
    ("a block out of order", block(1) + block(0) + ["@end"], "@task 1 came where task 0 was to begin"),
    ("an unclosed block", block(0) + ["@task 1", SETTLED, "@end"], "ended inside task 1"),
    ("a block that opens inside another", ["@task 0", SETTLED] + block(1) + ["@end"], "where task 0 was to close"),
    ("a close of another task", ["@task 0", SETTLED, "@done 1"] + block(1) + ["@end"], "@done 1 closes no open task"),
    ("a line outside every block", block(0) + [SETTLED] + block(1) + ["@end"], "a line outside every task"),
    ("no @end", block(0) + block(1), "no @end line"),
    ("a line after @end", block(0) + block(1) + ["@end", SETTLED], "after its @end"),
])
def test_split_refuses_a_garbled_session(case, lines, message):
    print(f"split: {case} is an error")
    with pytest.raises(SpiceError, match=re.escape(message)):
        windows.split([task(0.01), task(0.5)], "\n".join(lines) + "\n")


# ngspice

@pytest.mark.spice
def test_a_session_of_three_data_slews_prints_what_three_sessions_print(tmp_path):
    print("ngspice: dfxtp_1 rising data at 0.01 ns clock, limits and 45 degree ray, data 0.01, 0.0707 and 0.5 ns, "
          "once in one session and once a session each")
    corner = kit.corner("tt_025C_1v80")
    head = read_header("sky130hd", corner.name, CELL)
    netlist = plain_netlist(CELL, tmp_path / "build")
    tasks = [windows.Task(CELL, "D", "rise", 0.01, data, corner, head, netlist, False, rays=windows.EQUAL_SLACK_RAY)
             for data in (0.01, 0.0707, 0.5)]
    jobs = [(windows.run_group, (tasks, tmp_path / "group"))]
    jobs += [(windows.run_group, ([one], tmp_path / "single")) for one in tasks]
    together, *alone = spice.pool(jobs, label="sessions")
    assert len(together.results) == 3 and not together.cached

    # Compare every figure, and every printed point
    for grouped, single in zip(together.results, [session.results[0] for session in alone]):
        print(f"ngspice: {grouped.name}: {grouped.summary()}")
        assert grouped.task == single.task
        assert grouped.d_inf == single.d_inf
        assert grouped.setup.limit == single.setup.limit and grouped.hold.limit == single.hold.limit
        assert grouped.transients == single.transients
        assert [(ray.status, ray.r0, ray.radius, ray.transients) for ray in grouped.rays] == \
               [(ray.status, ray.r0, ray.radius, ray.transients) for ray in single.rays]
        assert abs(grouped.rays[0].setup - single.rays[0].setup) <= 1e-15
        assert abs(grouped.rays[0].hold - single.rays[0].hold) <= 1e-15
        assert grouped.points == single.points
    assert together.results[0].setup.limit != together.results[2].setup.limit

    # Check the printed lines themselves, which hold more digits than the judged points
    logs = {path.parent.name: path.read_text() for path in tmp_path.glob("*/runs/*/*.log")}
    for one, part in zip(tasks, windows.split(tasks, logs[together.name])):
        assert part == windows.split([one], logs[one.name])[0], one.name
