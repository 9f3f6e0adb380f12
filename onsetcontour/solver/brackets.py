"""Solver brackets on the fixed subset, held to the points that the search without them committed"""

import math
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .. import characterise, project, records, slews, spice, windows
from ..devices import sweep as device_sweep

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PAIR = (0.01, 0.01)
# A point found with brackets may differ by at most one grid step from the point found without them
BOUND = 0.25e-12
SLACK = 1e-15


def fixed_plan(source, build, cell=CELL, corner=CORNER, pair=PAIR):
    """The job and its search sessions at one slew pair: s_inf, h_inf and the seven rays of each data edge, without
    the windows."""
    job = characterise.Job(cell, corner, source)
    header, netlist, sessions = characterise.plan(job, Path(build), with_windows=False, rays=windows.CONTOUR)
    tasks = [task for function, arguments in sessions if function is windows.run_group for task in arguments[0]
             if math.isclose(task.clock_slew, pair[0]) and math.isclose(task.data_slew, pair[1])]
    if not tasks:
        raise ValueError(f"the slew pair {pair[0]:g}/{pair[1]:g} is not on the constraint grid of {cell}")
    if any(task.several_states for task in tasks):
        raise ValueError(f"{cell}: a pin with several side states needs a second stage, which this check does not run")
    return job, (header, netlist, [(windows.run_group, ((task,), Path(build))) for task in tasks])


@dataclass
class Row:
    """One search of the fixed subset: the solver's prediction, ngspice's point and the committed one, in seconds."""
    task: str
    edge: str
    search: str
    predicted: float | None
    found: float | None
    committed: float | None
    status: str
    committed_status: str
    transients: int
    bracket: windows.Bracket | None

    @property
    def difference(self):
        if self.found is None or self.committed is None:
            return math.nan
        return self.found - self.committed

    @property
    def passed(self):
        if self.status != self.committed_status:
            return False
        if self.found is None and self.committed is None:
            return True
        return math.isfinite(self.difference) and abs(self.difference) <= BOUND + SLACK

    @property
    def verdict(self):
        if self.status != self.committed_status:
            return f"miss: {self.status} against the committed {self.committed_status}"
        return "pass" if self.passed else "miss: more than 0.25 ps from the committed point"


def compare(results, limits, contour):
    """A row for each limit and ray of every search result against the committed limits and contour."""
    rows = []
    for result in results:
        task = result.task
        # Keys as characterise.prediction reads them
        key = (task.pin, task.edge, task.clock_slew, task.data_slew, task.state.label)
        committed = limits.get(key)
        if committed is None:
            raise ValueError(f"{task.name}: the committed limits have no row for it")
        prediction = task.predicted
        for side, value in ((0, result.setup), (1, result.hold)):
            guess = None if prediction is None else (prediction.setup, prediction.hold)[side]
            rows.append(Row(task.name, task.edge, ("s_inf", "h_inf")[side], guess, value.limit, committed[side], "crossing", "crossing",
                            value.transients, value.bracket))
        for at, crossing in enumerate(result.rays):
            point = contour.get(key + (round(crossing.ray.angle, 3), None))
            if point is None:
                raise ValueError(f"{task.name}: the committed contour has no ray at {crossing.ray.label} degrees")
            guess = None if prediction is None or at >= len(prediction.rays) else prediction.rays[at]
            placed = crossing.status in characterise.PLACED
            rows.append(Row(task.name, task.edge, f"ray {crossing.ray.label}", guess, crossing.radius if placed else None,
                            point.radius, crossing.status, point.status, crossing.transients, crossing.bracket))
    return rows


