"""Device table files and their reader"""

import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CURRENT_UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}
CAPACITANCE_UNITS = {"F": 1.0, "pF": 1e-12, "fF": 1e-15, "aF": 1e-18}
TERMINALS = ("gate", "drain", "source", "bulk")
AXES = ("vgs", "vds", "vbs")
GEOMETRY = ("drain_area_um2", "drain_perimeter_um", "source_area_um2", "source_perimeter_um")
FIELDS = ("model", "width_um", "length_um", "geometry", "polarity", "corner", "process", "temp", "vdd",
          "current_unit", "capacitance_unit", "current", "source_current", "capacitance", "coupling", "junction_voltage",
          "drain_junction_voltage", "drain_junction", "source_junction_voltage", "source_junction",
          "current_deck_sha256", "capacitance_deck_sha256",
          *(f"current_{axis}" for axis in AXES), *(f"capacitance_{axis}" for axis in AXES))

# Grid lines are at whole millivolts, so a point this close to one is read as on it
ON_LINE = 1e-9
# The eight corners of a grid cell, by whether each axis takes its upper line
UPPERS = np.array([[(corner >> axis) & 1 for axis in range(3)] for corner in range(8)])


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    """Axes of one tabulated quantity and its values, in volts and SI units."""
    axes: tuple[np.ndarray, np.ndarray, np.ndarray]
    values: np.ndarray


class DeviceTable:
    """Drain current and terminal capacitances of one device at one corner, read from its table file."""

    def __init__(self, path):
        self.path = Path(path)
        data = _load(self.path)
        self.model = str(data["model"])
        self.width_um = float(data["width_um"])
        self.length_um = float(data["length_um"])
        self.geometry = tuple(float(value) for value in data["geometry"])
        self.polarity = int(data["polarity"])
        self.corner = str(data["corner"])
        self.vdd = float(data["vdd"])
        self.digests = (str(data["current_deck_sha256"]), str(data["capacitance_deck_sha256"]))
        self.name = f"{self.model} w={self.width_um:g} l={self.length_um:g}" + (
            " " + " ".join(f"{key}={value:g}" for key, value in zip(("ad", "pd", "as", "ps"), self.geometry))
            if self.geometry else "")

        # Convert units once
        current_scale = _unit(self.path, data, "current_unit", CURRENT_UNITS)
        capacitance_scale = _unit(self.path, data, "capacitance_unit", CAPACITANCE_UNITS)
        self.current_grid = _grid(self.path, data, "current", current_scale, ())
        self.source_grid = _grid(self.path, data, "current", current_scale, (), "source_current")
        self.capacitance_grid = _grid(self.path, data, "capacitance", capacitance_scale, (len(TERMINALS),))
        self.coupling_grid = _grid(self.path, data, "capacitance", capacitance_scale, (len(TERMINALS),) * 2, "coupling")
        self.junction_grid = _grid(self.path, data, "capacitance", 1.0, (2,), "junction_voltage")
        self.junctions = [_junction(self.path, data, name, capacitance_scale) for name in ("drain", "source")]

    def current(self, vgs, vds, vbs):
        """Current into the drain in A, at terminal voltages against the source in V (scalars or arrays)."""
        return self._read(self.current_grid, "current", vgs, vds, vbs)

    def capacitances(self, vgs, vds, vbs):
        """Gate, drain, source and bulk capacitances in F, junctions included, along a last axis of four."""
        found = self._read(self.capacitance_grid, "capacitance", vgs, vds, vbs)
        voltages = self._read(self.junction_grid, "junction voltage", vgs, vds, vbs)
        drain, source = (self._junction(at, voltages[..., at]) for at in range(2))
        return found + np.stack([np.zeros_like(drain), drain, source, drain + source], axis=-1)

    def _junction(self, at, voltages):
        axis, values = self.junctions[at]
        name = ("drain", "source")[at]
        if (outside := np.flatnonzero(~((voltages >= axis[0]) & (voltages <= axis[-1])))).size:
            raise TableError(f"{self.name} at {self.corner}: the {name} junction table has no point at a junction voltage "
                             f"of {voltages.ravel()[outside[0]]:.6g} V, outside its grid {axis[0]:g} to {axis[-1]:g} V")

        # Read each side of zero from its own points, because the model's junction capacitance jumps there; zero
        # itself belongs to the side that is forward in the n-channel sense, as in the model
        forward = self.polarity * voltages >= 0
        ahead = self.polarity * axis > 0
        return np.where(forward, np.interp(voltages, axis[ahead], values[ahead]),
                        np.interp(voltages, axis[~ahead], values[~ahead]))

    def _read(self, grid, quantity, vgs, vds, vbs):
        points = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vbs)))
        shape = points[0].shape
        flat = [point.ravel() for point in points]
        indices, fractions = [], []
        for axis, name, values in zip(grid.axes, AXES, flat):
            index, fraction = _locate(axis, values)
            if (outside := np.flatnonzero(index < 0)).size:
                at = outside[0]
                voltages = ", ".join(f"{label} {point[at]:.6g} V" for label, point in zip(AXES, flat))
                raise TableError(f"{self.name} at {self.corner}: the {quantity} table has no point at {voltages}, because "
                                 f"{name} lies outside its grid {axis[0]:g} to {axis[-1]:g} V")
            indices.append(index)
            fractions.append(fraction)
        found = multilinear(grid.values, indices, fractions)
        return found.reshape(shape + found.shape[1:])


