"""Window playback judging and its ngspice deck"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, kit, playback, spice, windows

REPOSITORY = Path(__file__).resolve().parent.parent
RESULTS = REPOSITORY / "results" / "plain" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.csv"
BAND, RISES = 1.62, True
D_INF_PS = 30.0
UNSETTLED_PS = 31.5


def row(delta_ps=30.0, dmin_ps=28.5, dmax_ps=34.0, limit_ps=10.0):
    """A results row as read_results gives it, with a 30 ps d_inf so that every bound is the 2 ps floor."""
    values = {"d_inf_ps": D_INF_PS, "s_inf_ps": limit_ps, "setup_window_ps": delta_ps, "setup_dmin_ps": dmin_ps,
              "setup_dmax_ps": dmax_ps, "h_inf_ps": math.nan, "hold_window_ps": math.nan}
    return {name: value * 1e-12 for name, value in values.items()}


def line(kind, skew, delay_ps):
    return f"@pt {kind} {skew!r} {delay_ps * 1e-12!r} 3e-09 1.75"


def played(delta_ps=30.0, dmin_ps=28.5, dmax_ps=34.0, committed=None):
    """Requested skews and printed lines whose playback gives exactly delta_ps, dmin_ps and dmax_ps."""
    committed = committed or row()
    requested = playback.skews(committed["s_inf_ps"], committed["setup_window_ps"]) + [delta_ps * 1e-12]
    requested.sort()
    lines = [line(0, 2e-9, D_INF_PS)]
    for at, skew in enumerate(requested):
        if skew > delta_ps * 1e-12:
            delay = D_INF_PS
        elif skew == delta_ps * 1e-12:
            delay = dmin_ps if abs(dmin_ps - D_INF_PS) <= 1.0 else D_INF_PS
        elif at == 0:
            delay = dmax_ps
        elif at == 1 and abs(dmin_ps - D_INF_PS) > 1.0:
            delay = dmin_ps
        else:
            delay = UNSETTLED_PS
        lines.append(line(1, skew, delay))
    return requested, lines


def judged(requested, lines, committed=None, side="setup"):
    records = spice.parse("\n".join(lines) + "\n", {"@pt"})
    return playback.judge(row() if committed is None else committed, side, requested, records, BAND, RISES, "case", "δ1")


# Judging

def test_exact_playback_passes():
    print("judge: a playback equal to the committed window passes")
    window = judged(*played())
    assert window.passed, window.problems
    assert window.delta_played == pytest.approx(30e-12)
    assert window.dmin_played == pytest.approx(28.5e-12)
    assert window.dmax_played == pytest.approx(34e-12)
    assert window.error == pytest.approx(0, abs=1e-18)
    assert window.bound == pytest.approx(2e-12)


@pytest.mark.parametrize("quantity, offset_ps, passes", [
    ("delta", 2.01, False), ("delta", 1.99, True), ("delta", -2.01, False), ("delta", -1.99, True),
    ("dmin", 2.01, False), ("dmin", 1.99, True), ("dmin", -2.01, False), ("dmin", -1.99, True),
    ("dmax", 2.01, False), ("dmax", 1.99, True), ("dmax", -2.01, False), ("dmax", -1.99, True),
])
def test_just_past_the_2ps_bound(quantity, offset_ps, passes):
    print(f"judge: {quantity} {offset_ps:+.2f} ps from the committed value, where the bound is 2 ps")
    figures = {"delta_ps": 30.0, "dmin_ps": 28.5, "dmax_ps": 34.0}
    figures[f"{quantity}_ps"] += offset_ps
    window = judged(*played(**figures))
    assert window.error * 1e12 == pytest.approx(abs(offset_ps))
    assert window.bound * 1e12 == pytest.approx(2.0)
    assert window.passed is passes, window.problems


@pytest.mark.parametrize("offset_ps, passes", [(5.01, False), (4.99, True)])
def test_just_past_the_5pct_bound(offset_ps, passes):
    print(f"judge: δ' {offset_ps} ps past a 100 ps edge, where 5% is the bound")
    committed = row(delta_ps=100.0)
    window = judged(*played(delta_ps=100.0 + offset_ps, committed=committed), committed)
    assert window.bound * 1e12 == pytest.approx(5.0)
    assert window.passed is passes, window.problems


def test_worst_quantity_in_either_order():
    print("judge: the worst of δ and dmax is reported, whichever is larger")
    first = judged(*played(delta_ps=31.5, dmax_ps=34.5))
    assert first.worst == "δ" and first.error * 1e12 == pytest.approx(1.5)
    second = judged(*played(delta_ps=30.5, dmax_ps=35.5))
    assert second.worst == "dmax" and second.error * 1e12 == pytest.approx(1.5)


def test_worst_window_in_either_order():
    print("judge: the worst window is picked whatever the order, and a window with a problem comes first")
    small = judged(*played(delta_ps=30.5))
    large = judged(*played(dmax_ps=35.8))
    assert playback.worst([small, large]) is large
    assert playback.worst([large, small]) is large
    requested, lines = played()
    broken = judged(requested, lines[:-1])
    assert playback.worst([large, broken, small]) is broken


def test_missing_line_fails():
    print("judge: a missing @pt line fails")
    requested, lines = played()
    window = judged(requested, lines[:5] + lines[6:])
    assert not window.passed
    assert any("no line for the skew" in problem for problem in window.problems)


def test_sentinel_line_fails():
    print("judge: a sentinel line past the edge fails, and so does a sentinel settled point")
    requested, lines = played()
    far = [at for at, text in enumerate(lines) if text.split()[1] == "1" and float(text.split()[2]) > 50e-12][0]
    lines[far] = " ".join(lines[far].split()[:3] + ["-999", "-999", "-999"])
    window = judged(requested, lines)
    assert not window.passed
    print("judge: a sentinel line inside the window fails too, though it does not move δ'")
    requested, lines = played()
    lines[4] = " ".join(lines[4].split()[:3] + ["-999", "-999", "-999"])
    window = judged(requested, lines)
    assert not window.passed and window.delta_played == pytest.approx(30e-12)
    assert any("no capture" in problem for problem in window.problems)
    requested, lines = played()
    lines[0] = "@pt 0 2e-09 -999 -999 -999"
    window = judged(requested, lines)
    assert not window.passed and "settled point does not capture" in window.problems[0]


@pytest.mark.parametrize("garble", ["@pt 1 {skew} abc 3e-09 1.75", "@pt 1 {skew} 3e-11", "@pt 1 {skew} 3e-11 3e-09 1.75 9"])
def test_garbled_line_fails(garble):
    print(f"judge: a garbled line ({garble}) fails")
    requested, lines = played()
    lines[3] = garble.format(skew=lines[3].split()[2])
    window = judged(requested, lines)
    assert not window.passed
    assert any("garbled" in problem or "unreadable" in problem for problem in window.problems)


def test_missing_results_row_fails():
    print("judge: a missing results row, or a row without the side's window, fails")
    requested, lines = played()
    records = spice.parse("\n".join(lines) + "\n", {"@pt"})
    window = playback.judge(None, "setup", requested, records, BAND, RISES)
    assert not window.passed and "no row" in window.problems[0]
    window = playback.judge(row(), "hold", requested, records, BAND, RISES)
    assert not window.passed and "hold_window_ps" in window.problems[0]


def test_missing_row_fails_before_ngspice():
    print("play: a task without a results row fails without running ngspice")
    header = SimpleNamespace(time_scale=1e-9, cap_scale=1e-12, input_threshold=(50.0, 50.0), output_threshold=(50.0, 50.0),
                             degrade_pct=10.0, delay_index_2=(0.0005,), time_unit="1ns", ramp=lambda slew, edge="rise": slew / 0.6)
    netlist = SimpleNamespace(path=Path("absent.sp"), ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
    task = windows.Task("sky130_fd_sc_hd__dfxtp_1", "D", "fall", 0.01, 0.01, kit.corner("tt_025C_1v80"), header, netlist)
    window = playback.play(task, None, "hold")
    assert not window.passed and window.label == "δ4"
    assert window.problems[0].startswith("could not run")


def test_unsettled_far_past_the_edge_fails():
    print("judge: an unsettled sample more than the bound past δ fails")
    requested, lines = played()
    far = [at for at, text in enumerate(lines) if text.split()[1] == "1" and 40e-12 < float(text.split()[2]) < 45e-12][0]
    lines[far] = line(1, float(lines[far].split()[2]), UNSETTLED_PS)
    window = judged(requested, lines)
    assert not window.passed
    assert any("beyond δ" in problem for problem in window.problems)


# Skews

def test_playback_skews_are_off_the_sweep_lattice():
    print("skews: every playback skew of every committed window is off the sweep's 0.5 ps lattice")
    results = characterise.read_results(RESULTS)
    count = 0
    for values in results.values():
        for limit, delta in ((values["s_inf_ps"], values["setup_window_ps"]), (values["h_inf_ps"], values["hold_window_ps"])):
            lattice = playback.skews(limit, delta)
            assert lattice and lattice[-1] >= delta + 28e-12
            assert len(lattice) < playback.MAX_TRANSIENTS
            for skew in lattice:
                offset = (skew - limit) / windows.EDGE_RESOLUTION
                # The committed limit is rounded to 0.01 ps, so allow 0.005 ps of it
                assert abs(offset - round(offset)) * windows.EDGE_RESOLUTION >= 0.12e-12
                count += 1
    print(f"skews: {count} skews checked")


def test_playback_skews_are_fine_near_the_edge():
    print("skews: 0.25 ps steps within 4 ps of the committed edge, 2 ps steps elsewhere")
    limit, delta = 10e-12, 60e-12
    lattice = playback.skews(limit, delta)
    steps = [round((later - earlier) * 1e12, 6) for earlier, later in zip(lattice, lattice[1:])]
    near = [skew for skew in lattice if abs(skew - delta) <= 4e-12]
    assert min(steps) == 0.25 and max(steps) == 2.0
    assert len(near) >= 31
    assert lattice[0] == pytest.approx(limit + 0.625e-12, abs=1e-18)
    assert all(abs(skew - delta) <= 4e-12 for earlier, skew in zip(lattice, lattice[1:]) if skew - earlier < 0.3e-12)


# ngspice

@pytest.mark.spice
def test_falling_setup_settles_to_committed_d_inf(tmp_path):
    print("ngspice: setup side of falling D at 0.01/0.01, with one negative skew")
    committed = characterise.read_results(RESULTS)[("D", "fall", 0.01, 0.01, "alone")]
    _, _, planned = characterise.plan(characterise.Job("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"), tmp_path)
    task = next(task for function, arguments in planned if function is windows.run_group for task in arguments[0]
                if task.edge == "fall" and task.clock_slew == 0.01 and task.data_slew == 0.01)
    requested = [-85e-12, committed["setup_window_ps"] + 10.7e-12, committed["setup_window_ps"] + 20.7e-12]
    records, cached = playback.session(task, "setup", requested, tmp_path)
    assert not cached
    for record in records:
        print(f"ngspice: {record.line}")

    # Every skew arrives as written, the negative one included
    assert [record.number(0) for record in records] == [0, 1, 1, 1]
    assert [record.number(1) for record in records[1:]] == pytest.approx(requested, rel=0, abs=1e-18)

    # The settled point and both samples past the edge sit at the committed d_inf
    d_inf = committed["d_inf_ps"]
    tolerance = max(0.01 * d_inf, 1e-12)
    for record in (records[0], *records[2:]):
        assert abs(record.number(2) - d_inf) <= tolerance

    # Data that moves after the clock is never captured, so its delay keeps the sentinel
    assert records[1].number(2) == spice.SENTINEL
