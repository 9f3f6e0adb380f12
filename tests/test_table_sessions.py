"""Delay sessions of several slews"""

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import kit, spice, tables
from onsetcontour.header import read_header
from onsetcontour.netlist import plain_netlist
from onsetcontour.spice import SpiceError
from test_tables import DFRTP, DFXTP, FLOP, LOADS, flop_line, header, row_task

SLEWS = (0.01, 0.1)


def pair(**changes):
    return [dataclasses.replace(row_task(), slew=slew, **changes) for slew in SLEWS]


def lines_of(at):
    """Two good table lines of row at, the later row a little slower."""
    lag = at * 10e-12
    return [flop_line(0, 5e-16, 5.2e-9 + lag, 9.18e-9 + lag), flop_line(1, 1.3e-15, 5.21e-9 + lag, 9.19e-9 + lag)]


def block(at, lines=None):
    return [f"@row {at}", *(lines_of(at) if lines is None else lines), f"@done {at}"]


def judge(lines):
    return tables.rows_judge(pair(), "\n".join(lines) + "\n", [FLOP, FLOP])


# Grouping

def test_rows_that_differ_only_in_slew_share_a_session():
    print("groups: dfrtp_4 gives one session for each arc and side state, in the order of each session's first row")
    found = tables.row_tasks(DFRTP, kit.corner("tt_025C_1v80"), header(), SimpleNamespace(source="case"))
    groups = tables.row_groups(found[::-1])
    assert [(group[0].related, group[0].state) for group in groups] == [
        ("RESET_B", "clk-high-d-low"), ("RESET_B", "clk-low-d-low"), ("RESET_B", "clk-high"), ("RESET_B", "clk-low"),
        ("CLK", "reset_b-high")]
    assert all([task.slew for task in group] == [0.1, 0.01] for group in groups)
    grouped = [task for group in groups for task in group]
    assert len(grouped) == len(found) == 10 and all(task in grouped for task in found)


def variants():
    """One row for each group field, differing from row_task() in that field alone."""
    other_header = header(slews=(0.01, 0.2))
    return {
        "cell": dataclasses.replace(row_task(), cell=DFRTP),
        "related pin": dataclasses.replace(row_task(), related="D"),
        "side state": dataclasses.replace(row_task(), state="other"),
        "corner": dataclasses.replace(row_task(), corner=kit.corner("ss_n40C_1v60")),
        "netlist": dataclasses.replace(row_task(), netlist=SimpleNamespace(path=None, ports=(), source="extracted")),
        "header": dataclasses.replace(row_task(), header=other_header),
        "loads": dataclasses.replace(row_task(), loads=LOADS[:1]),
    }


def test_rows_that_differ_in_a_group_field_run_apart():
    print("groups: a row that differs from the others in any group field gets a session of its own")
    base = pair()
    found = variants()
    assert set(found) == set(tables.ROW_GROUP_FIELDS)
    for field, other in found.items():
        print(f"groups: {field} differs")
        assert tables.row_groups([base[0], other, base[1]]) == [tuple(base), (other,)], field
        with pytest.raises(SpiceError, match=f"its {field} differs"):
            tables.one_row_group([base[0], other])


def test_a_session_refuses_no_rows_and_a_repeated_slew():
    print("groups: an empty session, or one that runs a slew twice, is an error")
    with pytest.raises(SpiceError, match="at least one row"):
        tables.one_row_group([])
    with pytest.raises(SpiceError, match="slew 0.01 appears twice"):
        tables.one_row_group([*pair(), row_task()])


def test_session_names_differ_from_row_names():
    print("names: a session is named by its slews joined with +, and never as a single row")
    tasks = pair()
    assert tables.rows_name(tasks) == "dfxtp_1-case-tt_025C_1v80-delays-clk-d-0.01+0.1"
    assert tables.rows_name(tasks[:1]) == "dfxtp_1-case-tt_025C_1v80-delays-clk-d-0.01"
    assert tables.rows_name(tasks[:1]) != tasks[0].name
    assert tables.rows_name(tasks[0]) == tables.rows_name(tasks[:1])


# Deck

def loop_of(text, start, stop):
    return text.split(start, 1)[1].split(stop, 1)[0]


