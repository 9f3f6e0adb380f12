"""Device tables from ngspice sweeps"""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import SENTINEL, SpiceError
from .table import AXES, GEOMETRY, TERMINALS, DeviceTable, TableError

CURRENT_STEP = 0.05
CAPACITANCE_STEP = 0.1
BULK_STEP = 0.1
MARGIN = 0.1
FORWARD_BULK = 0.7
# The solver meets nodes well past the rails: a floating node between two off devices is bootstrapped to 2.28 V and
# an inverted clock overshoots to 1.98 V at a 10 ps clock edge (dfxtp_1 at tt_025C_1v80), so a device sees Vds up
# to 2.28 V and Vgs to 1.97 V. At setup skews from 105 to 200 ps past the clock a p-channel source of dfxtp_1 rises
# to 2.31 V under its 1.8 V n-well in ngspice, a forward Vbs of 0.51 V, so the bulk axis runs 0.7 V forward.
# Currents cover 0.6 V past the supply at the fine step, and capacitances add these points past the supply to their
# 0.1 V grid.
CURRENT_MARGIN = 0.6
BULK_MARGIN = 0.5
OUTER = (0.25, 0.4, 0.6)
# compose reads "a -b" as one subtraction, so a list with negative values goes to the deck shifted positive
SHIFT = 10.0
JUNCTION_STEP = 0.02
STRADDLE = 1e-4
# The terminals whose couplings the capacitance deck measures; the bulk's follow from them
SENSED = ("gate", "drain", "source")
CAPACITANCE_WORDS = len(SENSED) ** 2

# What each gate voltage's copies print ahead of their four AC currents: both junction capacitances and the model's
# own Vbs and Vds behind the series resistances, in the model's n-channel sense
JUNCTION_READS = (("drain_junction", "capbd"), ("source_junction", "capbs"), ("internal_bs", "vbs"), ("internal_ds", "vds"))
FREQUENCY = 1e8
OMEGA = 2 * math.pi * FREQUENCY
CURRENT_UNIT, CURRENT_SCALE = "uA", 1e6
CAPACITANCE_UNIT, CAPACITANCE_SCALE = "fF", 1e15


@dataclass(frozen=True)
class DeviceKey:
    """One kind of device in a netlist: its model, size and diffusion, where the netlist gives them."""
    model: str
    width_um: float
    length_um: float
    geometry: tuple[float, ...] = ()

    @property
    def polarity(self):
        """+1 for an n-channel model, -1 for a p-channel one, from the kit's model name."""
        kind = self.model.rsplit("__", 1)[-1]
        if kind.startswith("pfet") or "_pfet" in kind:
            return -1
        if kind.startswith("nfet") or "_nfet" in kind:
            return 1
        raise TableError(f"{self.model}: neither an n- nor a p-channel model name")

    @property
    def stem(self):
        """File name of the device's tables, without the suffix."""
        stem = f"{self.model}__w{self.width_um:g}_l{self.length_um:g}"
        if self.geometry:
            stem += "__" + "_".join(f"{key}{value:g}" for key, value in zip(("ad", "pd", "as", "ps"), self.geometry))
        return stem

    @property
    def label(self):
        return self.stem.replace("sky130_fd_pr__", "")

    def line(self, name, drain, gate, source, bulk):
        """An X line of this device."""
        sizes = f"w={self.width_um:.12g} l={self.length_um:.12g}"
        if self.geometry:
            sizes += " " + " ".join(f"{key}={value:.12g}" for key, value in zip(("ad", "pd", "as", "ps"), self.geometry))
        return f"{name} {drain} {gate} {source} {bulk} {self.model} {sizes}"


def key(device):
    """The table key of a netlist device; a device with part of its diffusion given is refused."""
    values = [getattr(device, name) for name in GEOMETRY]
    if any(value is None for value in values) and not all(value is None for value in values):
        raise TableError(f"{device.name} ({device.model}): the netlist gives only part of its diffusion {GEOMETRY}")
    return DeviceKey(device.model, device.width_um, device.length_um, () if values[0] is None else tuple(values))


