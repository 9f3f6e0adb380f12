"""Table playback against fresh ngspice operating points"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import characterise, project, spice
from ..spice import SpiceError
from .sweep import FREQUENCY, OMEGA, DeviceKey, copies, device_tables, full_drive
from .table import AXES, TERMINALS, DeviceTable, TableError

FRACTION = 0.05
FLOOR = 0.01
QUANTITIES = ("current", *(f"{terminal} capacitance" for terminal in TERMINALS))
UNITS = {"current": ("uA", 1e6), "capacitance": ("fF", 1e15)}

# Regions in an n-channel device's sense (Vgs, Vds, Vbs in V); a p-channel device takes them mirrored
REGIONS = (
    ("saturation", 1.23, 1.47, -0.27),
    ("linear", 1.57, 0.13, -0.43),
    ("cut-off", 0.12, 1.33, -0.64),
    ("reverse, drain below source", 0.93, -0.77, -0.36),
    ("held off, gate a supply low", -1.57, 0.86, -1.43),
)
# Offsets into the first and last interval of each axis, clear of the current grid's 50 mV lines
FIRST = (0.03, 0.04, 0.03)
LAST = (-0.03, -0.02, -0.04)
FULL_DRIVE = "full drive, on the grid"


@dataclass(frozen=True)
class Point:
    region: str
    vgs: float
    vds: float
    vbs: float

    @property
    def voltages(self):
        return self.vgs, self.vds, self.vbs


@dataclass
class Reading:
    point: Point
    quantity: str
    ngspice: float
    table: float
    bound: float

    @property
    def error(self):
        return abs(self.table - self.ngspice)

    @property
    def ratio(self):
        return self.error / self.bound

    @property
    def passed(self):
        return math.isfinite(self.ratio) and self.error <= self.bound


@dataclass
class Played:
    """The playback of one device: every reading, its floors and what stopped it."""
    name: str
    path: Path
    on_current: float = math.nan
    gate_full: float = math.nan
    readings: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and bool(self.readings) and all(reading.passed for reading in self.readings)

    def worst(self, quantity):
        mine = [reading for reading in self.readings if reading.quantity == quantity]
        return max(mine, key=lambda reading: reading.ratio if math.isfinite(reading.ratio) else math.inf) if mine else None


def points(table):
    """Playback points of a device: the regions, a point in the first and in the last interval of every axis, and
    full drive. Every point but full drive lies off every grid line of both tables."""
    found = [Point(region, *(table.polarity * value for value in voltages)) for region, *voltages in REGIONS]
    axes = table.current_grid.axes
    found.append(Point("first interval of every axis", *(axis[0] + step for axis, step in zip(axes, FIRST))))
    found.append(Point("last interval of every axis", *(axis[-1] + step for axis, step in zip(axes, LAST))))
    for point in found:
        for name, value, current, capacitance in zip(AXES, point.voltages, axes, table.capacitance_grid.axes):
            if np.min(np.abs(current - value)) < 1e-3 or np.min(np.abs(capacitance - value)) < 1e-3:
                raise TableError(f"{table.name}: the playback point {point.region} has {name} {value:g} V on a grid line")
    return [Point(FULL_DRIVE, *full_drive(table))] + found


# ngspice session

def deck(corner, tables):
    """One session for every device of a job: four copies of the device at each of its playback points."""
    models, model_files = spice.model_lines(corner.process)
    lines, drains, branches = [], [], []
    for at, table in enumerate(tables):
        device = DeviceKey(table.model, table.width_um, table.length_um, table.geometry)
        for number, point in enumerate(points(table)):
            tag = f"{at}_{number}"
            nodes = {"gate": f"g_{tag}", "drain": f"d_{tag}", "source": "0", "bulk": f"b_{tag}"}
            lines.append(f"* {table.name}, {point.region}")
            lines += [f"v{terminal[0]}_{tag} {nodes[terminal]} 0 {value:.6g}"
                      for terminal, value in zip(("gate", "drain", "bulk"), point.voltages)]
            copy_lines, copy_branches = copies(device, tag, nodes)
            lines += copy_lines
            branches += copy_branches
            drains.append(copy_branches[TERMINALS.index("drain")])
    values = {"title": f"table playback at {corner.name}, {len(tables)} devices", "models": models,
              "temp": f"{corner.temp:g}", "options": spice.OPTIONS, "copies": "\n".join(lines), "drains": " ".join(drains),
              "branches": " ".join(branches), "frequency": f"{FREQUENCY:g}"}
    return spice.Deck(f"table-playback-{corner.name}", spice.render("device_playback.sp", values), model_files)


def read_session(text, tables):
    """ngspice's drain currents (A) and capacitances (F, gate, drain, source, bulk) of every point, per device."""
    records = spice.parse(text, {"@i", "@c", "@end"})
    counts = [len(points(table)) for table in tables]
    lines = {record.tag: record for record in records if record.tag in ("@i", "@c")}
    if sorted(record.tag for record in records if record.tag != "@end") != ["@c", "@i"]:
        raise SpiceError("table playback: the session must print one @i and one @c line")
    total = sum(counts)
    currents = [-lines["@i"].number(at) for at in range(len(lines["@i"].words))]
    capacitances = [lines["@c"].number(at) / OMEGA for at in range(len(lines["@c"].words))]
    if len(currents) != total or len(capacitances) != total * len(TERMINALS):
        raise SpiceError(f"table playback: {len(currents)} currents and {len(capacitances)} capacitances, "
                         f"{total} and {total * len(TERMINALS)} expected")
    found, start = [], 0
    for count in counts:
        found.append((np.array(currents[start:start + count]),
                      np.array(capacitances[start * 4:(start + count) * 4]).reshape(count, len(TERMINALS))))
        start += count
    return found


