"""Solver agreement with ngspice"""

import dataclasses
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import characterise, playback, project, spice, windows
from ..devices import sweep as device_sweep
from ..netlist import read_netlist
from ..records import record_path, write_record
from ..spice import SENTINEL, SpiceError
from . import batch, search, transient
from . import circuit as circuits

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PAIR = (0.01, 0.01)
FRACTION = 0.05
FLOOR = 2e-12
SKEWS = 6
# Agreement skews sit on odd multiples of 0.125 ps from the committed limit, off the 0.25 ps grid of its search
OFF_GRID = 0.125e-12
SKEW_MATCH = 1e-18
SIDES = ("setup", "hold")
LIMITS = {"setup": "s_inf_ps", "hold": "h_inf_ps"}
EDGES = {"setup": "setup_window_ps", "hold": "hold_window_ps"}


@dataclass
class Point:
    """One skew of the agreement, ngspice's clock-to-Q beside the solver's."""
    edge: str
    side: str
    skew: float
    ngspice: float = math.nan
    solver: float = math.nan
    problems: list = field(default_factory=list)

    @property
    def error(self):
        return abs(self.solver - self.ngspice)

    @property
    def bound(self):
        return max(FRACTION * self.ngspice, FLOOR) if math.isfinite(self.ngspice) else math.nan

    @property
    def passed(self):
        return not self.problems and math.isfinite(self.error) and self.error <= self.bound

    @property
    def verdict(self):
        return "pass" if self.passed else "miss: " + ("; ".join(self.problems) or "outside the bound")


@dataclass
class Crossing:
    """The solver's 10% limit on one side of one data edge against ngspice's."""
    edge: str
    side: str
    ngspice: float
    solver: float = math.nan
    problem: str = ""

    @property
    def error(self):
        return self.solver - self.ngspice


def agreement_skews(limit, edge, count=SKEWS):
    """count skews spread from the limit to the window's edge, each an odd multiple of 0.125 ps from the limit."""
    span = edge - limit
    if not span > 2 * OFF_GRID * count:
        raise ValueError(f"the window from {limit * 1e12:.2f} to {edge * 1e12:.2f} ps is too short for {count} skews")
    found = []
    for at in range(count):
        steps = math.floor((at + 0.5) / count * span / (2 * OFF_GRID))
        found.append(limit + (2 * steps + 1) * OFF_GRID)
    if len(set(found)) != count:
        raise ValueError(f"the window from {limit * 1e12:.2f} to {edge * 1e12:.2f} ps gives repeated skews")
    return found


def committed_row(results, task):
    """The results row of a task, times in seconds."""
    for key, row in results.items():
        if key[:2] == (task.pin, task.edge) and math.isclose(key[2], task.clock_slew) and \
                math.isclose(key[3], task.data_slew) and key[4] == task.state.label:
            return row
    raise ValueError(f"the results file has no row for {task.name}")


# ngspice side

def ngspice_delays(task, side, skews, build):
    """ngspice's settled delay and the delay at each skew, from one window playback session."""
    records, _ = playback.session(task, side, skews, build)
    settled, found = [], {}
    for record in records:
        if len(record.words) != 5:
            raise SpiceError(f"{task.name} {side}: garbled ngspice line: {record.line}")
        kind, skew, delay = (record.number(at) for at in range(3))
        if kind == 0:
            settled.append(delay)
        else:
            found[skew] = delay
    if len(settled) != 1:
        raise SpiceError(f"{task.name} {side}: {len(settled)} settled points, one was expected")
    delays = []
    for skew in skews:
        near = [delay for at, delay in found.items() if abs(at - skew) <= SKEW_MATCH]
        if len(near) != 1:
            raise SpiceError(f"{task.name} {side}: {len(near)} lines for the skew {skew * 1e12:.3f} ps")
        delays.append(near[0])
    return settled[0], delays


# Solver side

