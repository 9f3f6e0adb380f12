"""Device tables, sweeps and playback"""

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from onsetcontour import kit
from onsetcontour.devices import playback, sweep, table
from onsetcontour.devices.sweep import OMEGA, DeviceKey, Sweep
from onsetcontour.devices.table import DeviceTable, TableError
from onsetcontour.netlist import Device
from onsetcontour.spice import SpiceError

MODEL = "sky130_fd_pr__nfet_01v8"
NAME = f"{MODEL} w=0.42 l=0.15"

# Uneven steps, and the two quantities on grids of their own
CURRENT_AXES = (np.array([-0.2, 0.1, 0.5]), np.array([-0.3, 0.0, 0.4, 0.9]), np.array([-0.6, -0.2, 0.3]))
CAPACITANCE_AXES = (np.array([-0.3, 0.2, 0.6]), np.array([-0.4, 0.1, 0.5, 1.0]), np.array([-0.7, -0.1, 0.4]))
JUNCTION_AXIS = np.array([-2.0, -1e-6, 1e-6, 1.0])
DRAIN_JUNCTION = np.array([0.5, 0.9, 1.6, 2.2])
SOURCE_JUNCTION = np.array([0.3, 0.7, 1.3, 1.9])


def current_uA(vgs, vds, vbs):
    return 50 + 40 * vgs ** 2 + 25 * math.exp(vds) + 12 * vbs ** 3 + 9 * vgs * vds * vbs


def capacitance_fF(vgs, vds, vbs, terminal):
    return 1 + (terminal + 1) * vgs ** 2 + 0.5 * math.sin(vds + terminal) + 0.2 * (terminal + 1) * vbs ** 3 + 0.13 * vgs * vds


def coupling_fF(vgs, vds, vbs, row, column):
    """Each terminal's own capacitance on the diagonal, and couplings that differ by row and column off it."""
    if row == column:
        return capacitance_fF(vgs, vds, vbs, row)
    return -(0.1 * (row + 1) + 0.03 * (column + 2) + 0.2 * vgs ** 2 * (row + 1) + 0.07 * vds * (column + 1) + 0.05 * vbs)


