"""Stacked table reads, charges, crossings and the agreement's choices"""

import math

import numpy as np
import pytest
from test_device_tables import CAPACITANCE_AXES, CURRENT_AXES, by_hand, current_uA, write

from onsetcontour.devices.table import DeviceTable, Stack, TableError, charge_grid
from onsetcontour.solver import agreement, transient
from onsetcontour.spice import Record, SpiceError

# Off every grid line, one point in the last interval of every axis
POINTS = [(0.37, 0.62, 0.11), (-0.05, -0.2, -0.45), (0.43, 0.81, 0.21)]


@pytest.fixture
def tables(tmp_path):
    """The made-up table of test_device_tables, and a second one whose currents are three times as large."""
    first = DeviceTable(write(tmp_path / "first.npz"))
    second = DeviceTable(write(tmp_path / "second.npz", current=3 * first.current_grid.values * 1e6))
    return first, second


@pytest.mark.parametrize("point", POINTS)
def test_stack_reads_each_point_from_its_own_table(tables, point):
    """Tables in both orders, and each point read from the table it names, against the hand values."""
    first, second = tables
    for order in ((first, second), (second, first)):
        stack = Stack(order)
        which = np.array([0, 1])
        found, _ = stack.current_slopes(which, *(np.full(2, value) for value in point))
        expected = [float(order[at].current(*point)) for at in range(2)]
        assert found[:, 0] == pytest.approx(expected, rel=1e-12)
    hand = by_hand(current_uA, CURRENT_AXES, *point) * 1e-6
    assert float(first.current(*point)) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("point", POINTS)
def test_stack_slopes_against_differences(tables, point):
    """The slopes of the stacked current equal the differences of the reader's own values within the grid cell."""
    stack = Stack([tables[0]])
    _, slopes = stack.current_slopes(np.array([0]), *(np.array([value]) for value in point))
    for axis in range(3):
        step = np.zeros(3)
        step[axis] = 1e-6
        difference = (tables[0].current(*(np.array(point) + step)) - tables[0].current(*(np.array(point) - step))) / 2e-6
        assert slopes[0, 0, axis] == pytest.approx(float(difference), rel=1e-6)


@pytest.mark.parametrize("point", POINTS)
def test_stack_charges_against_the_hand_values(tables, point):
    """The stacked charges are the charge grid read by hand between its lines, and their slopes are its differences
    within the grid cell."""
    stack = Stack([tables[0]])
    grid = charge_grid(tables[0])
    axes = tables[0].coupling_grid.axes

    def on_grid(g, d, b, terminal):
        return grid[tuple(int(np.flatnonzero(np.isclose(axis, value))[0]) for axis, value in zip(axes, (g, d, b)))][terminal]

    found, slopes = stack.charges(np.array([0]), *(np.array([value]) for value in point))
    for terminal in range(4):
        hand = by_hand(lambda g, d, b: on_grid(g, d, b, terminal), axes, *point)
        assert found[0, terminal] == pytest.approx(hand, rel=1e-9, abs=1e-30)
        for axis in range(3):
            step = np.zeros(3)
            step[axis] = 1e-6
            above = by_hand(lambda g, d, b: on_grid(g, d, b, terminal), axes, *(np.array(point) + step))
            below = by_hand(lambda g, d, b: on_grid(g, d, b, terminal), axes, *(np.array(point) - step))
            assert slopes[0, terminal, axis] == pytest.approx((above - below) / 2e-6, rel=1e-6, abs=1e-24)


def test_stack_refuses_a_point_outside_and_names_its_table(tables):
    stack = Stack(tables)
    with pytest.raises(TableError, match="vds lies outside"):
        stack.current_slopes(np.array([0, 1]), np.array([0.1, 0.1]), np.array([0.2, 1.5]), np.array([0.0, 0.0]))
    assert stack.inside(np.array([0.1, 0.1]), np.array([0.2, 1.5]), np.array([0.0, 0.0])).tolist() == [True, False]


def test_stack_refuses_tables_on_other_axes(tmp_path, tables):
    other = DeviceTable(write(tmp_path / "other.npz", current_vgs=CURRENT_AXES[0] + 0.01))
    with pytest.raises(TableError, match="axes differ"):
        Stack([tables[0], other])