def run_edge(task, row, build):
    """Every agreement point and both solver limits of one data edge."""
    devices = Path(build) / "devices"
    points, crossings = [], []
    sides = {}
    for side in SIDES:
        limit, edge = row[LIMITS[side]], row[EDGES[side]]
        sides[side] = (limit, agreement_skews(limit, edge))

    # ngspice at the agreement skews
    settled = {}
    for side in SIDES:
        settled[side], delays = ngspice_delays(task, side, sides[side][1], build)
        points += [Point(task.edge, side, skew, ngspice=delay) for skew, delay in zip(sides[side][1], delays)]

    print(f"solver agreement: {task.name}: ngspice ran {len(points)} skews and the settled point", flush=True)

    # Solver at the same skews, one batch for both sides
    started = time.time()
    solved = batch.solve(task, [(point.side, point.skew) for point in points], devices)
    print(f"solver agreement: {task.name}: solver {solved.summary()}", flush=True)
    for point, outcome in zip(points, solved.outcomes):
        point.solver = outcome.delay
        if not outcome.captures:
            point.problems.append("the solver's output does not capture")
    far = windows.geometry(task.header, task.clock_slew, task.data_slew, task.edge).s_far
    points.insert(0, Point(task.edge, "settled", far, ngspice=settled["setup"], solver=solved.d_inf))
    if abs(settled["setup"] - settled["hold"]) > SKEW_MATCH * 1e3:
        points[0].problems.append("the two ngspice sessions differ on the settled delay")

    # The solver's own limits, by the search that places the contour search's brackets
    judge = search.Judge(task, devices)
    for side, found in zip(SIDES, search.find_limits(judge)):
        value = math.nan if found.found is None else found.found
        crossings.append(Crossing(task.edge, side, sides[side][0], value, found.problem))
    seconds = time.time() - started
    return Edge(task.name, task.edge, points, crossings, solved.members + judge.members, seconds,
                solved.steps + judge.steps)


@dataclass
class Edge:
    name: str
    edge: str
    points: list
    crossings: list
    transients: int
    seconds: float
    steps: int

    def summary(self):
        worst = max(self.points, key=lambda point: math.inf if not point.passed else point.error / point.bound)
        return (f"{len(self.points)} points, worst {worst.side} {worst.skew * 1e12:.3f} ps at {_ps(worst.error)} ps, "
                f"{self.transients} solver transients in {self.seconds:.0f} s")


def _ps(value):
    return "n/a" if value is None or not math.isfinite(value) else f"{value * 1e12:.2f}"


# The inverter

INVERTER = "solver_inverter"
INVERTER_RAMP = 20e-12
INVERTER_LOAD = 2e-15
INVERTER_EDGES = (100e-12, 600e-12)
INVERTER_END = 1.1e-9


@dataclass(frozen=True)
class InverterCell:
    """The inverter's ports as the solver's circuit names them."""
    name: str = INVERTER

    def nodes(self, pin):
        return {"A": "data", "Y": "out"}


def inverter_input(corner):
    """Corner times and levels of the input: a rising ramp, then a falling one."""
    rise, fall = INVERTER_EDGES
    return [(0.0, 0.0), (rise, 0.0), (rise + INVERTER_RAMP, corner.vdd), (fall, corner.vdd), (fall + INVERTER_RAMP, 0.0)]


def inverter_points(corner, build):
    """The inverter's delays for a rising and a falling input, ngspice's beside the solver's."""
    path = spice.DECKS / "solver_inverter.sp"
    netlist = read_netlist(path, INVERTER, "plain")
    half = corner.vdd / 2
    pwl = inverter_input(corner)

    # ngspice
    models, model_files = spice.model_lines(corner.process)
    values = {"title": f"solver agreement inverter at {corner.name}", "models": models, "netlist": path.resolve(),
              "temp": f"{corner.temp:g}", "options": spice.OPTIONS, "vdd": f"{corner.vdd:g}",
              "input_pwl": " ".join(f"{spice.seconds(moment)} {level:g}" for moment, level in pwl),
              "load": f"{INVERTER_LOAD:g}", "sentinel": f"{SENTINEL:g}", "t_end": spice.seconds(INVERTER_END),
              "max_step": spice.seconds(windows.REFERENCE_MAX_STEP), "half": f"{half:g}"}
    deck = spice.Deck(f"solver-inverter-{corner.name}", spice.render("inverter_check.sp", values), [path, *model_files])
    text, _ = spice.run(deck, Path(build) / "runs" / deck.name, Path(build) / "cache")
    records = [record for record in spice.parse(text, {"@inv", "@end"}) if record.tag == "@inv"]
    if len(records) != 1 or len(records[0].words) != 4:
        raise SpiceError(f"{deck.name}: {len(records)} @inv lines, one of four values was expected")
    crossings = [records[0].number(at) for at in range(4)]
    if SENTINEL in crossings:
        raise SpiceError(f"{deck.name}: a crossing of the inverter was not measured")
    ngspice = (crossings[1] - crossings[0], crossings[3] - crossings[2])

    # Solver, on the same input and load
    source = circuits.Source("data", np.array([[moment for moment, _ in pwl]]), np.array([[level for _, level in pwl]]))
    circuit = circuits.build(netlist, InverterCell(), corner, Path(build) / "devices", "A", INVERTER_LOAD, [source])
    waves, _ = transient.run(circuit, 1, INVERTER_END)
    times, output = waves.times[0], waves.outputs[0]
    points = []
    for at, (label, rising) in enumerate((("input rise", False), ("input fall", True))):
        start = INVERTER_EDGES[at] + INVERTER_RAMP / 2
        found = transient.crossing(times, output, half, rising, INVERTER_EDGES[at])
        point = Point("inverter", label, start, ngspice=ngspice[at], solver=math.nan if found is None else found - start)
        if found is None:
            point.problems.append("the solver's output does not cross half the supply")
        points.append(point)
    return points