def near(expected, rel=1e-12):
    """Relative closeness only, because pytest's default floor of 1e-12 would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=0)


def on_grid(function, axes, *extra):
    return np.array([[[function(g, d, b, *extra) for b in axes[2]] for d in axes[1]] for g in axes[0]])


def fields(**changes):
    """Every field of a table file of a small n-channel device, with changes."""
    found = {"model": np.array(MODEL), "width_um": np.array(0.42), "length_um": np.array(0.15),
             "geometry": np.array((), dtype=float), "polarity": np.array(1), "corner": np.array("tt_025C_1v80"),
             "process": np.array("tt"), "temp": np.array(25.0), "vdd": np.array(1.8),
             "current_unit": np.array("uA"), "capacitance_unit": np.array("fF"),
             "current": on_grid(current_uA, CURRENT_AXES),
             "source_current": -on_grid(current_uA, CURRENT_AXES) + 0.001,
             "capacitance": np.stack([on_grid(capacitance_fF, CAPACITANCE_AXES, k) for k in range(4)], axis=-1),
             "coupling": np.stack([np.stack([on_grid(coupling_fF, CAPACITANCE_AXES, row, column) for column in range(4)],
                                            axis=-1) for row in range(4)], axis=-2),
             "junction_voltage": np.stack([on_grid(lambda g, d, b: b - d, CAPACITANCE_AXES),
                                           on_grid(lambda g, d, b: b, CAPACITANCE_AXES)], axis=-1),
             "drain_junction_voltage": JUNCTION_AXIS, "drain_junction": DRAIN_JUNCTION,
             "source_junction_voltage": JUNCTION_AXIS, "source_junction": SOURCE_JUNCTION,
             "current_deck_sha256": np.array("a" * 64), "capacitance_deck_sha256": np.array("b" * 64)}
    for quantity, axes in (("current", CURRENT_AXES), ("capacitance", CAPACITANCE_AXES)):
        found |= {f"{quantity}_{name}": axis for name, axis in zip(table.AXES, axes)}
    assert set(found) == set(table.FIELDS)
    found |= changes
    return {name: value for name, value in found.items() if value is not None}


def write(path, **changes):
    np.savez(path, **fields(**changes))
    return path


@pytest.fixture
def device(tmp_path):
    return DeviceTable(write(tmp_path / "device.npz"))


def bracket(axis, value):
    """Interval holding value, the last one for a value on the last line."""
    low = max(at for at in range(len(axis) - 1) if axis[at] <= value)
    return axis[low], axis[low + 1]


def by_hand(function, axes, vgs, vds, vbs):
    """Trilinear by hand: along vbs on four edges, then along vds, then along vgs."""
    (g0, g1), (d0, d1), (b0, b1) = (bracket(axis, value) for axis, value in zip(axes, (vgs, vds, vbs)))
    tg, td, tb = (vgs - g0) / (g1 - g0), (vds - d0) / (d1 - d0), (vbs - b0) / (b1 - b0)
    e00 = function(g0, d0, b0) + tb * (function(g0, d0, b1) - function(g0, d0, b0))
    e01 = function(g0, d1, b0) + tb * (function(g0, d1, b1) - function(g0, d1, b0))
    e10 = function(g1, d0, b0) + tb * (function(g1, d0, b1) - function(g1, d0, b0))
    e11 = function(g1, d1, b0) + tb * (function(g1, d1, b1) - function(g1, d1, b0))
    low, high = e00 + td * (e01 - e00), e10 + td * (e11 - e10)
    return low + tg * (high - low)


def junction_by_hand(values, voltage):
    """Linear between the two junction points around voltage."""
    low, high = bracket(JUNCTION_AXIS, voltage)
    at = list(JUNCTION_AXIS).index(low)
    return values[at] + (values[at + 1] - values[at]) * (voltage - low) / (high - low)


def capacitances_by_hand(vgs, vds, vbs):
    """Gate, drain, source and bulk in F, the junction voltages being linear on the grid."""
    stored = [by_hand(lambda g, d, b: capacitance_fF(g, d, b, k), CAPACITANCE_AXES, vgs, vds, vbs) for k in range(4)]
    drain = junction_by_hand(DRAIN_JUNCTION, vbs - vds)
    source = junction_by_hand(SOURCE_JUNCTION, vbs)
    return np.array([stored[0], stored[1] + drain, stored[2] + source, stored[3] + drain + source]) * 1e-15


def assert_names_the_point(message, axis, name, point):
    """The refusal names the device, every voltage, and the axis with its span."""
    assert NAME in message
    assert re.search(rf"\b{name}\b[^,]*{re.escape(f'{axis[0]:g} to {axis[-1]:g} V')}", message), message
    for label, value in zip(table.AXES, point):
        assert f"{label} {value:.6g} V" in message


# Interpolation

def test_every_cell_has_distinct_corners():
    """Every corner of every cell of both tables differs from the others."""
    for function, axes in ((current_uA, CURRENT_AXES),) + tuple(
            ((lambda g, d, b, k=k: capacitance_fF(g, d, b, k)), CAPACITANCE_AXES) for k in range(4)):
        values = on_grid(function, axes)
        for g in range(len(axes[0]) - 1):
            for d in range(len(axes[1]) - 1):
                for b in range(len(axes[2]) - 1):
                    corners = values[g:g + 2, d:d + 2, b:b + 2].ravel()
                    assert len(set(np.round(corners, 9))) == 8


@pytest.mark.parametrize("point", [(0.3, 0.2, -0.4), (0.4, 0.7, 0.1), (-0.1, -0.25, -0.5)],
                         ids=["inner cell", "last interval", "first interval"])
def test_current_off_the_grid(device, point):
    assert device.current(*point) == near(by_hand(current_uA, CURRENT_AXES, *point) * 1e-6)


@pytest.mark.parametrize("point", [(0.1, 0.25, -0.3), (0.3, 0.4, -0.4), (0.3, 0.2, -0.2), (0.1, 0.0, -0.2)],
                         ids=["vgs line", "vds line", "vbs line", "inner grid point"])
def test_current_on_grid_lines(device, point):
    assert device.current(*point) == near(by_hand(current_uA, CURRENT_AXES, *point) * 1e-6)


def test_current_at_the_first_and_last_grid_points(device):
    assert device.current(0.5, 0.9, 0.3) == near(current_uA(0.5, 0.9, 0.3) * 1e-6)
    assert device.current(-0.2, -0.3, -0.6) == near(current_uA(-0.2, -0.3, -0.6) * 1e-6)
    assert device.current(0.5, 0.9, -0.4) == near(by_hand(current_uA, CURRENT_AXES, 0.5, 0.9, -0.4) * 1e-6)


@pytest.mark.parametrize("point", [(0.4, 0.7, 0.1), (0.0, 0.3, -0.5), (0.2, 0.5, -0.1), (0.6, 1.0, 0.4)],
                         ids=["inner cell", "first vbs interval", "grid lines", "last grid point"])
def test_capacitances_against_hand_values(device, point):
    assert device.capacitances(*point) == near(capacitances_by_hand(*point))


@pytest.mark.parametrize("quantity, axes, inside", [("current", CURRENT_AXES, [0.3, 0.2, -0.4]),
                                                     ("capacitances", CAPACITANCE_AXES, [0.2, 0.5, -0.1])])
@pytest.mark.parametrize("axis", range(3))
@pytest.mark.parametrize("end", [0, -1])
def test_outside_the_grid_by_a_millivolt(device, quantity, axes, inside, axis, end):
    point = list(inside)
    point[axis] = axes[axis][end] + (0.001 if end else -0.001)
    with pytest.raises(TableError) as caught:
        getattr(device, quantity)(*point)
    assert_names_the_point(str(caught.value), axes[axis], table.AXES[axis], point)


def test_array_inputs_match_scalar_calls(device):
    vgs = np.array([[0.3, 0.1, 0.5], [-0.1, 0.2, 0.45]])
    vds = np.array([[0.2, 0.9, -0.3], [0.5, 0.0, 0.35]])
    vbs = -0.1
    currents = device.current(vgs, vds, vbs)
    capacitances = device.capacitances(vgs, vds, vbs)
    assert currents.shape == (2, 3) and capacitances.shape == (2, 3, 4)
    for at in np.ndindex(vgs.shape):
        assert currents[at] == near(device.current(vgs[at], vds[at], vbs), rel=1e-14)
        assert capacitances[at] == near(device.capacitances(vgs[at], vds[at], vbs), rel=1e-14)


def test_an_array_with_one_point_outside_is_refused(device):
    with pytest.raises(TableError, match=r"vds 0\.901 V"):
        device.current(np.array([0.1, 0.2]), np.array([0.3, 0.901]), -0.1)


def test_a_voltage_that_is_not_a_number_is_refused(device):
    with pytest.raises(TableError, match="vbs nan V"):
        device.current(0.1, 0.3, math.nan)


# Units

def test_units_are_converted_once(device):
    assert device.current(0.1, 0.0, -0.2) == near(current_uA(0.1, 0.0, -0.2) * 1e-6)
    assert device.current(0.1, 0.0, -0.2) == device.current(0.1, 0.0, -0.2)
    gate = device.capacitances(0.2, 0.1, -0.1)[0]
    assert gate == near(capacitance_fF(0.2, 0.1, -0.1, 0) * 1e-15)
    assert device.capacitances(0.2, 0.1, -0.1)[0] == gate


def test_units_come_from_the_file(tmp_path, device):
    other = DeviceTable(write(tmp_path / "other.npz", current_unit=np.array("nA"), capacitance_unit=np.array("pF")))
    assert other.current(0.3, 0.2, -0.4) == near(device.current(0.3, 0.2, -0.4) * 1e-3)
    assert other.capacitances(0.4, 0.7, 0.1) == near(device.capacitances(0.4, 0.7, 0.1) * 1e3)


@pytest.mark.parametrize("field, unit", [
    ("current_unit", None), ("capacitance_unit", None),
    ("current_unit", np.array("uF")), ("capacitance_unit", np.array("uF")), ("capacitance_unit", np.array("ff")),
    ("current_unit", np.array("")), ("capacitance_unit", np.array("")),
    ("current_unit", np.array(1e-6)), ("capacitance_unit", np.array(b"fF")), ("current_unit", np.array(["uA"]))],
    ids=["current missing", "capacitance missing", "uF current", "uF capacitance", "ff", "empty current",
         "empty capacitance", "number", "bytes", "list"])
def test_bad_units_are_refused(tmp_path, field, unit):
    path = write(tmp_path / "device.npz", **{field: unit})
    with pytest.raises(TableError, match=field):
        DeviceTable(path)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(TableError, match="missing.npz"):
        DeviceTable(tmp_path / "missing.npz")


def test_garbage_bytes_are_refused(tmp_path):
    path = tmp_path / "garbage.npz"
    path.write_bytes(bytes(range(7, 250)) * 3)
    with pytest.raises(TableError, match="garbage.npz"):
        DeviceTable(path)


def test_a_truncated_file_is_refused(tmp_path):
    whole = write(tmp_path / "whole.npz").read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(TableError):
        DeviceTable(path)


def test_a_single_array_file_is_refused(tmp_path):
    path = tmp_path / "array.npz"
    with open(path, "wb") as stream:
        np.save(stream, np.arange(4.0))
    with pytest.raises(TableError):
        DeviceTable(path)


def bad(name, change):
    """One field of the default table, changed."""
    values = fields()[name].copy()
    return {name: change(values)}


def set_at(values, index, value):
    values[index] = value
    return values


@pytest.mark.parametrize("changes", [
    {"source_junction": None},
    bad("current", lambda values: values[:, :, :2]),
    bad("capacitance", lambda values: values[..., :3]),
    bad("junction_voltage", lambda values: values[:, :3]),
    bad("drain_junction", lambda values: values[:3]),
    bad("current", lambda values: set_at(values, (1, 2, 0), np.nan)),
    bad("capacitance", lambda values: set_at(values, (0, 1, 2, 3), np.inf)),
    bad("junction_voltage", lambda values: set_at(values, (2, 0, 1, 0), np.nan)),
    bad("source_junction", lambda values: set_at(values, 1, np.nan)),
    bad("current_vds", lambda values: set_at(values, 2, 0.0)),
    bad("capacitance_vbs", lambda values: values[::-1]),
    bad("current_vgs", lambda values: set_at(values, 1, np.nan)),
    bad("drain_junction_voltage", lambda values: set_at(values, 2, -1e-6)),
    {"capacitance_vgs": np.array([0.1]), "capacitance": fields()["capacitance"][:1],
     "junction_voltage": fields()["junction_voltage"][:1]}],
    ids=["missing field", "current shape", "capacitance terminals", "junction voltage shape", "junction length",
         "nan current", "infinite capacitance", "nan junction voltage", "nan junction", "flat vds",
         "falling vbs", "nan axis", "flat junction axis", "one-point axis"])
def test_bad_tables_are_refused(tmp_path, changes):
    path = write(tmp_path / "device.npz", **changes)
    with pytest.raises(TableError, match="device.npz"):
        DeviceTable(path)


# Junctions

def jump_table(tmp_path, drain_voltage, source_voltage):
    junction = np.stack([np.full((3, 4, 3), drain_voltage), np.full((3, 4, 3), source_voltage)], axis=-1)
    return DeviceTable(write(tmp_path / "jump.npz", junction_voltage=junction))


@pytest.mark.parametrize("drain_voltage, source_voltage", [(-0.1, 0.1), (0.1, -0.1)])
def test_junctions_take_their_own_side_of_the_jump(tmp_path, drain_voltage, source_voltage):
    device = jump_table(tmp_path, drain_voltage, source_voltage)
    point = (0.2, 0.5, -0.1)
    stored = [capacitance_fF(*point, k) * 1e-15 for k in range(4)]
    reverse = {"drain": 0.5 + 0.4 * 1.9 / (2.0 - 1e-6), "source": 0.3 + 0.4 * 1.9 / (2.0 - 1e-6)}
    forward = {"drain": 1.6 + 0.6 * (0.1 - 1e-6) / (1.0 - 1e-6), "source": 1.3 + 0.6 * (0.1 - 1e-6) / (1.0 - 1e-6)}
    drain = (reverse if drain_voltage < 0 else forward)["drain"] * 1e-15
    source = (reverse if source_voltage < 0 else forward)["source"] * 1e-15
    gate_found, drain_found, source_found, bulk_found = device.capacitances(*point)
    assert gate_found == near(stored[0])
    assert drain_found == near(stored[1] + drain)
    assert source_found == near(stored[2] + source)
    assert bulk_found == near(stored[3] + drain + source)


def test_a_junction_voltage_off_its_axis_is_refused(tmp_path):
    device = jump_table(tmp_path, -2.5, 0.1)
    assert device.current(0.1, 0.0, -0.2) > 0
    with pytest.raises(TableError, match=r"drain junction.*-2\.5 V"):
        device.capacitances(0.2, 0.5, -0.1)


# Sweep parsing

GATE, DRAIN, BULK = np.array([-0.1, 0.0, 0.1]), np.array([-0.1, 0.0, 0.1, 0.2]), np.array([-0.2, -0.1])
SMALL = {"current": (GATE, DRAIN, BULK), "capacitance": (GATE[::2], DRAIN[:3], BULK)}
CORNER = kit.CORNERS["tt_025C_1v80"]
STEPS = np.array([-1e-6, -0.020001, -0.040001, 1e-6, 0.020001])


@pytest.fixture
def small_axes(monkeypatch):
    monkeypatch.setattr(sweep, "axes", lambda vdd, polarity: SMALL)
    monkeypatch.setattr(sweep, "junction_axis", lambda vdd, polarity: STEPS)


def swept(quantity, model=MODEL):
    return Sweep(DeviceKey(model, 0.42, 0.15), CORNER, quantity)


def drain_current(i, j, n):
    return 1e-6 * (1 + i + 10 * j + 100 * n)


def source_current(i, j, n):
    """A source current that is not the drain current's negative, as a junction leakage makes it."""
    return -drain_current(i, j, n) + 1e-12 * (1 + i + 2 * j + 3 * n)


