"""Contour search benchmark"""

import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

from . import characterise, kit, playback, project, spice, windows
from .cells import cell as cell_named
from .cells import resolve
from .header import read_header
from .solver import batch

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PAIR = (0.01, 0.01)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def contour(source="plain", build=Path("build/benchmark"), report=None):
    """Run the fixed subset's contour sessions afresh, one after another, and report transients and CPU seconds per
    confirmed crossing."""
    name = characterise.run_name("benchmark contour")
    shutil.rmtree(Path(build) / "cache", ignore_errors=True)
    corner = kit.corner(CORNER)
    header = read_header("sky130hd", CORNER, CELL)
    netlist = characterise.NETLISTS[source](CELL, Path(build))
    state = cell_named(CELL).constrained_pin("D").states[0]

    # Run each data edge in turn, so that the CPU time of every ngspice process is counted alone
    rows = []
    for edge in characterise.EDGES:
        task = windows.Task(CELL, "D", edge, *PAIR, corner, header, netlist, False, state=state, rays=windows.CONTOUR)
        before, started = child_cpu(), time.time()
        result = windows.run_task(task, Path(build))
        if result.cached:
            raise spice.SpiceError(f"{task.name} came from the cache, so its time says nothing")
        cpu, wall = child_cpu() - before, time.time() - started
        crossings = [found for found in result.rays if found.status == "crossing"]
        ray_transients = sum(found.transients for found in result.rays)
        rows.append((edge, result, len(crossings), ray_transients, cpu, wall))
        print(f"benchmark: D {edge}: {len(crossings)} crossings, {ray_transients} ray transients of {result.transients}, "
              f"{cpu:.1f} s CPU, {wall:.1f} s", flush=True)

    crossed = sum(row[2] for row in rows)
    if crossed == 0:
        raise spice.SpiceError("no ray crossed the contour, so there is nothing to divide by")
    ray_transients = sum(row[3] for row in rows)
    transients = sum(row[1].transients for row in rows)
    cpu = sum(row[4] for row in rows)
    lines = [f"# Contour search benchmark, {CELL} at {CORNER}, {source} netlist", "",
             f"Made by {name}, with an empty cache, one ngspice session at a time.", "",
             f"Each session finds d∞, s∞ and h∞ and then the seven rays at the {PAIR[0]:g}/{PAIR[1]:g} ns pair, by ngspice alone. "
             "CPU seconds are those of the ngspice processes, model load included.", "",
             "| data edge | crossings | ray transients | all transients | CPU (s) | wall (s) |", "|---|---|---|---|---|---|"]
    lines += [f"| {edge} | {crossings} | {rays} | {result.transients} | {seconds:.1f} | {wall:.1f} |"
              for edge, result, crossings, rays, seconds, wall in rows]
    lines += ["", f"Per confirmed crossing: {ray_transients / crossed:.2f} ngspice transients on the rays, and "
              f"{cpu / crossed:.2f} CPU seconds for the whole session ({cpu * ray_transients / transients / crossed:.2f} s "
              "for the ray transients alone, in proportion to their count).", ""]
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text("\n".join(lines))
        print(f"benchmark: wrote {report}", flush=True)
    print(lines[-2], flush=True)
    return 0