def multilinear(values, indices, fractions):
    """Values at points between grid lines: indices give each point's interval on every axis and fractions its place
    in it, all as arrays of one length, and any axes of values past the grid's are carried along."""
    result = 0.0
    for corner in range(1 << len(indices)):
        weight, at = np.ones(len(indices[0])), []
        for axis, (index, fraction) in enumerate(zip(indices, fractions)):
            upper = (corner >> axis) & 1
            weight = weight * (fraction if upper else 1.0 - fraction)
            at.append(index + upper)
        picked = values[tuple(at)]
        result = result + weight.reshape(weight.shape + (1,) * (picked.ndim - 1)) * picked
    return result


def _locate(axis, values):
    """Interval and fraction of each value on a rising axis; the last interval holds a point on the last line, and a
    point outside the axis gets the interval -1."""
    index = np.searchsorted(axis, values, side="right") - 1
    index = np.where(np.abs(values - axis[-1]) <= ON_LINE, len(axis) - 2, index)
    index = np.where(np.abs(values - axis[0]) <= ON_LINE, 0, index)
    outside = (index < 0) | (index > len(axis) - 2) | ~np.isfinite(values)
    index = np.where(outside, 0, index)
    fraction = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return np.where(outside, -1, index), fraction


def charge_grid(table):
    """Terminal charges (gate, drain, source, bulk) in C on the capacitance grid, from the capacitance matrix and the
    junction tables, so that a solver stepping on charges conserves them. Each charge is integrated from the grid
    point nearest zero bias along Vgs, then Vds, then Vbs by the trapezoidal rule; the junction charges are integrated
    along their own voltage and stamped between drain or source and bulk."""
    gate, drain, bulk = table.coupling_grid.axes
    matrix = table.coupling_grid.values
    reference = [int(np.argmin(np.abs(axis))) for axis in (gate, drain, bulk)]

    def integral(values, axis, at):
        steps = np.diff(axis)
        shape = [1] * values.ndim
        shape[at] = len(steps)
        middle = 0.5 * (np.take(values, range(1, len(axis)), axis=at) + np.take(values, range(len(axis) - 1), axis=at))
        total = np.concatenate([np.zeros_like(np.take(values, [0], axis=at)),
                                np.cumsum(middle * steps.reshape(shape), axis=at)], axis=at)
        return total - np.take(total, [reference[at]], axis=at)

    # Intrinsic charges of gate, drain and source against Vgs, Vds and Vbs; the bulk's balances them
    charges = np.zeros(matrix.shape[:3] + (4,))
    _, d0, b0 = reference
    for row in range(3):
        along_gate = integral(matrix[:, d0, b0, row, 0], gate, 0)
        along_drain = integral(matrix[:, :, b0, row, 1], drain, 1)
        along_bulk = integral(matrix[:, :, :, row, 3], bulk, 2)
        charges[..., row] = along_gate[:, None, None] + along_drain[:, :, None] + along_bulk
    charges[..., 3] = -charges[..., :3].sum(axis=-1)

    # Junctions: the junction voltage is the bulk less the drain or source, so the charge on that side falls as it
    # rises
    voltages = table.junction_grid.values
    for at, side in ((0, 1), (1, 2)):
        axis, values = table.junctions[at]
        ahead = table.polarity * axis > 0
        fine = np.sort(np.concatenate([axis, np.linspace(axis[0], axis[-1], 4001)]))
        forward = table.polarity * fine >= 0
        capacitance = np.where(forward, np.interp(fine, axis[ahead], values[ahead]), np.interp(fine, axis[~ahead], values[~ahead]))
        running = np.concatenate([[0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(fine))])
        running -= np.interp(0.0, fine, running)
        junction = -np.interp(voltages[..., at], fine, running)
        charges[..., side] += junction
        charges[..., 3] -= junction
    return charges


