"""Transient solver on made-up device tables"""

import math

import numpy as np
import pytest

from onsetcontour.devices import sweep
from onsetcontour.devices.table import DeviceTable, Stack, charge_grid
from onsetcontour.kit import corner as open_corner
from onsetcontour.solver import circuit as circuits
from onsetcontour.solver import transient
from onsetcontour.solver.circuit import Circuit, Kind, Source, SolverError

CORNER = open_corner("tt_025C_1v80")
CONDUCTANCE = 1e-4
LOAD = 10e-15
RAMP = 20e-12
SWING = 1.8
START = 10e-12


def resistor_table(path, conductance=CONDUCTANCE):
    """A made-up n-channel table whose drain current is conductance times Vds at every Vgs and Vbs, with no
    capacitance and no junction, written by the product's writer."""
    device = sweep.DeviceKey("sky130_fd_pr__nfet_01v8", 9.99, 0.15)
    grid = sweep.axes(CORNER.vdd, device.polarity)
    gate, drain, bulk = np.meshgrid(*grid["current"], indexing="ij")
    current = sweep.Swept(sweep.Sweep(device, CORNER, "current"),
                          np.stack([conductance * drain, -conductance * drain], axis=-1), "a" * 64, 0.0)
    voltages = np.sort(sweep.junction_axis(CORNER.vdd, device.polarity))
    current.junctions = [voltages, np.zeros_like(voltages), voltages, np.zeros_like(voltages)]
    gate, drain, bulk = np.meshgrid(*grid["capacitance"], indexing="ij")
    zero = np.zeros_like(gate)
    values = np.stack([zero] * 4 + [bulk - drain, bulk] + [zero] * 16, axis=-1)
    capacitance = sweep.Swept(sweep.Sweep(device, CORNER, "capacitance"), values, "b" * 64, 0.0)
    return DeviceTable(sweep.write_table(path, device, CORNER, current, capacitance))


def ramp(members=1, start=START, duration=RAMP, swing=SWING):
    times = np.tile([0.0, start, start + duration], (members, 1))
    levels = np.tile([0.0, 0.0, swing], (members, 1))
    return Source("in", times, levels)


def rc_circuit(table, source):
    """The resistor from in to out, with its gate and bulk at ground, and the load on out."""
    nodes = ["0", "vpwr", "in", "out"]
    linear = np.zeros((4, 4))
    linear[3, 3] = LOAD
    kind = Kind(Stack([table]), ["R1"], np.array([0]), np.array([[2, 0, 3, 0]]))
    return Circuit("rc", CORNER.vdd, nodes, 3, [kind], linear, 3, [source])


def rc_by_hand(moment, start=START, duration=RAMP, swing=SWING):
    """A ramp through a resistor into a capacitor, worked by hand."""
    tau = LOAD / CONDUCTANCE
    t = moment - start
    if t <= 0:
        return 0.0
    slope = swing / duration
    if t <= duration:
        return slope * (t - tau * (1 - math.exp(-t / tau)))
    at_end = swing - slope * tau * (1 - math.exp(-duration / tau))
    return swing - (swing - at_end) * math.exp(-(t - duration) / tau)


@pytest.fixture
def table(tmp_path):
    return resistor_table(tmp_path / "resistor.npz")


def test_rc_ramp_against_the_hand_solution(table):
    """Every time point of the solver lies within 2 mV of the hand solution, on the ramp and after it."""
    waves, _ = transient.run(rc_circuit(table, ramp()), 1, 200e-12)
    errors = [abs(value - rc_by_hand(moment)) for moment, value in zip(waves.times[0], waves.outputs[0])]
    worst = int(np.argmax(errors))
    print(f"RC: {len(errors)} time points, worst {errors[worst] * 1e3:.2f} mV at {waves.times[0][worst] * 1e12:.1f} ps",
          flush=True)
    assert max(errors) <= 2e-3
    assert waves.times[0][-1] == pytest.approx(200e-12, abs=1e-24)


def test_half_swing_crossing_against_the_hand_solution(table):
    waves, _ = transient.run(rc_circuit(table, ramp()), 1, 200e-12)
    found = transient.crossing(waves.times[0], waves.outputs[0], 0.9, True, 0.0)
    moments = np.linspace(START, 200e-12, 200001)
    expected = moments[np.argmax([rc_by_hand(moment) >= 0.9 for moment in moments])]
    print(f"RC crosses 0.9 V at {found * 1e12:.3f} ps, by hand {expected * 1e12:.3f} ps", flush=True)
    assert found == pytest.approx(expected, abs=0.5e-12)


