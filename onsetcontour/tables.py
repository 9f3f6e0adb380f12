"""Delay and transition tables and pin capacitances"""

from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellbook
from . import spice
from .spice import SENTINEL, SpiceError
from .windows import TIME_GRID, TRAN_MAX_STEP, snap

MARGIN = 1e-9
SETTLE_PER_FARAD = 25e-9 / 1e-12


@dataclass(frozen=True)
class RowTask:
    """One clock slew of the delay tables, over every load of the index."""
    cell: str
    clock_slew: float
    loads: tuple
    corner: object
    header: object
    netlist: object

    @property
    def name(self):
        return f"{self.cell.split('__')[-1]}-{self.netlist.source}-{self.corner.name}-delay-{self.clock_slew:g}"


@dataclass
class Row:
    name: str
    clock_slew: float
    loads: tuple
    cell_rise: list
    rise_transition: list
    cell_fall: list
    fall_transition: list
    cached: bool = False

    def summary(self):
        return f"cell_rise {self.cell_rise[0] * 1e12:.1f} to {self.cell_rise[-1] * 1e12:.1f} ps" + (" (cached)" if self.cached else "")


def _common(task, cell, pin):
    models, model_files = spice.model_lines(task.corner.process)
    values = {"models": models, "netlist": task.netlist.path.resolve(), "temp": f"{task.corner.temp:g}",
              "options": spice.OPTIONS, "vdd": f"{task.corner.vdd:g}", "instance": cell.instance(task.netlist.ports, pin),
              "sentinel": f"{SENTINEL:g}"}
    return values, [task.netlist.path, *model_files]


def _ramps(events, vdd, start):
    """PWL points of a signal from level start through (threshold time, ramp, lead) edges."""
    level, points = start, [(0.0, start * vdd)]
    for time, ramp, lead in events:
        points += [(snap(time - lead), level * vdd), (snap(time - lead + ramp), (1 - level) * vdd)]
        level = 1 - level
    return " ".join(f"{spice.seconds(time)} {volts:g}" for time, volts in points)


def row_deck(task):
    header, vdd, cell = task.header, task.corner.vdd, cellbook.cell(task.cell)
    scale = header.time_scale
    rise, fall = (value / 100 for value in header.input_threshold)
    clock_ramp = header.ramp(task.clock_slew, "rise") * scale
    data_ramp = header.ramp(header.constraint_index_2[0], "rise") * scale
    phase = clock_ramp + MARGIN + SETTLE_PER_FARAD * max(task.loads)

    # Capture 0, then 1, then 0, with data moving 0.3 ns after each falling clock edge
    edges = [0.1e-9 + rise * clock_ramp + 2 * phase * at for at in range(3)]
    clock = [(time + offset, clock_ramp, rise * clock_ramp if offset == 0 else (1 - fall) * clock_ramp)
             for time in edges for offset in (0, phase)]
    data = [(edges[0] + phase + clock_ramp + 0.3e-9, data_ramp, rise * data_ramp),
            (edges[1] + phase + clock_ramp + 0.3e-9, data_ramp, (1 - fall) * data_ramp)]
    lower, upper = header.slew_lower, header.slew_upper
    end = edges[2] + phase
    values, includes = _common(task, cell, cell.data[0])
    values |= {
        "title": f"{task.cell} clock to {cell.output} tables, {task.corner.name}, clock slew {task.clock_slew:g} {header.time_unit}",
        "clock_pwl": _ramps(clock[:-1], vdd, 0), "data_pwl": _ramps(data, vdd, 0),
        "loads": " ".join(f"{load:.6g}" for load in task.loads),
        "first_edge": spice.seconds(edges[1] - rise * clock_ramp), "second_edge": spice.seconds(edges[2] - rise * clock_ramp),
        "out_rise": f"{header.output_threshold[0] / 100 * vdd:.6g}", "out_fall": f"{header.output_threshold[1] / 100 * vdd:.6g}",
        "rise_lower": f"{lower[0] / 100 * vdd:.6g}", "rise_upper": f"{upper[0] / 100 * vdd:.6g}",
        "fall_lower": f"{lower[1] / 100 * vdd:.6g}", "fall_upper": f"{upper[1] / 100 * vdd:.6g}",
        "tran": f"1p {spice.seconds(end)} {spice.seconds(edges[1] - clock_ramp)} {spice.seconds(TRAN_MAX_STEP)}",
    }
    return spice.Deck(task.name, spice.render("flop_delay.sp", values), includes), edges[1:]