def inventory(netlist):
    """Every distinct device of a netlist, in a fixed order."""
    return sorted({key(device) for device in netlist.devices}, key=lambda found: (found.model, found.width_um,
                                                                                  found.length_um, found.geometry))


# Axes

def symmetric_axis(vdd, step, margin=MARGIN):
    """From -(vdd + margin) to +(vdd + margin) in steps, at whole millivolts."""
    count = round(2 * (vdd + margin) / step)
    if not math.isclose(count * step, 2 * (vdd + margin), abs_tol=1e-9):
        raise TableError(f"a supply of {vdd:g} V does not fit a grid of {step:g} V")
    return np.round(-(vdd + margin) + step * np.arange(count + 1), 6)


def capacitance_axis(vdd):
    """The 0.1 V grid over +-(vdd + margin) with the outer points beyond it on either side."""
    outer = np.round(vdd + np.array(OUTER), 6)
    return np.concatenate([-outer[::-1], symmetric_axis(vdd, CAPACITANCE_STEP), outer])


def bulk_axis(vdd, polarity):
    """Vbs from 0.7 V forward down to -(vdd + 0.5 V), in 0.1 V steps, mirrored for a p-channel device so that it
    covers a source a full supply below its n-well."""
    count = math.ceil((FORWARD_BULK + vdd + BULK_MARGIN) / BULK_STEP - 1e-9)
    axis = np.round(FORWARD_BULK - BULK_STEP * np.arange(count + 1), 6)[::-1]
    return axis if polarity > 0 else np.round(-axis[::-1], 6)


def axes(vdd, polarity):
    """Current and capacitance axes of a device at a supply, as {quantity: (vgs, vds, vbs)}."""
    bulk = bulk_axis(vdd, polarity)
    return {"current": (symmetric_axis(vdd, CURRENT_STEP, CURRENT_MARGIN),) * 2 + (bulk,),
            "capacitance": (capacitance_axis(vdd),) * 2 + (bulk,)}


def junction_counts(vdd, polarity):
    """Steps of the junction voltage on each side of zero, enough to reach every bulk-to-drain voltage of the grid."""
    _, drain, bulk = axes(vdd, polarity)["capacitance"]
    reverse = math.ceil((drain[-1] - bulk[0]) / JUNCTION_STEP - 1e-9) + 1
    forward = math.ceil((bulk[-1] - drain[0]) / JUNCTION_STEP - 1e-9) + 1
    return reverse, forward


def junction_axis(vdd, polarity):
    """Junction voltages (bulk less drain or source) in the order the deck steps them: the reverse side outward
    from just below zero, then the forward side from just above it."""
    reverse, forward = junction_counts(vdd, polarity)
    return np.concatenate([-STRADDLE - JUNCTION_STEP * np.arange(reverse), STRADDLE + JUNCTION_STEP * np.arange(forward)])


# Decks

@dataclass(frozen=True)
class Sweep:
    """One ngspice session of one device at one corner: its current or its capacitances."""
    device: DeviceKey
    corner: object
    quantity: str

    @property
    def name(self):
        return f"{self.device.label}-{self.corner.name}-{self.quantity}"


def _common(sweep):
    models, model_files = spice.model_lines(sweep.corner.process)
    return {"title": f"{sweep.device.label} {sweep.quantity} at {sweep.corner.name}", "models": models,
            "temp": f"{sweep.corner.temp:g}", "options": spice.OPTIONS}, model_files


