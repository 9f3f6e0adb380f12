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
          "current_unit", "capacitance_unit", "current", "capacitance", "junction_voltage",
          "drain_junction_voltage", "drain_junction", "source_junction_voltage", "source_junction",
          "current_deck_sha256", "capacitance_deck_sha256",
          *(f"current_{axis}" for axis in AXES), *(f"capacitance_{axis}" for axis in AXES))

# Grid lines are at whole millivolts, so a point this close to one is read as on it
ON_LINE = 1e-9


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
        self.capacitance_grid = _grid(self.path, data, "capacitance", capacitance_scale, (len(TERMINALS),))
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