def rebuild(jobs, results, build=Path("build/benchmark"), report=None, workers=None):
    """Run the rebuild's search sessions of the jobs twice from empty caches, once with the wide bracket and once with
    brackets predicted from the committed results, and report transients per bisection and per task, the missed
    brackets, CPU seconds, and whether both runs found the same points."""
    name = characterise.run_name("benchmark rebuild")
    runs = {}
    for label, predict in (("wide", None), ("predicted", results)):
        folder = Path(build) / f"rebuild-{label}"
        shutil.rmtree(folder / "cache", ignore_errors=True)
        sessions = []
        for job in jobs:
            sessions += [session for session in characterise.plan(job, folder, False, windows.EQUAL_SLACK_RAY, results, predict)[2]
                         if session[0] is windows.run_group]
        before, started = child_cpu(), time.time()
        found = spice.pool(sessions, workers, label=f"benchmark rebuild, {label}")
        if any(session.cached for session in found):
            raise spice.SpiceError(f"a {label} session came from the cache, so its time says nothing")
        searches = [result for session in found for result in session.results]
        runs[label] = (searches, len(sessions), child_cpu() - before, time.time() - started)
        print(f"benchmark: {label}: {characterise.bracket_summary(searches)}", flush=True)

    # Hold the two runs to the same points
    def points(searches):
        return {(result.task.cell, result.task.netlist.source, result.task.pin, result.task.state.label, result.task.edge,
                 result.task.clock_slew, result.task.data_slew):
                (result.setup.limit, result.hold.limit, tuple(found.radius for found in result.rays)) for result in searches}
    wide, predicted = points(runs["wide"][0]), points(runs["predicted"][0])
    differ = [" ".join(f"{part:g}" if isinstance(part, float) else part for part in key)
              for key in sorted(wide) if wide[key] != predicted.get(key)]
    if set(wide) != set(predicted):
        raise spice.SpiceError("the wide and predicted runs did not search the same tasks")

    lines = [f"# Rebuild benchmark, {', '.join(f'{job.cell.split(chr(95) * 2)[-1]} ({job.source})' for job in jobs)} at {CORNER}",
             "", f"Made by {name}, each run from an empty cache.", "",
             "Both runs search the tasks that the CI rebuild searches (s∞, h∞ and the 45° ray at every slew pair of the "
             "constraint index, each pin with several side states from its committed common origin), by ngspice alone. The "
             "wide run bisects every crossing from the wide bracket; the predicted run starts from a bracket of the committed "
             "crossing and the 0.25 ps grid step below it. CPU seconds are those of the ngspice processes, model loads included.",
             "", "| run | sessions | tasks | transients | a task | bisections | transients a bisection | predicted | missed | "
             "fell back | CPU (s) | wall (s) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for label, (searches, sessions, cpu, wall) in runs.items():
        crossings = [found for result in searches for found in result.crossings()]
        brackets = [bracket for _, bracket in crossings if bracket is not None]
        transients = sum(result.transients for result in searches)
        lines.append(f"| {label} | {sessions} | {len(searches)} | {transients} | {transients / len(searches):.1f} | "
                     f"{len(crossings)} | {sum(count for count, _ in crossings) / len(crossings):.2f} | {len(brackets)} | "
                     f"{sum(bracket.missed for bracket in brackets)} | {sum(bracket.fell_back for bracket in brackets)} | "
                     f"{cpu:.0f} | {wall:.0f} |")
    lines += ["", f"The transients a task count the settled point too. {len(wide) - len(differ)} of {len(wide)} tasks found "
              "the same s∞, h∞ and 45° point in both runs" + (f"; these differ: {', '.join(differ)}." if differ else "."), ""]
    if report:
        project.write_report(report, "\n".join(lines))
        print(f"benchmark: wrote {report}", flush=True)
    print(lines[-2], flush=True)
    return 1 if differ else 0


def solver(build=Path("build/benchmark"), report=None, skews=12):
    """CPU seconds per solver transient and per ngspice transient at the same dfxtp_1 points, one after the other in
    one run, and the solver's batch throughput. ngspice's cost a transient is the difference between a session of
    skews + 1 transients and one of 2, so the model load falls out."""
    name = characterise.run_name("benchmark solver")
    shutil.rmtree(Path(build) / "cache", ignore_errors=True)
    job = characterise.Job(CELL, CORNER, "plain")
    _, netlist, planned = characterise.plan(job, Path(build))
    task = next(task for function, arguments in planned if function is windows.run_group for task in arguments[0]
                if task.edge == "rise" and (task.clock_slew, task.data_slew) == PAIR)
    committed = characterise.read_results(Path("results") / "plain" / CORNER / f"{CELL}.csv")
    row = next(values for key, values in committed.items() if key[:4] == ("D", "rise") + PAIR)
    points = [row["s_inf_ps"] + (row["setup_window_ps"] - row["s_inf_ps"]) * (at + 0.5) / skews for at in range(skews)]
    devices = Path("build") / "devices"

    # ngspice: two sessions of the window playback deck, 2 and skews + 1 transients
    measured = {}
    for count in (1, skews):
        before = child_cpu()
        playback.session(task, "setup", points[:count], Path(build))
        measured[count] = child_cpu() - before
        print(f"benchmark: ngspice session of {count + 1} transients in {measured[count]:.1f} CPU s", flush=True)
    ngspice = (measured[skews] - measured[1]) / (skews - 1)

    # Solver: the settled point alone, then the settled point and every skew in one batch
    found = {}
    for count in (1, skews):
        before = time.process_time()
        batch.solve(task, [("setup", skew) for skew in points[:count]], devices)
        found[count] = time.process_time() - before
        print(f"benchmark: solver batch of {count + 1} transients in {found[count]:.1f} CPU s", flush=True)
    single = found[1] / 2
    batched = found[skews] / (skews + 1)
    lines = [f"# Solver benchmark, {CELL}, plain netlist, {CORNER}", "", f"Made by {name}.", "",
             f"The D rising task at clock and data slew {PAIR[0]:g}/{PAIR[1]:g} ns: the settled point and {skews} setup "
             f"skews spread from s∞ to the window's edge, simulated once by ngspice (decks/window_playback.sp) and once "
             "by the solver, one after the other in this run. ngspice's cost a transient is the difference between its "
             f"sessions of {skews + 1} and 2 transients over {skews - 1}, so the model load is left out. The solver's is "
             "its CPU time over its transients, with the batch of 2 standing for one transient at a time.", "",
             "| | CPU s a transient |", "|---|---|",
             f"| ngspice, model load left out | {ngspice:.2f} |",
             f"| ngspice session of 2, model load included | {measured[1] / 2:.2f} |",
             f"| solver, batch of 2 | {single:.2f} |",
             f"| solver, batch of {skews + 1} | {batched:.2f} |", "",
             f"The solver's batch of {skews + 1} ran {(skews + 1) / found[skews]:.2f} skews a CPU second, and one of "
             f"its transients cost as much as {batched / ngspice:.2f} ngspice transients with the model load left out. "
             "Most of a batch's time is spent once a step for all its members, so a larger batch costs less a skew."]
    text = "\n".join(lines) + "\n"
    if report is not None:
        project.write_report(Path(report), text, same=lambda body: body)
    print(text, flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onsetcontour.benchmark", description="contour search benchmark")
    parser.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    parser.add_argument("--rebuild", action="store_true",
                        help="the rebuild's searches with the wide and with predicted brackets, side by side")
    parser.add_argument("--cell", action="append", help="with --rebuild: cell name, full or short (default: dfxtp_1)")
    parser.add_argument("--workers", type=int, default=None, help="with --rebuild: parallel ngspice sessions")
    parser.add_argument("--solver", action="store_true",
                        help="CPU seconds a transient of the solver and of ngspice at the same dfxtp_1 points")
    parser.add_argument("--report", type=Path, default=None,
                        help="default: reports/NETLIST/tt_025C_1v80/contour_benchmark.md, rebuild_benchmark.md, "
                             "solver_benchmark.md or solver_brackets_benchmark.md")
    parser.add_argument("--brackets", action="store_true",
                        help="the fixed subset by ngspice alone and with solver brackets, side by side")
    arguments = parser.parse_args(argv)
    project.enter()
    root = project.root()
    if arguments.brackets:
        from .solver import brackets
        report = arguments.report or root / "reports" / arguments.netlist / CORNER / "solver_brackets_benchmark.md"
        return brackets.benchmark(arguments.netlist, root / "results", build=root / "build" / "benchmark", report=report)
    if arguments.solver:
        report = arguments.report or root / "reports" / "plain" / CORNER / "solver_benchmark.md"
        return solver(build=root / "build" / "benchmark", report=report)
    if arguments.rebuild:
        jobs = [characterise.Job(resolve(cell), CORNER, arguments.netlist) for cell in arguments.cell or [CELL]]
        report = arguments.report or root / "reports" / arguments.netlist / CORNER / "rebuild_benchmark.md"
        return rebuild(jobs, root / "results", build=root / "build" / "benchmark", report=report, workers=arguments.workers)
    report = arguments.report or root / "reports" / arguments.netlist / CORNER / "contour_benchmark.md"
    return contour(arguments.netlist, build=root / "build" / "benchmark", report=report)


if __name__ == "__main__":
    sys.exit(main())