def deck(sweep):
    values, model_files = _common(sweep)
    gate, drain, bulk = axes(sweep.corner.vdd, sweep.device.polarity)[sweep.quantity]
    values |= {"bulk_first": f"{bulk[0]:g}", "bulk_step": f"{bulk[1] - bulk[0]:.6g}", "bulk_count": len(bulk)}
    if sweep.quantity == "current":
        reverse, forward = junction_counts(sweep.corner.vdd, sweep.device.polarity)
        values |= {"device": sweep.device.line("xdevice", "drain", "gate", "source", "bulk"), "points": len(gate) * len(drain),
                   "first": f"{gate[0]:g}", "last": f"{gate[-1]:g}", "step": f"{CURRENT_STEP:g}", "sentinel": f"{SENTINEL:g}",
                   "instance": f"m.xdevice.m{sweep.device.model}", "straddle": f"{STRADDLE:g}",
                   "junction_step": f"{JUNCTION_STEP:g}", "reverse_count": reverse, "forward_count": forward}
        template = "device_current.sp"
    elif sweep.quantity == "capacitance":
        lines, declarations, reads, words = [], [], [], []
        for at, voltage in enumerate(gate):
            lines.append(f"vbias{at} bias{at} 0 {voltage:g}")
            copy_lines, copy_branches = copies(sweep.device, f"{at}", {"gate": f"bias{at}", "drain": "drain", "source": "0",
                                                                        "bulk": "bulk"}, sensed=True)
            lines += copy_lines
            instance = f"m.xgate_{at}.m{sweep.device.model}"
            for name, parameter in JUNCTION_READS:
                declarations.append(f"let {name}_{at} = 0")
                reads.append(f"let {name}_{at} = @{instance}[{parameter}]")
                words.append(f"$&{name}_{at}")
            words += copy_branches
        values |= {"copies": "\n".join(lines), "declarations": "\n".join(declarations), "reads": "\n".join(reads),
                   "words": " ".join(words), "frequency": f"{FREQUENCY:g}",
                   "saved": " ".join(word.removeprefix("$&") for word in words if word.endswith("#branch")),
                   "drain_shifted": " ".join(f"{value + SHIFT:.6g}" for value in drain), "shift": f"{SHIFT:g}",
                   "drain_count": len(drain)}
        template = "device_capacitance.sp"
    else:
        raise TableError(f"no sweep of {sweep.quantity!r}")
    return spice.Deck(sweep.name, spice.render(template, values), model_files)


def copies(device, tag, nodes, sensed=False):
    """Four copies of a device at one bias, each with one terminal driven through its own AC source, and the
    echo words that print the sources' currents in the order of TERMINALS. Where sensed, only the gate, drain and
    source copies are made, each reaching its other two of those terminals through 0 V sources too, and the words
    give, for each of the three driven in turn, the gate, drain and source currents."""
    lines, branches = [], []
    for terminal in SENSED if sensed else TERMINALS:
        own = {**nodes, terminal: f"{terminal}_{tag}"}
        source = f"vac_{terminal}_{tag}"
        lines.append(f"{source} {own[terminal]} {nodes[terminal]} dc 0 ac 1 90")
        senses = {terminal: source}
        if sensed:
            for other in SENSED:
                if other != terminal:
                    own[other] = f"{other}_{terminal}_{tag}"
                    senses[other] = f"vsense_{other}_{terminal}_{tag}"
                    lines.append(f"{senses[other]} {own[other]} {nodes[other]} 0")
        lines.append(device.line(f"x{terminal}_{tag}", own["drain"], own["gate"], own["source"], own["bulk"]))
        if sensed:
            branches += [f"$&{senses[other]}#branch" for other in SENSED]
        else:
            branches.append(f"$&{source}#branch")
    return lines, branches


def full_matrix(block):
    """The 4 x 4 capacitance matrix from its gate, drain and source block (rows the charge, columns the voltage,
    along two last axes). Charge is conserved and a common shift of all four voltages moves no charge, so every row
    and column sums to zero, which gives the bulk row and column."""
    shape = block.shape[:-2]
    matrix = np.zeros(shape + (4, 4))
    matrix[..., :3, :3] = block
    matrix[..., :3, 3] = -block.sum(axis=-1)
    matrix[..., 3, :3] = -block.sum(axis=-2)
    matrix[..., 3, 3] = block.sum(axis=(-2, -1))
    return matrix


