"""Search geometry and the judging of search results"""

import math
from types import SimpleNamespace

import pytest

from onsetcontour import kit, windows
from onsetcontour.spice import SpiceError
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
