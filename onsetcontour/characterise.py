"""Characterisation jobs: searches, tables, results and Liberty"""

import csv
import datetime
import os
import platform
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellbook
from . import kit as kits
from . import liberty, spice, tables, windows
from .header import read_header
from .netlist import extracted_netlist, plain_netlist

EDGES = ("rise", "fall")
NETLISTS = {"plain": plain_netlist, "extracted": extracted_netlist}
RESULT_COLUMNS = [
    "cell", "pin", "data_edge", "state", "output", "clock_slew_ns", "data_slew_ns", "load_pf", "d_inf_ps", "s_inf_ps", "h_inf_ps",
    "setup_window_ps", "setup_dmin_ps", "setup_dmax_ps", "setup_last_capture_ps", "setup_last_capture_delay_ps",
    "hold_window_ps", "hold_dmin_ps", "hold_dmax_ps", "hold_last_capture_ps", "hold_last_capture_delay_ps",
    "excursion_inf_mv", "setup_excursion_max_mv", "hold_excursion_max_mv", "transients",
]
DELAY_COLUMNS = {"d_inf_ps", "setup_dmin_ps", "setup_dmax_ps", "setup_last_capture_delay_ps",
                 "hold_dmin_ps", "hold_dmax_ps", "hold_last_capture_delay_ps"}


@dataclass
class Job:
    cell: str
    corner: str
    source: str = "plain"


def revision():
    """The commit, marked when the tree holds local changes, and the time in UTC."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "no git", ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{commit}{' with local changes' if dirty else ''}", stamp


def run_name(command="characterise"):
    """What names this run in its reports: the command, the commit, the host's cores and the date."""
    commit, stamp = revision()
    return f"onsetcontour {command} at {commit}, ngspice {spice.ngspice_version()}, {spice.cores()} cores, {stamp}"


def plan(job, build, with_windows=True):
    """Every session of a job, the longest first."""
    corner = kits.corner(job.corner)
    header = read_header("sky130hd", job.corner, job.cell)
    if job.source not in NETLISTS:
        raise ValueError(f"unknown netlist {job.source!r}: onsetcontour knows {', '.join(NETLISTS)}")
    netlist = NETLISTS[job.source](job.cell, Path(build))
    cell = cellbook.cell(job.cell)
    searches = [windows.Task(job.cell, item.pin, edge, clock, data, corner, header, netlist, with_windows, state=state)
                for item in cell.constrained for state in item.states for edge in EDGES
                for clock in header.constraint_index_1 for data in header.constraint_index_2]
    searches.sort(key=lambda task: -(task.clock_slew + 2 * task.data_slew))
    rows = tables.row_tasks(job.cell, corner, header, netlist)
    sessions = [(windows.run_task, (task, build)) for task in searches]
    sessions += [(tables.run_row, (task, build)) for task in rows]
    sessions += [(tables.run_capacitance, (tables.CapacitanceTask(job.cell, corner, header, netlist), build))]
    return header, netlist, sessions


def characterise(jobs, out=Path("."), build=Path("build"), with_windows=True, workers=None):
    started = time.time()
    name = run_name()
    planned = [plan(job, build, with_windows) for job in jobs]
    sessions = [session for _, _, found in planned for session in found]
    results = iter(spice.pool(sessions, workers, label="characterise"))
    written = []
    for job, (header, netlist, found) in zip(jobs, planned):
        mine = [next(results) for _ in found]
        searches = [result for result in mine if isinstance(result, windows.SearchResult)]
        rows = [result for result in mine if not isinstance(result, (windows.SearchResult, tables.Capacitances))]
        capacitances = next(result for result in mine if isinstance(result, tables.Capacitances))
        folder = f"{job.source}/{job.corner}"
        if with_windows:
            write_results(Path(out) / "results" / folder / f"{job.cell}.csv", searches, name)
            write_report(Path(out) / "reports" / folder / f"{job.cell}.md", job, netlist, searches, name)
        path = Path(out) / "liberty" / folder / f"{job.cell}.lib"
        liberty.write_library(header, kits.corner(job.corner), [model(job, header, searches, rows, capacitances)], path,
                              comment=f"Made by {name}; setup and hold are s_inf and h_inf, the 10% push-out limits")
        written.append(path)
        print(f"wrote {path}", flush=True)
    print(f"characterise: {len(sessions)} sessions in {time.time() - started:.0f} s", flush=True)
    return written


