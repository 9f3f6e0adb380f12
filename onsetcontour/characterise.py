"""Characterisation jobs: searches, contours, tables, results and Liberty"""

import contextlib
import csv
import dataclasses
import datetime
import math
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellbook
from . import kit as kits
from . import liberty, project, records, slews, spice, tables, windows
from .devices import sweep as device_sweep
from .header import read_header
from .netlist import extracted_netlist, plain_netlist
from .solver import search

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
CONTOUR_COLUMNS = [
    "cell", "pin", "data_edge", "state", "output", "clock_slew_ns", "data_slew_ns", "angle_deg", "fixed_hold_ps",
    "origin_setup_ps", "origin_hold_ps", "status", "r0_ps", "fail_radius_ps", "radius_ps", "setup_ps", "hold_ps", "transients",
]
LIMIT_COLUMNS = ["cell", "pin", "data_edge", "state", "output", "clock_slew_ns", "data_slew_ns", "s_inf_ps", "h_inf_ps",
                 "transients"]
TABLE_COLUMNS = ["related", "state", "slew_ns", "load_pf", "table", "value_ps"]
CAPACITANCE_COLUMNS = ["pin", "rise_ff", "fall_ff"]
STATUSES = ("crossing", "origin", "none", "below")
PLACED = ("crossing", "origin")


@dataclass
class Job:
    cell: str
    corner: str
    source: str = "plain"


def revision():
    """The project's commit, marked when its tree holds local changes, and the time in UTC, from whatever folder the
    command runs in."""
    where = project.PACKAGE.parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                                cwd=where).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               cwd=where).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "no git", ""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{commit}{' with local changes' if dirty else ''}", stamp


def run_name(command="characterise"):
    """What names this run in its reports: the command, the commit, the host's cores and the date."""
    commit, stamp = revision()
    return f"onsetcontour {command} at {commit}, ngspice {spice.ngspice_version()}, {spice.cores()} cores, {stamp}"


def seeded_origins(job, seeds):
    """Common origins of the pins with several side states, from the job's contour file under seeds, where there is
    one: {(pin, data edge, clock slew, data slew): (setup, hold)}."""
    if seeds is None:
        return {}
    path = Path(seeds) / job.source / job.corner / f"{job.cell}.contour.csv"
    if not path.is_file():
        return {}
    found = {}
    for point in read_contour(path).values():
        key = (point.pin, point.edge, point.clock, point.data)
        if found.setdefault(key, point.origin) != point.origin:
            raise ValueError(f"{path}: the rays of {key} start at more than one origin")
    return found


def committed_crossings(job, folder):
    """The job's committed limits and contour under folder, which place the narrow brackets of a run with predicted
    brackets; a missing or garbled file is an error that names it."""
    if folder is None:
        return None
    base = Path(folder) / job.source / job.corner
    return read_limits(base / f"{job.cell}.limits.csv"), read_contour(base / f"{job.cell}.contour.csv")


def prediction(committed, pin, edge, clock, data, state, rays):
    """The committed s_inf, h_inf and ray radii of one search, None where nothing was committed. A ray whose
    committed status is not a crossing keeps the wide bracket."""
    if committed is None:
        return None
    limits, contour = committed
    setup, hold = limits.get((pin, edge, clock, data, state.label), (None, None))
    radii = []
    for ray in rays:
        point = None if ray.hold is not None else contour.get((pin, edge, clock, data, state.label, round(ray.angle, 3), None))
        radii.append(point.radius if point is not None and point.status == "crossing" else None)
    return windows.Prediction(setup, hold, tuple(radii))