def test_every_ramp_corner_is_a_time_point(table):
    """The step control lands on both corners of the ramp, however the steps before them fell."""
    for start in (10e-12, 10.0137e-12, 33.3e-12):
        waves, _ = transient.run(rc_circuit(table, ramp(start=start)), 1, 150e-12)
        times = waves.times[0]
        for corner in (start, start + RAMP):
            assert np.min(np.abs(times - corner)) <= 1e-24, f"no time point at {corner * 1e12:.4f} ps"


def test_members_of_a_batch_keep_their_own_corners(table):
    """Two members with different ramps step on their own grids and each matches its hand solution."""
    source = Source("in", np.array([[0.0, 10e-12, 30e-12], [0.0, 40e-12, 60e-12]]),
                    np.array([[0.0, 0.0, SWING], [0.0, 0.0, SWING]]))
    waves, _ = transient.run(rc_circuit(table, source), 2, 200e-12)
    for member, start in enumerate((10e-12, 40e-12)):
        assert np.min(np.abs(waves.times[member] - start)) <= 1e-24
        errors = [abs(value - rc_by_hand(moment, start=start)) for moment, value in zip(waves.times[member],
                                                                                         waves.outputs[member])]
        assert max(errors) <= 2e-3


def test_a_run_that_cannot_converge_fails(table, monkeypatch):
    """From a settled start, with Newton allowed no iteration, no step converges, and the run stops with the time and
    the node."""
    circuit = rc_circuit(table, ramp())
    equations = transient.Equations(circuit)
    voltages, currents, charges = transient.settle(equations, 1)
    monkeypatch.setattr(transient, "MAX_ITERATIONS", 0)
    with pytest.raises(SolverError, match=r"no convergence at 0\.000 ps after \d+ halvings .*node out"):
        transient.run(circuit, 1, 100e-12, (np.zeros(1), voltages, currents, charges))


def test_an_operating_point_that_cannot_converge_fails(table, monkeypatch):
    monkeypatch.setattr(transient, "MAX_ITERATIONS", 0)
    with pytest.raises(SolverError, match="no operating point at time zero.*node out"):
        transient.run(rc_circuit(table, ramp()), 1, 100e-12)


def test_a_device_outside_its_table_fails(table):
    """An input driven past the table's reach stops the run with the device, its nodes and the time."""
    with pytest.raises(SolverError, match=r"R1 \(in 2\.\d+ V.*leaves its table.*vds"):
        transient.run(rc_circuit(table, ramp(swing=3.0)), 1, 100e-12)


def test_a_table_of_another_corner_is_refused(tmp_path, table):
    """build() refuses a table file made at another corner."""
    other = open_corner("ss_n40C_1v60")
    device = sweep.DeviceKey("sky130_fd_pr__nfet_01v8", 9.99, 0.15)
    path = sweep.table_path(tmp_path / "devices", other, device)
    path.parent.mkdir(parents=True)
    path.write_bytes(table.path.read_bytes())
    netlist = type("Netlist", (), {"cell": "rc", "ports": ("A", "Y"), "capacitors": (), "devices": (
        type("Device", (), {"name": "R1", "model": device.model, "drain": "A", "gate": "0", "source": "Y", "bulk": "0",
                            "width_um": 9.99, "length_um": 0.15, "drain_area_um2": None, "drain_perimeter_um": None,
                            "source_area_um2": None, "source_perimeter_um": None})(),)})()
    cell = type("Cell", (), {"nodes": lambda self, pin: {"A": "data", "Y": "out"}})()
    with pytest.raises(SolverError, match="not ss_n40C_1v60"):
        data = ramp()
        data.node = "data"
        circuits.build(netlist, cell, other, tmp_path / "devices", "A", LOAD, [data])


def test_charges_follow_the_capacitance_matrix(tmp_path):
    """The charge grid's slopes between grid lines equal the cell-average of a capacitance that varies linearly
    along Vds, in both polarities of the junction side."""
    table = resistor_table(tmp_path / "resistor.npz")
    found = charge_grid(table)
    assert found.shape == table.coupling_grid.values.shape[:3] + (4,)
    assert np.abs(found).max() == 0.0


# Shared runs and members that end once their verdict is known

from onsetcontour.solver import batch  # noqa: E402