def write_corner_headers(source="plain", out=Path(".")):
    """A library with the corner's header and no cell, for each corner whose folder holds no cell yet."""
    written = []
    for name, corner in kits.CORNERS.items():
        folder = Path(out) / "liberty" / source / name
        path = folder / "header.lib"
        if any(other.name != path.name for other in folder.glob("*.lib")):
            path.unlink(missing_ok=True)
            continue
        header = read_header("sky130hd", name)
        note = f"Header of {name} only: no cell is characterised at this corner yet."
        if header.borrowed_from:
            note += f" The kit ships no {name}, so thresholds, units, grids and waveform follow {header.borrowed_from}."
        written.append(liberty.write_library(header, corner, [], path, comment=note))
        print(f"wrote {path}", flush=True)
    return written


# Results and report

def _ps(value):
    return f"{value * 1e12:.2f}"


def _mv(value):
    return f"{value * 1e3:.2f}"


def write_results(path, searches, name):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {name}\n")
        writer = csv.writer(handle)
        writer.writerow(RESULT_COLUMNS)
        for result in sorted(searches, key=lambda result: (result.task.pin, result.task.state.label, result.task.edge,
                                                           result.task.clock_slew, result.task.data_slew)):
            task, setup, hold = result.task, result.setup, result.hold

            # A standing output has no delay, so its columns hold the excursion from the rail instead
            delay = (lambda value: "") if task.standing else _ps
            excursion = _mv if task.standing else (lambda value: "")
            writer.writerow([task.cell, task.pin, task.edge, task.state.label, task.outcome, f"{task.clock_slew:g}",
                             f"{task.data_slew:g}", f"{task.load * 1e12:g}",
                             delay(result.d_inf), _ps(setup.limit), _ps(hold.limit),
                             _ps(setup.edge), delay(setup.delay_min), delay(setup.delay_max), _ps(setup.last_capture),
                             delay(setup.last_capture_delay),
                             _ps(hold.edge), delay(hold.delay_min), delay(hold.delay_max), _ps(hold.last_capture),
                             delay(hold.last_capture_delay),
                             excursion(result.d_inf), excursion(setup.delay_max), excursion(hold.delay_max), result.transients])
    return path