def test_each_row_runs_the_lines_of_its_own_deck(tmp_path):
    print("deck: each row alters the PWL sources to its own deck's points and runs its own tran and meas lines")
    netlist = plain_netlist(DFRTP, tmp_path / "build")
    tasks = [tables.RowTask(DFRTP, "RESET_B", "clk-low-d-low", slew, LOADS, kit.corner("tt_025C_1v80"), header(), netlist)
             for slew in SLEWS]
    text = tables.rows_deck(tasks).text
    alone = [tables.row_deck(task)[0].text for task in tasks]
    assert tables.rows_deck(tasks).name == tables.rows_name(tasks)

    # Check the circuit is the first row's
    circuit = [line for line in text.split(".control")[0].splitlines() if not line.startswith("*")]
    assert circuit == [line for line in alone[0].split(".control")[0].splitlines() if not line.startswith("*")]
    assert re.findall(r"^compose loads .*$", text, re.M) == re.findall(r"^compose loads .*$", alone[0], re.M)

    for at, single in enumerate(alone):
        print(f"deck: row {at} at slew {SLEWS[at]:g}")
        mine = loop_of(text, f'echo "@row {at}"\n', f'echo "@done {at}"')
        assert loop_of(mine, "while k < length(loads)\n", "\nend\n") == loop_of(single, "while k < length(loads)\n", "\nend\n")
        sources = re.findall(r"^v(\w+) \1 0 pwl\((.*)\)$", single, re.M)
        assert [node for node, _ in sources] == ["clk", "d", "reset_b"]
        assert re.findall(r"^alter @v\w+\[pwl\] = .*$", mine, re.M) == [
            f"alter @v{node}[pwl] = [ {points} ]" for node, points in sources]
    assert text.count("tran 1p") == 2 and text.rstrip().endswith('echo "@end"\nquit\n.endc\n.end')


def test_every_measure_lies_a_whole_step_inside_the_saved_span(tmp_path):
    print("deck: at the fastest slew each row saves from at least one maximum step before its earliest measure")
    netlist = plain_netlist(DFXTP, tmp_path / "build")
    for slew in (0.01, 1.5):
        single = tables.row_deck(tables.RowTask(DFXTP, "CLK", "d", slew, LOADS, kit.corner("tt_025C_1v80"), header(),
                                                netlist))[0].text
        (stop, start, step), = [tuple(map(float, line.split()[2:5])) for line in re.findall(r"^\s*tran 1p .*$", single, re.M)]
        times = [float(value) for value in re.findall(r"(?:at|from)=(\S+)", single)]
        print(f"deck: slew {slew:g}, saved from {start * 1e9:.4f} ns, earliest measure {min(times) * 1e9:.4f} ns")
        assert step == tables.TRAN_MAX_STEP
        assert start + step < min(times) and max(times) < stop


def test_a_row_that_moves_other_inputs_is_refused(tmp_path, monkeypatch):
    print("deck: a slew whose stimulus holds an input that the first slew moves cannot share the session")
    netlist = plain_netlist(DFXTP, tmp_path / "build")
    tasks = [tables.RowTask(DFXTP, "CLK", "d", slew, LOADS, kit.corner("tt_025C_1v80"), header(), netlist) for slew in SLEWS]
    tables.rows_deck(tasks)
    stimulus = tables.stimulus

    def held(task):
        signals, measures, end = stimulus(task)
        return (signals | {"D": (0, [])} if task.slew == SLEWS[1] else signals), measures, end

    monkeypatch.setattr(tables, "stimulus", held)
    with pytest.raises(SpiceError, match="slew 0.1 moves or holds other inputs"):
        tables.rows_deck(tasks)


def test_alter_refuses_a_negative_point():
    print("deck: a PWL list with a negative value is refused, since alter reads it as a subtraction")
    assert tables.pwl_alter("d", "0 0 1e-10 1.8") == "alter @vd[pwl] = [ 0 0 1e-10 1.8 ]"
    with pytest.raises(SpiceError, match="negative PWL value"):
        tables.pwl_alter("d", "0 0 1e-10 -0.1")


# Judging

def test_each_row_is_judged_as_a_session_of_its_own():
    print("judge: the lines between @row K and @done K give the row that a session of row K alone gives")
    rows = judge([*block(0), *block(1), "@end"])
    tasks = pair()
    assert rows == [tables.row_judge(task, "\n".join([*lines_of(at), "@end"]), FLOP) for at, task in enumerate(tasks)]
    assert [row.name for row in rows] == [task.name for task in tasks]
    assert rows[1].tables["cell_rise"] == pytest.approx([210e-12, 220e-12])


