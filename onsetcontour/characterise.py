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
    "cell", "pin", "data_edge", "clock_slew_ns", "data_slew_ns", "load_pf", "d_inf_ps", "s_inf_ps", "h_inf_ps",
    "setup_window_ps", "setup_dmin_ps", "setup_dmax_ps", "setup_last_capture_ps", "setup_last_capture_delay_ps",
    "hold_window_ps", "hold_dmin_ps", "hold_dmax_ps", "hold_last_capture_ps", "hold_last_capture_delay_ps", "transients",
]


@dataclass
class Job:
    cell: str
    corner: str
    source: str = "plain"


def run_name(command="characterise"):
    """What names this run in its reports: the command, the commit, the host's cores and the date."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "no git", ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"onsetcontour {command} at {commit}{' with local changes' if dirty else ''}, ngspice {spice.ngspice_version()}, {spice.cores()} cores, {stamp}"


def plan(job, build, with_windows=True):
    """Every session of a job, the longest first."""
    corner = kits.corner(job.corner)
    header = read_header("sky130hd", job.corner, job.cell)
    if job.source not in NETLISTS:
        raise ValueError(f"unknown netlist {job.source!r}: onsetcontour knows {', '.join(NETLISTS)}")
    netlist = NETLISTS[job.source](job.cell, Path(build))
    cell = cellbook.cell(job.cell)
    searches = [windows.Task(job.cell, pin, edge, clock, data, corner, header, netlist, with_windows)
                for pin in cell.data for edge in EDGES
                for clock in header.constraint_index_1 for data in header.constraint_index_2]
    searches.sort(key=lambda task: -(task.clock_slew + 2 * task.data_slew))
    loads = tuple(load * header.cap_scale for load in header.delay_index_2)
    rows = [tables.RowTask(job.cell, slew, loads, corner, header, netlist) for slew in header.delay_index_1]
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
        rows = [result for result in mine if isinstance(result, tables.Row)]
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


def write_results(path, searches, name):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {name}\n")
        writer = csv.writer(handle)
        writer.writerow(RESULT_COLUMNS)
        for result in sorted(searches, key=lambda result: (result.task.pin, result.task.edge, result.task.clock_slew, result.task.data_slew)):
            task, setup, hold = result.task, result.setup, result.hold
            writer.writerow([task.cell, task.pin, task.edge, f"{task.clock_slew:g}", f"{task.data_slew:g}", f"{task.load * 1e12:g}",
                             _ps(result.d_inf), _ps(setup.limit), _ps(hold.limit),
                             _ps(setup.edge), _ps(setup.delay_min), _ps(setup.delay_max), _ps(setup.last_capture), _ps(setup.last_capture_delay),
                             _ps(hold.edge), _ps(hold.delay_min), _ps(hold.delay_max), _ps(hold.last_capture), _ps(hold.last_capture_delay),
                             result.transients])
    return path


def read_results(path):
    """Rows of a results file, keyed by (pin, data edge, clock slew, data slew), values in seconds."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        if list(row) != RESULT_COLUMNS:
            raise ValueError(f"{path}: columns {list(row)} differ from {RESULT_COLUMNS}")
        key = (row["pin"], row["data_edge"], float(row["clock_slew_ns"]), float(row["data_slew_ns"]))
        found[key] = {name: float(value) * 1e-12 for name, value in row.items() if name.endswith("_ps")}
    return found


def write_report(path, job, netlist, searches, name):
    path.parent.mkdir(parents=True, exist_ok=True)
    windows_of = {}
    for result in searches:
        task = result.task
        first, second = ("δ1", "δ2") if task.edge == "rise" else ("δ3", "δ4")
        windows_of[(task.pin, task.clock_slew, task.data_slew, first)] = result.setup
        windows_of[(task.pin, task.clock_slew, task.data_slew, second)] = result.hold
    lines = [f"# {job.cell} at {job.corner}, {job.source} netlist", "",
             f"Made by {name}, on netlist {netlist.path.name} (sha256 {netlist.sha256[:16]}).", "",
             "Windows are settling skews in ps: δ1 and δ3 on the setup side (rising and falling data), δ2 and δ4 on the hold side. "
             "δ is the largest of the four. Setup and hold limits are the skews of 10% push-out at the smallest load of the delay table.", "",
             "| pin | clock slew (ns) | data slew (ns) | δ1 | δ2 | δ3 | δ4 | δ | s∞ rise | h∞ rise | s∞ fall | h∞ fall |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    by_slews = {}
    for result in searches:
        by_slews.setdefault((result.task.pin, result.task.clock_slew, result.task.data_slew), {})[result.task.edge] = result
    for (pin, clock, data), pair in sorted(by_slews.items()):
        deltas = [windows_of[(pin, clock, data, label)].edge for label in ("δ1", "δ2", "δ3", "δ4")]
        lines.append(f"| {pin} | {clock:g} | {data:g} | " + " | ".join(_ps(value) for value in deltas) + f" | {_ps(max(deltas))} | "
                     + " | ".join(f"{_ps(pair[edge].setup.limit)} | {_ps(pair[edge].hold.limit)}" for edge in EDGES) + " |")
    lines += ["", f"{sum(result.transients for result in searches)} transients in {len(searches)} ngspice sessions.", ""]
    path.write_text("\n".join(lines))
    return path


# Liberty model

def model(job, header, searches, rows, capacitances):
    cell = cellbook.cell(job.cell)
    scale, cap = header.time_scale, header.cap_scale
    rows = sorted(rows, key=lambda row: row.clock_slew)
    index_1, index_2 = list(header.delay_index_1), list(header.delay_index_2)
    delay = {kind: liberty.Table(header.delay_template, index_1, index_2,
                                 [[value / scale for value in getattr(row, kind)] for row in rows])
             for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pins = []
    for pin in (cell.clock, *cell.data):
        rise, fall = capacitances.pins[pin]
        pin_model = liberty.Pin(pin, "input", capacitance=max(rise, fall) / cap, rise_capacitance=rise / cap,
                                fall_capacitance=fall / cap, clock=pin == cell.clock)
        if pin != cell.clock:
            pin_model.timings = constraints(header, cell, pin, searches)
        pins.append(pin_model)
    pins.append(liberty.Pin(cell.output, "output", function="IQ", max_capacitance=index_2[-1], timings=[
        liberty.Timing(cell.clock, "rising_edge", delay, timing_sense="non_unate")]))
    return liberty.Cell(job.cell, liberty.cell_area("sky130hd", job.cell), pins, ff=("IQ", "IQ_N", cell.clock, cell.next_state))


def constraints(header, cell, pin, searches):
    """setup_rising and hold_rising of a pin: a rising data pulse gives the setup rise_constraint and the hold fall_constraint."""
    found = {(result.task.edge, result.task.clock_slew, result.task.data_slew): result for result in searches if result.task.pin == pin}
    index_1, index_2 = list(header.constraint_index_1), list(header.constraint_index_2)

    def table(edge, side):
        return liberty.Table(header.constraint_template, index_1, index_2,
                             [[getattr(found[(edge, clock, data)], side).limit / header.time_scale for data in index_2] for clock in index_1])

    setup = {"rise_constraint": table("rise", "setup"), "fall_constraint": table("fall", "setup")}
    hold = {"rise_constraint": table("fall", "hold"), "fall_constraint": table("rise", "hold")}
    return [liberty.Timing(cell.clock, "setup_rising", setup), liberty.Timing(cell.clock, "hold_rising", hold)]