def test_charge_of_a_linear_capacitance_by_hand(tmp_path):
    """A gate capacitance that rises linearly with Vgs integrates to a parabola: from the grid point nearest zero,
    Q(g) = c0 (g - g0) + k (g^2 - g0^2) / 2 on the grid, up to the trapezoid's error, which is exact here."""
    c0, k = 1.0, 0.5

    def coupling(g, d, b, row, column):
        return (c0 + k * g if row == column == 0 else 0.0)

    values = np.zeros((3, 4, 3, 4, 4))
    for i, g in enumerate(CAPACITANCE_AXES[0]):
        values[i, :, :, 0, 0] = coupling(g, 0, 0, 0, 0)
    path = write(tmp_path / "linear.npz", coupling=values, drain_junction=np.zeros(4), source_junction=np.zeros(4))
    table = DeviceTable(path)
    charges = charge_grid(table)
    gate = CAPACITANCE_AXES[0]
    reference = gate[int(np.argmin(np.abs(gate)))]
    for i, g in enumerate(gate):
        hand = (c0 * (g - reference) + k * (g * g - reference * reference) / 2) * 1e-15
        assert charges[i, 0, 0, 0] == pytest.approx(hand, rel=1e-9, abs=1e-30)
        assert charges[i, 0, 0, 3] == pytest.approx(-hand, rel=1e-9, abs=1e-30)


# Crossings on a wave

def test_crossing_rising_and_falling_by_hand():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.2, 1.0, 0.4, 0.0])
    assert transient.crossing(times, values, 0.6, True, 0.0) == pytest.approx(1.5)
    assert transient.crossing(times, values, 0.6, False, 0.0) == pytest.approx(2 + 0.4 / 0.6)
    assert transient.crossing(times, values, 0.6, True, 2.5) is None
    assert transient.crossing(times, values, 1.5, True, 0.0) is None


# The agreement's choices

def test_agreement_skews_lie_off_the_search_grid():
    skews = agreement.agreement_skews(36e-12, 75.5e-12)
    assert len(skews) == 6 and skews == sorted(skews)
    assert all(36e-12 < skew <= 75.5e-12 for skew in skews)
    for skew in skews:
        steps = (skew - 36e-12) / 0.125e-12
        assert abs(steps - round(steps)) < 1e-6 and round(steps) % 2 == 1


def test_a_window_just_too_short_is_refused():
    agreement.agreement_skews(0.0, 1.5e-12 + 1e-15)
    with pytest.raises(ValueError, match="too short"):
        agreement.agreement_skews(0.0, 1.5e-12)


def test_bound_just_past_each_side():
    """5% of ngspice's delay above 40 ps, 2 ps below it, and a point just past either bound misses."""
    wide = agreement.Point("rise", "setup", 1e-12, ngspice=200e-12, solver=210e-12)
    assert wide.bound == pytest.approx(10e-12) and wide.passed
    wide.solver = 210.001e-12
    assert not wide.passed
    narrow = agreement.Point("rise", "setup", 1e-12, ngspice=30e-12, solver=28e-12)
    assert narrow.bound == pytest.approx(2e-12) and narrow.passed
    narrow.solver = 27.999e-12
    assert not narrow.passed
    missing = agreement.Point("rise", "setup", 1e-12, ngspice=30e-12)
    assert not missing.passed


def test_the_worst_point_in_either_order():
    good = agreement.Point("rise", "setup", 1e-12, ngspice=200e-12, solver=201e-12)
    bad = agreement.Point("rise", "hold", 2e-12, ngspice=200e-12, solver=205e-12)
    for points in ([good, bad], [bad, good]):
        edge = agreement.Edge("task", "rise", points, [], 2, 1.0, 10)
        assert "worst hold" in edge.summary()


def record(line):
    return Record("@pt", line.split()[1:], line)