def plan(job, build, with_windows=True, rays=windows.CONTOUR, seeds=None, predict=None, neighbour=False):
    """Every first-stage session of a job, the longest first. A search session runs every data slew of one pin,
    data edge, side state and clock slew that shares its windows and rays. A pin with one side state runs its rays
    in the same session. A pin with several runs them from the common origin: in the same session where the job's
    committed contour gives that origin (checked once the limits are found), and in a second session (common_rays)
    where not. With neighbour, each search task after the first of its session takes brackets predicted from the
    crossings of the tasks before it."""
    if neighbour and predict is not None:
        raise ValueError("neighbour brackets and committed brackets exclude each other")
    corner = kits.corner(job.corner)
    cell = cellbook.cell(job.cell)
    header = read_header("sky130hd", job.corner, job.cell)
    if job.source not in NETLISTS:
        raise ValueError(f"unknown netlist {job.source!r}: onsetcontour knows {', '.join(NETLISTS)}")
    netlist = NETLISTS[job.source](job.cell, Path(build))
    origins = seeded_origins(job, seeds)
    committed = committed_crossings(job, predict)

    index_1, index_2 = slews.constraint_index(header, job.cell, job.source)

    def task(item, state, edge, clock, data):
        origin = origins.get((item.pin, edge, clock, data)) if len(item.states) > 1 else None
        kit_pair = slews.is_kit_pair(header, clock, data)
        chosen = rays_at(header, clock, data, rays)

        # Predict every ray the pin needs, so that a second stage from the common origin has them too
        predicted = prediction(committed, item.pin, edge, clock, data, state, chosen)
        return windows.Task(job.cell, item.pin, edge, clock, data, corner, header, netlist, with_windows and kit_pair,
                            state=state, rays=chosen if len(item.states) == 1 or origin else (), origin=origin,
                            predicted=predicted, neighbour=neighbour)

    searches = [task(item, state, edge, clock, data) for item in cell.constrained for state in item.states
                for edge in EDGES for clock in index_1 for data in index_2]
    searches.sort(key=task_order)
    rows = tables.row_tasks(job.cell, corner, header, netlist)
    sessions = [(windows.run_group, (group, build)) for group in longest_first(windows.groups(searches))]
    sessions += [(tables.run_rows, (group, build)) for group in tables.row_groups(rows)]
    sessions += [(tables.run_capacitance, (tables.CapacitanceTask(job.cell, corner, header, netlist), build))]
    return header, netlist, sessions


def rays_at(header, clock, data, rays):
    """The rays of a task: all that were asked for at the kit's own pairs, the 45 degree ray alone at an added pair,
    where only the written equal-slack point is needed."""
    return rays if slews.is_kit_pair(header, clock, data) else windows.EQUAL_SLACK_RAY


def task_order(task):
    """Where plan puts a task: the longest first, then by the cell's pins and side states, the data edge and the slews."""
    cell = cellbook.cell(task.cell)
    item = cell.constrained_pin(task.pin)
    return (-(task.clock_slew + 2 * task.data_slew), cell.constrained.index(item), item.states.index(task.state),
            EDGES.index(task.edge), task.clock_slew, task.data_slew)


def longest_first(groups):
    """Search sessions ordered by the simulated time of their tasks, so that the pool starts the longest first."""
    return sorted(groups, key=lambda group: -sum(task.clock_slew + 2 * task.data_slew for task in group))


def searched(results):
    """The results of a job's sessions with each search session opened into its tasks' results, the searches in
    plan's order of tasks and the table and capacitance results after them."""
    found = [result for result in results if isinstance(result, windows.Session)]
    others = [result for result in results if not isinstance(result, windows.Session)]
    return sorted((search for session in found for search in session.results), key=lambda search: task_order(search.task)) + others


def common_rays(searches, rays):
    """Second-stage sessions for every pin with several side states: each state's rays from the common origin, the
    larger s_inf and the larger h_inf over the states, so that one ray crosses every state's contour and the outermost
    crossing passes in all of them."""
    groups = {}
    for result in searches:
        task = result.task
        if task.several_states:
            groups.setdefault((task.pin, task.edge, task.clock_slew, task.data_slew), []).append(result)
    tasks = []
    for group in groups.values():
        origin = (larger([result.setup.limit for result in group]), larger([result.hold.limit for result in group]))
        seeded = {result.task.origin for result in group}
        if seeded == {None}:
            task = group[0].task
            chosen = rays_at(task.header, task.clock_slew, task.data_slew, rays)
            tasks += [dataclasses.replace(result.task, windows=False, rays=chosen, origin=origin) for result in group]
        elif len(seeded) != 1 or any(abs(given - found) > 1e-16 for given, found in zip(seeded.pop() or (), origin)):
            name = group[0].task.name
            raise ValueError(f"{name}: the common origin taken from the committed contour is not the larger s_inf and h_inf "
                             f"over the side states found now ({origin[0] * 1e12:.6f}, {origin[1] * 1e12:.6f}) ps; "
                             "run without --origins")
    return longest_first(windows.groups(tasks))