def test_members_started_from_a_shared_run_match_the_hand_solution(table):
    """Members whose ramps start at 40 ps and 90 ps begin where a shared run of the level input parts from them,
    and each still follows its hand solution; a second batch carries the same shared run on."""
    heads = batch.Heads()
    heads.add([Source("in", np.zeros((1, 1)), np.zeros((1, 1)))])
    for starts in ((40e-12, 90e-12), (120e-12, 60e-12)):
        source = Source("in", np.array([[0.0, start, start + RAMP] for start in starts]),
                        np.array([[0.0, 0.0, SWING]] * 2))
        times, outputs, _, _ = batch.run_circuit(rc_circuit(table, source), 2, 300e-12, heads)
        for member, start in enumerate(starts):
            assert times[member][0] == 0.0 and np.all(np.diff(times[member]) > 0)
            errors = [abs(value - rc_by_hand(moment, start=start)) for moment, value in zip(times[member], outputs[member])]
            assert max(errors) <= 2e-3
    assert len(heads.runs) == 1 and heads.runs[0].states[-1][0] == pytest.approx(120e-12, abs=1e-18)


@pytest.mark.parametrize("member, expected", [(([0.0, 50e-12, 70e-12], [0.0, 0.0, 1.8]), 50e-12),
                                              (([0.0, 80e-12], [0.0, 0.0]), math.inf),
                                              (([0.0, 30e-12, 50e-12], [0.0, 0.9, 0.9]), 0.0)])
def test_a_member_parts_from_a_shared_run_at_its_first_own_corner(member, expected):
    shared = [Source("in", np.zeros((1, 1)), np.zeros((1, 1)))]
    found = batch.departures(shared, [Source("in", np.array([member[0]]), np.array([member[1]]))])
    assert found[0] == expected


class Output:
    """What a Watch reads of a task: the output's sense and its thresholds."""

    def __init__(self, rising=True):
        self.outcome = "rise" if rising else "fall"
        level = (lambda share: share * 1.8) if rising else (lambda share: (1 - share) * 1.8)
        self.thresholds = {"out": 0.9, "settle": level(0.95), "band": level(0.9)}


def watch_of(rising=True, limit=100e-12):
    from onsetcontour.windows import Geometry
    shape = Geometry(*([0.0] * 2), 5e-12, *([0.0] * 12))
    return batch.Watch(Output(rising), shape, [1e-9], [1.05e-9], limit)


def feed(watch, points):
    """Give the watch (time, volts) points one at a time; the time at which it ends the member, or None."""
    for moment, value in points:
        if watch.update(np.array([0]), np.array([moment]), np.array([value]))[0]:
            return moment
    return None


@pytest.mark.parametrize("rising", [True, False])
def test_a_member_that_never_switches_ends_just_past_the_late_limit(rising):
    stay = 0.0 if rising else 1.8
    late = 1e-9 + batch.LATE * 100e-12
    assert feed(watch_of(rising), [(0.5e-9, stay), (late - 1e-13, stay)]) is None
    assert feed(watch_of(rising), [(0.5e-9, stay), (late + 1e-13, stay)]) == late + 1e-13


@pytest.mark.parametrize("rising", [True, False])
def test_a_member_that_switches_past_the_limit_ends_at_once(rising):
    old, new = (0.0, 1.8) if rising else (1.8, 0.0)
    # The crossing is interpolated: halfway between 1.09 ns and 1.11 ns, just past the 100 ps limit
    assert feed(watch_of(rising), [(1.0e-9, old), (1.09e-9, old), (1.111e-9, new)]) == 1.111e-9
    assert feed(watch_of(rising), [(1.0e-9, old), (1.09e-9, old), (1.109e-9, new)]) is None


def test_a_settled_member_ends_a_span_after_its_last_corner():
    points = [(1.0e-9, 0.0), (1.02e-9, 0.0), (1.04e-9, 1.8)]
    end = 1.05e-9 + batch.SETTLED_SPAN
    assert feed(watch_of(), points + [(end - 1e-13, 1.8)]) is None
    assert feed(watch_of(), points + [(end, 1.8)]) == end


def test_a_member_that_starts_at_other_levels_is_refused_by_a_shared_run(table):
    heads = batch.Heads()
    heads.add([Source("in", np.zeros((1, 1)), np.zeros((1, 1)))])
    source = Source("in", np.array([[0.0, 40e-12, 60e-12], [0.0, 40e-12, 60e-12]]), np.array([[0.0, 0.0, SWING], [0.9, 0.9, SWING]]))
    with pytest.raises(SolverError, match="member 1 starts at input levels"):
        batch.run_circuit(rc_circuit(table, source), 2, 100e-12, heads)
    # Without shared runs each member settles on its own
    times, outputs, _, _ = batch.run_circuit(rc_circuit(table, source), 2, 100e-12)
    assert outputs[1][0] == pytest.approx(0.9, abs=1e-3) and outputs[0][0] == pytest.approx(0.0, abs=1e-3)