# Sessions

@dataclass
class Swept:
    """What one sweep session gave: its values in SI units on the sweep's axes, and from the current session the
    drain and source junction capacitances on the junction axis."""
    sweep: Sweep
    values: np.ndarray
    digest: str
    seconds: float
    name: str = ""
    junctions: list | None = None

    def summary(self):
        if self.sweep.quantity == "current":
            return f"{self.values.size} currents in {self.seconds:.0f} s"
        return f"{self.values.size} capacitances in {self.seconds:.0f} s"


def run_sweep(sweep, build):
    started = time.time()
    found = deck(sweep)
    text = spice.simulate(found, Path(build) / "runs" / "devices" / found.name)
    values = read_sweep(sweep, text)
    junctions = read_junctions(sweep, text) if sweep.quantity == "current" else None
    return Swept(sweep, values, spice.cache_key(found), time.time() - started, sweep.name, junctions)


def read_sweep(sweep, text):
    """The values of one sweep session's @ lines, every line in its place and every value a number. Capacitances
    come less their junctions, which the reader adds back from the junction table."""
    grid = axes(sweep.corner.vdd, sweep.device.polarity)[sweep.quantity]
    records = spice.parse(text, {"@id", "@is", "@j", "@c", "@end"})
    if sweep.quantity == "current":
        # Drain and source terminal currents, each with its own junction's leakage to the bulk
        return np.stack([_read_lines(sweep, records, tag, grid) for tag in ("@id", "@is")], axis=-1)
    return _read_lines(sweep, records, "@c", grid)


def _read_lines(sweep, records, tag, grid):
    gate, drain, bulk = grid
    records = [record for record in records if record.tag == tag]
    if sweep.quantity == "current":
        values, expected = np.empty((len(gate), len(drain), len(bulk))), [(n,) for n in range(len(bulk))]
        width = len(gate) * len(drain)
    else:
        values = np.empty((len(gate), len(drain), len(bulk), len(TERMINALS) + 2 + len(TERMINALS) ** 2))
        expected = [(n, m) for n in range(len(bulk)) for m in range(len(drain))]
        width = len(gate) * (len(JUNCTION_READS) + CAPACITANCE_WORDS)
    if len(records) != len(expected):
        raise SpiceError(f"{sweep.name}: {len(records)} {tag} lines, {len(expected)} expected")
    for record, place in zip(records, expected):
        head = tuple(record.number(at) for at in range(len(place)))
        if not all(math.isfinite(value) for value in head):
            raise SpiceError(f"{sweep.name}: line {place} has an index that is not a number: {record.line[:80]}")
        head = tuple(round(value) for value in head)
        if head != place:
            raise SpiceError(f"{sweep.name}: line {head} stands where line {place} belongs: {record.line[:80]}")
        numbers = record.words[len(place):]
        if len(numbers) == 1 and record.number(len(place)) == SENTINEL:
            raise SpiceError(f"{sweep.name}: the DC sweep at bulk step {place[0]} stopped short")
        if len(numbers) != width:
            raise SpiceError(f"{sweep.name}: {len(numbers)} values on line {place}, {width} expected")
        row = np.array([record.number(at) for at in range(len(place), len(place) + width)])
        if not np.isfinite(row).all():
            raise SpiceError(f"{sweep.name}: line {place} holds a value that is not finite")
        if sweep.quantity == "current":
            # dc steps the gate fastest
            values[:, :, place[0]] = row.reshape(len(drain), len(gate)).T
            continue

        # Keep each terminal's capacitance less its junctions as ngspice took them at this point, and the junction
        # voltages behind the series resistances, with the device's own sign
        row = row.reshape(len(gate), len(JUNCTION_READS) + CAPACITANCE_WORDS)
        drain_junction, source_junction, internal_bs, internal_ds = row[:, :len(JUNCTION_READS)].T

        # Rows of the matrix are the terminal whose charge moves, columns the driven terminal
        block = row[:, len(JUNCTION_READS):].reshape(len(gate), len(SENSED), len(SENSED))
        matrix = full_matrix(np.swapaxes(block, 1, 2) / OMEGA)
        for junction, side in ((drain_junction, 1), (source_junction, 2)):
            matrix[:, side, side] -= junction
            matrix[:, 3, 3] -= junction
            matrix[:, side, 3] += junction
            matrix[:, 3, side] += junction
        polarity = sweep.device.polarity
        values[:, place[1], place[0], :len(TERMINALS)] = np.diagonal(matrix, axis1=1, axis2=2)
        values[:, place[1], place[0], len(TERMINALS)] = polarity * (internal_bs - internal_ds)
        values[:, place[1], place[0], len(TERMINALS) + 1] = polarity * internal_bs
        values[:, place[1], place[0], len(TERMINALS) + 2:] = matrix.reshape(len(gate), -1)
    return values