def current_lines():
    lines = []
    for n in range(len(BULK)):
        lines.append(f"@id {n} " + " ".join(f"{drain_current(i, j, n):.10e}" for j in range(len(DRAIN)) for i in range(len(GATE))))
        lines.append(f"@is {n} " + " ".join(f"{source_current(i, j, n):.10e}" for j in range(len(DRAIN)) for i in range(len(GATE))))
    return lines


def cap_parts(i, m, n):
    """Stored capacitances, both junctions and the internal Vbs and Vds at one point."""
    stored = [1e-15 * (k + 1) + 1e-17 * (i + 3 * m + 7 * n) for k in range(4)]
    return stored, 0.5e-15 + 1e-18 * (i + m), 0.4e-15 + 1e-18 * n, -0.1 - 0.01 * n - 0.001 * i, 0.02 * m - 0.003


def coupling_parts(i, m, n):
    """A capacitance matrix less its junctions whose entries all differ, with cap_parts on its diagonal."""
    stored = cap_parts(i, m, n)[0]
    block = np.array([[-1e-16 * (1 + row + 4 * column) - 1e-18 * (i + m + n) for column in range(3)] for row in range(3)])
    block[np.diag_indices(3)] = stored[:3]
    return sweep.full_matrix(block)


def capacitance_lines():
    gate, drain, bulk = SMALL["capacitance"]
    lines = []
    for n in range(len(bulk)):
        for m in range(len(drain)):
            words = []
            for i in range(len(gate)):
                stored, capbd, capbs, vbs, vds = cap_parts(i, m, n)
                matrix = coupling_parts(i, m, n)
                matrix[1, 1] += capbd
                matrix[2, 2] += capbs
                matrix[3, 3] += capbd + capbs
                matrix[1, 3] -= capbd
                matrix[3, 1] -= capbd
                matrix[2, 3] -= capbs
                matrix[3, 2] -= capbs
                # gate, drain and source driven in turn, each with the three currents, then the bulk copy
                words += [capbd, capbs, vbs, vds] + [OMEGA * matrix[row, column] for column in range(3) for row in range(3)]
            lines.append(f"@c {n} {m} " + " ".join(f"{word:.12e}" for word in words))
    return lines


