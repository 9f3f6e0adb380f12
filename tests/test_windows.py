"""Search geometry and the judging of search results"""

import math
from types import SimpleNamespace

import pytest

from onsetcontour import cells, kit, windows
from onsetcontour.spice import SENTINEL, SpiceError
from onsetcontour.windows import Point


def header():
    return SimpleNamespace(time_scale=1e-9, cap_scale=1e-12, input_threshold=(50.0, 50.0), output_threshold=(50.0, 50.0),
                           degrade_pct=10.0, delay_index_2=(0.0005,), time_unit="1ns", ramp=lambda slew, edge="rise": slew / 0.6)


def task(windows_too=True):
    netlist = SimpleNamespace(path=None, ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
    return windows.Task("sky130_fd_sc_hd__dfxtp_1", "D", "rise", 0.01, 0.5, kit.corner("tt_025C_1v80"), header(), netlist, windows_too)


def point(phase, skew_ps, passes=True, captures=None, within=None, delay_ps=170.0):
    captures = passes if captures is None else captures
    return Point(phase, skew_ps * 1e-12, delay_ps * 1e-12, 1e-9, 1.75, captures, passes, passes if within is None else within)


# Geometry

@pytest.mark.parametrize("clock, data", [(0.01, 0.01), (1.5, 0.01), (0.01, 1.5), (5.0, 5.0)])
def test_brackets_keep_clear_of_the_clock(clock, data):
    print(f"geometry: clock {clock} ns, data {data} ns")
    for edge in ("rise", "fall"):
        shape = windows.geometry(header(), clock, data, edge)
        clock_start, clock_end = shape.tc - shape.clock_lead, shape.tc - shape.clock_lead + shape.clock_ramp
        first_end = shape.first_clock - shape.clock_lead + shape.clock_ramp

        # lower setup end: capture ramp starts after the clock ramp ends
        assert shape.tc - shape.s_low - shape.lead_capture >= clock_end + 0.99e-9
        # far setup point: one ramp plus 2 ns before the clock
        assert math.isclose(shape.s_far, shape.data_ramp + 2e-9)
        # hold capture edge: after the first clock's ramp, and the pulse at the lower hold end does not overlap
        assert shape.tc - shape.h_capture - shape.lead_capture >= first_end + 0.99e-9
        assert shape.tc + shape.h_low - shape.lead_return >= shape.tc - shape.h_capture - shape.lead_capture + shape.data_ramp - 1e-15
        assert shape.tc + shape.h_low - shape.lead_return + shape.data_ramp <= clock_start - 0.99e-9
        assert shape.tc + shape.h_high - shape.lead_return >= clock_end + 0.99e-9
        assert shape.t_end >= shape.tc + shape.h_high - shape.lead_return + shape.data_ramp + 1.49e-9
        assert shape.first_clock < shape.clock_fall < shape.tc


def test_ramp_leads_follow_the_thresholds():
    print("geometry: a 30% rising input threshold moves the rising capture edge's lead")
    shifted = header()
    shifted.input_threshold = (30.0, 50.0)
    shape = windows.geometry(shifted, 0.01, 0.6, "rise")
    assert math.isclose(shape.lead_capture, 0.3 * 1e-9)
    assert math.isclose(shape.lead_return, 0.5 * 1e-9)
    falling = windows.geometry(shifted, 0.01, 0.6, "fall")
    assert math.isclose(falling.lead_capture, 0.5 * 1e-9)
    assert math.isclose(falling.lead_return, 0.3 * 1e-9)


def test_load_is_the_smallest_delay_index():
    print("task: the constraint load is the first load index")
    assert math.isclose(task().load, 0.5e-15)


# Least passing skew

def test_split_takes_the_least_pass_in_either_order():
    print("split: least passing and greatest failing skews, in both orders")
    points = [point(1, -100, False), point(1, 40.0), point(1, 39.8, False), point(1, 39.9), point(1, 200)]
    for ordered in (points, points[::-1]):
        assert windows._split(ordered, lambda p: p.passes, "case", 0.25e-12, "limit").skew == pytest.approx(39.9e-12)


def test_split_refuses_non_monotone_and_wide_brackets():
    print("split: a fail above a pass, a bracket 0.26 ps wide, and no failing point are errors")
    with pytest.raises(SpiceError, match="not monotone"):
        windows._split([point(1, 10), point(1, 20, False), point(1, 30)], lambda p: p.passes, "case", 0.25e-12, "limit")
    with pytest.raises(SpiceError, match="stopped 0.260 ps wide"):
        windows._split([point(1, 10, False), point(1, 10.26)], lambda p: p.passes, "case", 0.25e-12, "limit")
    assert windows._split([point(1, 10, False), point(1, 10.25)], lambda p: p.passes, "case", 0.25e-12, "limit")
    with pytest.raises(SpiceError, match="no failing point"):
        windows._split([point(1, 10), point(1, 20)], lambda p: p.passes, "case", 0.25e-12, "limit")


# Whole side

def side_points(order=1):
    """A setup side: limit at 40 ps, capture lost below 30 ps, unsettled up to 55 ps, edge at 55.5 ps."""
    limit = [point(1, -500, False, False), point(1, 2000), point(1, 39.8, False, True, delay_ps=190), point(1, 40, delay_ps=186.9)]
    capture = [point(2, 29.9, False, False), point(2, 30.1, False, True, delay_ps=400)]
    coarse = [point(3, 50, within=False, delay_ps=175), point(3, 60), point(3, 70)]
    fine = [point(4, 42, within=False, delay_ps=180), point(4, 54, within=False, delay_ps=172), point(4, 56)]
    edge = [point(5, 55, within=False, delay_ps=171.8), point(5, 55.5)]
    found = limit + capture + coarse + fine + edge
    return found if order > 0 else found[::-1]


def side_record(edge_ps=55.5):
    words = ["0", "1.7e-10", "4e-11", "3.01e-11", f"{edge_ps}e-12"]
    return SimpleNamespace(number=lambda at: float(words[at]), line=" ".join(words))


@pytest.mark.parametrize("order", [1, -1])
def test_side_finds_limit_capture_and_edge(order):
    print(f"side: points in {'search' if order > 0 else 'reverse'} order")
    points = [point(0, 2000)] + side_points(order)
    points[0].delay = 170e-12
    found = windows._side(task(), points, 0, side_record())
    assert found.limit == pytest.approx(40e-12)
    assert found.last_capture == pytest.approx(30.1e-12)
    assert found.last_capture_delay == pytest.approx(400e-12)
    assert found.edge == pytest.approx(55.5e-12)
    assert found.delay_min == pytest.approx(170e-12)
    assert found.delay_max == pytest.approx(186.9e-12)


def test_side_refuses_a_different_closing_line():
    print("side: ngspice's closing edge 0.5 ps off is an error")
    points = [point(0, 2000, delay_ps=170)] + side_points()
    with pytest.raises(SpiceError, match="ngspice closed with"):
        windows._side(task(), points, 0, side_record(56.0))


def test_side_refuses_an_unsettled_last_sample():
    print("side: no settled sample after the last unsettled one is an error")
    points = [point(0, 2000, delay_ps=170)] + side_points()
    points[-1].within = False
    points[-4].within = False
    points[-6].within = False
    points[-7].within = False
    with pytest.raises(SpiceError, match="no settled sample"):
        windows._side(task(), points, 0, side_record())


def test_limits_only_side():
    print("side: a limits-only search reports the limit and no window")
    points = [point(0, 2000, delay_ps=170)] + side_points()[:4]
    record = SimpleNamespace(number=lambda at: [0, 1.7e-10, 40e-12, 0, 0][at], line="@side 0")
    found = windows._side(task(False), points, 0, record)
    assert found.limit == pytest.approx(40e-12) and math.isnan(found.edge)


# Standing outputs

@pytest.mark.parametrize("cell, pin, edge, state, wanted", [
    ("sky130_fd_sc_hd__dlclkp_2", "GATE", "fall", 0, "low"),
    ("sky130_fd_sc_hd__dlclkp_2", "GATE", "rise", 0, "rise"),
    ("sky130_fd_sc_hd__edfxtp_1", "DE", "fall", 0, "low"),
    ("sky130_fd_sc_hd__edfxtp_1", "DE", "fall", 1, "high"),
    ("sky130_fd_sc_hd__edfxtp_1", "DE", "rise", 1, "fall"),
    ("sky130_fd_sc_hd__dlxtp_1", "D", "rise", 0, "rise"),
    ("sky130_fd_sc_hd__sdfxtp_1", "SCE", "rise", 1, "fall"),
])
def test_each_task_knows_whether_its_output_switches(cell, pin, edge, state, wanted):
    print(f"outcome: {cell} {pin} {edge} in state {state} gives {wanted}")
    assert cells.cell(cell).outcome(pin, edge, cells.cell(cell).constrained_pin(pin).states[state]) == wanted


@pytest.mark.parametrize("rail", ["low", "high"])
def test_standing_output_just_past_ten_percent_fails(rail):
    print(f"standing {rail}: an excursion of 10% of 1.8 V less 0.1 mV passes, 0.1 mV over fails")
    half, limit, tolerance = 0.9, 0.18, 0.018
    extreme = 0.1799 if rail == "low" else 1.8 - 0.1799
    assert windows.standing_verdicts(1, 0.1799, extreme, half, 0.005, limit, tolerance) == (True, True, False)
    assert windows.standing_verdicts(1, 0.1801, extreme, half, 0.005, limit, tolerance) == (True, False, False)
    assert windows.standing_verdicts(1, 0.0149, extreme, half, 0.005, limit, tolerance)[2]
    assert not windows.standing_verdicts(1, 0.91, extreme, half, 0.005, limit, tolerance)[0]
    assert windows.standing_verdicts(1, SENTINEL, extreme, half, 0.005, limit, tolerance) == (False, False, False)
    assert windows.standing_verdicts(1, 0.01, SENTINEL, half, 0.005, limit, tolerance) == (False, False, False)


def test_latch_output_that_returns_after_closing_fails():
    print("latch hold: Q that captured a 1 and falls back past 90% of the supply does not capture")
    band, d_inf = 0.9 * 1.8, 211e-12
    assert windows.verdicts(6, 212e-12, 1e-9, band + 0.0001, band, True, d_inf, 1.1 * d_inf, 1e-12)[:2] == (True, True)
    assert windows.verdicts(6, 212e-12, 1e-9, band - 0.0001, band, True, d_inf, 1.1 * d_inf, 1e-12)[:2] == (False, False)


def standing_task():
    cell = "sky130_fd_sc_hd__dlclkp_2"
    netlist = SimpleNamespace(path=None, ports=("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"), source="case")
    return windows.Task(cell, "GATE", "fall", 0.01, 0.01, kit.corner("tt_025C_1v80"), header(), netlist, False)


def test_standing_search_is_judged_by_excursion():
    print("judge: a clock gate held low, limits at 111.5 and -37.25 ps, read from printed lines")
    lines = ["@pt 0 2.0e-9 0.0073 -999 0.0073 1 1 1",
             "@pt 1 -1.0e-9 1.8 -999 1.8 0 0 0", "@pt 1 2.0e-9 0.0074 -999 0.0074 1 1 1",
             "@pt 1 111.25e-12 1.79 -999 1.79 0 0 0", "@pt 1 111.5e-12 0.0082 -999 0.0082 1 1 1",
             "@side 0 0.0073 111.5e-12 0 0",
             "@pt 6 -1.0e-9 1.8 -999 1.8 0 0 0", "@pt 6 1.0e-9 0.0074 -999 0.0074 1 1 1",
             "@pt 6 -37.5e-12 0.25 -999 0.25 1 0 0", "@pt 6 -37.25e-12 0.17 -999 0.17 1 1 0",
             "@side 5 0.0073 -37.25e-12 0 0", "@end"]
    found = windows.judge(standing_task(), "\n".join(lines))
    assert found.setup.limit == pytest.approx(111.5e-12)
    assert found.hold.limit == pytest.approx(-37.25e-12)
    assert found.d_inf == pytest.approx(0.0073)

    print("judge: an excursion that its printed extreme does not give is an error")
    wrong = list(lines)
    wrong[4] = "@pt 1 111.5e-12 0.0082 -999 0.0092 1 1 1"
    with pytest.raises(SpiceError, match="extreme gives 0.0092 V"):
        windows.judge(standing_task(), "\n".join(wrong))

    print("judge: the same lines with a pass printed for an excursion of 0.25 V are an error")
    lines[8] = "@pt 6 -37.5e-12 0.25 -999 0.25 1 1 0"
    with pytest.raises(SpiceError, match="ngspice judged"):
        windows.judge(standing_task(), "\n".join(lines))


@pytest.mark.spice
def test_standing_and_latch_searches_in_ngspice(tmp_path):
    from onsetcontour import spice
    from onsetcontour.header import read_header
    from onsetcontour.netlist import plain_netlist

    # One limits-only session for each case of a standing or closing output
    corner = kit.corner("tt_025C_1v80")
    cases = [("sky130_fd_sc_hd__dlclkp_2", "GATE", "fall", 0), ("sky130_fd_sc_hd__edfxtp_1", "DE", "fall", 1),
             ("sky130_fd_sc_hd__dlxtp_1", "D", "rise", 0)]
    jobs = []
    for name, pin, edge, state in cases:
        netlist = plain_netlist(name, tmp_path / "build")
        task = windows.Task(name, pin, edge, 0.01, 0.01, corner, read_header("sky130hd", corner.name, name), netlist, False,
                            state=cells.cell(name).constrained_pin(pin).states[state])
        jobs.append((windows.run_task, (task, tmp_path / "build")))
    print(f"running {len(jobs)} limits-only sessions")
    found = spice.pool(jobs, 3, label="standing")

    # A standing output settles near its rail and has both limits
    gate, enable, latch = found
    for result in (gate, enable):
        assert result.task.standing
        assert 0 <= result.d_inf < 0.05 * corner.vdd
        assert result.setup.limit > 0 > result.hold.limit
        print(f"{result.name}: settled excursion {result.d_inf * 1e3:.2f} mV, s_inf {result.setup.limit * 1e12:.2f} ps, "
              f"h_inf {result.hold.limit * 1e12:.2f} ps")

    # The latch's delay runs from its data edge, and its hold needs Q to stand after the enable falls
    assert not latch.task.standing and 100e-12 < latch.d_inf < 400e-12
    assert latch.setup.limit + latch.hold.limit > 0
    print(f"{latch.name}: D to Q {latch.d_inf * 1e12:.1f} ps, s_inf {latch.setup.limit * 1e12:.2f} ps, h_inf {latch.hold.limit * 1e12:.2f} ps")


def test_clock_corners_run_forward_at_every_slew():
    print("geometry: the clock's corners strictly increase, with a slow clock and fast data too")
    for clock in (0.01, 0.5, 1.5, 5.0):
        for data in (0.01, 0.5, 1.5, 5.0):
            for edge in ("rise", "fall"):
                shape = windows.geometry(header(), clock, data, edge)
                times = [float(value) for value in windows.clock_pwl(shape, 1.8).split()[::2]]
                assert all(later > earlier for earlier, later in zip(times, times[1:])), (clock, data, edge, times)


def test_standing_high_excursion_is_taken_from_the_supply():
    print("judge: Q held high reads its excursion as the supply less its lowest value")
    netlist = SimpleNamespace(path=None, ports=("CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
    cell = cells.cell("sky130_fd_sc_hd__edfxtp_1")
    task = windows.Task(cell.name, "DE", "fall", 0.01, 0.01, kit.corner("tt_025C_1v80"), header(), netlist, False,
                        state=cell.constrained_pin("DE").states[1])
    assert task.outcome == "high"
    lines = ["@pt 0 2.0e-9 0.015 -999 1.785 1 1 1",
             "@pt 1 -1.0e-9 1.8 -999 0 0 0 0", "@pt 1 2.0e-9 0.015 -999 1.785 1 1 1",
             "@pt 1 102.75e-12 0.2 -999 1.6 1 0 0", "@pt 1 103e-12 0.17 -999 1.63 1 1 0",
             "@side 0 0.015 103e-12 0 0",
             "@pt 6 -1.0e-9 1.8 -999 0 0 0 0", "@pt 6 1.0e-9 0.015 -999 1.785 1 1 1",
             "@pt 6 -159e-12 0.3 -999 1.5 1 0 0", "@pt 6 -158.75e-12 0.1 -999 1.7 1 1 0",
             "@side 5 0.015 -158.75e-12 0 0", "@end"]
    found = windows.judge(task, "\n".join(lines))
    assert found.setup.limit == pytest.approx(103e-12) and found.hold.limit == pytest.approx(-158.75e-12)

    print("judge: a high output whose excursion was printed as its extreme is an error")
    lines[4] = "@pt 1 103e-12 1.63 -999 1.63 0 0 0"
    with pytest.raises(SpiceError, match="extreme gives"):
        windows.judge(task, "\n".join(lines))


def test_a_state_whose_preset_edge_stores_nothing_is_an_error():
    print("outcome: DE low at the preset edge leaves Q unknown, so such a state is refused")
    cell = cells.cell("sky130_fd_sc_hd__edfxtp_1")
    with pytest.raises(ValueError, match="no known value"):
        cell.outcome("DE", "rise", cells.State("no preset", (("D", 1),)))