@dataclass
class Run:
    """One run of the fixed subset's sessions: its results, the solver's forecasts, and the work of each side."""
    label: str
    results: list
    forecasts: list
    ngspice_cpu: float
    solver_cpu: float
    wall: float

    @property
    def crossings(self):
        return [found for result in self.results for found in result.crossings()]

    @property
    def transients(self):
        return sum(result.transients for result in self.results)

    def per_crossing(self):
        """ngspice transients per bisection, per ray crossing (ray transients alone), and CPU s per bisection."""
        bisections = self.crossings
        if not bisections:
            raise spice.SpiceError(f"{self.label}: no bisection ran, so there is nothing to divide by")
        rays = [crossing for result in self.results for crossing in result.rays if crossing.status == "crossing"]
        ray_transients = sum(crossing.transients for result in self.results for crossing in result.rays)
        return (sum(count for count, _ in bisections) / len(bisections), ray_transients / max(len(rays), 1),
                (self.ngspice_cpu + self.solver_cpu) / len(bisections))

    @property
    def brackets(self):
        return [bracket for _, bracket in self.crossings if bracket is not None]


def run_fixed(source, build, workers=None, solver=None, label="brackets", corner=CORNER):
    """Run the fixed subset, with the solver's brackets where solver names the results folder of the agreement
    record, and ngspice alone where it is None. ngspice's CPU seconds are those of its processes and of the workers
    that judge them while the sessions run, the solver's those of the processes that forecast."""
    job, planned = fixed_plan(source, build, corner=corner)
    forecasts = []
    if solver is not None:
        # Tables swept here are not the forecasts' work
        first = planned[2][0][1][0][0]
        device_sweep.device_tables(planned[1], first.corner, Path(build), workers)
    if solver is not None:
        extended, forecasts, _ = characterise.solver_brackets([job], [planned], solver, build, workers)
        planned = extended[0][:3]
    # Each forecast counts its own process's CPU time, in a worker or here
    solver_cpu = sum(forecast.cpu for forecast in forecasts)
    sessions = planned[2]
    before, started = spice.child_cpu(), time.time()
    found = characterise.run_sessions(sessions, build, workers, label)
    results = [result for session in found for result in session.results]
    return Run(label, results, forecasts, spice.child_cpu() - before, solver_cpu, time.time() - started), job


def bracket_check(source="plain", results=Path("results"), report=None, build=Path("build"), workers=None):
    """The fixed subset searched with solver brackets, each s_inf, h_inf and ray crossing held within 0.25 ps of the
    committed point that the search without them found; writes the report and returns 1 on a miss, and where the
    cell's solver agreement gives no brackets."""
    name = characterise.run_name("check brackets")
    folder = Path(results) / source / CORNER
    record, reason = records.solver_record(characterise.Job(CELL, CORNER, source), results)
    if reason:
        print(f"solver brackets: the fixed subset cannot use solver brackets: {reason}", flush=True)
        return 1
    run, _ = run_fixed(source, build, workers, solver=results)
    rows = compare(run.results, characterise.read_limits(folder / f"{CELL}.limits.csv"),
                   characterise.read_contour(folder / f"{CELL}.contour.csv"))
    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(f"solver brackets: {row.task} {row.search}: {row.verdict}", flush=True)
    unpredicted = [row for row in rows if row.predicted is None]
    missed = [row for row in rows if row.bracket is not None and row.bracket.missed]
    print(f"solver brackets: {len(rows) - len(failed)} of {len(rows)} points within 0.25 ps of the committed ones, "
          f"{len(missed)} bracket misses, {len(unpredicted)} searches without a solver prediction", flush=True)
    if report is not None:
        write_check_report(Path(report), source, record, run, rows, name)
    return 1 if failed or not rows else 0


def _ps(value):
    return "n/a" if value is None or not math.isfinite(value) else f"{value * 1e12:.2f}"


def _bracket(bracket):
    if bracket is None:
        return "wide (no prediction)"
    if bracket.fell_back:
        return f"missed, {bracket.doublings} doublings, then the wide bracket"
    return f"missed, {bracket.doublings} doubling{'s' if bracket.doublings > 1 else ''}" if bracket.doublings else "held"