def text(lines):
    return "\n".join(["ngspice banner", *lines, "@end"]) + "\n"


def test_currents_land_gate_fastest(small_axes):
    values = sweep.read_sweep(swept("current"), text(current_lines()))
    assert values.shape == (3, 4, 2, 2)
    for at in np.ndindex(values.shape[:3]):
        assert values[at][0] == near(drain_current(*at), rel=1e-9)
        assert values[at][1] == near(source_current(*at), rel=1e-9)


@pytest.mark.parametrize("model, polarity", [(MODEL, 1), ("sky130_fd_pr__pfet_01v8_hvt", -1)])
def test_capacitances_land_less_their_junctions(small_axes, model, polarity):
    values = sweep.read_sweep(swept("capacitance", model), text(capacitance_lines()))
    assert values.shape == (2, 3, 2, 22)
    for i, m, n in np.ndindex(values.shape[:3]):
        stored, _, _, vbs, vds = cap_parts(i, m, n)
        assert values[i, m, n, :3] == near(stored[:3], rel=1e-9)
        assert values[i, m, n, 3] == near(coupling_parts(i, m, n)[3, 3], rel=1e-9)
        assert values[i, m, n, 6:] == near(coupling_parts(i, m, n).ravel(), rel=1e-9)
        assert values[i, m, n, 4] == near(polarity * (vbs - vds), rel=1e-9)
        assert values[i, m, n, 5] == near(polarity * vbs, rel=1e-9)