def row_judge(task, text, edges):
    records = spice.parse(text, {"@tab", "@end"})
    rows = [record for record in records if record.tag == "@tab"]
    if not records or records[-1].tag != "@end":
        raise SpiceError(f"{task.name}: the session printed no @end line")
    if len(rows) != len(task.loads):
        raise SpiceError(f"{task.name}: {len(rows)} table lines for {len(task.loads)} loads")
    derate = task.header.slew_derate
    found = {"cell_rise": [], "rise_transition": [], "cell_fall": [], "fall_transition": []}
    for record, load in zip(rows, task.loads):
        numbers = [record.number(at) for at in range(8)]
        if SENTINEL in numbers[2:]:
            raise SpiceError(f"{task.name}: a measure failed at load {load:.4g} F: {record.line}")
        if abs(numbers[1] - load) > 1e-6 * load:
            raise SpiceError(f"{task.name}: line for load {numbers[1]:.4g} F where {load:.4g} F was run")
        _, _, rise_at, rise_low, rise_high, fall_at, fall_high, fall_low = numbers
        found["cell_rise"].append(rise_at - edges[0])
        found["rise_transition"].append((rise_high - rise_low) / derate)
        found["cell_fall"].append(fall_at - edges[1])
        found["fall_transition"].append((fall_low - fall_high) / derate)
    if min(min(values) for values in found.values()) <= 0:
        raise SpiceError(f"{task.name}: a delay or transition is not positive: {found}")
    return Row(task.name, task.clock_slew, task.loads, **found)


def run_row(task, build=Path("build")):
    deck, edges = row_deck(task)
    text, cached = spice.run(deck, Path(build) / "runs" / task.name, Path(build) / "cache")
    row = row_judge(task, text, edges)
    row.cached = cached
    return row


# Pin capacitance

@dataclass(frozen=True)
class CapacitanceTask:
    cell: str
    corner: object
    header: object
    netlist: object

    @property
    def name(self):
        return f"{self.cell.split('__')[-1]}-{self.netlist.source}-{self.corner.name}-capacitance"


@dataclass
class Capacitances:
    name: str
    pins: dict = field(default_factory=dict)
    cached: bool = False

    def summary(self):
        return ", ".join(f"{pin} {rise * 1e15:.2f}/{fall * 1e15:.2f} fF" for pin, (rise, fall) in self.pins.items())


def capacitance_deck(task):
    header, vdd, cell = task.header, task.corner.vdd, cellbook.cell(task.cell)
    slew = header.ramp(header.delay_index_1[0], "rise") * header.time_scale
    settle = 1e-9

    # Data pulse with the clock low, then a clock pulse with the data low
    data_edges = [(1e-9, slew, 0.0), (2e-9 + slew, slew, 0.0)]
    clock_edges = [(3e-9 + 2 * slew, slew, 0.0), (4e-9 + 3 * slew, slew, 0.0)]
    windows = [(time, time + slew + settle) for time, _, _ in data_edges + clock_edges]
    values, includes = _common(task, cell, cell.data[0])
    values |= {
        "title": f"{task.cell} input capacitance, {task.corner.name}",
        "clock_pwl": _ramps(clock_edges, vdd, 0), "data_pwl": _ramps(data_edges, vdd, 0),
        "load": f"{task.header.delay_index_2[0] * task.header.cap_scale:.6g}",
        "tran": f"1p {spice.seconds(windows[-1][1] + 0.1e-9)} 0 {spice.seconds(TRAN_MAX_STEP)}",
        **{f"{name}_window": f"{spice.seconds(snap(start))} to={spice.seconds(snap(end))}"
           for name, (start, end) in zip(("data_rise", "data_fall", "clock_rise", "clock_fall"), windows)},
    }
    return spice.Deck(task.name, spice.render("pin_capacitance.sp", values), includes)


def capacitance_judge(task, text):
    cell = cellbook.cell(task.cell)
    records = spice.parse(text, {"@cap", "@end"})
    lines = [record for record in records if record.tag == "@cap"]
    if len(lines) != 1 or records[-1].tag != "@end":
        raise SpiceError(f"{task.name}: expected one @cap line and @end")
    charges = [lines[0].number(at) for at in range(4)]
    if SENTINEL in charges:
        raise SpiceError(f"{task.name}: a charge measure failed: {lines[0].line}")

    # The source's current flows into the circuit as negative, so a rising pin draws negative charge
    volts = task.corner.vdd
    rise_data, fall_data, rise_clock, fall_clock = charges
    if not (rise_data < 0 < fall_data and rise_clock < 0 < fall_clock):
        raise SpiceError(f"{task.name}: charges have the wrong sign: {charges}")
    pins = {cell.data[0]: (-rise_data / volts, fall_data / volts), cell.clock: (-rise_clock / volts, fall_clock / volts)}
    return Capacitances(task.name, pins)


def run_capacitance(task, build=Path("build")):
    text, cached = spice.run(capacitance_deck(task), Path(build) / "runs" / task.name, Path(build) / "cache")
    found = capacitance_judge(task, text)
    found.cached = cached
    return found
