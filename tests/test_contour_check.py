"""Contour agreement and constraint playback"""

import csv
import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import cells, characterise, kit, spice, windows
from onsetcontour.contour_check import (FIXED_PAIR, _shared_values, Agreement, CheckError, Playback, Sample, Segment, SegmentResult,
                                        Session, agreement_sessions, agreement_verdicts, constraint_playback, judge,
                                        playback_sessions, pulses, run_session, table_value, verdict)
from onsetcontour.header import read_header
from onsetcontour.netlist import plain_netlist
from onsetcontour.spice import SENTINEL, SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "contour_check"
COMMITTED = ROOT / "liberty" / "plain" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.lib"


def library_from_results(folder, cell, source="plain"):
    """A liberty folder holding the cell's library at tt_025C_1v80, written from its committed results. The plain
    dfrtp_4, edfxtp_1, dlxtp_1 and dlclkp_2 are left out of the committed libraries, but their results stay."""
    characterise.write_liberty(characterise.Job(cell, "tt_025C_1v80", source), ROOT / "results", folder)
    return folder


def header():
    return SimpleNamespace(time_scale=1e-9, cap_scale=1e-12, input_threshold=(50.0, 50.0), output_threshold=(50.0, 50.0),
                           degrade_pct=10.0, delay_index_2=(0.0005,), time_unit="1ns", ramp=lambda slew, edge="rise": slew / 0.6)


