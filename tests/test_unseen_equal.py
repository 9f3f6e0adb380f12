"""Equal-slack point at unseen pairs"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import cells, characterise, cli, kit, spice, unseen, windows
from onsetcontour.contour_check import CheckError, Pulse, SegmentResult, pulses
from onsetcontour.interpolate import bilinear

ROOT = Path(__file__).resolve().parent.parent
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"
CORNER = kit.corner("tt_025C_1v80")
CLOCKS = [0.01, 0.5, 1.5]
DATAS = [0.01, 0.3, 1.2]
SETUP = (CLOCKS, DATAS, [[0.05, 0.12, 0.31], [0.04, 0.11, 0.29], [0.07, 0.15, 0.36]])
HOLD = (CLOCKS, DATAS, [[-0.02, -0.09, -0.25], [0.01, -0.05, -0.21], [0.03, -0.04, -0.18]])
ALONE = cells.cell(DFXTP).constrained_pin("D").states[0]
STATES = cells.cell(EDFXTP).constrained_pin("DE").states
ORIGIN = (40e-12, -20e-12)


def pulse(setup=SETUP, hold=HOLD, cell=DFXTP, pin="D"):
    return Pulse(cell, pin, "CLK", "rise", None, "rise", setup, hold)


def probe(setup=30e-12, hold=-10e-12, cell=DFXTP, pin="D"):
    return unseen.Probe(pulse(cell=cell, pin=pin), (0, 0), 0.2, 0.13, setup, hold)


def ps(value):
    return value * 1e-12


# Bound

@pytest.mark.parametrize("value, bound", [(30e-12, 2e-12), (40e-12, 2e-12), (100e-12, 5e-12), (-60e-12, 3e-12),
                                          (0.0, 2e-12)])
def test_bound_is_five_percent_or_two_picoseconds(value, bound):
    print(f"equal bound: {value * 1e12:g} ps may be missed by {bound * 1e12:g} ps")
    assert unseen.equal_bound(value) == pytest.approx(bound, rel=1e-12)


@pytest.mark.parametrize("side, found, error, passed", [
    ("setup", 30e-12, 2.01e-12, False), ("setup", 30e-12, 1.99e-12, True),
    ("setup", 30e-12, -2.01e-12, False), ("setup", 30e-12, -1.99e-12, True),
    ("setup", 100e-12, 5.01e-12, False), ("setup", 100e-12, 4.99e-12, True),
    ("setup", 100e-12, -5.01e-12, False), ("setup", 100e-12, -4.99e-12, True),
    ("hold", -60e-12, 3.01e-12, False), ("hold", -60e-12, 2.99e-12, True),
    ("hold", -60e-12, -3.01e-12, False), ("hold", -60e-12, -2.99e-12, True),
    ("hold", -20e-12, 2.01e-12, False), ("hold", -20e-12, -1.99e-12, True),
])
def test_read_value_just_past_and_just_inside_its_bound(side, found, error, passed):
    print(f"equal: {side} read {error * 1e12:+.2f} ps from an equal-slack value of {found * 1e12:g} ps "
          f"{'passes' if passed else 'fails'}")
    other = -5e-12 if side == "setup" else 25e-12
    if side == "setup":
        equal = unseen.Equal(probe(found + error, other), found, other)
    else:
        equal = unseen.Equal(probe(other, found + error), other, found)
    assert equal.error(side) == pytest.approx(error, rel=1e-9)
    assert equal.passed is passed
    assert len(equal.misses) == (0 if passed else 1)
    assert all(miss.startswith(f"{side} ") for miss in equal.misses)


# Sides judged

def test_setup_only_library_judges_only_the_setup():
    print("equal: a library with no hold group is held to the setup alone")
    lone = probe(30e-12, None)
    assert unseen.Equal(lone, 29e-12, -80e-12).passed
    assert unseen.Equal(lone, 29e-12, -80e-12).error("hold") is None
    missed = unseen.Equal(lone, 26e-12, -80e-12)
    assert not missed.passed and len(missed.misses) == 1 and missed.misses[0].startswith("setup +4.00 ps")


def test_hold_only_library_judges_only_the_hold():
    print("equal: a library with no setup group is held to the hold alone")
    lone = probe(None, -10e-12)
    assert unseen.Equal(lone, 90e-12, -11e-12).passed
    assert unseen.Equal(lone, 90e-12, -11e-12).error("setup") is None
    missed = unseen.Equal(lone, 90e-12, -7e-12)
    assert not missed.passed and len(missed.misses) == 1 and missed.misses[0].startswith("hold -3.00 ps")


def test_problem_fails_even_with_values_in_bound():
    print("equal: a point with a problem fails and names only the problem")
    found = unseen.Equal(probe(), 30e-12, -10e-12, "no crossing in D high, Q low")
    assert not found.passed and found.misses == ["no crossing in D high, Q low"]


def test_both_sides_off_are_both_named():
    print("equal: a setup and a hold each 3 ps off give two misses")
    found = unseen.Equal(probe(30e-12, -10e-12), 33e-12, -13e-12)
    assert not found.passed
    assert [miss.split()[0] for miss in found.misses] == ["setup", "hold"]


@pytest.mark.parametrize("setup, hold", [(math.nan, -10e-12), (30e-12, math.nan), (math.inf, -10e-12),
                                         (30e-12, -math.inf), (None, -10e-12), (30e-12, None)])
def test_garbled_or_missing_equal_value_fails(setup, hold):
    print(f"equal: an equal-slack point ({setup}, {hold}) for a read setup and hold fails, never a pass")
    assert not unseen.Equal(probe(30e-12, -10e-12), setup, hold).passed


def test_verdict_needs_both_its_offset_and_its_equal_point():
    print("verdict: t* in bound with the equal point off fails, and a verdict with no equal point fails")
    off = unseen.Verdict(probe(), [0.5e-12], unseen.Equal(probe(30e-12, -10e-12), 33e-12, -10e-12))
    assert off.offset_passed and not off.passed and off.problem.startswith("setup -3.00 ps")
    searched = unseen.Verdict(probe(), [0.5e-12])
    assert searched.offset_passed and not searched.passed and "no equal-slack point" in searched.problem
    good = unseen.Verdict(probe(), [0.5e-12], unseen.Equal(probe(30e-12, -10e-12), 31e-12, -11e-12))
    assert good.passed and good.problem == ""
    late = unseen.Verdict(probe(), [3.5e-12], unseen.Equal(probe(30e-12, -10e-12), 31e-12, -11e-12))
    assert not late.passed and late.problem.startswith("t* 3.50 ps")


# Point over the side states

def search(state, status="crossing", radius=20e-12, origin=ORIGIN, rays=None):
    """A search result of edfxtp_1's DE pin at 0.2/0.13 in one side state, with one 45 degree ray from origin."""
    task = windows.Task(EDFXTP, "DE", "rise", 0.2, 0.13, CORNER, None, SimpleNamespace(source="plain"), False, state=state,
                        rays=windows.EQUAL_SLACK_RAY, origin=origin)
    if rays is None:
        rays = [windows.Crossing(windows.Ray(45.0), origin, 0.0, radius - 0.25e-12, radius, status, 12)]
    return SimpleNamespace(task=task, rays=rays)