def test_ngspice_delays_refuse_garbled_and_missing_lines(monkeypatch):
    task = type("Task", (), {"name": "task"})()
    lines = ["@pt 0 2e-09 1.5e-10 1e-10 1.8", "@pt 1 4e-11 1.6e-10 1e-10 1.8"]

    def session(records):
        monkeypatch.setattr(agreement.playback, "session", lambda *arguments: (records, False))

    session([record(line) for line in lines])
    assert agreement.ngspice_delays(task, "setup", [4e-11], None) == (1.5e-10, [1.6e-10])
    session([record(lines[0])])
    with pytest.raises(SpiceError, match="0 lines for the skew"):
        agreement.ngspice_delays(task, "setup", [4e-11], None)
    session([record(lines[1])])
    with pytest.raises(SpiceError, match="0 settled points"):
        agreement.ngspice_delays(task, "setup", [4e-11], None)
    session([record(lines[0]), record("@pt 1 4e-11 1.6e-10")])
    with pytest.raises(SpiceError, match="garbled"):
        agreement.ngspice_delays(task, "setup", [4e-11], None)


# Stimulus and measures of a batch

def shape_of(**changes):
    from onsetcontour.windows import Geometry
    values = dict(clock_ramp=16e-12, data_ramp=16e-12, clock_lead=8e-12, clock_fall_lead=8e-12, lead_capture=8e-12,
                  lead_return=8e-12, first_clock=108e-12, clock_fall=1e-9, tc=3e-9, s_far=2.016e-9, s_low=-1e-9,
                  h_capture=2.5e-9, h_low=-1e-9, h_high=1e-9, t_end=5e-9)
    values |= changes
    return Geometry(**values)


def test_data_pulses_by_hand():
    """Setup, hold and settled pulses put their ramps where the window deck puts them, for a rising and a falling
    data edge."""
    from onsetcontour.solver.circuit import data_source
    shape = shape_of()
    source = data_source(shape, 1.8, "rise", [("setup", 40e-12), ("hold", -20e-12), ("settled", 0.0)])
    assert source.times[0, 1:3] == pytest.approx([3e-9 - 40e-12 - 8e-12, 3e-9 - 40e-12 + 8e-12], abs=1e-20)
    assert source.times[0, 3] == pytest.approx(shape.t_none - 8e-12, abs=1e-20)
    assert source.times[1, 1] == pytest.approx(3e-9 - 2.5e-9 - 8e-12, abs=1e-20)
    assert source.times[1, 3:] == pytest.approx([3e-9 - 20e-12 - 8e-12, 3e-9 - 20e-12 + 8e-12], abs=1e-20)
    assert source.times[2, 1] == pytest.approx(3e-9 - 2.016e-9 - 8e-12, abs=1e-20)
    assert source.levels[0].tolist() == [0.0, 0.0, 1.8, 1.8, 0.0]
    falling = data_source(shape, 1.8, "fall", [("setup", 40e-12)])
    assert falling.levels[0].tolist() == [1.8, 1.8, 0.0, 0.0, 1.8]


def test_overlapping_ramps_and_unknown_sides_are_refused():
    from onsetcontour.solver.circuit import SolverError, data_source
    with pytest.raises(SolverError, match="overlapping"):
        data_source(shape_of(), 1.8, "rise", [("hold", -2.5e-9)])
    with pytest.raises(SolverError, match="no data pulse"):
        data_source(shape_of(), 1.8, "rise", [("ray", 0.0)])


def test_measure_by_hand():
    """Delay from the clock's threshold to the output's, the settle crossing, and the extreme after it; a wave that
    never crosses gives the sentinel."""
    from types import SimpleNamespace

    from onsetcontour.solver.batch import measure
    from onsetcontour.spice import SENTINEL
    task = SimpleNamespace(thresholds={"out": 0.9, "settle": 1.71}, outcome="rise")
    shape = shape_of()
    times = np.array([0.0, 3.0e-9, 3.1e-9, 3.2e-9, 3.3e-9, 4e-9])
    output = np.array([0.0, 0.0, 0.9 * 2 / 3, 1.8, 1.75, 1.78])
    delay, settle, extreme = measure(task, shape, times, output)
    assert delay == pytest.approx(3.125e-9 - 3e-9)
    assert settle == pytest.approx(3.1e-9 + 0.1e-9 * (1.71 - 0.6) / 1.2)
    assert extreme == pytest.approx(1.75)
    assert measure(task, shape, times, np.zeros(6)) == (SENTINEL, SENTINEL, SENTINEL)
    falling = SimpleNamespace(thresholds={"out": 0.9, "settle": 0.09}, outcome="fall")
    delay, _, extreme = measure(falling, shape, times, 1.8 - output)
    assert delay == pytest.approx(0.125e-9) and extreme == pytest.approx(0.05)