def write_check_report(path, source, record, run, rows, name):
    per_bisection, per_ray, _ = run.per_crossing()
    misses = sum(bracket.missed for bracket in run.brackets)
    lines = [f"# Solver brackets, {CELL}, {source} netlist, {CORNER}", "", f"Made by {name}.", "",
             f"The fixed subset (clock and data slew {PAIR[0]:g}/{PAIR[1]:g} ns, both data edges, s∞, h∞ and the seven "
             "rays) searched by ngspice from brackets around the solver's crossings. The solver's crossing error in "
             f"{project.shown(record.path)} is {_ps(record.crossing_error)} ps, so each bracket first reaches "
             f"{record.reach} grid steps of 0.25 ps below the solver's crossing and {record.reach - 1} above it. ngspice "
             "simulates both ends, doubles a wrong bracket at most four times and then searches the wide bracket, and "
             "bisects on the same grid as the search without brackets. Each point is held within 0.25 ps of the "
             "committed one, which that search found.", "",
             "| task | search | solver (ps) | ngspice (ps) | committed (ps) | difference (ps) | bracket | transients | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| D {row.edge} | {row.search} | {_ps(row.predicted)} | {_ps(row.found)} | {_ps(row.committed)} | "
                     f"{_ps(row.difference)} | {_bracket(row.bracket)} | {row.transients} | {row.verdict} |")
    lines += ["", f"- **ngspice transients:** {per_bisection:.2f} a bisection (limits and rays), {per_ray:.2f} a ray "
              f"crossing, {run.transients} in all with the settled points.",
              f"- **Bracket misses:** {misses} of {len(run.brackets)} predicted brackets.",
              f"- **Solver:** {sum(forecast.members for forecast in run.forecasts)} solver transients in "
              f"{sum(forecast.batches for forecast in run.forecasts)} batches, {run.solver_cpu:.0f} CPU s.",
              "", "This check runs the subset with brackets alone. The run with and without brackets side by side is "
              "`python3 -m onsetcontour.benchmark --brackets`, which writes solver_brackets_benchmark.md.", ""]
    project.write_report(path, "\n".join(lines))


def benchmark(source="plain", results=Path("results"), build=Path("build/benchmark"), report=None):
    """The fixed subset run twice from empty caches, one session and one forecast at a time, by ngspice alone and
    with solver brackets, and the transients, CPU seconds and bracket misses of each side by side."""
    name = characterise.run_name("benchmark brackets")
    shutil.rmtree(Path(build) / "cache", ignore_errors=True)
    alone, _ = run_fixed(source, build, workers=1, solver=None, label="ngspice alone")
    shutil.rmtree(Path(build) / "cache", ignore_errors=True)
    bracketed, _ = run_fixed(source, build, workers=1, solver=results, label="solver brackets")
    rows = compare(bracketed.results, *_as_committed(alone.results))
    same = all(row.passed and (row.difference == 0 or (row.found is None and row.committed is None)) for row in rows)
    lines = [f"# Solver bracket benchmark, {CELL} at {CORNER}, {source} netlist", "", f"Made by {name}, with empty "
             "caches, one ngspice session and one solver forecast at a time.", "",
             f"The fixed subset (clock and data slew {PAIR[0]:g}/{PAIR[1]:g} ns, both data edges, s∞, h∞ and the seven "
             "rays, without the windows) searched twice in this run: by ngspice alone from the wide brackets, and from "
             "brackets around the solver's crossings. ngspice CPU seconds are those of its processes, model load "
             "included; the solver's are this process's own while it predicts.", "",
             "| run | bisections | ngspice transients | a bisection | a ray crossing | ngspice CPU (s) | solver CPU (s) | "
             "CPU s a bisection | bracket misses |", "|---|---|---|---|---|---|---|---|---|"]
    for run in (alone, bracketed):
        per_bisection, per_ray, per_cpu = run.per_crossing()
        misses = f"{sum(bracket.missed for bracket in run.brackets)} of {len(run.brackets)}" if run.brackets else "n/a"
        lines.append(f"| {run.label} | {len(run.crossings)} | {run.transients} | {per_bisection:.2f} | {per_ray:.2f} | "
                     f"{run.ngspice_cpu:.1f} | {run.solver_cpu:.1f} | {per_cpu:.2f} | {misses} |")
    ratio = alone.per_crossing()[0] / bracketed.per_crossing()[0]
    cpu_ratio = alone.per_crossing()[2] / bracketed.per_crossing()[2]
    lines += ["", f"With brackets ngspice ran {ratio:.2f} times fewer transients a bisection; the plan's goal is at most 3 "
              f"against about 13, and this run gives {bracketed.per_crossing()[0]:.2f} against {alone.per_crossing()[0]:.2f}. "
              "Counting the solver's CPU time, a bisection with brackets cost "
              + (f"{cpu_ratio:.2f} times less CPU than" if cpu_ratio >= 1 else f"{1 / cpu_ratio:.2f} times as much CPU as")
              + " one by ngspice alone.",
              f"Both runs found {'the same' if same else 'different'} points.", ""]
    if report:
        project.write_report(Path(report), "\n".join(lines))
    print("\n".join(lines[-3:]), flush=True)
    return 0 if same else 1