# Judging

def judge(table, path, current, capacitance):
    """Each table value at each point against ngspice's, within 5% or the device's floor."""
    played = Played(table.name, path)
    found = points(table)
    played.on_current = abs(current[0])
    played.gate_full = capacitance[0][0]
    if not (played.on_current > 0 and played.gate_full > 0):
        played.problems.append(f"full drive gave an on-current of {played.on_current:g} A and a gate capacitance of "
                               f"{played.gate_full:g} F")
        return played
    for point, spice_current, spice_capacitance in zip(found, current, capacitance):
        try:
            read_current = float(table.current(*point.voltages))
            read_capacitance = table.capacitances(*point.voltages)
        except TableError as error:
            played.problems.append(str(error))
            continue
        played.readings.append(Reading(point, "current", spice_current, read_current,
                                       max(FRACTION * abs(spice_current), FLOOR * played.on_current)))
        for terminal, spice_value, read_value in zip(TERMINALS, spice_capacitance, read_capacitance):
            played.readings.append(Reading(point, f"{terminal} capacitance", spice_value, float(read_value),
                                           max(FRACTION * abs(spice_value), FLOOR * played.gate_full)))
    return played


def table_playback(netlist, corner, report, build=Path("build"), workers=None):
    """Play every device table of a job back against fresh ngspice operating points and write the report; the status
    is 1 when any value misses."""
    name = characterise.run_name("check tables")
    paths = list(device_tables(netlist, corner, build, workers).values())
    tables = [DeviceTable(path) for path in paths]
    found = deck(corner, tables)
    print(f"table playback: {sum(len(points(table)) for table in tables)} operating points of {len(tables)} devices "
          "in one ngspice session", flush=True)
    text, cached = spice.run(found, Path(build) / "runs" / found.name, Path(build) / "cache")
    played = [judge(table, path, current, capacitance)
              for table, path, (current, capacitance) in zip(tables, paths, read_session(text, tables))]

    write_report(Path(report), netlist, corner, played, name, cached)
    for device in played:
        worst = max((device.worst(quantity) for quantity in QUANTITIES if device.worst(quantity)),
                    key=lambda reading: reading.ratio, default=None)
        verdict = "pass" if device.passed else "FAIL"
        detail = "; ".join(device.problems) if device.problems else (
            f"worst {worst.quantity} at {worst.point.region}, {_value(worst.quantity, worst.error)} of "
            f"{_value(worst.quantity, worst.bound)}")
        print(f"table playback: {device.name}: {detail}, {verdict}", flush=True)
    failed = [device for device in played if not device.passed]
    print(f"table playback: {len(played) - len(failed)} of {len(played)} devices within bounds, report {report}", flush=True)
    if failed or not played:
        print("table playback: FAIL", flush=True)
        return 1
    return 0


