"""Unseen-point playback"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import cells, kit, spice, unseen, windows
from onsetcontour.contour_check import CheckError, Pulse, Sample, SegmentResult, pulses
from onsetcontour.interpolate import bilinear
from test_contour_check import library_from_results

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "contour_check"
INDEX = [0.01, 0.5, 1.5]
SETUP = (INDEX, INDEX, [[0.05, 0.12, 0.31], [0.04, 0.11, 0.29], [0.07, 0.15, 0.36]])
HOLD = (INDEX, INDEX, [[-0.02, -0.09, -0.25], [0.01, -0.05, -0.21], [0.03, -0.04, -0.18]])


def pulse(setup=SETUP, hold=HOLD, cell="sky130_fd_sc_hd__dfxtp_1", related="CLK", active="rise"):
    return Pulse(cell, "D", related, active, None, "rise", setup, hold)


def segment_result(probe, passes, status=None, radius=math.nan):
    """A sweep whose listed points pass as given, closed as the deck would close it."""
    line = unseen.line(probe)
    samples = [Sample(r, 0.0, 0.0, 0.0, True, verdict) for r, verdict in zip(line.radii, passes)]
    return SegmentResult(line, samples, status or "no bracket", radius=radius)


def verdict(offsets):
    return unseen.Verdict(None, list(offsets))


# Reading the tables

def test_probes_read_every_interval_by_bilinear_interpolation():
    print("probes: four pairs for a 3 x 3 index, setup and hold read by bilinear interpolation, in seconds")
    found = unseen.probes(pulse(), 1e-9, "case")
    assert [probe.interval for probe in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    last = found[-1]
    assert (last.clock, last.data) == pytest.approx((math.sqrt(0.75), math.sqrt(0.75)))
    assert last.setup == pytest.approx(bilinear(*SETUP, last.clock, last.data) * 1e-9)
    assert last.hold == pytest.approx(bilinear(*HOLD, last.clock, last.data) * 1e-9)


def test_lone_setup_reads_no_hold():
    print("probes: a setup group with no hold group leaves the hold unread")
    found = unseen.probes(pulse(hold=None), 1e-9, "case")
    assert all(probe.hold is None and probe.setup is not None for probe in found)


@pytest.mark.parametrize("setup, hold, message", [
    (None, None, "no table"),
    (SETUP, ([0.01, 0.5, 1.4], INDEX, HOLD[2]), "different indexes"),
    (([0.0, 0.5, 1.5], INDEX, SETUP[2]), None, "above zero"),
    ((INDEX, INDEX, SETUP[2][:2]), None, "not 3 rows"),
])
def test_unreadable_tables_fail(setup, hold, message):
    print(f"probes: {message} is an error, never a pass")
    with pytest.raises(CheckError, match=message):
        unseen.probes(pulse(setup, hold), 1e-9, "case")


def test_missing_or_garbled_library_fails():
    print("pulses: a missing and a garbled library are errors")
    with pytest.raises(CheckError, match="missing"):
        pulses(CASES / "no_such.lib")
    with pytest.raises(CheckError, match="garbled"):
        pulses(CASES / "garbled.lib")


def test_missing_library_of_a_named_cell_fails(tmp_path):
    print("unseen playback: a named cell with no library is an error")
    with pytest.raises(CheckError, match="missing"):
        unseen.unseen_playback("plain", "tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_1"], liberty=tmp_path)
    with pytest.raises(CheckError, match="no cell library"):
        unseen.unseen_playback("plain", "tt_025C_1v80", None, liberty=tmp_path)


def test_wrong_clock_is_refused():
    print("sessions: a table related to another pin, or to the clock's other edge, is an error")
    corner = kit.corner("tt_025C_1v80")
    with pytest.raises(CheckError, match="not the clock"):
        unseen.sessions([pulse(related="D")], corner, "plain")
    with pytest.raises(CheckError, match="captures on its rise edge"):
        unseen.sessions([pulse(active="fall")], corner, "plain")


# The line and its offset

def test_line_steps_one_picosecond_on_both_axes():
    print("line: 25 points from t = -12 to +12 ps, each (S + t, H + t)")
    probe = unseen.probes(pulse(), 1e-9, "case")[0]
    line = unseen.line(probe)
    assert len(line.radii) == 25
    for step, radius in zip(range(-12, 13), line.radii):
        setup, hold = line.point(radius)
        assert setup - probe.setup == pytest.approx(step * 1e-12, abs=1e-18)
        assert hold - probe.hold == pytest.approx(step * 1e-12, abs=1e-18)


def test_offset_of_a_crossing_is_its_passing_end_along_t():
    print("offset: a crossing at radius 2.5 * sqrt(2) ps is t* = 2.5 ps")
    probe = unseen.probes(pulse(), 1e-9, "case")[0]
    found = segment_result(probe, [False] * 15 + [True] * 10, "crossing", 2.5e-12 * math.sqrt(2))
    assert unseen.offset(found) == pytest.approx(2.5e-12)


def test_offset_exactly_on_the_bound_passes():
    print("offset: a crossing at radius 3 * sqrt(2) ps is t* = 3 ps, on the bound, and passes; one step out fails")
    probe = unseen.probes(pulse(), 1e-9, "case")[0]
    on_bound = segment_result(probe, [False] * 15 + [True] * 10, "crossing", 3e-12 * math.sqrt(2))
    assert verdict([unseen.offset(on_bound)]).offset_passed
    past = segment_result(probe, [False] * 16 + [True] * 9, "crossing", 3.125e-12 * math.sqrt(2))
    assert not verdict([unseen.offset(past)]).offset_passed


def test_offset_beyond_the_sweep():
    print("offset: every point failing is +inf, every point passing -inf, a pass before a fail has no reading")
    probe = unseen.probes(pulse(), 1e-9, "case")[0]
    assert unseen.offset(segment_result(probe, [False] * 25)) == math.inf
    assert unseen.offset(segment_result(probe, [True] * 25)) == -math.inf
    assert unseen.offset(segment_result(probe, [True] * 10 + [False] * 15)) is None


# The verdict

@pytest.mark.parametrize("value, passed", [(2.99e-12, True), (3.01e-12, False), (-2.99e-12, True), (-3.01e-12, False),
                                           (0.0, True)])
def test_bound_on_either_side(value, passed):
    print(f"verdict: t* = {value * 1e12:+.2f} ps against the 3 ps bound")
    assert verdict([value]).offset_passed is passed
    assert (verdict([value]).offset_problem == "") is passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_is_the_largest_offset(order):
    print("verdict: the largest offset over the side states counts, in both orders")
    assert verdict([1.0e-12, 3.5e-12][::order]).worst == 3.5e-12
    assert not verdict([1.0e-12, 3.5e-12][::order]).offset_passed
    assert verdict([-math.inf, 2.0e-12][::order]).worst == 2.0e-12
    assert verdict([-math.inf, 2.0e-12][::order]).offset_passed
    assert verdict([math.inf, 0.0][::order]).worst == math.inf


@pytest.mark.parametrize("offsets, message", [([math.inf], "beyond"), ([-math.inf], "below"), ([None], "no fail-then-pass"),
                                              ([None, 0.0], "no fail-then-pass"), ([], "no fail-then-pass")])
def test_no_reading_fails(offsets, message):
    print(f"verdict: {offsets} fails ({message})")
    found = verdict(offsets)
    assert not found.offset_passed and not found.passed
    assert message in found.offset_problem and message in found.problem


def test_verdicts_group_the_states_of_one_probe():
    print("verdicts: two states of one pair make one verdict, the worst of the two")
    probe = unseen.probes(pulse(), 1e-9, "case")[0]
    planned = [(probe, None), (probe, None)]
    results = [SimpleNamespace(segments=[segment_result(probe, [False] * 13 + [True] * 12, "crossing", 0.5e-12 * math.sqrt(2))]),
               SimpleNamespace(segments=[segment_result(probe, [False] * 16 + [True] * 9, "crossing", 3.5e-12 * math.sqrt(2))])]
    found = unseen.verdicts(planned, results)
    assert len(found) == 1 and found[0].worst == pytest.approx(3.5e-12) and not found[0].offset_passed
    with pytest.raises(ValueError):
        unseen.verdicts(planned, results[:1])


# Runs of several data slews

def search_session(members, read, transients=40):
    """A search session as windows.run_group hands it back. s_inf and h_inf lie 10 ps inside the read point and 1 ps
    further in each later side state, and the 45 degree ray crosses where the t* of the fake runs below puts it."""
    name = windows.session_name(members)
    results = []
    for task in members:
        setup, hold = read(task)
        states = cells.cell(task.cell).constrained_pin(task.pin).states
        later = states.index(task.state)
        s_inf, h_inf = setup - 10e-12 - later * 1e-12, hold - 10e-12 - later * 1e-12
        rays = []
        if task.rays:
            origin = task.origin or (s_inf, h_inf)
            offset = (task.clock_slew + task.data_slew) * 1e-13 + 0.5e-12 * later
            radius = (setup - origin[0] + offset) * math.sqrt(2)
            rays = [windows.Crossing(ray, origin, 0.0, radius - 0.25e-12, radius, "crossing", 12) for ray in task.rays]
        side = [windows.Side(limit, limit - 1e-12, 150e-12, limit, 140e-12, 160e-12) for limit in (s_inf, h_inf)]
        results.append(windows.SearchResult(task.name, task, 140e-12, *side, transients, rays=rays, session=name))
    return windows.Session(name, results)


def test_each_pair_gets_the_result_of_its_own_part(tmp_path, monkeypatch):
    print("unseen playback: edfxtp_1's pairs, ngspice replaced, a run for each pulse, side state and clock slew; "
          "every row gets the t* of its own pair and the worst of its states, and the equal-slack point of its own search")
    cell = "sky130_fd_sc_hd__edfxtp_1"
    states = {item.pin: item.states for item in cells.cell(cell).constrained}

    # Write the left-out library from its results
    liberty = library_from_results(tmp_path / "liberty", cell)
    planned = unseen.sessions(pulses(liberty / "plain" / "tt_025C_1v80" / f"{cell}.lib"), kit.corner("tt_025C_1v80"),
                              "plain", tmp_path)
    probes = list({id(probe): probe for probe, _ in planned}.values())
    reads = {(probe.pulse.pin, probe.pulse.edge, probe.clock, probe.data): (probe.setup, probe.hold) for probe in probes}
    calls = []

    # Fake the runs. t* is (clock + data slew) x 0.1 ps, and 0.5 ps more in each later side state, and each search
    # puts the equal-slack point at t* along the line from the read point.
    def played(jobs, workers=None, label="task"):
        calls.append(jobs)
        runs = []
        for function, (members, _build) in jobs:
            if function is windows.run_group:
                runs.append(search_session(members, lambda task: reads[(task.pin, task.edge, task.clock_slew,
                                                                         task.data_slew)]))
                continue
            assert function is unseen.run_group
            results = []
            for session in members:
                offset = (session.clock_slew + session.data_slew) * 1e-13 + 0.5e-12 * states[session.pin].index(session.state)
                found = SegmentResult(session.segments[0], [], "crossing", radius=offset * math.sqrt(2))
                results.append(SimpleNamespace(session=session, segments=[found], transients=29))
            runs.append(SimpleNamespace(results=results))
        return runs

    monkeypatch.setattr(spice, "pool", played)
    assert unseen.unseen_playback("plain", "tt_025C_1v80", [cell], liberty=liberty, reports=tmp_path,
                                  build=tmp_path) == 0
    jobs = [job for job in calls[0] if job[0] is unseen.run_group]
    for _, (members, _build) in jobs:
        assert len({(session.pin, session.edge, session.state, session.clock_slew) for session in members}) == 1
        assert len({session.data_slew for session in members}) == len(members) > 1

    # Check the two stages of the searches
    first = [task for function, (members, _build) in calls[0] if function is windows.run_group for task in members]
    assert len(calls) == 2 and len(first) == sum(len(states[probe.pulse.pin]) for probe in probes)
    assert all(not task.windows and task.rays == (windows.EQUAL_SLACK_RAY if task.pin == "D" else ()) for task in first)
    second = [task for function, (members, _build) in calls[1] for task in members]
    assert {task.pin for task in second} == {"DE"} and len(second) == 2 * sum(probe.pulse.pin == "DE" for probe in probes)
    for task in second:
        setup, hold = reads[(task.pin, task.edge, task.clock_slew, task.data_slew)]
        assert task.rays == windows.EQUAL_SLACK_RAY and task.origin == pytest.approx((setup - 10e-12, hold - 10e-12))

    # Check every row against its own pair
    text = (tmp_path / "plain" / "tt_025C_1v80" / f"{cell}.unseen.md").read_text()
    rows = [line.split("|") for line in text.splitlines() if line.startswith("| D")]
    offsets = [(probe.clock + probe.data) * 0.1 + 0.5 * (len(states[probe.pulse.pin]) - 1) for probe in probes]
    assert [row[6].strip() for row in rows] == [f"{offset:.2f}" for offset in offsets]
    for row, probe, offset in zip(rows, probes, offsets, strict=True):
        assert float(row[7]) == pytest.approx(probe.setup * 1e12 + offset, abs=0.006)
        assert float(row[8]) == pytest.approx(probe.hold * 1e12 + offset, abs=0.006)
        assert float(row[9]) == pytest.approx(-offset, abs=0.006) and float(row[10]) == pytest.approx(-offset, abs=0.006)
        assert row[11].strip() == "pass"
    searches = len(first) + len(second)
    sessions = len(calls[0]) + len(calls[1])
    assert f"{29 * len(planned) + 40 * searches} transients in {sessions} sessions" in text and len(jobs) < len(planned)


def test_a_run_that_drops_a_part_fails(tmp_path, monkeypatch):
    print("unseen playback: a run that hands back one result fewer than its parts is an error, never a pass")

    def short(jobs, workers=None, label="task"):
        runs, dropped = [], 0
        for function, (members, _build) in jobs:
            if function is windows.run_group:
                runs.append(search_session(members, lambda task: (30e-12, -10e-12)))
                continue
            results = [SimpleNamespace(session=session, segments=[SegmentResult(session.segments[0], [], "crossing", radius=0.0)],
                                       transients=29) for session in members]
            runs.append(SimpleNamespace(results=results[:-1] if dropped == 1 else results))
            dropped += 1
        return runs

    monkeypatch.setattr(spice, "pool", short)
    with pytest.raises(ValueError):
        unseen.unseen_playback("plain", "tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_1"], liberty=ROOT / "liberty",
                               reports=tmp_path, build=tmp_path)
    assert not list(tmp_path.glob("**/*.unseen.md"))