def _as_committed(results):
    """Limits and contour of a run in the form that the committed files read back."""
    limits, contour = {}, {}
    for result in results:
        task = result.task
        key = (task.pin, task.edge, task.clock_slew, task.data_slew, task.state.label)
        limits[key] = (result.setup.limit, result.hold.limit)
        for crossing in result.rays:
            placed = crossing.status in characterise.PLACED
            contour[key + (round(crossing.ray.angle, 3), None)] = characterise.ContourPoint(
                task.pin, task.edge, task.state.label, task.clock_slew, task.data_slew, crossing.ray.angle, None,
                crossing.origin, crossing.status, crossing.radius if placed else None, None, None)
    return limits, contour


# Bracket sources at a corner without committed results

COLD = "ss_n40C_1v60"


def kit_pair_sessions(job, build, neighbour):
    """The search sessions of the kit's own 3 x 3 slew pairs of a job, s_inf, h_inf and the seven rays of each data
    edge without the windows, with neighbouring-slew brackets where neighbour is set."""
    header, netlist, sessions = characterise.plan(job, Path(build), with_windows=False, rays=windows.CONTOUR,
                                                  neighbour=neighbour)
    tasks = [task for function, arguments in sessions if function is windows.run_group for task in arguments[0]
             if slews.is_kit_pair(header, task.clock_slew, task.data_slew)]
    if any(task.several_states for task in tasks):
        raise ValueError(f"{job.cell}: a pin with several side states needs a second stage, which this benchmark "
                         "does not run")
    return [(windows.run_group, (group, Path(build))) for group in characterise.longest_first(windows.groups(tasks))]


def run_pairs(job, build, workers, neighbour, label):
    sessions = kit_pair_sessions(job, build, neighbour)
    before, started = spice.child_cpu(), time.time()
    found = characterise.run_sessions(sessions, build, workers, label)
    results = [result for session in found for result in session.results]
    return Run(label, results, [], spice.child_cpu() - before, 0.0, time.time() - started)


def same_points(run, reference):
    """Whether a run found exactly the points of the reference run at the same tasks."""
    return all(row.passed and (row.difference == 0 or (row.found is None and row.committed is None))
               for row in compare(run.results, *_as_committed(reference.results)))