def task(cell="sky130_fd_sc_hd__dfxtp_1", pin="D", edge="rise"):
    netlist = SimpleNamespace(path=None, ports=("CLK", pin, "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
    state = cells.cell(cell).constrained_pin(pin).states[0]
    return windows.Task(cell, pin, edge, 0.01, 0.01, kit.corner("tt_025C_1v80"), header(), netlist, False, state=state)


# Verdict of one point

SETTLED = 170e-12


def test_switching_output_passes_up_to_the_push_out_limit():
    print("verdict: rising Q at 10% push-out of a 170 ps delay, 0.01 ps either side of 187 ps")
    rising = task()
    assert verdict(rising, SETTLED, 186.99e-12, 2e-9, 1.79) == (True, True)
    assert verdict(rising, SETTLED, 187.01e-12, 2e-9, 1.79) == (True, False)


@pytest.mark.parametrize("at", [0, 1, 2])
def test_sentinel_in_any_value_fails(at):
    print(f"verdict: the sentinel in printed value {at} (delay, settle time, extreme) neither captures nor passes")
    values = [175e-12, 2e-9, 1.79]
    values[at] = SENTINEL
    assert verdict(task(), SETTLED, *values) == (False, False)


def test_output_that_returns_fails():
    print("verdict: an output that leaves the 10% band after it settles does not capture, on either edge")
    rising, falling = task(), task(edge="fall")
    assert verdict(rising, SETTLED, 175e-12, 2e-9, 0.9 * 1.8 + 1e-4) == (True, True)
    assert verdict(rising, SETTLED, 175e-12, 2e-9, 0.9 * 1.8 - 1e-4) == (False, False)
    assert falling.outcome == "fall"
    assert verdict(falling, SETTLED, 175e-12, 2e-9, 0.1 * 1.8 - 1e-4) == (True, True)
    assert verdict(falling, SETTLED, 175e-12, 2e-9, 0.1 * 1.8 + 1e-4) == (False, False)


def test_standing_output_passes_within_ten_percent_of_the_supply():
    print("verdict: a clock gate held low, excursions 0.1 mV either side of 180 mV")
    standing = task("sky130_fd_sc_hd__dlclkp_2", "GATE", "fall")
    assert standing.standing and standing.outcome == "low"
    assert verdict(standing, 0.007, 0.1799, SENTINEL, 0.1799) == (True, True)
    assert verdict(standing, 0.007, 0.1801, SENTINEL, 0.1801) == (True, False)
    assert verdict(standing, 0.007, 0.95, SENTINEL, 0.95) == (False, False)
    assert verdict(standing, 0.007, SENTINEL, SENTINEL, SENTINEL) == (False, False)


def test_settled_point_passes_whenever_it_captures():
    print("verdict: the settled point is its own limit, so only its capture counts")
    assert verdict(task(), SETTLED, 400e-12, 2e-9, 1.79, first=True) == (True, True)
    assert verdict(task(), SETTLED, SENTINEL, 2e-9, 1.79, first=True) == (False, False)
    standing = task("sky130_fd_sc_hd__dlclkp_2", "GATE", "fall")
    assert verdict(standing, 0.5, 0.5, SENTINEL, 0.5, first=True) == (True, True)


# Judging printed sessions

LISTED = Segment("written and 2 ps inward", (36e-12, -38e-12), 45.0, (0.0, -2e-12))
BISECTED = Segment("ray 45.00", (20e-12, -40e-12), 45.0, tuple(radius * 1e-12 for radius in (-5, -2, 0, 1.5, 4, 9)), True)


def session(segments=(LISTED, BISECTED)):
    case = task()
    return Session("check", case.cell, case.pin, case.edge, case.state, 0.01, 0.01, case.corner, case.header,
                   case.netlist, "rise", tuple(segments))


def pt(mode, at, radius_ps, outcome):
    """One @pt line: outcome is pass, slow (captures late) or lost (never captures)."""
    radius = radius_ps * 1e-12
    setup, hold = (LISTED, BISECTED)[at].point(radius)
    value, tsettle, extreme, flags = {"pass": (175e-12, 2.05e-9, 1.79, "1 1"), "slow": (195e-12, 2.07e-9, 1.79, "1 0"),
                                      "lost": (SENTINEL, SENTINEL, SENTINEL, "0 0")}[outcome]
    return f"@pt {mode} {at} {radius:.12g} {setup:.12g} {hold:.12g} {value:.12g} {tsettle:.12g} {extreme:.12g} {flags}"


# Segment 1 fails again after its pass at -2 ps, so its bracket is 1.5 to 4 ps, not -5 to -2 ps
GOOD = [
    "@pt 0 0 0 0 0 1.7e-10 2.05e-09 1.79 1 1",
    pt(1, 0, 0, "pass"), pt(1, 0, -2, "slow"),
    "@seg 0 2 0 0",
    pt(1, 1, -5, "lost"), pt(1, 1, -2, "pass"), pt(1, 1, 0, "slow"), pt(1, 1, 1.5, "slow"), pt(1, 1, 4, "pass"),
    pt(1, 1, 9, "pass"),
    pt(2, 1, 2.75, "pass"), pt(2, 1, 2.125, "slow"), pt(2, 1, 2.4375, "pass"), pt(2, 1, 2.28125, "slow"),
    "@seg 1 1 2.28125e-12 2.4375e-12",
    "@end",
]


def edited(old, new):
    """The good session with one line replaced, or dropped where new is None."""
    assert GOOD.count(old) == 1
    at = GOOD.index(old)
    return "\n".join(GOOD[:at] + ([] if new is None else [new]) + GOOD[at + 1:]) + "\n"


def test_good_session_is_read_back():
    print("judge: a listed segment and a bisected one whose listed points fail again after a pass")
    found = judge(session(), "\n".join(GOOD) + "\n")
    assert found.settled == pytest.approx(170e-12)
    assert found.transients == 13
    listed, bisected = found.segments

    # Listed segment
    assert listed.status == "listed"
    assert [sample.radius for sample in listed.samples] == pytest.approx([0.0, -2e-12], abs=1e-18)
    assert [sample.passes for sample in listed.samples] == [True, False]
    assert listed.samples[1].captures

    # Bisected segment: last fail, then the pass after it
    assert bisected.status == "crossing"
    assert bisected.fail == pytest.approx(2.28125e-12, abs=1e-18)
    assert bisected.radius == pytest.approx(2.4375e-12, abs=1e-18)
    assert len(bisected.samples) == 10


def test_segment_with_no_bracket_is_closed_empty():
    print("judge: a bisected segment that never fails closes with status 0 and no bisection")
    lines = GOOD[:4] + [pt(1, 1, radius, "pass") for radius in (-5, -2, 0, 1.5, 4, 9)] + ["@seg 1 0 0 0", "@end"]
    found = judge(session(), "\n".join(lines))
    assert found.segments[1].status == "no bracket" and math.isnan(found.segments[1].radius)


FAULTS = {
    "loop verdict differs": (pt(1, 1, 0, "slow"), pt(1, 1, 0, "slow")[:-3] + "1 1", "ngspice judged"),
    "no @end": ("@end", None, "no @end"),
    "@abort": ("@end", "@abort run limit reached\n@end", "run limit reached"),
    "listed segment closed as a crossing": ("@seg 0 2 0 0", "@seg 0 1 0 0", "listed segment was closed"),
    "bracket closed as none": ("@seg 1 1 2.28125e-12 2.4375e-12", "@seg 1 0 0 0", "hold a bracket"),
    "unknown status": ("@seg 0 2 0 0", "@seg 0 7 0 0", "unknown segment status"),
    "closing lo differs": ("@seg 1 1 2.28125e-12 2.4375e-12", "@seg 1 1 2.125e-12 2.4375e-12", "Python finds"),
    "closing hi differs": ("@seg 1 1 2.28125e-12 2.4375e-12", "@seg 1 1 2.28125e-12 2.75e-12", "Python finds"),
    "bisection point outside the bracket": (pt(2, 1, 2.125, "slow"), pt(2, 1, 1.25, "slow"), "outside"),
    "missing @seg": ("@seg 0 2 0 0", None, "1 segments closed, 2 were listed"),
    "listed radius moved": (pt(1, 0, -2, "slow"), pt(1, 0, -1.5, "slow"), "not run as given"),
    "listed point dropped": (pt(1, 1, 9, "pass"), None, "not run as given"),
    "settled point lost": (GOOD[0], "@pt 0 0 0 0 0 -999 -999 -999 0 0", "settled point does not capture"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_session_is_refused(fault):
    old, new, words = FAULTS[fault]
    print(f"judge: {fault}")
    with pytest.raises(SpiceError, match=words):
        judge(session(), edited(old, new))


def test_bisection_stopped_wide_is_refused():
    print("judge: a bisection that stops 0.3125 ps wide, with a closing line that agrees with it")
    text = edited(pt(2, 1, 2.28125, "slow"), None).replace("@seg 1 1 2.28125e-12 2.4375e-12", "@seg 1 1 2.125e-12 2.4375e-12")
    with pytest.raises(SpiceError, match="stopped 0.31. ps wide"):
        judge(session(), text)


def test_listed_bracket_of_a_quarter_ps_needs_no_bisection():
    print("judge: listed points 0.25 ps apart already meet the resolution")
    # Lie on LISTED's ray, so that pt() places each point where the segment runs it
    near = Segment("ray 45.00", LISTED.origin, LISTED.angle, (0.0, 0.25e-12), True)
    lines = [GOOD[0], pt(1, 0, 0, "slow"), pt(1, 0, 0.25, "pass"), "@seg 0 1 0 2.5e-13", "@end"]
    found = judge(session([near]), "\n".join(lines)).segments[0]
    assert found.status == "crossing" and found.radius == pytest.approx(0.25e-12, abs=1e-18)


def test_listed_points_run_out_of_order_are_refused():
    print("judge: the first two listed points of the bisected segment printed in swapped order")
    lines = list(GOOD)
    lines[4], lines[5] = lines[5], lines[4]
    with pytest.raises(SpiceError, match="not run as given"):
        judge(session(), "\n".join(lines))


# Agreement with the committed contour

def agreement_case(status, radius_ps):
    state = SimpleNamespace(label="alone")
    checked = SimpleNamespace(pin="D", edge="rise", state=state, clock_slew=0.01, data_slew=0.01)
    found = SegmentResult(BISECTED, [], status, math.nan, math.nan if radius_ps is None else radius_ps * 1e-12)
    expected = {("D", "rise", "alone", 0.01, 0.01, BISECTED.label): SimpleNamespace(radius=20e-12)}
    return [SimpleNamespace(session=checked, segments=[found])], expected


@pytest.mark.parametrize("radius_ps, passed", [(22.99, True), (23.01, False), (17.01, True), (16.99, False)])
def test_agreement_bound_is_three_ps(radius_ps, passed):
    print(f"agreement: committed 20 ps, dense {radius_ps} ps")
    verdicts = agreement_verdicts(*agreement_case("crossing", radius_ps))
    assert len(verdicts) == 1
    assert verdicts[0].passed is passed
    assert verdicts[0].error == pytest.approx(abs(radius_ps - 20) * 1e-12, abs=1e-18)


def test_agreement_without_a_bracket_fails():
    print("agreement: a dense sweep with no fail-then-pass bracket")
    verdicts = agreement_verdicts(*agreement_case("no bracket", None))
    assert isinstance(verdicts[0], Agreement)
    assert not verdicts[0].passed and math.isinf(verdicts[0].error) and "bracket" in verdicts[0].problem


def committed_contour(results, status="crossing"):
    """A contour file of dfxtp_1 at 0.01/0.01 ns whose rays all cross 10 ps out, but the last falling one, which
    takes the given status."""
    path = results / "plain" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.contour.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as handle:
        handle.write("# generated by a test case\n")
        writer = csv.writer(handle)
        writer.writerow(characterise.CONTOUR_COLUMNS)
        for edge in ("rise", "fall"):
            for angle in windows.RAY_ANGLES:
                crossed = status == "crossing" or edge == "rise" or angle != windows.RAY_ANGLES[-1]
                point = (35.85 + 10 * math.cos(math.radians(angle)), -37.98 + 10 * math.sin(math.radians(angle)))
                writer.writerow(["sky130_fd_sc_hd__dfxtp_1", "D", edge, "alone", edge, "0.01", "0.01", f"{angle:.6g}", "",
                                 "35.850", "-37.980", "crossing" if crossed else status, "-40.000", "9.750" if crossed else "",
                                 "10.000" if crossed else "", f"{point[0]:.3f}" if crossed else "",
                                 f"{point[1]:.3f}" if crossed else "", "30"])
    return results


def test_agreement_sweeps_around_each_committed_crossing(tmp_path):
    print("agreement sessions: 7 rays a data edge, each swept 2 ps apart over 12 ps either side of its 10 ps crossing")
    sessions, expected = agreement_sessions("plain", [FIXED_PAIR], results=committed_contour(tmp_path / "results"),
                                            build=tmp_path)
    assert sorted(checked.edge for checked in sessions) == ["fall", "rise"]
    assert len(expected) == 14
    for checked in sessions:
        assert [segment.angle for segment in checked.segments] == pytest.approx(windows.RAY_ANGLES, abs=1e-4)
        for segment in checked.segments:
            assert segment.bisect and segment.origin == pytest.approx((35.85e-12, -37.98e-12), abs=1e-18)
            assert segment.radii == pytest.approx([(10 + 2 * step) * 1e-12 for step in range(-6, 7)], abs=1e-18)


def test_dense_sweeps_step_finer_than_the_playback_of_written_values(tmp_path):
    print("deck values: agreement steps at most 5 ps, playback and unseen-point playback at the search's 10 ps")
    sessions, _ = agreement_sessions("plain", [FIXED_PAIR], results=committed_contour(tmp_path / "results"), build=tmp_path)
    steps = {}
    for purpose in ("agreement", "playback", "unseen"):
        session = dataclasses.replace(sessions[0], purpose=purpose)
        steps[purpose] = float(_shared_values(session)["max_step"])
    assert steps == {"agreement": 5e-12, "playback": 10e-12, "unseen": 10e-12}
    assert windows.REFERENCE_MAX_STEP < windows.TRAN_MAX_STEP


def test_session_of_unknown_purpose_has_no_step(tmp_path):
    print("deck values: a session whose purpose names no time step is refused")
    sessions, _ = agreement_sessions("plain", [FIXED_PAIR], results=committed_contour(tmp_path / "results"), build=tmp_path)
    with pytest.raises(CheckError, match="no time step"):
        _shared_values(dataclasses.replace(sessions[0], purpose="sweep"))


def test_agreement_refuses_a_committed_ray_with_no_crossing(tmp_path):
    print("agreement sessions: a committed ray with status none has nothing to agree with")
    with pytest.raises(CheckError, match="status none"):
        agreement_sessions("plain", [FIXED_PAIR], results=committed_contour(tmp_path / "results", "none"), build=tmp_path)


# Liberty pulses

def test_rising_pulse_pairs_setup_rise_with_hold_fall():
    print("pulses: D on the rising clock, each pulse with its own setup and hold tables")
    found = {(pulse.pin, pulse.edge): pulse for pulse in pulses(CASES / "pulses.lib")}
    assert sorted(found) == [("D", "fall"), ("D", "rise"), ("E", "rise")]
    rising, falling = found[("D", "rise")], found[("D", "fall")]
    assert (rising.cell, rising.related, rising.active, rising.when) == ("case_flop", "CLK", "rise", None)
    assert rising.setup[2] == [[0.101, 0.102], [0.103, 0.104]]
    assert rising.hold[2] == [[-0.401, -0.402], [-0.403, -0.404]]
    assert falling.setup[2] == [[0.201, 0.202], [0.203, 0.204]]
    assert falling.hold[2] == [[-0.301, -0.302], [-0.303, -0.304]]


def test_falling_setup_with_no_hold():
    print("pulses: setup_falling gives a falling active edge, and no hold group gives no hold table")
    pulse = next(pulse for pulse in pulses(CASES / "pulses.lib") if pulse.pin == "E")
    assert (pulse.active, pulse.when, pulse.edge) == ("fall", "!D", "rise")
    assert pulse.setup[0] == [0.01, 0.5] and pulse.hold is None


@pytest.mark.parametrize("case, words", [
    ("absent.lib", "missing"),
    ("garbled.lib", "garbled"),
    ("swapped_template.lib", "not related_pin_transition by constrained_pin_transition"),
    ("short_row.lib", "not 2 by 2"),
    ("odd_timing_type.lib", "setup_high"),
    ("second_setup.lib", "second setup table"),
])
def test_bad_liberty_is_refused(case, words):
    print(f"pulses: {case}")
    with pytest.raises(CheckError, match=words):
        pulses(CASES / case)


def test_table_value_only_on_the_index():
    print("table value: a point of the index, and one between index values")
    table = ([0.01, 0.5, 1.5], [0.01, 0.5], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    assert table_value(table, 0.5, 0.01, "case") == 3.0
    assert table_value(table, 1.5, 0.5, "case") == 6.0
    with pytest.raises(CheckError, match="not a point"):
        table_value(table, 0.25, 0.01, "case")
    with pytest.raises(CheckError, match="not a point"):
        table_value(table, 0.01, 1.5, "case")


# Playback verdict

@pytest.mark.parametrize("written, inward, passed", [
    ([True, True], [False, True], True),
    ([True], [True], True),
    ([True, False], [True, True], False),
    ([False, True], [True, True], False),
    ([True, True], [False, False], False),
])
def test_playback_passes_when_written_passes_everywhere_and_inward_fails_somewhere(written, inward, passed):
    print(f"playback: written passes {written}, inward fails {inward}")
    assert Playback("case", 36e-12, -38e-12, written, inward).passed is passed


@pytest.mark.parametrize("written_in_second_state, returned, summary", [(True, 0, "4 of 4"), (False, 1, "2 of 4")])
def test_playback_gathers_side_states_of_each_pulse(tmp_path, monkeypatch, written_in_second_state, returned, summary):
    print(f"playback: edfxtp_1's four pulses, ngspice replaced; the written DE pulses "
          f"{'pass' if written_in_second_state else 'fail'} in their second state")

    # Fake sessions: inward fails only in the first state of each pin
    def played(jobs, workers=None, label="task"):
        found = []
        for _, (checked, _build) in jobs:
            first = checked.state == cells.cell(checked.cell).constrained_pin(checked.pin).states[0]
            setup, hold = checked.segments[0].origin
            samples = [Sample(0.0, setup, hold, 170e-12, True, first or written_in_second_state),
                       Sample(-2e-12, setup, hold, 195e-12, True, not first)]
            found.append(SimpleNamespace(segments=[SimpleNamespace(samples=samples)], transients=3))
        return found

    # Write the left-out library from its results
    liberty = library_from_results(tmp_path / "liberty", "sky130_fd_sc_hd__edfxtp_1")

    monkeypatch.setattr(spice, "pool", played)
    report = tmp_path / "constraint_playback.md"
    assert constraint_playback(cells=["sky130_fd_sc_hd__edfxtp_1"], liberty=liberty, report=report,
                               build=tmp_path) == returned
    text = report.read_text()
    assert f"{summary} pulses pass" in text and "6 sessions" in text


# ngspice

def show(sample, settled):
    delay = "no capture" if sample.value == SENTINEL else f"delay {sample.value * 1e12:.2f} of {settled * 1e12:.2f} ps"
    hold = "none" if sample.hold is None else f"{sample.hold * 1e12:.3f}"
    print(f"ngspice: radius {sample.radius * 1e12:g} ps, S {sample.setup * 1e12:.3f} H {hold} ps, {delay}, "
          f"{'passes' if sample.passes else 'fails'}")


def committed_holds_equal_slack():
    """Whether the committed dfxtp_1 Liberty was written from the contour, as its opening comment says."""
    return "equal-slack point" in COMMITTED.read_text().splitlines()[0]


@pytest.mark.spice
def test_committed_rising_pulse_plays_back(tmp_path):
    print("ngspice: dfxtp_1 rising D at 0.01/0.01 ns, at the committed point and 2 ps inward")
    pulse = next(pulse for pulse in pulses(COMMITTED) if pulse.pin == "D" and pulse.edge == "rise")
    planned = playback_sessions([pulse], "plain", [FIXED_PAIR], tmp_path)
    assert len(planned) == 1
    segment = planned[0][1].segments[0]
    assert segment.origin == pytest.approx((table_value(pulse.setup, *FIXED_PAIR, "case") * 1e-9,
                                            table_value(pulse.hold, *FIXED_PAIR, "case") * 1e-9), abs=1e-18)

    # Run each side state
    written, inward = [], []
    for _, checked in planned:
        result = run_session(checked, tmp_path)
        samples = result.segments[0].samples
        for sample in samples:
            show(sample, result.settled)
        assert [sample.radius for sample in samples] == pytest.approx([0.0, -2e-12], abs=1e-18)
        written.append(samples[0].passes)
        inward.append(not samples[1].passes)

    # Judge against the committed point
    played = Playback("dfxtp_1 D rise", *segment.origin, written, inward)
    if not played.passed and not committed_holds_equal_slack():
        pytest.xfail("committed Liberty predates the contour")
    assert played.passed, f"written passes {written}, inward fails {inward}"


@pytest.mark.spice
def test_setup_axis_crossing_meets_the_committed_s_inf(tmp_path):
    print("ngspice: dfxtp_1 rising D with no return edge, bisected at the dense sweeps' 5 ps step from 6 ps below the search's s_inf")
    cell, corner = "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"
    committed = characterise.read_results(ROOT / "results" / "plain" / corner / f"{cell}.csv")[("D", "rise", 0.01, 0.01, "alone")]
    start = committed["s_inf_ps"] - 6e-12
    state = cells.cell(cell).constrained_pin("D").states[0]
    axis = Segment("setup axis", (start, None), 0.0, (0.0, 4e-12, 8e-12), True)
    checked = Session("agreement", cell, "D", "rise", state, 0.01, 0.01, kit.corner(corner), read_header("sky130hd", corner, cell),
                      plain_netlist(cell, tmp_path), "rise", (axis,))
    result = run_session(checked, tmp_path)
    for sample in result.segments[0].samples:
        show(sample, result.settled)

    # Same settled delay, and the crossing within a bisection step of s_inf
    found = result.segments[0]
    assert found.status == "crossing"
    assert result.settled == pytest.approx(committed["d_inf_ps"], abs=0.5e-12)
    assert start + found.fail < committed["s_inf_ps"] + 0.5e-12
    assert start + found.radius > committed["s_inf_ps"] - 0.5e-12