def session_deck(function, arguments):
    """The deck that a planned session runs, rendered without running it, so that the cache can be asked first."""
    if function is windows.run_group:
        return windows.deck(windows.one_group(arguments[0]))
    if function is tables.run_rows:
        return tables.rows_deck(arguments[0])
    if function is tables.run_capacitance:
        return tables.capacitance_deck(arguments[0])
    raise ValueError(f"no deck is known for the session function {function.__name__}")


def run_sessions(sessions, build, workers, label):
    """Run planned sessions, saying first how many of them the cache already holds."""
    decks = [session_deck(function, arguments) for function, arguments in sessions]
    return spice.pool(sessions, workers, label=label, decks=decks, cache=Path(build) / "cache")


def solver_brackets(jobs, planned, folder, build, workers=None):
    """Put the solver's predictions on every search task of each job whose solver agreement in folder passes, with
    a first reach from that job's measured crossing error; a job without one is searched by ngspice alone, and
    says why. Returns the plans with the predictions, every forecast, and each job searched by ngspice alone with
    its reason."""
    chosen, forecasts, alone = [], [], []
    for job, (header, netlist, sessions) in zip(jobs, planned):
        record, reason = records.solver_record(job, folder)
        if reason:
            print(f"solver brackets: {job_name(job)} is searched by ngspice alone: {reason}", flush=True)
            chosen.append((header, netlist, sessions, []))
            alone.append((job, reason))
            continue
        tasks = [task for function, arguments in sessions if function is windows.run_group for task in arguments[0]]
        print(f"solver brackets: {job_name(job)}: crossing error {record.crossing_error * 1e12:.2f} ps "
              f"in {project.shown(record.path)}, so each bracket first reaches {record.reach} grid steps below the "
              f"solver's crossing and {record.reach - 1} above it; {len(tasks)} tasks", flush=True)
        device_sweep.device_tables(netlist, kits.corner(job.corner), Path(build), workers)
        found = spice.pool([(search.forecast, (task, Path(build) / "devices", record.reach)) for task in tasks], workers,
                           label="solver brackets")
        predicted = {id(task): forecast.prediction for task, forecast in zip(tasks, found)}
        sessions = [(function, (tuple(dataclasses.replace(task, predicted=predicted[id(task)]) for task in arguments[0]),
                                *arguments[1:])) if function is windows.run_group else (function, arguments)
                    for function, arguments in sessions]
        chosen.append((header, netlist, sessions, found))
        forecasts += found
    return chosen, forecasts, alone


def job_name(job):
    return f"{job.cell} ({job.source}, {job.corner})"


def forecast_summary(forecasts, alone=()):
    """The solver's share of a run with solver brackets, and the jobs that ngspice searched alone and why."""
    rays = [ray for forecast in forecasts if forecast.prediction for ray in forecast.prediction.rays]
    return (f"the solver predicted {sum(1 for forecast in forecasts if forecast.prediction)} of {len(forecasts)} tasks "
            f"({sum(ray is not None for ray in rays)} of {len(rays)} rays) in {sum(f.members for f in forecasts)} solver "
            f"transients and {sum(f.cpu for f in forecasts):.0f} CPU s"
            + "".join(f"; {forecast.name}: {'; '.join(forecast.problems)}" for forecast in forecasts if forecast.problems)
            + "".join(f"; {job_name(job)} was searched by ngspice alone: {reason}" for job, reason in alone))