def _value(quantity, value):
    unit, scale = UNITS["current" if quantity == "current" else "capacitance"]
    return f"{value * scale:.4g} {unit}"


def _row(first, second, reading):
    point, quantity = reading.point, reading.quantity
    return (f"| {first} | {second} | {point.region} | {point.vgs:.3g} | {point.vds:.3g} | {point.vbs:.3g} | "
            f"{_value(quantity, reading.ngspice)} | {_value(quantity, reading.table)} | {_value(quantity, reading.error)} | "
            f"{_value(quantity, reading.bound)} | {'pass' if reading.passed else 'FAIL'} |")


def write_report(path, netlist, corner, played, name, cached):
    lines = [f"# Table playback of {netlist.cell} at {corner.name}, {netlist.source} netlist", "",
             f"Made by {name}, on netlist {netlist.path.name} (sha256 {netlist.sha256[:16]}), with the playback session "
             + ("read from the ngspice cache." if cached else "run afresh."), "",
             "Each device's table file is read through the product's reader and compared with ngspice operating points "
             "that no table used. Every point lies off every grid line of both tables (50 mV for current, 100 mV for "
             "capacitance, 100 mV in Vbs): one point in each of the regions below, one in the first and one in the last "
             "interval of every axis, and full drive on the grid, which sets the floors. A p-channel device takes the "
             "regions' voltages mirrored. A value passes when it lies within "
             f"{FRACTION * 100:g}% of ngspice's or within the floor, {FLOOR * 100:g}% of the device's on-current "
             f"(currents) or of its gate capacitance (capacitances) at full drive, whichever is larger.", "",
             "| region | Vgs (V) | Vds (V) | Vbs (V) |", "|---|---|---|---|"]
    lines += [f"| {region} | {vgs:g} | {vds:g} | {vbs:g} |" for region, vgs, vds, vbs in REGIONS]
    lines += ["", "The worst value of each quantity over all devices, by its error against its bound:", "",
              "| quantity | device | region | Vgs | Vds | Vbs | ngspice | table | error | bound | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        found = [(device, device.worst(quantity)) for device in played if device.worst(quantity) is not None]
        if not found:
            lines.append(f"| {quantity} | n/a | | | | | | | | | FAIL |")
            continue
        device, reading = max(found, key=lambda entry: entry[1].ratio if math.isfinite(entry[1].ratio) else math.inf)
        lines.append(_row(quantity, device.name, reading))
    lines += ["", "The worst value of each device and quantity:", "",
              "| device | quantity | region | Vgs | Vds | Vbs | ngspice | table | error | bound | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for device in played:
        for quantity in QUANTITIES:
            reading = device.worst(quantity)
            if reading is None:
                lines.append(f"| {device.name} | {quantity} | n/a | | | | | | | | FAIL |")
                continue
            lines.append(_row(device.name, quantity, reading))
    passed = sum(device.passed for device in played)
    lines += ["", f"{passed} of {len(played)} devices lie within the bounds at all "
              f"{sum(len(device.readings) for device in played)} values. Table files: "
              + ", ".join(f"{project.shown(device.path)}" for device in played) + "."]
    if issues := [f"{device.name}: {problem}" for device in played for problem in device.problems]:
        lines += ["", "## Problems", ""] + [f"- {issue}" for issue in issues]
    project.write_report(path, "\n".join(lines) + "\n")
    return path
