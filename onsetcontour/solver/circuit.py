"""Solver circuits from cell netlists"""

import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as cellbook
from .. import windows
from ..devices.sweep import key as device_key
from ..devices.sweep import table_path
from ..devices.table import DeviceTable, Stack

# Node order of every circuit: ground, supply, the driven inputs, then the solved nodes
GROUND, SUPPLY = 0, 1
# The tables' currents already hold ngspice's own gmin across each junction, so the conductance from every solved
# node to ground that keeps the equations regular is set far below it
GMIN = 1e-15


class SolverError(Exception):
    pass


@dataclass
class Source:
    """A driven node: its corner times and levels for each member of a batch, shape (members, corners)."""
    node: str
    times: np.ndarray
    levels: np.ndarray

    def at(self, time):
        """Level of each member at its own time."""
        return np.array([np.interp(moment, times, levels) for moment, times, levels in zip(time, self.times, self.levels)])


@dataclass
class Kind:
    """The devices read from one stack of tables: their names, the table of each, and their terminal node indices
    (drain, gate, source, bulk)."""
    stack: Stack
    names: list
    which: np.ndarray
    terminals: np.ndarray


@dataclass
class Circuit:
    """A cell with its supply, driven inputs and output load, ready for the transient solver."""
    name: str
    vdd: float
    nodes: list
    driven: int
    kinds: list
    linear: np.ndarray
    output: int
    sources: list = field(default_factory=list)

    @property
    def solved(self):
        return len(self.nodes) - self.driven


def build(netlist, cell, corner, devices, pin, load, sources=()):
    """A circuit of one cell: netlist devices read from their tables under devices, the supply at the corner's vdd,
    the constrained pin and clock driven by sources, every other input held by a source too, and the load on the
    output. Ports are named as in the search decks (clk, data, out)."""
    deck_nodes = cell.nodes(pin) | cellbook.SUPPLIES
    port_nodes = {port: deck_nodes[port] for port in netlist.ports}
    missing = [port for port in netlist.ports if port not in deck_nodes]
    if missing:
        raise SolverError(f"{netlist.cell}: no circuit node for ports {', '.join(missing)}")

    # Fixed nodes first, then every other node in the order the netlist names it
    nodes = ["0", "vpwr"]
    driven = [source.node for source in sources]
    nodes += driven
    named = {}
    for device in netlist.devices:
        for terminal in (device.drain, device.gate, device.source, device.bulk):
            local = port_nodes.get(terminal, terminal)
            named.setdefault(terminal, local)
            if local not in nodes:
                nodes.append(local)
    for capacitor in netlist.capacitors:
        for terminal in (capacitor.positive, capacitor.negative):
            local = port_nodes.get(terminal, terminal)
            if local not in nodes:
                nodes.append(local)
    fixed = 2 + len(driven)
    for port, local in port_nodes.items():
        if local in ("0", "vpwr") or local in driven or local == "out":
            continue
        raise SolverError(f"{netlist.cell}: the input {port} has no source")
    if "out" not in nodes:
        raise SolverError(f"{netlist.cell}: the output is not connected to any device")
    index = {name: at for at, name in enumerate(nodes)}

    # Devices grouped by polarity, each reading its own table from one stack
    tables, found = {}, {}
    for device in netlist.devices:
        device_table = device_key(device)
        if device_table not in tables:
            path = table_path(devices, corner, device_table)
            table = _table(path)
            if table.corner != corner.name or abs(table.vdd - corner.vdd) > 1e-9:
                raise SolverError(f"{path}: the table is for {table.corner} at {table.vdd:g} V, not {corner.name}")
            tables[device_table] = table
        found.setdefault(device_table.polarity, []).append((device, device_table))
    kinds = []
    for polarity, members in sorted(found.items()):
        keys = list(dict.fromkeys(device_table for _, device_table in members))
        stack = _stack(tuple(tables[device_table] for device_table in keys))
        terminals = np.array([[index[port_nodes.get(terminal, terminal)] for terminal in
                               (device.drain, device.gate, device.source, device.bulk)] for device, _ in members])
        which = np.array([keys.index(device_table) for _, device_table in members])
        kinds.append(Kind(stack, [device.name for device, _ in members], which, terminals))

    # Linear capacitors: the netlist's own and the output load
    linear = np.zeros((len(nodes), len(nodes)))
    for capacitor in netlist.capacitors:
        _stamp(linear, index[port_nodes.get(capacitor.positive, capacitor.positive)],
               index[port_nodes.get(capacitor.negative, capacitor.negative)], capacitor.capacitance_ff * 1e-15)
    _stamp(linear, index["out"], GROUND, load)
    return Circuit(netlist.cell, corner.vdd, nodes, fixed, kinds, linear, index["out"], list(sources))


def _table(path):
    """A table file read once a process while it stays unchanged on disk."""
    path = Path(path)
    try:
        stamp = path.stat()
    except OSError:
        return DeviceTable(path)
    return _read_table(str(path), stamp.st_mtime_ns, stamp.st_size)


