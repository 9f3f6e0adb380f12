"""Pulse check runs of several data slews"""

import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import cells, contour_check, kit, spice, unseen, windows
from onsetcontour.contour_check import CheckError, Segment, Session
from onsetcontour.spice import SpiceError
from test_windows import header

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
COMMITTED = ROOT / "liberty" / "plain" / "tt_025C_1v80" / f"{CELL}.lib"
HEADER = header()
NETLIST = SimpleNamespace(path=Path("unused.sp"), ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
LINE = Segment("45 degree line", (60e-12, -8e-12), 45.0, tuple(step * 1e-12 * math.sqrt(2) for step in range(-3, 4)), True)
LISTED = Segment("written and 2 ps inward", (36e-12, None), 45.0, (0.0, -2e-12))
SETTLED = "@pt 0 0 0 0 0 1.7e-10 2.05e-09 1.79 1 1"


def session(data=0.0266, segments=(LINE,), **changes):
    state = cells.cell(CELL).constrained_pin("D").states[0]
    found = Session("unseen", CELL, "D", "rise", state, 0.0707, data, kit.corner("tt_025C_1v80"), HEADER, NETLIST, "rise",
                    tuple(segments))
    return dataclasses.replace(found, **changes)


def block(at, lines=(SETTLED,)):
    return [f"@task {at}", *lines, f"@done {at}"]


# Grouping

def variants():
    """One session for each group field, differing from session() in that field alone."""
    edfxtp = cells.cell("sky130_fd_sc_hd__edfxtp_1")
    other_header = SimpleNamespace(**vars(HEADER))
    other_header.degrade_pct = 20.0
    return {
        "purpose": session(purpose="agreement"),
        "cell": session(cell="sky130_fd_sc_hd__dfrtp_4"),
        "pin": session(pin="DE"),
        "data edge": session(edge="fall"),
        "side state": session(state=edfxtp.constrained_pin("DE").states[1]),
        "clock slew": session(clock_slew=0.866),
        "corner": session(corner=kit.corner("ss_n40C_1v60")),
        "header": session(header=other_header),
        "netlist": session(netlist=SimpleNamespace(path=Path("other.sp"), ports=NETLIST.ports, source="extracted")),
        "active clock edge": session(active="fall"),
    }


def test_sessions_that_differ_in_a_group_field_run_apart():
    print("groups: a session that differs from the others in any group field gets an ngspice run of its own")
    base = [session(0.0266), session(0.115), session(0.240)]
    found = variants()
    assert set(found) == set(contour_check.GROUP_FIELDS)
    for name, other in found.items():
        print(f"groups: {name} differs")
        assert contour_check.groups([base[0], other, base[1], base[2]]) == [tuple(base), (other,)], name
        with pytest.raises(CheckError, match=f"its {name} differs"):
            contour_check.one_group([base[0], other])


def test_data_slew_and_segments_share_a_run():
    print("groups: sessions that differ only in data slew and in their segments share one run, named by every data slew")
    first, second = session(0.0266), session(0.115, (LISTED, LINE))
    assert contour_check.groups([first, second]) == [(first, second)]
    assert contour_check.group_name([first, second]).endswith("-D-rise-clkrise-0.0707-0.0266+0.115")
    assert contour_check.group_name([first]) == first.name
    with pytest.raises(CheckError, match="at least one session"):
        contour_check.one_group([])


# Deck

def test_run_deck_sets_every_part_from_its_vectors():
    print("deck: two parts give part vectors of three values, point lists end to end, and the clock of each part")
    parts = [session(0.0266), session(0.5, (LISTED, LINE))]
    text = contour_check.deck(parts).text
    assert re.search(r"^let n_parts = 2$", text, re.M)
    shapes = [contour_check.layout(part)[0] for part in parts]
    assert shapes[0].tc != shapes[1].tc
    for name, field in (("tc", "tc"), ("tdata", "data_ramp"), ("s_far", "s_far"), ("t_end", "t_end")):
        assert re.search(rf"^compose part_{name} values 0 0 0$", text, re.M), name
        for at, shape in enumerate(shapes):
            assert f"let part_{name}[{at}] = {spice.seconds(getattr(shape, field))}\n" in text, (name, at)

    # Points and segments follow one another, each segment counted within its part
    assert "let part_first_point[1] = 7\n" in text and "let part_points[1] = 9\n" in text
    assert "let part_first_segment[1] = 1\n" in text
    assert "let point_segment[7] = 0\n" in text and "let point_segment[9] = 1\n" in text
    assert "let segment_last[0] = 6\n" in text and "let segment_last[1] = 1\n" in text and "let segment_last[2] = 8\n" in text
    assert f"let shifted_s[0] = {LINE.point(LINE.radii[0])[0] + 1e-6:.15g}\n" in text

    # The clock corners of each part, with its active edge moved to its own tc
    corners = windows.clock_points(shapes[1], 1.8, "rise")
    assert f"let part_clock_5[1] = {spice.seconds(windows.snap(corners[5][0]))}\n" in text
    assert "let clock_5 = part_clock_5[$&part]" in text and "alter @vclk[pwl] = [ 0 0 $&clock_1 0" in text

    # Check the signed lists, which arrive shifted positive, and that no compose line holds a negative value
    assert not re.search(r"^compose \S+ values .*-", text, re.M)
    assert f"let shifted_h[0] = {-11e-12 + 1e-6:.15g}\n" in text and "let point_h = shifted_h - shift" in text
    assert all(float(value) > 0 for value in re.findall(r"^let shifted_\w+\[\d+\] = (\S+)$", text, re.M))
    assert "{{" not in text and "n_parts = 1" in contour_check.deck(parts[:1]).text


def test_missing_hold_puts_no_return_edge_in_the_run():
    print("deck: a segment with no hold runs its return edge at t_none, past the end of its part's run")
    text = contour_check.deck([session(0.5, (LISTED,))]).text
    shape, _ = contour_check.layout(session(0.5, (LISTED,)))
    t_none = shape.t_end + shape.lead_return + windows.MARGIN
    assert f"let shifted_h[0] = {t_none - shape.tc + 1e-6:.15g}\n" in text
    assert f"let part_t_none[0] = {spice.seconds(t_none)}\n" in text


def test_parts_that_differ_in_a_shared_value_are_refused(monkeypatch):
    print("deck: parts whose side sources differ cannot share the circuit of one run")
    monkeypatch.setattr(windows, "side_sources", lambda cell, task, preset_at, vdd: [f"* side {task.data_slew:g}"])
    with pytest.raises(CheckError, match="differ in sides"):
        contour_check.deck([session(0.0266), session(0.115)])
    assert "* side 0.0266" in contour_check.deck([session(0.0266)]).text


def test_part_with_no_point_is_refused():
    print("deck: a part whose segments list no radius is an error")
    empty = Segment("empty", (60e-12, -8e-12), 45.0, (), True)
    with pytest.raises(CheckError, match="no point to run"):
        contour_check.deck([session(0.0266), session(0.115, (empty,))])


# Splitting the printed lines

def test_each_part_gets_its_own_lines_closed_with_end():
    print("split: each @task block becomes one part's lines, closed with @end")
    parts = [session(0.0266), session(0.115)]
    text = "\n".join(block(0, [SETTLED, "@seg 0 0 0 0"]) + block(1) + ["@end"]) + "\n"
    assert contour_check.split(parts, text) == [f"{SETTLED}\n@seg 0 0 0 0\n@end\n", f"{SETTLED}\n@end\n"]


@pytest.mark.parametrize("case, lines, message", [
    ("a missing block", block(0) + ["@end"], "1 parts were reported, 2 were run"),
    ("an extra block", block(0) + block(1) + block(2) + ["@end"], "@task 2 came where part 2 was to begin"),
    ("a block out of order", block(1) + block(0) + ["@end"], "@task 1 came where part 0 was to begin"),
    ("a garbled index", ["@task x", SETTLED, "@done 0"] + block(1) + ["@end"], "@task x came where part 0"),
    ("an unclosed block", block(0) + ["@task 1", SETTLED, "@end"], "ended inside part 1"),
    ("a block that opens inside another", ["@task 0", SETTLED] + block(1) + ["@end"], "where part 0 was to close"),
    ("a close of another part", ["@task 0", SETTLED, "@done 1"] + block(1) + ["@end"], "@done 1 closes no open part"),
    ("a line outside every block", block(0) + [SETTLED] + block(1) + ["@end"], "a line outside every part"),
    ("no @end", block(0) + block(1), "no @end line"),
    ("a line after @end", block(0) + block(1) + ["@end", SETTLED], "after its @end"),
])
def test_split_refuses_a_garbled_run(case, lines, message):
    print(f"split: {case} is an error")
    with pytest.raises(SpiceError, match=re.escape(message)):
        contour_check.split([session(0.0266), session(0.115)], "\n".join(lines) + "\n")


def listed_part(passes):
    """The printed lines of a part of LISTED alone, whose written point passes as given and whose inward point fails."""
    delay, flags = ("1.8e-10", "1 1") if passes else ("1.9e-10", "1 0")
    written, inward = LISTED.point(0.0)[0], LISTED.point(-2e-12)[0]
    return [SETTLED, f"@pt 1 0 0 {written:.12g} 0 {delay} 2.05e-09 1.79 {flags}",
            f"@pt 1 0 -2e-12 {inward:.12g} 0 1.9e-10 2.05e-09 1.79 1 0", "@seg 0 2 0 0"]


def test_run_judges_each_part_as_a_run_of_its_own(tmp_path, monkeypatch):
    print("run: two parts, ngspice replaced, each judged against its own segments; an @abort in either part fails the run")
    parts = [session(0.0266, (LISTED,)), session(0.115, (LISTED,))]
    printed = {}
    monkeypatch.setattr(spice, "run", lambda deck, folder, cache: (printed["text"], False))

    printed["text"] = "\n".join(block(0, listed_part(True)) + block(1, listed_part(False)) + ["@end"]) + "\n"
    run = contour_check.run_group(parts, tmp_path)
    assert run.name == contour_check.group_name(parts) and "2 parts" in run.summary()
    assert [result.session for result in run.results] == parts
    assert [[sample.passes for sample in result.segments[0].samples] for result in run.results] == [[True, False],
                                                                                                   [False, False]]

    # Fail the whole run on a fault in either part
    for at in (0, 1):
        lines = [listed_part(True), listed_part(True)]
        lines[at] = [SETTLED, "@abort run limit reached"]
        printed["text"] = "\n".join(block(0, lines[0]) + block(1, lines[1]) + ["@end"]) + "\n"
        print(f"run: an @abort in part {at}")
        with pytest.raises(SpiceError, match=re.escape(f"{parts[at].name}: run limit reached")):
            contour_check.run_group(parts, tmp_path)


# ngspice

@pytest.mark.spice
def test_a_run_of_three_data_slews_prints_what_three_runs_print(tmp_path):
    print("ngspice: dfxtp_1 rising data at the unseen clock slew of the first clock interval along the 45 degree line, "
          "three unseen data slews, once in one run and once a run each")
    corner = kit.corner("tt_025C_1v80")
    pulse = next(found for found in contour_check.pulses(COMMITTED) if found.pin == "D" and found.edge == "rise")
    planned = unseen.sessions([pulse], corner, "plain", tmp_path / "build")
    parts = [checked for probe, checked in planned if probe.interval[0] == 0][:3]
    assert len(parts) == 3 and len({part.data_slew for part in parts}) == 3
    assert len({contour_check.layout(part)[0].tc for part in parts}) == 3
    jobs = [(contour_check.run_group, (parts, tmp_path / "group"))]
    jobs += [(contour_check.run_group, ([part], tmp_path / "single")) for part in parts]
    together, *alone = spice.pool(jobs, 2, label="runs")
    assert len(together.results) == 3 and not together.cached

    # Compare every judged figure
    for grouped, single in zip(together.results, [run.results[0] for run in alone]):
        print(f"ngspice: {grouped.name}: {grouped.summary()}, t* {unseen.offset(grouped.segments[0]) * 1e12:.3f} ps")
        assert grouped.session == single.session
        assert grouped.settled == single.settled
        assert grouped.transients == single.transients
        assert [(found.status, found.fail, found.radius) for found in grouped.segments] == \
               [(found.status, found.fail, found.radius) for found in single.segments]
        assert grouped.segments[0].samples == single.segments[0].samples
        assert unseen.offset(grouped.segments[0]) == unseen.offset(single.segments[0])
    assert together.results[0].settled != together.results[2].settled

    # Check the printed lines themselves, which hold more digits than the judged points
    logs = {path.parent.name: path.read_text() for path in tmp_path.glob("*/runs/*/*.log")}
    for part, printed in zip(parts, contour_check.split(parts, logs[together.name])):
        assert printed == contour_check.split([part], logs[part.name])[0], part.name