def test_bulk_row_and_column_by_hand():
    """The bulk entries of a gate, drain and source block whose entries all differ, worked by hand."""
    block = np.array([[2.0, -0.7, -0.5], [-0.6, 1.5, -0.2], [-0.9, -0.1, 1.3]])
    matrix = sweep.full_matrix(block)
    assert matrix[:3, 3].tolist() == pytest.approx([-0.8, -0.7, -0.3])
    assert matrix[3, :3].tolist() == pytest.approx([-0.5, -0.7, -0.6])
    assert matrix[3, 3] == pytest.approx(1.8)
    assert matrix.sum(axis=0) == pytest.approx(np.zeros(4)) and matrix.sum(axis=1) == pytest.approx(np.zeros(4))


def drop(lines, at):
    return lines[:at] + lines[at + 1:]


def swap(lines, first, second):
    lines = list(lines)
    lines[first], lines[second] = lines[second], lines[first]
    return lines


def edit(lines, at, change):
    return lines[:at] + [change(lines[at])] + lines[at + 1:]


def replace_word(line, at, word):
    words = line.split()
    words[at] = word
    return " ".join(words)


GARBLED = {
    "missing line": lambda lines: drop(lines, 1),
    "out of order": lambda lines: swap(lines, 0, 1),
    "one value too few": lambda lines: edit(lines, 1, lambda line: line.rsplit(" ", 1)[0]),
    "one value too many": lambda lines: edit(lines, 0, lambda line: line + " 1e-6"),
    "non-number": lambda lines: edit(lines, 1, lambda line: replace_word(line, 5, "1.2e-6x")),
    "non-number head": lambda lines: edit(lines, 0, lambda line: replace_word(line, 1, "zero")),
    "unknown tag": lambda lines: lines[:1] + ["@iq 0 1e-6"] + lines[1:],
}


# The current session prints an @id and an @is line a bulk step, so its two @id lines are 0 and 2
GARBLED_CURRENT = GARBLED | {"out of order": lambda lines: swap(lines, 0, 2),
                             "source lines out of order": lambda lines: swap(lines, 1, 3),
                             "missing source line": lambda lines: drop(lines, 3)}


@pytest.mark.parametrize("garble", GARBLED_CURRENT.values(), ids=GARBLED_CURRENT.keys())
def test_garbled_current_lines_are_refused(small_axes, garble):
    with pytest.raises(SpiceError):
        sweep.read_sweep(swept("current"), text(garble(current_lines())))