def characterise(jobs, out=Path("."), build=Path("build"), with_windows=True, workers=None, rays=windows.CONTOUR, seeds=None,
                 committed=None, predict=None, solver=None, neighbour=False):
    """Run the jobs and write their results, reports and Liberty under out. The limits of a run without windows are
    checked against the windows results under out, or where out holds none, under committed (the project's results).
    With predict, each bisection starts from a narrow bracket around the crossing committed under that folder. With
    solver, a results folder, each job whose solver agreement record there passes starts its bisections from the
    solver's crossings. With neighbour, each search after the first of a session starts from the crossings found at
    the neighbouring data slews."""
    if neighbour and (predict is not None or solver is not None):
        raise ValueError("neighbour brackets (--neighbour-brackets) exclude committed brackets (--predict) and solver "
                         "brackets (--solver-brackets)")
    started = time.time()
    name = run_name()
    if predict is not None and solver is not None:
        raise ValueError("brackets come either from committed crossings or from the solver, not both")
    planned = [plan(job, build, with_windows, rays, seeds, predict, neighbour) for job in jobs]
    forecasts, alone = [], []
    if solver is not None:
        extended, forecasts, alone = solver_brackets(jobs, planned, solver, build, workers)
        planned = [plan_of[:3] for plan_of in extended]
    sessions = [session for _, _, found in planned for session in found]
    several = any(len(item.states) > 1 for job in jobs for item in cellbook.cell(job.cell).constrained)
    print(f"characterise: {len(jobs)} job{'s' if len(jobs) > 1 else ''}, {len(sessions)} ngspice sessions"
          + (" in the first stage; pins with several side states may add a second stage, counted once their limits are known"
             if several else ""), flush=True)
    results = iter(run_sessions(sessions, build, workers, "characterise"))
    mine = [searched([next(results) for _ in found]) for _, _, found in planned]

    # Rays of the pins with several side states, from their common origin
    later = [common_rays([result for result in found if isinstance(result, windows.SearchResult)], rays) for found in mine]
    crossed = iter(run_sessions([(windows.run_group, (group, build)) for groups in later for group in groups], build, workers,
                                "common origin")) if any(later) else iter(())

    written, every = [], []
    for job, (header, netlist, found), results_of_job, groups in zip(jobs, planned, mine, later):
        searches = [result for result in results_of_job if isinstance(result, windows.SearchResult)]
        common = searched([next(crossed) for _ in groups])
        rays_found = [result for result in searches if result.task.rays] + common
        rows = [row for result in results_of_job if isinstance(result, tables.RowSession) for row in result.rows]
        capacitances = next(result for result in results_of_job if isinstance(result, tables.Capacitances))
        folder = Path(out) / "results" / job.source / job.corner
        reports = Path(out) / "reports" / job.source / job.corner
        measured = [result for result in searches if result.task.windows]
        if with_windows:
            write_results(folder / f"{job.cell}.csv", measured, name)
            write_report(reports / f"{job.cell}.md", job, netlist, measured, name)
        else:
            windows_results = folder / f"{job.cell}.csv"
            if not windows_results.is_file() and committed is not None:
                windows_results = Path(committed) / job.source / job.corner / f"{job.cell}.csv"
            same_limits(windows_results, [result for result in searches
                                          if slews.is_kit_pair(header, result.task.clock_slew, result.task.data_slew)])
        write_contour(folder / f"{job.cell}.contour.csv", rays_found, name)
        write_limits(folder / f"{job.cell}.limits.csv", searches, name)
        write_contour_report(reports / f"{job.cell}.contour.md", job, netlist, searches, rays_found, name)
        write_tables(folder / f"{job.cell}.tables.csv", header, rows, name)
        write_capacitances(folder / f"{job.cell}.capacitance.csv", capacitances, name)
        written.append(write_liberty(job, Path(out) / "results", Path(out) / "liberty", name))
        every.append(searches + common)
    print(f"characterise: {len(sessions)} + {sum(map(len, later))} sessions in {time.time() - started:.0f} s", flush=True)
    if predict is not None or solver is not None or neighbour:
        print(f"characterise: {bracket_summary([result for results in every for result in results])}", flush=True)
    if solver is not None:
        print(f"characterise: {forecast_summary(forecasts, alone)}", flush=True)
    return written


def bracket_summary(searches):
    """Transients per crossing and per task, with the predicted brackets that missed and those that fell back."""
    crossings = [found for result in searches for found in result.crossings()]
    brackets = [bracket for _, bracket in crossings if bracket is not None]
    transients = sum(result.transients for result in searches)
    return (f"{len(searches)} search tasks, {transients} transients ({transients / max(len(searches), 1):.1f} a task), "
            f"{len(crossings)} bisections ({sum(count for count, _ in crossings) / max(len(crossings), 1):.2f} transients each), "
            f"{len(brackets)} of them from predicted brackets, {sum(bracket.missed for bracket in brackets)} missed, "
            f"{sum(bracket.fell_back for bracket in brackets)} fell back to the wide bracket")