@pytest.mark.parametrize("case, lines, message", [
    ("a row closed twice", [*block(0), "@done 0", *block(1), "@end"], "closes a row that is not open"),
    ("a closing line of another row", ["@row 0", *lines_of(0), "@done 1", *block(1), "@end"], "closes a row that is not open"),
    ("a table line before the first row", [lines_of(0)[0], *block(0), *block(1), "@end"], "outside the row markers"),
    ("a table line between rows", [*block(0), lines_of(1)[0], *block(1), "@end"], "outside the row markers"),
    ("a row opened inside another", ["@row 0", *block(1), *block(0), "@end"], "opens before row 0 is done"),
    ("rows out of order", [*block(1), *block(0), "@end"], "row 1 opens where row 0 is due"),
    ("a row past the last", [*block(0), *block(1), *block(2), "@end"], "names no row of the 2"),
    ("a negative row", [*block(-1), *block(0), *block(1), "@end"], "names no row of the 2"),
    ("a fractional row", [*block(0.5), *block(0), *block(1), "@end"], "names no row of the 2"),
    ("a garbled row number", [*block("one", lines_of(0)), *block(1), "@end"], "unreadable"),
    ("a second number on a marker", ["@row 0 1", *lines_of(0), "@done 0", *block(1), "@end"], "names no row"),
    ("an end in the middle", [*block(0), "@end", *block(1), "@end"], "@end before the last line"),
    ("no end", [*block(0), *block(1)], "no @end line"),
    ("an end after the first row", [*block(0), "@end"], "closed 1 of its 2 rows"),
    ("an end inside the last row", [*block(0), "@row 1", *lines_of(1), "@end"], "closed 1 of its 2 rows"),
    ("a row one line short", [*block(0), *block(1, lines_of(1)[:1]), "@end"], "1 table lines for 2 loads"),
    ("a failed measure in a row", [*block(0, [lines_of(0)[0], "@tab 1 1.3e-15 " + " ".join(["-999"] * 10)]), *block(1), "@end"],
     "measure failed"),
    ("an unknown record", [*block(0), "@pt 0 0", *block(1), "@end"], "unknown ngspice record"),
])
def test_a_garbled_session_is_refused(case, lines, message):
    print(f"judge: {case} is an error")
    with pytest.raises(SpiceError, match=message):
        judge(lines)


def test_a_failed_row_names_its_own_slew():
    print("judge: an error in the second row names that row")
    with pytest.raises(SpiceError, match=re.escape(pair()[1].name + ":")):
        judge([*block(0), *block(1, lines_of(1)[:1]), "@end"])


def test_judge_needs_the_measures_of_every_row():
    print("judge: measures for fewer rows than the session ran are an error")
    with pytest.raises(SpiceError, match="measures of 1 rows for 2"):
        tables.rows_judge(pair(), "\n".join([*block(0), *block(1), "@end"]), [FLOP])


def test_session_summary():
    print("summary: the first table of the first and last rows, and whether the cache gave them")
    rows = judge([*block(0), *block(1), "@end"])
    session = tables.RowSession("name", rows, cached=True)
    assert session.summary() == "CLK d cell_rise 2 slews, 200.0 to 210.0 ps at slew 0.01, 210.0 to 220.0 ps at slew 0.1 (cached)"
    assert not tables.RowSession("name", rows).summary().endswith("(cached)")
    assert tables.RowSession("name", rows[:1]).summary() == "CLK d cell_rise 1 slew, 200.0 to 210.0 ps at slew 0.01"


# ngspice

@pytest.mark.spice
def test_a_session_of_two_slews_gives_the_rows_of_two_sessions(tmp_path):
    print("ngspice: dfxtp_1 CLK to Q at the first two slews and loads, once in one session, once a session each, "
          "and the second slew once as a session of one row")
    corner = kit.corner("tt_025C_1v80")
    head = read_header("sky130hd", corner.name, DFXTP)
    netlist = plain_netlist(DFXTP, tmp_path / "build")
    tasks = [tables.RowTask(DFXTP, "CLK", "d", slew, tables.loads(head)[:2], corner, head, netlist)
             for slew in head.delay_index_1[:2]]
    jobs = [(tables.run_rows, (tasks, tmp_path / "group")), (tables.run_rows, (tasks[1:], tmp_path / "one"))]
    jobs += [(tables.run_row, (task, tmp_path / "single")) for task in tasks]
    together, one, *alone = spice.pool(jobs, label="delay sessions")
    assert together.name == tables.rows_name(tasks) and not together.cached
    assert [row.name for row in together.rows] == [task.name for task in tasks]
    for mine, single in zip(together.rows, alone):
        print(f"ngspice: slew {mine.slew:g} {mine.tables['cell_rise']} against {single.tables['cell_rise']}")
        assert mine == single
    assert one.rows == alone[1:]

    print("ngspice: the same group again comes from the cache")
    again = tables.run_rows(tasks, tmp_path / "group")
    assert again.cached and all(row.cached for row in again.rows)
    assert [row.tables for row in again.rows] == [row.tables for row in together.rows]