def sources_benchmark(source="plain", corner=COLD, results=Path("results"), build=Path("build/benchmark"),
                      report=None, workers=2):
    """ngspice alone, solver brackets and neighbouring-slew brackets side by side at a corner, each mode from an
    empty cache: the solver on the fixed subset against ngspice alone there, and the neighbouring slews on the
    kit's nine pairs against ngspice alone there. Returns 1 where any mode found other points than ngspice alone."""
    name = characterise.run_name("benchmark sources")
    job = characterise.Job(CELL, corner, source)
    record, reason = records.solver_record(job, results)
    _, planned = fixed_plan(source, build, corner=corner)
    device_sweep.device_tables(planned[1], planned[2][0][1][0][0].corner, Path(build), workers)

    def fresh():
        shutil.rmtree(Path(build) / "cache", ignore_errors=True)

    fresh()
    alone, _ = run_fixed(source, build, workers, solver=None, label="ngspice alone, fixed subset", corner=corner)
    fresh()
    solved, _ = run_fixed(source, build, workers, solver=results, label="solver brackets, fixed subset", corner=corner)
    fresh()
    wide = run_pairs(job, build, workers, False, "ngspice alone, nine kit pairs")
    fresh()
    near = run_pairs(job, build, workers, True, "neighbouring slews, nine kit pairs")
    same = {solved.label: same_points(solved, alone), near.label: same_points(near, wide)}
    text = sources_report(job, name, record, reason, workers, (alone, solved, wide, near), same)
    if report is not None:
        project.write_report(Path(report), text, same=lambda body: body)
    print(text, flush=True)
    return 0 if all(same.values()) else 1


def sources_report(job, name, record, reason, workers, runs, same):
    alone, solved, wide, near = runs
    lines = [f"# Bracket sources at {job.corner}, {job.cell}, {job.source} netlist", "",
             f"Made by {name}, on {workers} workers, each mode from an empty cache.", "",
             "Each mode searches s∞, h∞ and the seven rays of both data edges without the windows. The solver's "
             f"brackets are held to ngspice alone on the fixed subset (clock and data slew {PAIR[0]:g}/{PAIR[1]:g} ns), "
             "and the brackets from the neighbouring slew of each session to ngspice alone on the kit's nine pairs. "
             "ngspice CPU seconds are those of its processes and of the workers that judge them, model loads "
             "included, and the solver's those of the processes that forecast.", "",
             ("The solver's reach comes from " + project.shown(record.path) + f" (crossing error "
              f"{_ps(record.crossing_error)} ps, a first reach of {record.reach} grid steps)." if not reason else
              f"The solver gave no brackets here: {reason}."), "",
             "| mode | bisections | ngspice transients | a bisection | ngspice CPU (s) | solver CPU (s) | CPU s a bisection | "
             "bracket misses | fell back | same points as ngspice alone |", "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        per_bisection, _, per_cpu = run.per_crossing()
        brackets = run.brackets
        misses = f"{sum(bracket.missed for bracket in brackets)} of {len(brackets)}" if brackets else "n/a"
        falls = str(sum(bracket.fell_back for bracket in brackets)) if brackets else "n/a"
        agreed = "reference" if run.label not in same else ("yes" if same[run.label] else "no")
        lines.append(f"| {run.label} | {len(run.crossings)} | {run.transients} | {per_bisection:.2f} | "
                     f"{run.ngspice_cpu:.1f} | {run.solver_cpu:.1f} | {per_cpu:.2f} | {misses} | {falls} | {agreed} |")
    forecasts = solved.forecasts
    crossings = sum(forecast.crossings for forecast in forecasts)
    if crossings:
        lines += ["", f"The solver's own search ran {sum(f.members for f in forecasts) / crossings:.1f} solver transients, "
                  f"{sum(f.steps for f in forecasts) / crossings:.0f} steps and "
                  f"{sum(f.cpu for f in forecasts) / crossings:.2f} CPU s a crossing it predicted "
                  f"({crossings} crossings in {len(forecasts)} tasks)."]
    transients, cpu = solved.per_crossing()[0], solved.per_crossing()[2] / alone.per_crossing()[2]
    near_cpu = near.per_crossing()[2] / wide.per_crossing()[2]
    lines += ["", f"With solver brackets ngspice ran {transients:.2f} transients a bisection against the goal of at most 3, "
              f"and a bisection cost {cpu:.2f} times the CPU of one by ngspice alone against the goal of at most 0.5. "
              f"With neighbouring-slew brackets a bisection cost {near_cpu:.2f} times the CPU of one by ngspice alone.",
              f"The cheaper source here is {'the solver' if cpu <= near_cpu else 'the neighbouring slew'}"
              + (", and both cost more than ngspice alone." if min(cpu, near_cpu) > 1 else "."), ""]
    return "\n".join(lines)