# The check

def solver_agreement(source="plain", results_path=None, report=None, build=Path("build"), workers=None, cell=CELL,
                     corner=CORNER, pair=PAIR):
    """Solver clock-to-Q against ngspice at skews that no bracket used, both data edges of one slew pair; writes the
    report and returns 1 when any point misses its bound. The limits and window edges come from the committed results
    file, or where the corner has none, from a windows search that this run makes first."""
    name = characterise.run_name("check solver")
    results_path = Path(results_path or Path("results") / source / corner / f"{cell}.csv")
    searched = not results_path.is_file()
    results = None if searched else characterise.read_results(results_path)
    job = characterise.Job(cell, corner, source)
    _, netlist, planned = characterise.plan(job, Path(build))
    tasks = [task for function, arguments in planned if function is windows.run_group for task in arguments[0]
             if math.isclose(task.clock_slew, pair[0]) and math.isclose(task.data_slew, pair[1])]
    if not tasks:
        raise ValueError(f"solver agreement: the slew pair {pair[0]:g}/{pair[1]:g} is not on the constraint grid of {cell}")
    if searched:
        print(f"solver agreement: no results at {project.shown(results_path)}, so a windows search of this run gives the "
              "limits and window edges", flush=True)
        rows = searched_rows(tasks, build, workers)
    else:
        rows = [committed_row(results, task) for task in tasks]

    # Sweep the tables the solver reads where they are missing or stale
    device_sweep.device_tables(netlist, tasks[0].corner, Path(build), workers)
    jobs = [(run_edge, (task, row, Path(build))) for task, row in zip(tasks, rows)]
    edges = spice.pool(jobs, workers, label="solver agreement")
    inverter = inverter_points(tasks[0].corner, Path(build))
    print("solver agreement: inverter " + ", ".join(f"{point.side} {_ps(point.solver)} ps against ngspice's "
                                                     f"{_ps(point.ngspice)} ps" for point in inverter), flush=True)

    points = [point for edge in edges for point in edge.points] + inverter
    failed = [point for point in points if not point.passed]
    for point in failed:
        print(f"solver agreement: {point.edge} {point.side} {point.skew * 1e12:.3f} ps misses: "
              + ("; ".join(point.problems) or f"{_ps(point.error)} ps off, the bound is {_ps(point.bound)} ps"), flush=True)
    if report is not None:
        write_report(Path(report), cell, corner, source, netlist, results_path, edges, name, pair, inverter, searched)
        write_record(record_path(results_path.parent, cell), job, edges, inverter, name)
    print(f"solver agreement: {len(points) - len(failed)} of {len(points)} points within bounds"
          + (f", report {report}" if report is not None else ""), flush=True)
    return 1 if failed or not points else 0