def test_the_sentinel_is_refused(small_axes):
    lines = current_lines()
    lines[2] = "@id 1 -999"
    with pytest.raises(SpiceError, match="stopped short"):
        sweep.read_sweep(swept("current"), text(lines))


def test_a_nan_current_is_refused(small_axes):
    lines = edit(current_lines(), 0, lambda line: replace_word(line, 4, "nan"))
    with pytest.raises(SpiceError):
        sweep.read_sweep(swept("current"), text(lines))


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_capacitance_lines_are_refused(small_axes, garble):
    with pytest.raises(SpiceError):
        sweep.read_sweep(swept("capacitance"), text(garble(capacitance_lines())))


def test_capacitance_lines_out_of_drain_order_are_refused(small_axes):
    with pytest.raises(SpiceError, match="belongs"):
        sweep.read_sweep(swept("capacitance"), text(swap(capacitance_lines(), 1, 2)))


def junction_lines(polarity=1):
    """One @j line a deck step: index, bulk voltage, capbd, capbs, internal Vbs and Vds."""
    lines = []
    for at, voltage in enumerate(STEPS):
        internal = polarity * 0.99 * voltage
        lines.append(f"@j {at} {voltage:.10e} {1e-15 * (2 + at):.10e} {1e-15 * (7 + at):.10e} "
                     f"{internal:.10e} {0.01 * internal:.10e}")
    return lines


@pytest.mark.parametrize("model, polarity", [(MODEL, 1), ("sky130_fd_pr__pfet_01v8_hvt", -1)])
def test_junctions_sorted_by_their_own_voltage(small_axes, model, polarity):
    text_found = text(current_lines() + junction_lines(polarity))
    drain_voltages, drain_values, source_voltages, source_values = sweep.read_junctions(swept("current", model), text_found)
    order = np.argsort(STEPS)
    assert source_voltages == pytest.approx(0.99 * STEPS[order], abs=1e-15)
    assert drain_voltages == pytest.approx(0.9801 * STEPS[order], abs=1e-15)
    assert drain_values == near(1e-15 * (2 + order), rel=1e-9)
    assert source_values == near(1e-15 * (7 + order), rel=1e-9)


JUNCTION_GARBLED = {
    "missing line": lambda lines: drop(lines, 2),
    "out of order": lambda lines: swap(lines, 0, 1),
    "wrong voltage": lambda lines: edit(lines, 3, lambda line: replace_word(line, 2, "2e-6")),
    "one value too few": lambda lines: edit(lines, 1, lambda line: line.rsplit(" ", 1)[0]),
    "non-number": lambda lines: edit(lines, 1, lambda line: replace_word(line, 3, "-")),
    "wrong side of zero": lambda lines: edit(lines, 0, lambda line: replace_word(line, 5, "1e-7")),
    "not rising": lambda lines: [replace_word(line, 5, "0.01") if line.startswith(("@j 3 ", "@j 4 ")) else line
                                 for line in lines],
}


@pytest.mark.parametrize("garble", JUNCTION_GARBLED.values(), ids=JUNCTION_GARBLED.keys())
def test_garbled_junction_lines_are_refused(small_axes, garble):
    with pytest.raises(SpiceError):
        sweep.read_junctions(swept("current"), text(garble(junction_lines())))


# Axes and device keys

def test_symmetric_axis():
    axis = sweep.symmetric_axis(1.8, 0.05)
    assert len(axis) == 77 and axis[0] == -1.9 and axis[-1] == 1.9
    assert np.allclose(np.diff(axis), 0.05, atol=1e-12)
    assert np.array_equal(axis, np.round(axis, 3))
    assert {-1.8, 0.0, 1.8} <= set(axis)
    wide = sweep.symmetric_axis(1.95, 0.1)
    assert len(wide) == 42 and wide[0] == -2.05 and wide[-1] == 2.05 and 1.95 in set(wide)
    with pytest.raises(TableError, match="1.83"):
        sweep.symmetric_axis(1.83, 0.05)


@pytest.mark.parametrize("vdd", [1.6, 1.8, 1.95])
def test_bulk_axis_both_polarities(vdd):
    n_axis, p_axis = sweep.bulk_axis(vdd, 1), sweep.bulk_axis(vdd, -1)
    assert n_axis[-1] == 0.7 and n_axis[0] <= -(vdd + 0.5) + 1e-9
    assert p_axis[0] == -0.7 and p_axis[-1] >= vdd + 0.5 - 1e-9
    assert np.array_equal(p_axis, -n_axis[::-1])
    for axis in (n_axis, p_axis):
        assert np.allclose(np.diff(axis), 0.1, atol=1e-12) and 0.0 in set(axis)
        assert np.array_equal(axis, np.round(axis, 3))


def test_bulk_axis_at_1v8():
    assert sweep.bulk_axis(1.8, 1) == pytest.approx(np.round(np.arange(-23, 8) * 0.1, 6), abs=1e-12)
    assert sweep.bulk_axis(1.8, -1) == pytest.approx(np.round(np.arange(-7, 24) * 0.1, 6), abs=1e-12)