def write_liberty(job, results, out, name=None):
    """The job's Liberty from its committed results alone, without ngspice."""
    header = read_header("sky130hd", job.corner, job.cell)
    folder = Path(results) / job.source / job.corner
    contour = read_contour(folder / f"{job.cell}.contour.csv")
    rows = read_tables(folder / f"{job.cell}.tables.csv", job.cell, header)
    capacitances = read_capacitances(folder / f"{job.cell}.capacitance.csv", cellbook.cell(job.cell).inputs)
    made = records.read_generator(folder / f"{job.cell}.contour.csv")
    path = Path(out) / job.source / job.corner / f"{job.cell}.lib"
    try:
        built = model(job, header, contour, rows, capacitances)
    except ValueError as error:
        raise ValueError(f"{folder}/{job.cell}.*.csv: {error}") from None
    liberty.write_library(header, kits.corner(job.corner), [built], path, netlist=job.source,
                          comment=f"Written by {name or run_name('liberty')} from results made by {made}; setup and hold "
                                  "are the contour's equal-slack point, on the 45 degree ray from s_inf and h_inf (the larger of each over "
                                  "a pin's side states)")
    return path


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
        written.append(liberty.write_library(header, corner, [], path, comment=note, netlist=source))
    return written


# Results and report

def _ps(value):
    return f"{value * 1e12:.2f}"


def _mv(value):
    return f"{value * 1e3:.2f}"


