"""Scoped runs of the checks"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import cli, contour_check, slews, spice, unseen, windows
from onsetcontour.contour_check import CheckError, Sample, SegmentResult, agreement_sessions, constraint_playback
from onsetcontour.header import read_header
from onsetcontour.interpolate import InterpolationError, holding_interval
from test_contour_check import committed_contour
from test_unseen import search_session

ROOT = Path(__file__).resolve().parent.parent
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
LIBRARY = ROOT / "liberty" / "plain" / "tt_025C_1v80" / f"{DFXTP}.lib"
INDEX = [0.01, 0.5, 1.5]
SETUP = (INDEX, INDEX, [[0.05, 0.12, 0.31], [0.04, 0.11, 0.29], [0.07, 0.15, 0.36]])
HOLD = (INDEX, INDEX, [[-0.02, -0.09, -0.25], [0.01, -0.05, -0.21], [0.03, -0.04, -0.18]])


def case_pulse():
    return contour_check.Pulse(DFXTP, "D", "CLK", "rise", None, "rise", SETUP, HOLD)


# Interval that holds a slew

@pytest.mark.parametrize("point, interval", [(0.0100001, 0), (0.4999999, 0), (0.5000001, 1), (1.4999999, 1)])
def test_point_just_inside_each_end_names_its_interval(point, interval):
    print(f"holding interval: {point} lies in interval {interval} of {INDEX}")
    assert holding_interval(INDEX, point, "data slew") == interval


@pytest.mark.parametrize("point, words", [
    (0.01, "grid line"), (0.5, "grid line"), (1.5, "grid line"),
    (0.0099999, "outside the grid"), (1.5000001, "outside the grid"), (math.nan, "outside the grid"),
])
def test_point_on_a_line_or_outside_the_grid_is_refused(point, words):
    print(f"holding interval: {point} names no single interval of {INDEX}")
    with pytest.raises(InterpolationError, match=words):
        holding_interval(INDEX, point, "data slew")


@pytest.mark.parametrize("index", [[0.01], [0.5, 0.01, 1.5], [0.01, math.inf]])
def test_garbled_index_is_refused(index):
    print(f"holding interval: index {index} is refused, never searched")
    with pytest.raises(InterpolationError):
        holding_interval(index, 0.3, "data slew")


# Unseen pairs kept by interval

def test_pair_keeps_only_the_interval_that_holds_it():
    print("unseen probes: 0.3/1.0 keeps interval (0, 1) of four, at that interval's own unseen pair")
    found = unseen.probes(case_pulse(), 1e-9, "case", within=[(0.3, 1.0)])
    assert [probe.interval for probe in found] == [(0, 1)]
    assert (found[0].clock, found[0].data) == pytest.approx((math.sqrt(0.005), math.sqrt(0.75)))
    whole = {probe.interval: probe for probe in unseen.probes(case_pulse(), 1e-9, "case")}
    assert found[0] == whole[(0, 1)]


@pytest.mark.parametrize("within", [[(0.3, 1.0), (1.0, 0.3)], [(1.0, 0.3), (0.3, 1.0)]])
def test_two_pairs_keep_two_intervals_in_index_order(within):
    print(f"unseen probes: pairs {within} keep intervals (0, 1) and (1, 0), whichever is given first")
    found = unseen.probes(case_pulse(), 1e-9, "case", within=within)
    assert [probe.interval for probe in found] == [(0, 1), (1, 0)]


@pytest.mark.parametrize("pair, words", [((0.5, 0.3), "clock slew 0.5 lies on a grid line"),
                                         ((0.3, 1.6), "data slew 1.6 lies outside the grid")])
def test_pair_that_names_no_interval_is_refused(pair, words):
    print(f"unseen probes: pair {pair} is an error, never a run of zero points")
    with pytest.raises(CheckError, match=words):
        unseen.probes(case_pulse(), 1e-9, "case", within=[pair])


def passing_pool(given):
    """ngspice replaced: every unseen line crosses at t = 0.5 ps, and each search at a pair puts the equal-slack point
    near the read one."""
    def played(jobs, workers=None, label="task"):
        lines = [(members, build) for function, (members, build) in jobs if function is not windows.run_group]
        given["sessions"] = [session for members, _build in lines for session in members]
        reads = {(session.pin, session.edge, session.clock_slew, session.data_slew): session.segments[0].origin
                 for members, _build in lines for session in members}
        given["searches"] = given.get("searches", []) + [task for function, (members, _build) in jobs
                                                         if function is windows.run_group for task in members]
        return [search_session(members, lambda task: reads.get((task.pin, task.edge, task.clock_slew, task.data_slew),
                                                                (50e-12, 0.0)))
                if function is windows.run_group else
                SimpleNamespace(results=[SimpleNamespace(session=session, transients=29, segments=[
                    SegmentResult(session.segments[0], [], "crossing", radius=0.5e-12 * math.sqrt(2))]) for session in members])
                for function, (members, _build) in jobs]
    return played


def test_scoped_unseen_run_plays_one_pulse_and_interval_and_writes_no_report(tmp_path, monkeypatch, capsys):
    print("unseen playback: dfxtp_1 with --edge fall --pair 0.7 1.0 runs one session, at 0.658/0.9936, and no report")
    given = {}
    monkeypatch.setattr(spice, "pool", passing_pool(given))
    assert unseen.unseen_playback("plain", "tt_025C_1v80", [DFXTP], liberty=ROOT / "liberty", reports=tmp_path,
                                  build=tmp_path, edges=["fall"], within=[(0.7, 1.0)]) == 0
    [session] = given["sessions"]
    assert session.edge == "fall"
    assert (session.clock_slew, session.data_slew) == pytest.approx((math.sqrt(0.5 * 0.866), math.sqrt(0.866 * 1.14)))
    [search] = given["searches"]
    assert (search.edge, search.clock_slew, search.data_slew) == (session.edge, session.clock_slew, session.data_slew)
    assert "1 of 1 unseen pairs" in capsys.readouterr().out
    assert not list(tmp_path.glob("**/*.unseen.md"))


def test_unscoped_unseen_run_still_plays_every_interval(tmp_path, monkeypatch):
    index_1, index_2 = slews.constraint_index(read_header("sky130hd", "tt_025C_1v80", DFXTP), DFXTP, "plain")
    intervals = (len(index_1) - 1) * (len(index_2) - 1)
    print(f"unseen playback: dfxtp_1 with no scope plays {intervals} pairs a data edge, {2 * intervals} in all, "
          "and writes its report")
    given = {}
    monkeypatch.setattr(spice, "pool", passing_pool(given))
    assert unseen.unseen_playback("plain", "tt_025C_1v80", [DFXTP], liberty=ROOT / "liberty", reports=tmp_path,
                                  build=tmp_path) == 0
    assert len(given["sessions"]) == 2 * intervals
    assert len(given["searches"]) == 2 * intervals
    assert list(tmp_path.glob("**/*.unseen.md"))


def rising_only(read):
    return lambda path: [pulse for pulse in read(path) if pulse.edge == "rise"]


def test_unseen_edge_that_selects_nothing_is_refused(tmp_path, monkeypatch):
    print("unseen playback: --edge fall on a library with rising pulses alone is an error, never a pass")
    monkeypatch.setattr(unseen, "pulses", rising_only(unseen.pulses))
    monkeypatch.setattr(spice, "pool", passing_pool({}))
    with pytest.raises(CheckError, match="no fall data pulse"):
        unseen.unseen_playback("plain", "tt_025C_1v80", [DFXTP], liberty=ROOT / "liberty", reports=tmp_path,
                               build=tmp_path, edges=["fall"])


@pytest.mark.parametrize("pair, line", [((0.7, 0.866), "data slew 0.866"), ((0.866, 1.0), "clock slew 0.866")])
def test_unseen_pair_on_a_grid_line_is_refused(tmp_path, monkeypatch, pair, line):
    print(f"unseen playback: --pair {pair[0]} {pair[1]} lies on the {line} line of dfxtp_1's index and is refused")
    monkeypatch.setattr(spice, "pool", passing_pool({}))
    with pytest.raises(CheckError, match=f"{line} lies on a grid line"):
        unseen.unseen_playback("plain", "tt_025C_1v80", [DFXTP], liberty=ROOT / "liberty", reports=tmp_path,
                               build=tmp_path, within=[pair])


# Contour agreement by edge and ray

@pytest.mark.parametrize("given, kept", [
    ([6.43], [windows.RAY_ANGLES[0]]),
    ([45.004], [45.0]),
    ([44.996], [45.0]),
    ([45, 6.43], [windows.RAY_ANGLES[0], 45.0]),
    ([6.43, 45], [windows.RAY_ANGLES[0], 45.0]),
    ([45, 45.0], [45.0]),
])
def test_rays_are_matched_as_the_report_prints_them(given, kept):
    print(f"rays: {given} keeps {kept}")
    assert contour_check.chosen_rays(given) == pytest.approx(kept)


@pytest.mark.parametrize("given", [[45.006], [44.994], [50], [-45], [math.nan]])
def test_ray_that_names_no_committed_ray_is_refused(given):
    print(f"rays: {given} names no committed ray")
    with pytest.raises(CheckError, match="no committed ray"):
        contour_check.chosen_rays(given)


def test_agreement_keeps_one_edge_and_one_ray(tmp_path):
    print("agreement sessions: --edge fall --ray 6.43 keeps one session of one ray")
    sessions, expected = agreement_sessions("plain", [contour_check.FIXED_PAIR], results=committed_contour(tmp_path / "results"),
                                            build=tmp_path, edges=["fall"], rays=[6.43])
    assert [session.edge for session in sessions] == ["fall"]
    assert [segment.angle for segment in sessions[0].segments] == pytest.approx([windows.RAY_ANGLES[0]], abs=1e-4)
    assert len(expected) == 1


def test_agreement_ray_skips_a_committed_ray_it_does_not_run(tmp_path):
    print("agreement sessions: the last falling ray has no crossing; --ray 45 runs, and all rays are refused")
    results = committed_contour(tmp_path / "results", "none")
    sessions, _ = agreement_sessions("plain", [contour_check.FIXED_PAIR], results=results, build=tmp_path, rays=[45])
    assert len(sessions) == 2
    with pytest.raises(CheckError, match="status none"):
        agreement_sessions("plain", [contour_check.FIXED_PAIR], results=results, build=tmp_path)


def test_agreement_with_a_missing_contour_fails(tmp_path):
    print("agreement sessions: a missing contour file is an error, whatever the scope")
    with pytest.raises((CheckError, OSError, ValueError)):
        agreement_sessions("plain", [contour_check.FIXED_PAIR], results=tmp_path, build=tmp_path, edges=["rise"], rays=[45])


# Constraint playback by edge

def playback_pool(given):
    def played(jobs, workers=None, label="task"):
        given["sessions"] = [session for _, (session, _build) in jobs]
        return [SimpleNamespace(segments=[SimpleNamespace(samples=[Sample(0.0, 0.0, 0.0, 1.0, True, True),
                                                                   Sample(-2e-12, 0.0, 0.0, 1.0, True, False)])],
                                transients=3) for _ in jobs]
    return played


def test_playback_keeps_the_asked_edge(tmp_path, monkeypatch):
    print("playback: dfxtp_1 at 0.01/0.01 ns with --edge fall runs the falling pulse alone")
    given = {}
    monkeypatch.setattr(spice, "pool", playback_pool(given))
    assert constraint_playback(cells=[DFXTP], pairs=[(0.01, 0.01)], liberty=ROOT / "liberty", build=tmp_path,
                               edges=["fall"]) == 0
    assert [session.edge for session in given["sessions"]] == ["fall"]


def test_playback_edge_that_selects_nothing_is_refused(tmp_path, monkeypatch):
    print("playback: --edge fall on a library with rising pulses alone is an error, never a pass")
    monkeypatch.setattr(contour_check, "pulses", rising_only(contour_check.pulses))
    monkeypatch.setattr(spice, "pool", playback_pool({}))
    with pytest.raises(CheckError, match="no fall data pulse"):
        constraint_playback(cells=[DFXTP], pairs=[(0.01, 0.01)], liberty=ROOT / "liberty", build=tmp_path, edges=["fall"])


# Command line

@pytest.mark.parametrize("words, flag", [
    (["windows", "--edge", "rise"], "--edge"),
    (["tables", "--edge", "fall"], "--edge"),
    (["solver", "--edge", "rise"], "--edge"),
    (["brackets", "--edge", "rise"], "--edge"),
    (["mapping", "--edge", "rise"], "--edge"),
    (["playback", "--ray", "45"], "--ray"),
    (["unseen", "--ray", "45"], "--ray"),
    (["windows", "--ray", "45"], "--ray"),
])
def test_checks_that_take_no_scope_refuse_it(capsys, words, flag):
    print(f"cli: check {' '.join(words)} exits 1 naming {flag}")
    capsys.readouterr()
    assert cli.main(["check", *words]) == 1
    shown = capsys.readouterr()
    assert shown.err.startswith(f"onsetcontour: check {words[0]} takes no {flag}") and shown.out == ""


@pytest.mark.parametrize("words", [["agreement", "--edge", "up"], ["agreement", "--ray", "steep"],
                                   ["unseen", "--pair", "0.866"], ["unseen", "--pair", "0.866", "slow"]])
def test_garbled_scope_is_refused(words):
    print(f"cli: check {' '.join(words)} stops with a usage error")
    with pytest.raises(SystemExit) as stopped:
        cli.main(["check", *words])
    assert stopped.value.code == 2


def test_cli_hands_the_scope_on_and_writes_no_report(monkeypatch):
    print("cli: --edge, --ray and the unseen --pair reach the checks, and a scoped agreement or playback gets no report")
    taken = {}

    def keep(name):
        def check(*given, **options):
            taken[name] = options
            return 0
        return check

    monkeypatch.setattr(contour_check, "contour_agreement", keep("agreement"))
    monkeypatch.setattr(contour_check, "constraint_playback", keep("playback"))
    monkeypatch.setattr(unseen, "unseen_playback", keep("unseen"))
    assert cli.main(["check", "agreement", "--edge", "fall", "--ray", "6.43"]) == 0
    assert cli.main(["check", "playback", "--edge", "rise"]) == 0
    assert cli.main(["check", "unseen", "--cell", "dfxtp_1", "--edge", "fall", "--pair", "0.7", "1.0"]) == 0
    assert taken["agreement"]["edges"] == ["fall"] and taken["agreement"]["rays"] == [6.43]
    assert taken["agreement"]["report"] is None
    assert taken["playback"]["edges"] == ["rise"] and taken["playback"]["report"] is None
    assert taken["unseen"]["edges"] == ["fall"] and taken["unseen"]["within"] == [(0.7, 1.0)]

    # Check that the whole agreement still writes its report
    assert cli.main(["check", "agreement"]) == 0
    assert taken["agreement"]["report"] is not None and taken["agreement"]["edges"] is None