def test_capacitance_axis_at_1v8():
    """The 0.1 V grid over +-1.9 V and the outer points at 2.05, 2.2 and 2.4 V on both sides."""
    axis = sweep.capacitance_axis(1.8)
    assert axis[:4] == pytest.approx([-2.4, -2.2, -2.05, -1.9]) and axis[-4:] == pytest.approx([1.9, 2.05, 2.2, 2.4])
    assert len(axis) == 45 and np.allclose(np.diff(axis[3:-3]), 0.1)


def test_current_axis_reaches_past_the_bootstrapped_nodes():
    """Vds of 2.28 V, Vgs of 1.97 V and the forward Vbs of 0.51 V under a p-channel source at 2.31 V lie inside the
    current grid at 1.8 V."""
    gate, drain, bulk = sweep.axes(1.8, 1)["current"]
    assert gate[0] == pytest.approx(-2.4) and drain[-1] == pytest.approx(2.4) and len(gate) == 97
    assert bulk[0] == pytest.approx(-2.3) and bulk[-1] == pytest.approx(0.7)
    assert sweep.axes(1.8, -1)["current"][2][0] <= -0.51


@pytest.mark.parametrize("model, polarity", [("sky130_fd_pr__nfet_01v8", 1), ("sky130_fd_pr__special_nfet_01v8", 1),
                                             ("sky130_fd_pr__pfet_01v8_hvt", -1), ("sky130_fd_pr__special_pfet_latch", -1)])
def test_polarity_from_the_model_name(model, polarity):
    assert DeviceKey(model, 1.0, 0.15).polarity == polarity


def test_an_unknown_model_has_no_polarity():
    with pytest.raises(TableError, match="nokit_resistor"):
        DeviceKey("nokit_resistor", 1.0, 0.15).polarity


def test_stem_with_and_without_diffusion():
    assert DeviceKey(MODEL, 0.42, 0.15).stem == "sky130_fd_pr__nfet_01v8__w0.42_l0.15"
    assert (DeviceKey(MODEL, 0.42, 0.15, (0.1134, 1.38, 0.1092, 1.36)).stem
            == "sky130_fd_pr__nfet_01v8__w0.42_l0.15__ad0.1134_pd1.38_as0.1092_ps1.36")


def netlist_device(*geometry):
    return Device("xm1", MODEL, "d", "g", "s", "b", 0.42, 0.15, *geometry)


def test_key_takes_all_or_none_of_the_diffusion():
    assert sweep.key(netlist_device()) == DeviceKey(MODEL, 0.42, 0.15)
    assert sweep.key(netlist_device(0.1134, 1.38, 0.1092, 1.36)).geometry == (0.1134, 1.38, 0.1092, 1.36)
    with pytest.raises(TableError, match="xm1"):
        sweep.key(netlist_device(0.1134, 1.38))
    with pytest.raises(TableError, match="xm1"):
        sweep.key(netlist_device(None, None, 0.1092, 1.36))


def test_stored_digests_of_a_table_file(tmp_path):
    assert sweep.stored_digests(write(tmp_path / "device.npz")) == ("a" * 64, "b" * 64)
    assert sweep.stored_digests(tmp_path / "missing.npz") is None