class Stack:
    """Device tables on shared axes (one polarity at one corner), read together for the solver: each point names its
    table. It reads the drain and source currents and the terminal charges multilinearly, as DeviceTable reads its
    own tables, with their slopes, in a few numpy calls for every device of a circuit."""

    def __init__(self, tables):
        self.tables = list(tables)
        first = self.tables[0]
        for table in self.tables[1:]:
            for name in ("current_grid", "coupling_grid", "junction_grid"):
                if any(not np.array_equal(mine, theirs) for mine, theirs in zip(getattr(table, name).axes,
                                                                                  getattr(first, name).axes)):
                    raise TableError(f"{table.name} and {first.name}: their {name.split('_')[0]} axes differ")
        self.current_axes = first.current_grid.axes
        self.capacitance_axes = first.coupling_grid.axes
        self.current = np.stack([np.stack([table.current_grid.values, table.source_grid.values], axis=-1)
                                 for table in self.tables]).reshape(-1, 2)
        self.charge = np.stack([charge_grid(table) for table in self.tables]).reshape(-1, 4)
        self.current_size = int(np.prod([len(axis) for axis in self.current_axes]))
        self.capacitance_size = int(np.prod([len(axis) for axis in self.capacitance_axes]))

    def _corners(self, axes, size, which, points, quantity):
        """Flat indices (points, 8) of the grid corners around each point, and the corners' weights with the
        weights' slopes along each axis (points, 8, 4)."""
        lengths = [len(axis) for axis in axes]
        located = []
        for axis, name, values in zip(axes, AXES, points):
            if not (values.min() >= axis[0] - ON_LINE and values.max() <= axis[-1] + ON_LINE):
                outside = ~((values >= axis[0] - ON_LINE) & (values <= axis[-1] + ON_LINE))
                at = int(np.flatnonzero(outside)[0])
                table = self.tables[which[at]]
                voltages = ", ".join(f"{label} {point[at]:.6g} V" for label, point in zip(AXES, points))
                raise TableError(f"{table.name} at {table.corner}: the {quantity} table has no point at {voltages}, "
                                 f"because {name} lies outside its grid {axis[0]:g} to {axis[-1]:g} V")
            index = np.searchsorted(axis, values, side="right") - 1
            np.minimum(np.maximum(index, 0, out=index), len(axis) - 2, out=index)
            low = axis[index]
            inverse = 1.0 / (axis[index + 1] - low)
            shares, slopes = np.empty((len(index), 2)), np.empty((len(index), 2))
            np.minimum(np.maximum((values - low) * inverse, 0.0), 1.0, out=shares[:, 1])
            np.subtract(1.0, shares[:, 1], out=shares[:, 0])
            slopes[:, 1] = inverse
            np.negative(inverse, out=slopes[:, 0])
            located.append((index, shares, slopes))
        (first, a, da), (second, b, db), (third, c, dc) = located
        base = which * size + (first * lengths[1] + second) * lengths[2] + third
        offsets = (UPPERS[:, 0] * lengths[1] + UPPERS[:, 1]) * lengths[2] + UPPERS[:, 2]

        # Corner k takes the upper line of axis j where bit j of k is set, so the outer product runs third, second,
        # first from the slowest index to the fastest
        count = len(base)
        ab = b[:, :, None] * a[:, None, :]
        weights = np.empty((count, 2, 2, 2, 4))
        weights[..., 0] = c[:, :, None, None] * ab[:, None]
        weights[..., 1] = c[:, :, None, None] * (b[:, :, None] * da[:, None, :])[:, None]
        weights[..., 2] = c[:, :, None, None] * (db[:, :, None] * a[:, None, :])[:, None]
        weights[..., 3] = dc[:, :, None, None] * ab[:, None]
        return base[:, None] + offsets, weights.reshape(count, 8, 4)

    def inside(self, vgs, vds, vbs):
        """Whether each point lies inside both the current and the capacitance grid."""
        found = np.ones(np.shape(vgs), dtype=bool)
        for axes in (self.current_axes, self.capacitance_axes):
            for axis, values in zip(axes, (vgs, vds, vbs)):
                found &= (values >= axis[0] - ON_LINE) & (values <= axis[-1] + ON_LINE)
        return found

    def current_slopes(self, which, vgs, vds, vbs):
        """Currents into the drain and the source (points, 2) of each point's own table, and their slopes against
        Vgs, Vds and Vbs (points, 2, 3)."""
        flat, weights = self._corners(self.current_axes, self.current_size, which, (vgs, vds, vbs), "current")
        return _weighed(self.current[flat], weights)

    def charges(self, which, vgs, vds, vbs):
        """Terminal charges (points, 4) of each point's own table and their slopes against Vgs, Vds and Vbs
        (points, 4, 3)."""
        flat, weights = self._corners(self.capacitance_axes, self.capacitance_size, which, (vgs, vds, vbs),
                                      "capacitance")
        return _weighed(self.charge[flat], weights)