def searched_rows(tasks, build, workers=None):
    """s_inf, h_inf and both window edges of each task, in seconds and keyed as a results row, from an ngspice
    windows search from the wide bracket. The rays are left out, because the agreement uses none of them."""
    if bare := [task.name for task in tasks if not task.windows]:
        raise ValueError(f"solver agreement: {', '.join(bare)} runs without windows at this pair, so it gives no window edge")
    wide = [dataclasses.replace(task, rays=(), origin=None, predicted=None) for task in tasks]
    sessions = [(windows.run_group, (group, Path(build))) for group in windows.groups(wide)]
    found = {result.task.name: result for session in characterise.run_sessions(sessions, build, workers, "solver reference")
             for result in session.results}
    rows = []
    for task in wide:
        if task.name not in found:
            raise SpiceError(f"solver agreement: the windows search returned no result for {task.name}")
        result = found[task.name]
        print(f"solver agreement: {task.name}: {result.summary()}, setup window {_ps(result.setup.edge)} ps, "
              f"hold window {_ps(result.hold.edge)} ps", flush=True)
        rows.append({LIMITS["setup"]: result.setup.limit, LIMITS["hold"]: result.hold.limit,
                     EDGES["setup"]: result.setup.edge, EDGES["hold"]: result.hold.edge})
    return rows


def write_report(path, cell, corner, source, netlist, results_path, edges, name, pair, inverter, searched=False):
    if searched:
        reference = (f"the 10% limit and the window's edge that an ngspice windows search of this run found from the wide "
                     f"bracket (no results are committed at {corner}, so {project.shown(results_path)} does not exist)")
    else:
        reference = f"the committed 10% limit and the window's edge in {project.shown(results_path)}"
    lines = [f"# Solver agreement, {cell}, {source} netlist, {corner}", "",
             f"Made by {name}.", "",
             f"The solver's clock-to-Q at clock slew {pair[0]:g} ns and data slew {pair[1]:g} ns against ngspice's, at "
             f"{SKEWS} setup and {SKEWS} hold skews between {reference}, each an odd multiple of 0.125 ps from the limit, "
             f"and at the settled point. The bound is {FRACTION:.0%} of ngspice's delay or {FLOOR * 1e12:.0f} ps, whichever "
             f"is larger. The netlist is {netlist.path.name} (sha256 {netlist.sha256[:12]}).", "",
             "| data edge | side | skew (ps) | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for edge in edges:
        for point in edge.points:
            lines.append(f"| {point.edge} | {point.side} | {point.skew * 1e12:.3f} | {_ps(point.ngspice)} | "
                         f"{_ps(point.solver)} | {_ps(point.error)} | {_ps(point.bound)} | {point.verdict} |")
    lines += ["", "## Inverter", "",
              f"The inverter of decks/solver_inverter.sp (the devices of dfxtp_1's output stage) with a "
              f"{INVERTER_RAMP * 1e12:g} ps input ramp and {INVERTER_LOAD * 1e15:g} fF on its output, input 50% to output "
              "50%, under the same bound.", "",
              "| input | ngspice (ps) | solver (ps) | error (ps) | bound (ps) | verdict |", "|---|---|---|---|---|---|"]
    for point in inverter:
        lines.append(f"| {point.side} | {_ps(point.ngspice)} | {_ps(point.solver)} | {_ps(point.error)} | "
                     f"{_ps(point.bound)} | {point.verdict} |")
    lines += ["", "## Crossing error", "",
              "The solver's own 10% limit, found on the 0.25 ps grid over the wide bracket by the search that places "
              "the contour search's brackets, less ngspice's "
              f"{'limit from the windows search' if searched else 'committed limit'}. "
              "This figure is reported and not bounded.", "",
              "| data edge | side | ngspice limit (ps) | solver limit (ps) | crossing error (ps) |", "|---|---|---|---|---|"]
    for edge in edges:
        for crossing in edge.crossings:
            found = _ps(crossing.solver) if not crossing.problem else crossing.problem
            lines.append(f"| {crossing.edge} | {crossing.side} | {_ps(crossing.ngspice)} | {found} | "
                         f"{_ps(crossing.error) if not crossing.problem else 'n/a'} |")
    lines += ["", "## Work", "", "| data edge | solver transients | solver steps | solver time |", "|---|---|---|---|"]
    for edge in edges:
        lines.append(f"| {edge.edge} | {edge.transients} | {edge.steps} | {edge.seconds:.0f} s |")
    project.write_report(path, "\n".join(lines) + "\n")