@functools.lru_cache(maxsize=64)
def _read_table(path, stamp, size):
    return DeviceTable(path)


@functools.lru_cache(maxsize=16)
def _stack(tables):
    """Tables stacked once a process, because the charges are integrated as the stack is made."""
    return Stack(tables)


def _stamp(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


# Stimulus of the search decks

def clock_source(shape, vdd, members, active="rise"):
    """The clock of a task's geometry, the same for every member."""
    points = windows.clock_points(shape, vdd, active)
    times = np.array([windows.snap(time) for time, _ in points])
    levels = np.array([level for _, level in points], dtype=float)
    return Source("clk", np.tile(times, (members, 1)), np.tile(levels, (members, 1)))


def data_source(shape, vdd, edge, points):
    """The data pulse of the window decks at each (side, skew) point: on the setup side the capturing edge S before
    the clock and no return, on the hold side the capturing edge far before and the return H after the clock, and
    at the settled point (side "settled") the edge s_far before the clock. Corners are snapped as the decks snap
    them."""
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    times, levels = [], []
    for side, skew in points:
        if side == "settled":
            first, second = shape.tc - shape.s_far, shape.t_none
        elif side == "setup":
            first, second = shape.tc - skew, shape.t_none
        elif side == "hold":
            first, second = shape.tc - shape.h_capture, shape.tc + skew
        else:
            raise SolverError(f"no data pulse for the side {side!r}")
        corners = [windows.snap(first - shape.lead_capture), windows.snap(first - shape.lead_capture + shape.data_ramp),
                   windows.snap(second - shape.lead_return), windows.snap(second - shape.lead_return + shape.data_ramp)]
        if not corners[0] < corners[1] < corners[2] < corners[3]:
            raise SolverError(f"the {side} skew {skew * 1e12:.2f} ps gives overlapping data ramps")
        times.append([0.0, *corners])
        levels.append([old, old, new, new, old])
    return Source("data", np.array(times), np.array(levels))


def ray_sources(shape, vdd, edge, points, active="rise"):
    """The clock and data of the search deck's ray points, one member each (S, H) point: where S passes the hold
    side's capture skew the active clock edge moves out by the difference, and where the two data ramps overlap the
    pulse is the lower (or higher) of them with a one-step top, as decks/flop_search.sp builds it. Returns the two
    sources and each member's active clock edge."""
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    grid = windows.TIME_GRID
    points_of_clock = windows.clock_points(shape, vdd, active)
    clock_times, clock_levels, data_times, data_levels, edges = [], [], [], [], []
    for setup, hold in points:
        moved = shape.tc + max(setup - shape.h_capture, 0.0)
        first, second = moved - setup, moved + hold
        a1 = windows.snap(first - shape.lead_capture)
        a2 = windows.snap(first - shape.lead_capture + shape.data_ramp)
        b1 = windows.snap(second - shape.lead_return)
        b2 = windows.snap(second - shape.lead_return + shape.data_ramp)
        p1, p2, top = a2, b1, new
        if b1 <= a2:
            p1 = windows.snap((a1 + b2) / 2)
            p2 = p1 + grid
            top = old + (new - old) * (b2 - a1) / (2 * shape.data_ramp)
            if b2 - a1 < 4 * grid:
                p1, p2, b2, top = a1 + grid, a1 + 2 * grid, a1 + 3 * grid, old
        corners = [a1, p1, p2, b2]
        if not (0 < corners[0] < corners[1] < corners[2] < corners[3]):
            raise SolverError(f"the ray point ({setup * 1e12:.2f}, {hold * 1e12:.2f}) ps gives data corners out of order")
        data_times.append([0.0, *corners])
        data_levels.append([old, old, top, top, old])
        times = [windows.snap(time) for time, _ in points_of_clock]
        times[-2] = windows.snap(moved - shape.clock_lead)
        times[-1] = windows.snap(moved - shape.clock_lead + shape.clock_ramp)
        clock_times.append(times)
        clock_levels.append([level for _, level in points_of_clock])
        edges.append(moved)
    clock = Source("clk", np.array(clock_times), np.array(clock_levels, dtype=float))
    data = Source("data", np.array(data_times), np.array(data_levels))
    return clock, data, np.array(edges)


def common_until(source):
    """The time up to which every member of a source has the same wave: before the first corner at which the members
    differ, where the wave stands level up to that corner, and at the corner before it otherwise."""
    times, levels = source.times, source.levels
    differ = ~(np.isclose(times, times[:1], rtol=0, atol=1e-18).all(axis=0) & (levels == levels[:1]).all(axis=0))
    if not differ.any():
        return np.inf
    at = int(np.argmax(differ))
    if at == 0:
        return 0.0
    level = (levels[:, at - 1] == levels[0, at - 1]).all() and (levels[:, at] == levels[:, at - 1]).all()
    return float(times[:, at].min() if level else times[:, at - 1].min())