def test_stored_digests_of_a_truncated_file(tmp_path):
    whole = write(tmp_path / "whole.npz").read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(whole[:len(whole) // 2])
    assert sweep.stored_digests(path) is None


# Playback

class FakeTable:
    """The parts of a DeviceTable that playback reads, on the real axes, with values set per point."""

    def __init__(self, polarity, vdd):
        self.polarity, self.vdd, self.name = polarity, vdd, f"fake {polarity:+d} at {vdd:g} V"
        grid = sweep.axes(vdd, polarity)
        self.current_grid = SimpleNamespace(axes=grid["current"])
        self.capacitance_grid = SimpleNamespace(axes=grid["capacitance"])
        self.currents, self.capacitance_values = {}, {}

    def current(self, vgs, vds, vbs):
        return self.currents[(vgs, vds, vbs)]

    def capacitances(self, vgs, vds, vbs):
        return self.capacitance_values[(vgs, vds, vbs)]


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("vdd", [1.8, 1.95, 1.6])
def test_points_lie_off_every_grid_line(polarity, vdd):
    fake = FakeTable(polarity, vdd)
    found = playback.points(fake)
    assert found[0].region == playback.FULL_DRIVE
    assert found[0].voltages == (polarity * vdd, polarity * vdd, 0.0)
    for quantity in ("current", "capacitance"):
        for value, axis in zip(found[0].voltages, sweep.axes(vdd, polarity)[quantity]):
            assert np.min(np.abs(axis - value)) < 1e-9
    assert len(found) == len(playback.REGIONS) + 3
    for point in found[1:]:
        for quantity in ("current", "capacitance"):
            for value, axis in zip(point.voltages, sweep.axes(vdd, polarity)[quantity]):
                assert np.min(np.abs(axis - value)) > 1e-3, (point, quantity)
                assert axis[0] < value < axis[-1], (point, quantity)


def test_regions_are_mirrored_for_a_p_channel_device():
    n_points, p_points = playback.points(FakeTable(1, 1.8)), playback.points(FakeTable(-1, 1.8))
    for n_point, p_point in zip(n_points[1:6], p_points[1:6]):
        assert p_point.voltages == pytest.approx([-value for value in n_point.voltages], abs=1e-12)


SPICE_CAPACITANCES = [2e-15, 1e-15, 0.8e-15, 3e-15]


def judged(quantity, spice_value, table_value, at=1):
    """Playback of a fake n-channel device whose table matches ngspice except at one point."""
    fake = FakeTable(1, 1.8)
    found = playback.points(fake)
    currents = np.full(len(found), 1e-4)
    capacitances = np.tile(SPICE_CAPACITANCES, (len(found), 1))
    fake.currents = {point.voltages: value for point, value in zip(found, currents)}
    fake.capacitance_values = {point.voltages: values.copy() for point, values in zip(found, capacitances)}
    if quantity == "current":
        currents[at] = spice_value
        fake.currents[found[at].voltages] = table_value
    else:
        terminal = table.TERMINALS.index(quantity.split()[0])
        capacitances[at, terminal] = spice_value
        fake.capacitance_values[found[at].voltages][terminal] = table_value
    played = playback.judge(fake, Path("fake.npz"), currents, capacitances)
    reading = next(reading for reading in played.readings if reading.point == found[at] and reading.quantity == quantity)
    return played, reading


@pytest.mark.parametrize("quantity, spice_value, table_value, bound, passed", [
    ("current", 4e-5, 4e-5 * 1.0499, 0.05 * 4e-5, True),
    ("current", 4e-5, 4e-5 * 1.0501, 0.05 * 4e-5, False),
    ("current", -4e-5, -4e-5 * 0.9501, 0.05 * 4e-5, True),
    ("current", 1e-5, 1e-5 + 0.99e-6, 1e-6, True),
    ("current", 1e-5, 1e-5 + 1.01e-6, 1e-6, False),
    ("current", 0.0, -0.99e-6, 1e-6, True),
    ("drain capacitance", 1e-15, 1e-15 * 0.9501, 0.05e-15, True),
    ("drain capacitance", 1e-15, 1e-15 * 0.9499, 0.05e-15, False),
    ("gate capacitance", 2e-16, 2e-16 + 1.99e-17, 2e-17, True),
    ("gate capacitance", 2e-16, 2e-16 + 2.01e-17, 2e-17, False),
    ("bulk capacitance", 1e-16, 1e-16 - 1.99e-17, 2e-17, True),
    ("bulk capacitance", 1e-16, 1e-16 - 2.01e-17, 2e-17, False)],
    ids=["current 5% inside", "current 5% past", "negative current inside", "current floor inside",
         "current floor past", "zero current on the floor", "capacitance 5% inside", "capacitance 5% past",
         "gate floor inside", "gate floor past", "bulk floor inside", "bulk floor past"])
def test_judge_bounds(quantity, spice_value, table_value, bound, passed):
    played, reading = judged(quantity, spice_value, table_value)
    assert played.on_current == 1e-4 and played.gate_full == 2e-15
    assert reading.bound == near(bound)
    assert reading.passed == passed
    assert played.passed is passed and not played.problems


@pytest.mark.parametrize("quantity, spice_value", [("current", 0.0), ("current", math.nan), ("gate capacitance", 0.0)])
def test_a_dead_full_drive_is_a_problem(quantity, spice_value):
    fake = FakeTable(1, 1.8)
    count = len(playback.points(fake))
    currents, capacitances = np.full(count, 1e-4), np.tile(SPICE_CAPACITANCES, (count, 1))
    if quantity == "current":
        currents[0] = spice_value
    else:
        capacitances[0, 0] = spice_value
    played = playback.judge(fake, Path("fake.npz"), currents, capacitances)
    assert played.problems and "full drive" in played.problems[0]
    assert not played.passed


def reading_with(quantity, error, bound):
    return playback.Reading(playback.Point("saturation", 1.23, 1.47, -0.27), quantity, 1.0, 1.0 + error, bound)


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_worst_goes_by_ratio(reverse):
    larger_error, larger_ratio = reading_with("current", 2.0, 10.0), reading_with("current", 1.0, 2.0)
    other = reading_with("gate capacitance", 9.0, 1.0)
    readings = [larger_error, larger_ratio, other]
    played = playback.Played("fake", Path("fake.npz"), readings=readings[::-1] if reverse else readings)
    assert played.worst("current") is larger_ratio
    assert played.worst("gate capacitance") is other
    assert played.worst("drain capacitance") is None