def read_junctions(sweep, text):
    """Drain and source junction capacitances (F) against their own junction voltage behind the series resistances,
    bulk less drain or source with the device's sign, each sorted by voltage: (drain voltages, drain values, source
    voltages, source values)."""
    axis = junction_axis(sweep.corner.vdd, sweep.device.polarity)
    records = [record for record in spice.parse(text, {"@id", "@is", "@j", "@c", "@end"}) if record.tag == "@j"]
    if len(records) != len(axis):
        raise SpiceError(f"{sweep.name}: {len(records)} @j lines, {len(axis)} expected")
    values = np.empty((len(axis), 4))
    for at, (record, voltage) in enumerate(zip(records, axis)):
        if len(record.words) != 6 or round(record.number(0)) != at or abs(record.number(1) - voltage) > 1e-9:
            raise SpiceError(f"{sweep.name}: the junction line {at} at {voltage:g} V reads: {record.line[:80]}")
        values[at] = [record.number(place) for place in range(2, 6)]
        if not np.isfinite(values[at]).all():
            raise SpiceError(f"{sweep.name}: the junction line {at} holds a value that is not finite")
    polarity = sweep.device.polarity
    found = []
    for voltages, capacitances, name in ((polarity * (values[:, 2] - values[:, 3]), values[:, 0], "drain"),
                                         (polarity * values[:, 2], values[:, 1], "source")):
        if (np.sign(voltages) != np.sign(axis)).any():
            raise SpiceError(f"{sweep.name}: a {name} junction voltage behind the series resistance lies on the other side "
                             "of zero from the bulk voltage that set it")
        order = np.argsort(voltages)
        voltages, capacitances = voltages[order], capacitances[order]
        if (np.diff(voltages) <= 0).any():
            raise SpiceError(f"{sweep.name}: the {name} junction voltage behind the series resistance does not rise "
                             "with the bulk voltage")
        found += [voltages, capacitances]
    return found


# Table files

def table_path(devices, corner, device):
    return Path(devices) / corner.name / f"{device.stem}.npz"


def stored_digests(path):
    """The deck hashes a table file was made from, or None where there is no readable file."""
    try:
        return DeviceTable(path).digests
    except TableError:
        return None