def read_results(path):
    """Rows of a results file, keyed by (pin, data edge, clock slew, data slew, state), times in seconds and
    excursions in volts; a column that does not apply to the row's output is None."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        if list(row) != RESULT_COLUMNS:
            raise ValueError(f"{path}: columns {list(row)} differ from {RESULT_COLUMNS}")
        key = (row["pin"], row["data_edge"], float(row["clock_slew_ns"]), float(row["data_slew_ns"]), row["state"])
        if key in found:
            raise ValueError(f"{path}: more than one row for {key}")
        standing = row["output"] in ("low", "high")
        values = {}
        for name, value in row.items():
            scale = 1e-12 if name.endswith("_ps") else 1e-3 if name.endswith("_mv") else None
            if scale is None:
                continue
            blank = standing if name in DELAY_COLUMNS else not standing if name.endswith("_mv") else False
            if blank:
                if value != "":
                    raise ValueError(f"{path}: {name} must be blank for a {row['output']} output in {key}")
                values[name] = None
            else:
                try:
                    values[name] = float(value) * scale
                except ValueError:
                    raise ValueError(f"{path}: {name} is not a number in {key}: {value!r}") from None
        found[key] = values
    return found


def write_report(path, job, netlist, searches, name):
    path.parent.mkdir(parents=True, exist_ok=True)
    cell = cellbook.cell(job.cell)
    clock_edge = f"{cell.clock} {'falling' if cell.active == 'fall' else 'rising'}"
    lines = [f"# {job.cell} at {job.corner}, {job.source} netlist", "",
             f"Made by {name}, on netlist {netlist.path.name} (sha256 {netlist.sha256[:16]}).", "",
             f"Skews are in ps against {clock_edge}. Windows are settling skews: δ1 and δ3 on the setup side (rising and falling data), "
             "δ2 and δ4 on the hold side, and δ is the largest of the four. Setup and hold limits are the skews of 10% push-out "
             "at the smallest load of the delay table. Where the output stands (low or high in the output column), the limit is "
             "an excursion of 10% of the supply and the window edge is where the excursion settles to within 1% of it.", "",
             "| pin | side state | clock slew (ns) | data slew (ns) | output (rise, fall data) | δ1 | δ2 | δ3 | δ4 | δ | "
             "s∞ rise | h∞ rise | s∞ fall | h∞ fall |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    by_slews = {}
    for result in searches:
        task = result.task
        by_slews.setdefault((task.pin, task.state.label, task.clock_slew, task.data_slew), {})[task.edge] = result
    for (pin, state, clock, data), pair in sorted(by_slews.items()):
        if set(pair) != set(EDGES):
            raise ValueError(f"{job.cell} {pin} {state} {clock:g}/{data:g}: both data edges are needed, found {', '.join(pair)}")
        deltas = [pair["rise"].setup.edge, pair["rise"].hold.edge, pair["fall"].setup.edge, pair["fall"].hold.edge]
        lines.append(f"| {pin} | {state} | {clock:g} | {data:g} | {pair['rise'].task.outcome}, {pair['fall'].task.outcome} | "
                     + " | ".join(_ps(value) for value in deltas) + f" | {_ps(max(deltas))} | "
                     + " | ".join(f"{_ps(pair[edge].setup.limit)} | {_ps(pair[edge].hold.limit)}" for edge in EDGES) + " |")
    lines += ["", f"{sum(result.transients for result in searches)} transients in {len(searches)} ngspice sessions.", ""]
    path.write_text("\n".join(lines))
    return path


# Liberty model

def model(job, header, searches, rows, capacitances):
    cell = cellbook.cell(job.cell)
    cap = header.cap_scale
    outputs = tables.timings(job.cell, header, rows)
    pins = []
    for pin in cell.inputs:
        rise, fall = capacitances.pins[pin]
        pin_model = liberty.Pin(pin, "input", capacitance=max(rise, fall) / cap, rise_capacitance=rise / cap,
                                fall_capacitance=fall / cap, clock=pin == cell.clock)
        if pin in cell.data:
            pin_model.timings = constraints(header, cell, pin, searches)
        if cell.kind == "clock_gate":
            pin_model.attributes = {"clock_gate_clock_pin" if pin == cell.clock else "clock_gate_enable_pin": True}
        pins.append(pin_model)
    output = liberty.Pin(cell.output, "output", max_capacitance=header.delay_index_2[-1], timings=outputs[cell.output])
    if cell.kind == "clock_gate":
        output.attributes = {"clock_gate_out_pin": True, "state_function": f"({cell.clock}*M0)"}
        pins += [output, liberty.Pin("M0", "internal", attributes={"internal_node": "M0"})]
        found = {"clock_gating": "latch_posedge", "statetable": (f"{cell.clock} GATE", "M0", "L L : - : L, L H : - : H, H - : - : N")}
    else:
        output.function = "IQ"
        pins.append(output)
        if cell.kind == "latch":
            found = {"latch": ("IQ", "IQ_N", cell.clock, cell.data[0])}
        else:
            found = {"ff": ("IQ", "IQ_N", cell.clock, cell.next_state), "clear": cell.clear}
    return liberty.Cell(job.cell, liberty.cell_area("sky130hd", job.cell), pins, **found)


def larger(values):
    """The larger constraint over every side state: signoff simulates a pin with its free inputs at either level."""
    if not values:
        raise ValueError("no side state to choose from")
    return max(values)


def constraints(header, cell, pin, searches):
    """Setup and hold groups of a pin. A rising data pulse gives the setup rise_constraint and the hold fall_constraint,
    and each entry is the larger over the pin's side states."""
    item = cell.constrained_pin(pin)
    found = {(result.task.edge, result.task.clock_slew, result.task.data_slew, result.task.state.label): result
             for result in searches if result.task.pin == pin}
    index_1, index_2 = list(header.constraint_index_1), list(header.constraint_index_2)

    def entry(edge, side, clock, data):
        missing = [state.label for state in item.states if (edge, clock, data, state.label) not in found]
        if missing:
            raise ValueError(f"{cell.name} {pin}: no {edge} search at {clock:g}/{data:g} for {', '.join(missing)}")
        return larger([getattr(found[(edge, clock, data, state.label)], side).limit for state in item.states]) / header.time_scale

    def table(edge, side):
        return liberty.Table(header.constraint_template, index_1, index_2,
                             [[entry(edge, side, clock, data) for data in index_2] for clock in index_1])

    edge = "falling" if cell.active == "fall" else "rising"
    setup = {"rise_constraint": table("rise", "setup"), "fall_constraint": table("fall", "setup")}
    hold = {"rise_constraint": table("fall", "hold"), "fall_constraint": table("rise", "hold")}
    return [liberty.Timing(cell.clock, f"setup_{edge}", setup, when=item.when),
            liberty.Timing(cell.clock, f"hold_{edge}", hold, when=item.when)]