@contextlib.contextmanager
def _csv(path, name, columns):
    """A CSV writer whose file starts with the line naming its generator."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {name}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        yield writer


def _by_task(results):
    return sorted(results, key=lambda result: (result.task.pin, result.task.state.label, result.task.edge,
                                               result.task.clock_slew, result.task.data_slew))


def write_results(path, searches, name):
    with _csv(path, name, RESULT_COLUMNS) as writer:
        for result in _by_task(searches):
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
    found = {}
    for row in records.read_rows(path, RESULT_COLUMNS):
        key = (row["pin"], row["data_edge"], records.number(path, row, "clock_slew_ns"),
               records.number(path, row, "data_slew_ns"), row["state"])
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


def _ps3(value):
    return "" if value is None or math.isnan(value) else f"{value * 1e12:.3f}"


def _ps6(value):
    return f"{value * 1e12:.6f}"


def write_contour(path, searches, name):
    """One row per ray of every task, whether it crossed or not."""
    with _csv(path, name, CONTOUR_COLUMNS) as writer:
        for result in _by_task(searches):
            task = result.task
            for found in result.rays:
                crossing = found.status in PLACED
                writer.writerow([task.cell, task.pin, task.edge, task.state.label, task.outcome, f"{task.clock_slew:g}",
                                 f"{task.data_slew:g}", f"{found.ray.angle:.12g}", _ps3(found.ray.hold),
                                 _ps6(found.origin[0]), _ps6(found.origin[1]), found.status, _ps3(found.r0), _ps3(found.fail),
                                 _ps3(found.radius) if crossing else "", _ps3(found.setup) if crossing else "",
                                 _ps3(found.hold) if crossing else "", found.transients])
    return path


def write_limits(path, searches, name):
    """s_inf and h_inf of every search task, at every slew pair and side state."""
    with _csv(path, name, LIMIT_COLUMNS) as writer:
        for result in _by_task(searches):
            task = result.task
            writer.writerow([task.cell, task.pin, task.edge, task.state.label, task.outcome, f"{task.clock_slew:g}",
                             f"{task.data_slew:g}", _ps6(result.setup.limit), _ps6(result.hold.limit), result.transients])
    return path


def read_limits(path):
    """s_inf and h_inf in seconds, keyed by (pin, data edge, clock slew, data slew, state)."""
    found = {}
    for row in records.read_rows(path, LIMIT_COLUMNS):
        key = (row["pin"], row["data_edge"], records.number(path, row, "clock_slew_ns"),
               records.number(path, row, "data_slew_ns"), row["state"])
        if key in found:
            raise ValueError(f"{path}: more than one row for {key}")
        found[key] = (records.number(path, row, "s_inf_ps", 1e-12), records.number(path, row, "h_inf_ps", 1e-12))
    return found


@dataclasses.dataclass(frozen=True)
class ContourPoint:
    """One ray of one task as read back: times in seconds, radius None where the ray has no crossing."""
    pin: str
    edge: str
    state: str
    clock: float
    data: float
    angle: float
    fixed_hold: float | None
    origin: tuple
    status: str
    radius: float | None
    setup: float | None
    hold: float | None


def read_contour(path):
    """Contour points keyed by (pin, data edge, clock slew, data slew, state, angle, fixed hold in ps or None)."""
    found = {}
    for row in records.read_rows(path, CONTOUR_COLUMNS):
        if row["status"] not in STATUSES:
            raise ValueError(f"{path}: unknown status {row['status']!r} in {dict(row)}")
        fixed = None if row["fixed_hold_ps"] == "" else records.number(path, row, "fixed_hold_ps", 1e-12)
        angle = records.number(path, row, "angle_deg")
        origin = (records.number(path, row, "origin_setup_ps", 1e-12), records.number(path, row, "origin_hold_ps", 1e-12))
        radius = setup = hold = None
        if row["status"] in PLACED:
            radius, setup, hold = (records.number(path, row, column, 1e-12) for column in ("radius_ps", "setup_ps", "hold_ps"))
            start = (origin[0], origin[1] if fixed is None else fixed)
            expected = (start[0] + radius * math.cos(math.radians(angle)), start[1] + radius * math.sin(math.radians(angle)))
            if abs(expected[0] - setup) > 2e-15 or abs(expected[1] - hold) > 2e-15:
                raise ValueError(f"{path}: setup and hold do not lie on the ray at the radius in {dict(row)}")
        elif any(row[column] != "" for column in ("radius_ps", "setup_ps", "hold_ps")):
            raise ValueError(f"{path}: a ray with status {row['status']} has a point in {dict(row)}")
        point = ContourPoint(row["pin"], row["data_edge"], row["state"], records.number(path, row, "clock_slew_ns"),
                             records.number(path, row, "data_slew_ns"), angle, fixed, origin, row["status"], radius, setup, hold)
        key = (point.pin, point.edge, point.clock, point.data, point.state, round(angle, 3),
               None if fixed is None else round(fixed * 1e12, 3))
        if key in found:
            raise ValueError(f"{path}: more than one row for {key}")
        found[key] = point
    return found


def write_tables(path, header, rows, name):
    with _csv(path, name, TABLE_COLUMNS) as writer:
        for row in sorted(rows, key=lambda row: (row.related, row.state, row.slew)):
            for table, values in row.tables.items():
                for load, value in zip(row.loads, values):
                    writer.writerow([row.related, row.state, f"{row.slew:g}", f"{load * 1e12:.6g}", table, f"{value * 1e12:.4f}"])
    return path


def read_tables(path, cell_name, header):
    """The delay rows of a cell, as tables.timings takes them."""
    grouped = {}
    for row in records.read_rows(path, TABLE_COLUMNS):
        key = (row["related"], row["state"], records.number(path, row, "slew_ns"))
        table = grouped.setdefault(key, {}).setdefault(row["table"], {})
        load = records.number(path, row, "load_pf", 1e-12)
        if load in table:
            raise ValueError(f"{path}: two {row['table']} values at {load * 1e12:g} pF for {key}")
        table[load] = records.number(path, row, "value_ps", 1e-12)
    loads = tables.loads(header)
    found = []
    for (related, state, slew), named in grouped.items():
        values = {}
        for table, by_load in named.items():
            if len(by_load) != len(loads):
                raise ValueError(f"{path}: {table} of {related} {state} at {slew:g} has {len(by_load)} loads, not {len(loads)}")
            picked = []
            for load in loads:
                near = [value for at, value in by_load.items() if abs(at - load) <= 1e-6 * load]
                if len(near) != 1:
                    raise ValueError(f"{path}: {table} of {related} {state} at {slew:g} has no value at {load * 1e12:g} pF")
                picked.append(near[0])
            values[table] = picked
        found.append(tables.Row(f"{cell_name} {related} {state} {slew:g}", cell_name, related, state, slew, loads, values))
    return found


def write_capacitances(path, capacitances, name):
    with _csv(path, name, CAPACITANCE_COLUMNS) as writer:
        for pin, (rise, fall) in capacitances.pins.items():
            writer.writerow([pin, f"{rise * 1e15:.6f}", f"{fall * 1e15:.6f}"])
    return path


def read_capacitances(path, inputs=None):
    """The input capacitances of a cell; given its inputs, a file that lacks one of them or names another is refused."""
    pins = {}
    for row in records.read_rows(path, CAPACITANCE_COLUMNS):
        if row["pin"] in pins:
            raise ValueError(f"{path}: two rows for {row['pin']}")
        pins[row["pin"]] = (records.number(path, row, "rise_ff", 1e-15), records.number(path, row, "fall_ff", 1e-15))
    if inputs is not None:
        if missing := [pin for pin in inputs if pin not in pins]:
            raise ValueError(f"{path}: no row for input {', '.join(missing)}; expected one row for each of {', '.join(inputs)}")
        if extra := [pin for pin in pins if pin not in inputs]:
            raise ValueError(f"{path}: a row for {', '.join(extra)}, which is not an input; expected {', '.join(inputs)}")
    return tables.Capacitances(str(path), pins)


def same_limits(path, searches):
    """Where windows results are already written for the job, the limits found now at the kit's pairs must equal
    theirs: both come from the same limit phases of the search deck, and a difference means the windows are stale."""
    if not path.is_file():
        return
    committed = read_results(path)
    for result in searches:
        task = result.task
        row = committed.get((task.pin, task.edge, task.clock_slew, task.data_slew, task.state.label))
        if row is None:
            raise ValueError(f"{path} has no row for {task.name}, so its windows do not cover this run")
        for side, column in ((result.setup, "s_inf_ps"), (result.hold, "h_inf_ps")):
            if abs(side.limit - row[column]) > 0.006e-12:
                raise ValueError(f"{task.name}: {column} is {side.limit * 1e12:.3f} ps now and {row[column] * 1e12:.3f} ps in "
                                 f"{path}, so its windows are stale")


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
    lines += ["", f"{sum(result.transients for result in searches)} transients in {sessions(searches)} ngspice sessions.", ""]
    path.write_text("\n".join(lines))
    return path


def write_contour_report(path, job, netlist, searches, contour, name):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Contour of {job.cell} at {job.corner}, {job.source} netlist", "",
             f"Made by {name}, on netlist {netlist.path.name} (sha256 {netlist.sha256[:16]}).", "",
             "The contour is searched along rays from (s∞, h∞), where a pin has several side states from the larger s∞ "
             "and the larger h∞ over them, each crossing bisected to 0.25 ps. The equal-slack point is the crossing of the 45° "
             "ray, and Liberty holds it. The offset is S_eq − s∞, which equals H_eq − h∞. Skews are in ps.", "",
             "| pin | side state | data edge | clock slew (ns) | data slew (ns) | s∞ | h∞ | S_eq | H_eq | offset | crossings |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in _by_task(contour):
        task = result.task
        crossed = sum(found.status in PLACED for found in result.rays)
        equal = [found for found in result.rays if found.ray.angle == windows.EQUAL_SLACK and found.ray.hold is None]
        if equal and equal[0].status in PLACED:
            point = f"{_ps(equal[0].setup)} | {_ps(equal[0].hold)} | {_ps(equal[0].radius * math.cos(math.radians(45)))}"
        else:
            point = f"{equal[0].status if equal else 'not searched'} | | "
        origin = result.rays[0].origin if result.rays else (math.nan, math.nan)
        lines.append(f"| {task.pin} | {task.state.label} | {task.edge} | {task.clock_slew:g} | {task.data_slew:g} | "
                     f"{_ps(origin[0])} | {_ps(origin[1])} | {point} | "
                     f"{crossed} of {len(result.rays)} |")
    none = [(result.task, found) for result in contour for found in result.rays if found.status == "none"]
    if none:
        lines += ["", "Rays with no crossing (listed on signoff/pending):", ""]
        lines += [f"- {task.pin} {task.state.label} {task.edge} {task.clock_slew:g}/{task.data_slew:g} at {found.ray.label}°"
                  for task, found in none]
    common = [result for result in contour if result.task.origin is not None]
    transients = sum(result.transients for result in searches) + sum(result.transients for result in common)
    rays = sum(len(result.rays) for result in contour)
    ray_transients = sum(found.transients for result in contour for found in result.rays)
    lines += ["", f"{ray_transients} of the transients ran on {rays} rays ({ray_transients / max(rays, 1):.1f} a ray)."]
    lines += ["", f"{transients} transients in {sessions(searches) + sessions(common)} ngspice sessions.", ""]
    path.write_text("\n".join(lines))
    return path


def sessions(results):
    """How many ngspice sessions ran the given search results."""
    return len({result.session or result.name for result in results})


# Liberty model

def model(job, header, contour, rows, capacitances):
    cell = cellbook.cell(job.cell)
    cap = header.cap_scale
    outputs = tables.timings(job.cell, header, rows)
    pins = []
    for pin in cell.inputs:
        rise, fall = capacitances.pins[pin]
        pin_model = liberty.Pin(pin, "input", capacitance=max(rise, fall) / cap, rise_capacitance=rise / cap,
                                fall_capacitance=fall / cap, clock=pin == cell.clock)
        if pin in cell.data:
            pin_model.timings = constraints(header, cell, pin, contour, slews.constraint_index(header, job.cell, job.source))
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
    """The larger limit over every side state: signoff simulates a pin with its free inputs at either level."""
    if not values:
        raise ValueError("no side state to choose from")
    return max(values)


def outermost(points):
    """The crossing that lies farthest along a ray shared by every side state: it passes in each of them. A state
    whose lower end already passes lies inside it; a state with no crossing leaves the ray without one."""
    if not points:
        raise ValueError("no side state to choose from")
    origins = {point.origin for point in points}
    if len(origins) != 1:
        raise ValueError(f"the side states' rays start at different origins: {sorted(origins)}")
    if none := [point.state for point in points if point.status == "none"]:
        raise ValueError(f"no crossing in {', '.join(none)}")
    crossings = [point for point in points if point.status in PLACED]
    if not crossings:
        raise ValueError("every side state passes at the lower end")
    return max(crossings, key=lambda point: point.radius)


def constraints(header, cell, pin, contour, index):
    """Setup and hold groups of a pin at the equal-slack point, on the job's constraint index. A rising data pulse
    gives the setup rise_constraint and the hold fall_constraint, and each entry is the outermost 45 degree crossing
    over the pin's side states."""
    item = cell.constrained_pin(pin)
    index_1, index_2 = list(index[0]), list(index[1])
    name = slews.template(header, index_1, index_2)

    def entry(edge, side, clock, data):
        keys = [(pin, edge, clock, data, state.label, windows.EQUAL_SLACK, None) for state in item.states]
        if missing := [key[4] for key in keys if key not in contour]:
            raise ValueError(f"{cell.name} {pin}: no {edge} 45 degree ray at {clock:g}/{data:g} for {', '.join(missing)}")
        try:
            point = outermost([contour[key] for key in keys])
        except ValueError as error:
            raise ValueError(f"{cell.name} {pin} {edge} at {clock:g}/{data:g}: {error}") from None
        return (point.setup if side == "setup" else point.hold) / header.time_scale

    def table(edge, side):
        return liberty.Table(name, index_1, index_2,
                             [[entry(edge, side, clock, data) for data in index_2] for clock in index_1])

    edge = "falling" if cell.active == "fall" else "rising"
    setup = {"rise_constraint": table("rise", "setup"), "fall_constraint": table("fall", "setup")}
    hold = {"rise_constraint": table("fall", "hold"), "fall_constraint": table("rise", "hold")}
    return [liberty.Timing(cell.clock, f"setup_{edge}", setup, when=item.when),
            liberty.Timing(cell.clock, f"hold_{edge}", hold, when=item.when)]