def _weighed(picked, weights):
    """Values (points, quantities) and their slopes (points, quantities, 3) from the corner values (points, 8,
    quantities) and the corners' weights with their slopes (points, 8, 4), in one product."""
    found = np.matmul(picked.transpose(0, 2, 1), weights)
    return found[..., 0], found[..., 1:]


# Reading the file

def _load(path):
    if not path.is_file():
        raise TableError(f"{path}: no device table file; write it with onsetcontour devices")
    try:
        archive = np.load(path, allow_pickle=False)
        if not isinstance(archive, np.lib.npyio.NpzFile):
            raise ValueError("a single array, not an archive")
        with archive:
            data = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a device table file ({error})") from None
    if missing := [name for name in FIELDS if name not in data]:
        raise TableError(f"{path}: the table file has no {', '.join(missing)}")
    return data


def _unit(path, data, field, units):
    unit = data[field]
    if unit.dtype.kind != "U" or unit.shape != ():
        raise TableError(f"{path}: {field} is not a unit name")
    if str(unit) not in units:
        raise TableError(f"{path}: {field} {str(unit)!r} is not one of {', '.join(units)}")
    return units[str(unit)]


def _junction(path, data, name, scale):
    axis = np.asarray(data[f"{name}_junction_voltage"], dtype=float)
    values = np.asarray(data[f"{name}_junction"], dtype=float)
    if axis.ndim != 1 or len(axis) < 2 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
        raise TableError(f"{path}: the {name} junction axis is not two or more rising values")
    if values.shape != axis.shape or not np.isfinite(values).all():
        raise TableError(f"{path}: the {name} junction table is not {len(axis)} finite values")
    if not (axis < 0).any() or not (axis > 0).any():
        raise TableError(f"{path}: the {name} junction table must hold points on both sides of zero")
    return axis, values * scale


def _grid(path, data, quantity, scale, extra, field=None):
    field = field or quantity
    axes = []
    for name in AXES:
        axis = np.asarray(data[f"{quantity}_{name}"], dtype=float)
        if axis.ndim != 1 or len(axis) < 2 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
            raise TableError(f"{path}: the {quantity} axis {name} is not two or more rising values")
        axes.append(axis)
    values = np.asarray(data[field], dtype=float)
    shape = tuple(len(axis) for axis in axes) + extra
    if values.shape != shape:
        raise TableError(f"{path}: the {field.replace('_', ' ')} table is {values.shape}, its axes need {shape}")
    if not np.isfinite(values).all():
        raise TableError(f"{path}: the {field.replace('_', ' ')} table holds a value that is not finite")
    return Grid(tuple(axes), values * scale)