def de_probe():
    return probe(60e-12, 0.0, EDFXTP, "DE")


@pytest.mark.parametrize("order", [1, -1])
def test_outermost_crossing_over_the_states_is_chosen(order):
    print(f"equal point: radii 20 and 26 ps over DE's two states give the 26 ps crossing ({'as listed' if order == 1 else 'reversed'})")
    results = [search(STATES[0], radius=20e-12), search(STATES[1], radius=26e-12)][::order]
    found = unseen.equal_point(de_probe(), results)
    assert found.problem == ""
    assert found.setup == pytest.approx(ORIGIN[0] + 26e-12 / math.sqrt(2), rel=1e-12)
    assert found.hold == pytest.approx(ORIGIN[1] + 26e-12 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_state_below_the_origin_lies_inside(order):
    print("equal point: a state whose lower end passes leaves the other state's crossing")
    results = [search(STATES[0], "below", 0.0), search(STATES[1], radius=22e-12)][::order]
    found = unseen.equal_point(de_probe(), results)
    assert found.problem == "" and found.setup == pytest.approx(ORIGIN[0] + 22e-12 / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_state_with_no_crossing_fails(order):
    print("equal point: a state with status none gives no point, and the verdict fails")
    results = [search(STATES[0], "none", 400e-12), search(STATES[1], radius=22e-12)][::order]
    found = unseen.equal_point(de_probe(), results)
    assert found.setup is None and found.hold is None
    assert "no crossing in D high, Q low" in found.problem and not found.passed
    assert not unseen.Verdict(de_probe(), [0.0], found).passed


@pytest.mark.parametrize("results, words", [
    ([search(STATES[0], rays=[]), search(STATES[1])], "holds 0 45 degree rays"),
    ([search(STATES[0], rays=[windows.Crossing(windows.Ray(45.0, -30e-12), ORIGIN, 0.0, 19.75e-12, 20e-12, "crossing", 12)]),
      search(STATES[1])], "holds 0 45 degree rays"),
    ([search(STATES[0], rays=[windows.Crossing(windows.Ray(45.0), ORIGIN, 0.0, 19.75e-12, 20e-12, "crossing", 12)] * 2),
      search(STATES[1])], "holds 2 45 degree rays"),
    ([search(STATES[0], "below", 0.0), search(STATES[1], "below", 0.0)], "every side state passes"),
    ([search(STATES[0]), search(STATES[1], origin=(41e-12, -20e-12))], "different origins"),
    ([], "no side state"),
])
def test_searches_with_no_usable_ray_fail(results, words):
    print(f"equal point: {words} is a fail, never a pass")
    found = unseen.equal_point(de_probe(), results)
    assert words in found.problem and not found.passed


# Brackets read from the committed results

SETUPS = [[20, 27, 31], [23, 35, 44], [29, 38, 61]]
HOLDS = [[-5, -9, -14], [-2, -7, -11], [1, -3, -12]]
RADII = [[30, 33, 41], [28, 36, 45], [25, 39, 52]]


def committed(state="alone", limit_gap=None, ray_gap=None, ray_status="crossing"):
    """Limits and contour as characterise.read_limits and read_contour give them, on the CLOCKS x DATAS grid, with
    decoys at the falling edge and in another state."""
    limits, contour = {}, {}
    for edge, label, scale in (("rise", state, 1.0), ("fall", state, 3.0), ("rise", "other", 5.0)):
        for i, clock in enumerate(CLOCKS):
            for j, data in enumerate(DATAS):
                origin = (ps(SETUPS[i][j] * scale), ps(HOLDS[i][j] * scale))
                if (label, edge, i, j) != (state, "rise", *(limit_gap or (None, None))):
                    limits[("D", edge, clock, data, label)] = origin
                if (label, edge, i, j) == (state, "rise", *(ray_gap or (None, None))):
                    continue
                status = ray_status if (label, edge, i, j) == (state, "rise", 2, 2) else "crossing"
                radius = ps(RADII[i][j] * scale) if status == "crossing" else None
                placed = (None, None) if radius is None else (origin[0] + radius * math.cos(math.radians(45)),
                                                              origin[1] + radius * math.sin(math.radians(45)))
                contour[("D", edge, clock, data, label, 45.0, None)] = characterise.ContourPoint(
                    "D", edge, label, clock, data, 45.0, None, origin, status, radius, *placed)
    return limits, contour


def by_hand(grid, clock, data):
    i = 0 if clock < CLOCKS[1] else 1
    j = 0 if data < DATAS[1] else 1
    u = (clock - CLOCKS[i]) / (CLOCKS[i + 1] - CLOCKS[i])
    v = (data - DATAS[j]) / (DATAS[j + 1] - DATAS[j])
    return ps((1 - u) * (1 - v) * grid[i][j] + u * (1 - v) * grid[i + 1][j] + (1 - u) * v * grid[i][j + 1]
              + u * v * grid[i + 1][j + 1])


def every_probe():
    return unseen.probes(pulse(), 1e-9, "case") + unseen.probes(pulse(), 1e-9, "case", at=[(0.2, 1.1), (1.4, 0.02)])


@pytest.mark.parametrize("at", range(6))
def test_brackets_are_the_bilinear_read_of_the_four_corners(at):
    found = every_probe()[at]
    print(f"interpolated: interval {found.interval} at {found.clock:.4g}/{found.data:.4g} reads s_inf, h_inf and the "
          "radius off the committed grid")
    predicted = unseen.interpolated(committed(), found, ALONE)
    assert predicted.setup == pytest.approx(by_hand(SETUPS, found.clock, found.data), rel=1e-12)
    assert predicted.hold == pytest.approx(by_hand(HOLDS, found.clock, found.data), rel=1e-12)
    assert predicted.rays == pytest.approx((by_hand(RADII, found.clock, found.data),), rel=1e-12)
    assert (predicted.reach, predicted.source) == (unseen.PREDICTED_REACH, "interpolated")


def test_missing_corner_leaves_its_figure_to_the_wide_bracket():
    print("interpolated: a corner with no limits or no crossing gives None for that figure in the last interval only")
    last, first = every_probe()[3], every_probe()[0]
    assert last.interval == (1, 1) and first.interval == (0, 0)
    no_limit = unseen.interpolated(committed(limit_gap=(2, 2)), last, ALONE)
    assert no_limit.setup is None and no_limit.hold is None and no_limit.rays[0] is not None
    no_ray = unseen.interpolated(committed(ray_gap=(2, 2)), last, ALONE)
    assert no_ray.setup is not None and no_ray.rays == (None,)
    no_crossing = unseen.interpolated(committed(ray_status="none"), last, ALONE)
    assert no_crossing.hold is not None and no_crossing.rays == (None,)
    assert unseen.interpolated(committed(limit_gap=(2, 2), ray_gap=(2, 2)), last, ALONE) is None
    assert None not in unseen.interpolated(committed(limit_gap=(2, 2), ray_gap=(2, 2)), first, ALONE).rays


def test_no_committed_results_give_no_brackets():
    print("interpolated: no results, empty results and results of another state give no prediction")
    found = every_probe()[0]
    assert unseen.interpolated(None, found, ALONE) is None
    assert unseen.interpolated(({}, {}), found, ALONE) is None
    assert unseen.interpolated(committed(state="D high"), found, ALONE) is None


def test_committed_results_of_dfxtp_1_bracket_every_pair():
    print("interpolated: dfxtp_1's committed limits and contour give all three figures at each of its unseen pairs")
    results = unseen.committed_at(ROOT / "results", "plain", CORNER, DFXTP)
    for item in pulses(ROOT / "liberty" / "plain" / "tt_025C_1v80" / f"{DFXTP}.lib"):
        for found in unseen.probes(item, 1e-9, "dfxtp_1"):
            predicted = unseen.interpolated(results, found, ALONE)
            assert None not in (predicted.setup, predicted.hold, *predicted.rays), found.label


def test_missing_results_are_named():
    print("committed at: no folder gives no brackets, and a folder with no results is an error")
    assert unseen.committed_at(None, "plain", CORNER, DFXTP) is None
    with pytest.raises(ValueError, match="limits.csv is missing"):
        unseen.committed_at(Path("/nonexistent"), "plain", CORNER, DFXTP)


# Exact pairs

def test_exact_pair_is_read_at_itself():
    print("probes: --at 0.3 1.0 reads interval (0, 1) at 0.3/1.0, and a repeated pair is read once")
    [found] = unseen.probes(pulse(), 1e-9, "case", at=[(0.3, 1.0)])
    assert found.interval == (0, 1) and (found.clock, found.data) == (0.3, 1.0)
    assert found.setup == pytest.approx(bilinear(*SETUP, 0.3, 1.0) * 1e-9)
    assert found.hold == pytest.approx(bilinear(*HOLD, 0.3, 1.0) * 1e-9)
    pair = unseen.probes(pulse(), 1e-9, "case", at=[(1.4, 0.02), (0.3, 1.0), (1.4, 0.02)])
    assert [(item.interval, item.clock, item.data) for item in pair] == [((1, 0), 1.4, 0.02), ((0, 1), 0.3, 1.0)]


@pytest.mark.parametrize("pair, words", [
    ((0.5, 1.0), "grid line"), ((0.3, 0.3), "grid line"), ((0.01, 1.0), "grid line"), ((0.3, 1.2), "grid line"),
    ((0.3, 1.3), "outside the grid"), ((0.005, 1.0), "outside the grid"), ((math.nan, 1.0), "outside the grid"),
])
def test_exact_pair_on_a_line_or_outside_the_grid_is_refused(pair, words):
    print(f"probes: --at {pair[0]} {pair[1]} is refused ({words})")
    with pytest.raises(CheckError, match=words):
        unseen.probes(pulse(), 1e-9, "case", at=[pair])


def test_within_and_at_together_are_refused():
    print("probes: pairs chosen by interval and exactly at once are refused")
    with pytest.raises(CheckError, match="not both"):
        unseen.probes(pulse(), 1e-9, "case", within=[(0.3, 1.0)], at=[(0.3, 1.0)])


def off_by(read, share):
    """The equal-slack value that the read value misses by share of its bound."""
    floor = read - share * unseen.EQUAL_FLOOR
    if unseen.equal_bound(floor) == unseen.EQUAL_FLOOR:
        return floor
    return read / (1 + share * unseen.EQUAL_SHARE) if read > 0 else read / (1 - share * unseen.EQUAL_SHARE)


@pytest.mark.parametrize("side, share, status", [("setup", 1.01, 1), ("setup", 0.99, 0), ("hold", 1.01, 1),
                                                 ("hold", 0.99, 0)])
def test_playback_at_an_exact_pair_holds_the_read_point_to_its_search(tmp_path, monkeypatch, capsys, side, share, status):
    print(f"unseen playback: dfxtp_1 at 0.2/0.13, ngspice replaced, t* 0 ps and the {side} {share:g} of its bound from the "
          f"equal-slack point exits {status}")
    rising = [item for item in pulses(ROOT / "liberty" / "plain" / "tt_025C_1v80" / f"{DFXTP}.lib") if item.edge == "rise"]
    [(found, _)] = unseen.sessions(rising, CORNER, "plain", tmp_path, at=[(0.2, 0.13)])
    assert (found.clock, found.data) == (0.2, 0.13)
    point = (off_by(found.setup, share), found.hold) if side == "setup" else (found.setup, off_by(found.hold, share))
    read, placed = (found.setup, point[0]) if side == "setup" else (found.hold, point[1])
    assert abs(read - placed) / unseen.equal_bound(placed) == pytest.approx(share, rel=1e-9)
    given = []

    # Place the crossing 10 ps out along the ray, so that it lands on the point
    def played(jobs, workers=None, label="task"):
        runs = []
        for function, (members, _build) in jobs:
            given.extend(members)
            if function is windows.run_group:
                origin = (point[0] - 10e-12, point[1] - 10e-12)
                sides = [windows.Side(limit, limit, 150e-12, limit, 140e-12, 160e-12) for limit in origin]
                crossing = windows.Crossing(windows.Ray(45.0), origin, 0.0, 9.75e-12 * math.sqrt(2), 10e-12 * math.sqrt(2),
                                            "crossing", 12)
                results = [windows.SearchResult(task.name, task, 140e-12, *sides, 40, rays=[crossing], session="search")
                           for task in members]
                runs.append(windows.Session("search", results))
            else:
                runs.append(SimpleNamespace(results=[SimpleNamespace(session=session, transients=29, segments=[
                    SegmentResult(session.segments[0], [], "crossing", radius=0.0)]) for session in members]))
        return runs

    monkeypatch.setattr(spice, "pool", played)
    assert unseen.unseen_playback("plain", "tt_025C_1v80", [DFXTP], liberty=ROOT / "liberty", reports=tmp_path,
                                  build=tmp_path, edges=["rise"], at=[(0.2, 0.13)]) == status
    assert [(item.clock_slew, item.data_slew) for item in given] == [(0.2, 0.13)] * 2
    assert not list(tmp_path.glob("**/*.unseen.md"))
    shown = capsys.readouterr().out
    assert ("ps from the equal-slack point, bound" in shown) is (status == 1)
    assert f"{1 - status} of 1 unseen pairs" in shown


# Command line

def no_run(*given, **options):
    raise AssertionError("the command ran a check it should have refused")


def test_pair_and_at_together_are_refused(monkeypatch, capsys):
    print("cli: check unseen --pair 0.2 0.13 --at 0.2 0.13 exits 1 and says to give one or the other")
    monkeypatch.setattr(unseen, "unseen_playback", no_run)
    monkeypatch.setattr(spice, "pool", no_run)
    capsys.readouterr()
    assert cli.main(["check", "unseen", "--pair", "0.2", "0.13", "--at", "0.2", "0.13"]) == 1
    shown = capsys.readouterr()
    assert shown.err.startswith("onsetcontour: check unseen plays either the intervals that hold --pair or exactly the "
                                "pairs of --at, not both") and shown.out == ""


@pytest.mark.parametrize("name", ["agreement", "playback", "windows", "tables", "solver", "brackets", "mapping"])
def test_other_checks_refuse_at(monkeypatch, capsys, name):
    print(f"cli: check {name} --at 0.2 0.13 exits 1 naming --at")
    monkeypatch.setattr(spice, "pool", no_run)
    capsys.readouterr()
    assert cli.main(["check", name, "--at", "0.2", "0.13"]) == 1
    shown = capsys.readouterr()
    assert shown.err.startswith(f"onsetcontour: check {name} takes no --at, which scopes only check unseen") and shown.out == ""


def test_cli_hands_the_exact_pairs_on(monkeypatch):
    print("cli: two --at pairs reach unseen playback as exact pairs, with the project's results placing the brackets")
    taken = {}

    def keep(*given, **options):
        taken.update(options)
        return 0

    monkeypatch.setattr(unseen, "unseen_playback", keep)
    assert cli.main(["check", "unseen", "--cell", "dfxtp_1", "--at", "0.2", "0.13", "--at", "0.3", "1.0"]) == 0
    assert taken["at"] == [(0.2, 0.13), (0.3, 1.0)] and taken["within"] is None
    assert taken["results"] == ROOT / "results"


@pytest.mark.parametrize("words", [["--at", "0.2"], ["--at", "0.2", "slow"]])
def test_garbled_at_is_refused(words):
    print(f"cli: check unseen {' '.join(words)} stops with a usage error")
    with pytest.raises(SystemExit) as stopped:
        cli.main(["check", "unseen", *words])
    assert stopped.value.code == 2