# Least setup at a given hold

def least_setup(crossings):
    """The least setup that passes in every side state at one hold, from each state's crossing along the setup axis:
    the largest of them. A state with no crossing leaves no such setup."""
    if not crossings:
        raise ValueError("no side state to choose from")
    if none := [crossing for crossing in crossings if crossing.status not in PLACED]:
        raise ValueError(f"{len(none)} side state(s) found no passing setup at hold {none[0].ray.hold * 1e12:.2f} ps")
    return max(crossings, key=lambda crossing: crossing.setup)


def least_setup_run(job, pin, edge, clock, data, holds, build=Path("build"), workers=None):
    """Bisect the setup at each fixed hold in every side state of the pin, one session a state."""
    corner = kits.corner(job.corner)
    header = read_header("sky130hd", job.corner, job.cell)
    netlist = NETLISTS[job.source](job.cell, Path(build))
    item = cellbook.cell(job.cell).constrained_pin(pin)
    tasks = [windows.Task(job.cell, pin, edge, clock, data, corner, header, netlist, False, state=state,
                          rays=windows.least_setup_rays(holds)) for state in item.states]
    results = spice.pool([(windows.run_task, (task, build)) for task in tasks], workers, label="least setup")
    found = []
    for at, hold in enumerate(holds):
        picked = least_setup([result.rays[at] for result in results])
        found.append((hold, picked.setup))
        for result in results:
            crossing = result.rays[at]
            print(f"least setup: {result.task.state.label}: hold {hold * 1e12:.2f} ps needs setup "
                  f"{crossing.setup * 1e12:.2f} ps (s_inf {result.setup.limit * 1e12:.2f} ps)", flush=True)
        print(f"least setup: {job.cell} {pin} {edge} at {clock:g}/{data:g}, hold {hold * 1e12:.2f} ps: setup "
              f"{picked.setup * 1e12:.2f} ps", flush=True)
    return found