def write_table(path, device, corner, current, capacitance):
    """One device's table file: currents in uA and capacitances in fF, with their units, axes, corner, model, size and
    the hash of each deck that made them. The capacitance table holds each terminal's capacitance less its junctions.
    The junctions have tables of their own against their voltage behind the series resistances, and that voltage has
    a table over the grid, so that the jump of the junction capacitance at zero bias lands where ngspice puts it
    instead of being smeared over a grid cell. The coupling table holds the whole matrix on the same grid, the charge
    of each terminal against the voltage of each, less the junctions, so its diagonal is the capacitance table."""
    grid = axes(corner.vdd, device.polarity)
    drain_voltages, drain_values, source_voltages, source_values = current.junctions
    fields = {"model": np.array(device.model), "width_um": np.array(device.width_um), "length_um": np.array(device.length_um),
              "geometry": np.array(device.geometry, dtype=float), "polarity": np.array(device.polarity),
              "corner": np.array(corner.name), "process": np.array(corner.process), "temp": np.array(corner.temp),
              "vdd": np.array(corner.vdd), "current_unit": np.array(CURRENT_UNIT),
              "capacitance_unit": np.array(CAPACITANCE_UNIT), "current": current.values[..., 0] * CURRENT_SCALE,
              "source_current": current.values[..., 1] * CURRENT_SCALE,
              "capacitance": capacitance.values[..., :len(TERMINALS)] * CAPACITANCE_SCALE,
              "junction_voltage": capacitance.values[..., len(TERMINALS):len(TERMINALS) + 2],
              "coupling": capacitance.values[..., len(TERMINALS) + 2:].reshape(capacitance.values.shape[:3] + (len(TERMINALS),) * 2)
              * CAPACITANCE_SCALE,
              "drain_junction_voltage": drain_voltages, "drain_junction": drain_values * CAPACITANCE_SCALE,
              "source_junction_voltage": source_voltages, "source_junction": source_values * CAPACITANCE_SCALE,
              "current_deck_sha256": np.array(current.digest), "capacitance_deck_sha256": np.array(capacitance.digest)}
    for quantity in ("current", "capacitance"):
        fields |= {f"{quantity}_{axis}": values for axis, values in zip(AXES, grid[quantity])}
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, **fields)
    partial.replace(path)
    return path


def device_tables(netlist, corner, build=Path("build"), workers=None):
    """Table files of every device of a netlist at a corner under build/devices/; returns {DeviceKey: path}."""
    found = inventory(netlist)
    print(f"devices: {netlist.cell} ({netlist.source}) at {corner.name} holds {len(found)} kinds of device", flush=True)
    return tables_for(found, corner, build, workers)


def tables_for(found, corner, build=Path("build"), workers=None):
    """Table files of the given devices at a corner under build/devices/, running only the sweeps whose decks
    changed; returns {DeviceKey: path}."""
    devices = Path(build) / "devices"
    paths, sweeps = {}, []
    for device in found:
        path = table_path(devices, corner, device)
        paths[device] = path
        wanted = tuple(spice.cache_key(deck(Sweep(device, corner, quantity))) for quantity in ("current", "capacitance"))
        if stored_digests(path) != wanted:
            sweeps += [Sweep(device, corner, quantity) for quantity in ("current", "capacitance")]
    print(f"device tables: {2 * len(found)} ngspice sessions, {2 * len(found) - len(sweeps)} of them already in the "
          f"table files under {devices / corner.name}, {len(sweeps)} to run", flush=True)
    swept = spice.pool([(run_sweep, (sweep, build)) for sweep in sweeps], workers, label="device tables") if sweeps else []
    by_device = {}
    for result in swept:
        by_device.setdefault(result.sweep.device, {})[result.sweep.quantity] = result
    for device, results in by_device.items():
        path = write_table(paths[device], device, corner, results["current"], results["capacitance"])
        table = DeviceTable(path)
        on = abs(float(table.current(*full_drive(table))))
        gate = float(table.capacitances(*full_drive(table))[0])
        print(f"devices: wrote {path}, on-current {on * 1e6:.1f} uA and gate capacitance {gate * 1e15:.3f} fF at full drive",
              flush=True)
    if not sweeps:
        print(f"devices: all {len(found)} table files under {devices / corner.name} are up to date", flush=True)
    return paths


def full_drive(table):
    """Terminal voltages of full drive: gate and drain a supply away from the source, bulk at the source."""
    return table.polarity * table.vdd, table.polarity * table.vdd, 0.0
