"""Contour search benchmark"""

import argparse
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import characterise, kit, playback, project, spice, windows
from .cells import cell as cell_named
from .cells import resolve
from .header import read_header
from .solver import batch
from .solver import brackets
from .solver.brackets import benchmark as bracket_benchmark
from .spice import child_cpu

CELL = "sky130_fd_sc_hd__dfxtp_1"
# The search deck and its maximum time step before each run was cut at its last edge and stepped at 10 ps
EARLIER_DECK = ("d4a31c2", 5e-12)
REFERENCE_STEP = 1e-12
CORNER = "tt_025C_1v80"
PAIR = (0.01, 0.01)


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


def timed_searches(sessions, workers, label):
    """The search results of sessions run from an empty cache, with the CPU and wall seconds they took."""
    before, started = child_cpu(), time.time()
    found = spice.pool(sessions, workers, label=f"benchmark, {label}")
    if any(session.cached for session in found):
        raise spice.SpiceError(f"a session of the {label} came from the cache, so its time says nothing")
    searches = [result for session in found for result in session.results]
    print(f"benchmark: {label}: {characterise.bracket_summary(searches)}", flush=True)
    return searches, len(sessions), child_cpu() - before, time.time() - started


def search_points(searches):
    """s_inf, h_inf and the ray radii of each search, by the task's fields."""
    return {(result.task.cell, result.task.netlist.source, result.task.pin, result.task.state.label, result.task.edge,
             result.task.clock_slew, result.task.data_slew):
            (result.setup.limit, result.hold.limit, *(found.radius for found in result.rays)) for result in searches}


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
        runs[label] = timed_searches(sessions, workers, f"rebuild, {label}")

    # Hold the two runs to the same points
    wide, predicted = search_points(runs["wide"][0]), search_points(runs["predicted"][0])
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


def earlier_template(commit):
    """The search deck's template as the project's history holds it at commit."""
    found = subprocess.run(["git", "show", f"{commit}:decks/flop_search.sp"], capture_output=True, text=True,
                           cwd=project.root())
    if found.returncode != 0:
        raise spice.SpiceError(f"git cannot show decks/flop_search.sp at {commit}: {found.stderr.strip()}")
    return found.stdout


def model_load_cpu(job, build, repeats=3):
    """CPU seconds of an ngspice session that loads the job's models and netlist and runs nothing, the median of
    repeats sessions."""
    corner = kit.corner(job.corner)
    netlist = characterise.NETLISTS[job.source](job.cell, Path(build))
    models, files = spice.model_lines(corner.process)
    text = f"* model load\n{models}\n.include {netlist.path.resolve()}\n.control\necho \"@end\"\nquit\n.endc\n.end\n"
    measured = []
    for at in range(repeats):
        before = child_cpu()
        spice.simulate(spice.Deck("model-load", text, [netlist.path, *files]), Path(build) / "runs" / f"model-load-{at}")
        measured.append(child_cpu() - before)
    return statistics.median(measured)


def decks(jobs, results, build=Path("build/benchmark"), report=None, workers=None, earlier=EARLIER_DECK):
    """Run the rebuild's search sessions of the jobs twice from empty caches with predicted brackets, once with the
    search deck and maximum step of an earlier commit and once with today's, and report CPU seconds a transient and a
    task and the points that moved."""
    name = characterise.run_name("benchmark decks")
    commit, earlier_step = earlier
    template = earlier_template(commit)
    runs = {}
    for label, deck_values in ((f"deck of {commit}, {earlier_step * 1e12:g} ps step", (template, earlier_step)),
                               (f"this deck, {windows.TRAN_MAX_STEP * 1e12:g} ps step", ("flop_search.sp", windows.TRAN_MAX_STEP))):
        folder = Path(build) / f"decks-{len(runs)}"
        shutil.rmtree(folder / "cache", ignore_errors=True)
        sessions = []
        for job in jobs:
            sessions += [(windows.run_group, (arguments[0], folder, *deck_values))
                         for function, arguments in characterise.plan(job, folder, False, windows.EQUAL_SLACK_RAY, results,
                                                                      results)[2]
                         if function is windows.run_group and not arguments[0][0].several_states]
        runs[label] = timed_searches(sessions, workers, label)
    load = sum(model_load_cpu(job, Path(build)) for job in jobs) / len(jobs)

    # Compare the points of the two runs task by task
    (first, *_), (second, *_) = runs.values()
    before_points, after_points = search_points(first), search_points(second)
    if set(before_points) != set(after_points):
        raise spice.SpiceError("the two runs did not search the same tasks")
    moves = [abs(new - old) for key in before_points for old, new in zip(before_points[key], after_points[key])]
    moved = [move for move in moves if move > 1e-16]

    lines = [f"# Search deck benchmark, {', '.join(f'{job.cell.split(chr(95) * 2)[-1]} ({job.source})' for job in jobs)} "
             f"at {CORNER}", "", f"Made by {name}, each run from an empty cache.", "",
             "Both runs search the tasks that the CI rebuild searches (s∞, h∞ and the 45° ray at every slew pair of the "
             "constraint index), by ngspice alone, each bisection from a bracket of the committed crossing. Pins with several "
             "side states are left out, because their rays leave the committed common origin, which a limit moved by one "
             "grid step can place inside a state's own limits. The first "
             f"run renders decks/flop_search.sp as it stood at {commit} and steps at most {earlier_step * 1e12:g} ps; the "
             f"second renders today's deck, whose runs end {windows.TAIL * 1e9:g} ns after the last edge of their own "
             f"stimulus, and steps at most {windows.TRAN_MAX_STEP * 1e12:g} ps. CPU seconds are those of the ngspice "
             f"processes. A session that loads the models and the netlist and runs nothing took {load:.2f} CPU s (the "
             "median of three), and the last column leaves that load out of every session.", "",
             "| run | sessions | tasks | transients | a task | CPU (s) | wall (s) | CPU s a transient | "
             "CPU s a transient without the load |", "|---|---|---|---|---|---|---|---|---|"]
    shares = []
    for label, (searches, sessions, cpu, wall) in runs.items():
        transients = sum(result.transients for result in searches)
        shares.append((cpu - sessions * load) / transients)
        lines.append(f"| {label} | {sessions} | {len(searches)} | {transients} | {transients / len(searches):.1f} | "
                     f"{cpu:.0f} | {wall:.0f} | {cpu / transients:.3f} | {shares[-1]:.3f} |")
    lines += ["", f"A transient of today's deck took {shares[1] / shares[0]:.2f} times the CPU of the earlier one, the "
              f"model load left out. {len(moved)} of {len(moves)} s∞, h∞ and 45° points moved between the runs, by at most "
              f"{max(moved, default=0.0) * 1e12:.2f} ps. The transients a task count the settled point and the brackets "
              "that a moved point missed.", ""]
    if report:
        project.write_report(report, "\n".join(lines))
        print(f"benchmark: wrote {report}", flush=True)
    print(lines[-2], flush=True)
    return 1 if max(moved, default=0.0) > windows.LIMIT_RESOLUTION + 1e-16 else 0


RUSAGE = {"load": "Netlist loading time", "analysis": "Total analysis time (seconds)", "elapsed": "Total elapsed time (seconds)",
          "iterations": "Total iterations", "transient_iterations": "Transient iterations", "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints", "matrix_load": "Matrix load time", "factor": "Matrix factor time",
          "solve": "Matrix solve time"}


def rusage(text):
    """The figures of ngspice's `rusage all` printout, each of RUSAGE, refused where one is missing."""
    found = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not match:
            raise spice.SpiceError(f"ngspice printed no '{label}' line, so the profile is incomplete")
        found[key] = float(match[1])
    return found


def runs_of(points):
    """Each run's time points from one wrdata file of every run, split where time starts again at zero."""
    runs, current = [], []
    for time_point in points:
        if current and time_point <= current[-1]:
            runs.append(current)
            current = []
        current.append(time_point)
    return runs + ([current] if current else [])


def profile(build=Path("build/benchmark"), report=None, earlier=EARLIER_DECK, clock=0.01, edge="rise"):
    """Where the CPU of one rebuild search session goes, with the earlier and today's deck, and today's at a far finer
    step: ngspice's own account of the model load, the analysis and its matrix work, the Newton iterations, the accepted
    and rejected time points, and the simulated span of each run, and how far the points moved against the finest run."""
    name = characterise.run_name("benchmark profile")
    job = characterise.Job(CELL, CORNER, "plain")
    commit, earlier_step = earlier
    planned = characterise.plan(job, Path(build), False, windows.EQUAL_SLACK_RAY, project.root() / "results",
                                project.root() / "results")[2]
    tasks = next(arguments[0] for function, arguments in planned if function is windows.run_group
                 and (arguments[0][0].edge, arguments[0][0].clock_slew) == (edge, clock))
    rows = []
    found_points = []
    for label, template, step in ((f"deck of {commit}, {earlier_step * 1e12:g} ps", earlier_template(commit), earlier_step),
                                  (f"this deck, {windows.TRAN_MAX_STEP * 1e12:g} ps", "flop_search.sp", windows.TRAN_MAX_STEP),
                                  (f"this deck, {REFERENCE_STEP * 1e12:g} ps", "flop_search.sp", REFERENCE_STEP)):
        deck = windows.deck(tasks, template, step)
        folder = Path(build) / "profile" / f"deck-{len(rows)}"
        shutil.rmtree(folder, ignore_errors=True)
        points_file = (folder / "points.txt").resolve()

        # Append every run's saved time points to one file, whose last point of a run is its end
        text = re.sub(r"^(\s*)(tran 1p .*)$", rf"\1\2\n\1wrdata {points_file} v(out)", deck.text, flags=re.M)
        text = text.replace("\n.control\n", "\n.control\nset appendwrite\nset wr_singlescale\n", 1)
        text = text.replace('echo "@end"\nquit', 'echo "@end"\nrusage all\nquit')
        before = child_cpu()
        printed = spice.simulate(spice.Deck(deck.name, text, deck.includes), folder)
        cpu = child_cpu() - before
        found_points.append(search_points([windows.judge(task, part) for task, part in zip(tasks, windows.split(tasks, printed))]))
        figures = rusage((folder / f"{deck.name}.log").read_text())
        runs = runs_of([float(line.split()[0]) for line in points_file.read_text().splitlines() if line.strip()])
        transients = sum(1 for line in (folder / f"{deck.name}.log").read_text().splitlines() if line.startswith("@pt "))
        if len(runs) != transients:
            raise spice.SpiceError(f"{deck.name}: {len(runs)} runs wrote time points, {transients} printed a point")
        rows.append((label, transients, cpu, figures, sum(run[-1] for run in runs)))
        print(f"benchmark: profile, {label}: {transients} transients, {cpu:.1f} CPU s", flush=True)

    lines = [f"# Search session profile, {CELL.split('__')[-1]} (plain) at {CORNER}", "", f"Made by {name}.", "",
             f"One session of the CI rebuild (D {edge}, clock slew {clock:g} ns, every data slew of the constraint index, s∞, "
             f"h∞ and the 45° ray from brackets of the committed crossings) is run with the search deck of {commit}, with "
             f"today's, and with today's at a {REFERENCE_STEP * 1e12:g} ps maximum step. Each copy writes the time points that every run saves and prints ngspice's `rusage all` at its "
             "end. Times are ngspice's own account in seconds. The operating points are the iterations "
             "that are not the transients', and the control script (loop, alter, meas and echo) is the elapsed time "
             "less the load and the analyses.", "",
             "| figure | " + " | ".join(label for label, *_ in rows) + " |", "|---|" + "---|" * len(rows)]

    # Give each figure of the profile a row, one column a run
    figures_of = [
        ("transients", lambda count, cpu, found, span: f"{count}"),
        ("CPU s of the session", lambda count, cpu, found, span: f"{cpu:.2f}"),
        ("model and netlist load (s)", lambda count, cpu, found, span: f"{found['load']:.2f}"),
        ("analyses (s)", lambda count, cpu, found, span: f"{found['analysis']:.2f}"),
        ("of which device evaluation and matrix load (s)", lambda count, cpu, found, span: f"{found['matrix_load']:.2f}"),
        ("of which matrix factor and solve (s)", lambda count, cpu, found, span: f"{found['factor'] + found['solve']:.2f}"),
        ("control script and measures (s)",
         lambda count, cpu, found, span: f"{found['elapsed'] - found['load'] - found['analysis']:.2f}"),
        ("simulated ns a transient", lambda count, cpu, found, span: f"{span * 1e9 / count:.2f}"),
        ("accepted time points a transient", lambda count, cpu, found, span: f"{found['accepted'] / count:.0f}"),
        ("rejected time points a transient", lambda count, cpu, found, span: f"{found['rejected'] / count:.0f}"),
        ("Newton iterations a transient", lambda count, cpu, found, span: f"{found['transient_iterations'] / count:.0f}"),
        ("operating point iterations a transient",
         lambda count, cpu, found, span: f"{(found['iterations'] - found['transient_iterations']) / count:.0f}"),
        ("analysis s a transient", lambda count, cpu, found, span: f"{found['analysis'] / count:.3f}"),
    ]
    for title, value in figures_of:
        lines.append(f"| {title} | " + " | ".join(value(*run[1:]) for run in rows) + " |")
    (_, first_count, _, first, _), (_, second_count, _, second, _), _ = rows
    finest = found_points[-1]
    moves = [[abs(value - reference) for key, points in found.items() for value, reference in zip(points, finest[key])]
             for found in found_points[:-1]]
    lines += ["", "Against the run at the finest step, the s∞, h∞ and 45° points of the session moved as follows (each is a "
              "whole number of 0.25 ps grid steps).", "", "| run | points | moved | largest move (ps) |", "|---|---|---|---|"]
    lines += [f"| {label} | {len(moved)} | {sum(move > 1e-16 for move in moved)} | {max(moved) * 1e12:.2f} |"
              for (label, *_), moved in zip(rows, moves)]
    lines += ["", f"An analysis took {second['analysis'] / second_count / (first['analysis'] / first_count):.2f} times as "
              f"long with today's deck, and {second['transient_iterations'] / second_count / (first['transient_iterations'] / first_count):.2f} "
              "times as many Newton iterations.", ""]
    text = "\n".join(lines)
    if report:
        project.write_report(report, text)
        print(f"benchmark: wrote {report}", flush=True)
    print(text, flush=True)
    return 0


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
    parser.add_argument("--decks", action="store_true",
                        help="the rebuild's searches with the search deck of an earlier commit and with today's, side by side")
    parser.add_argument("--profile", action="store_true",
                        help="where the CPU of one rebuild search session of dfxtp_1 goes, with the earlier and today's deck")
    parser.add_argument("--cell", action="append", help="with --rebuild or --decks: cell name, full or short (default: dfxtp_1)")
    parser.add_argument("--workers", type=int, default=None, help="with --rebuild: parallel ngspice sessions")
    parser.add_argument("--solver", action="store_true",
                        help="CPU seconds a transient of the solver and of ngspice at the same dfxtp_1 points")
    parser.add_argument("--report", type=Path, default=None,
                        help="default: reports/NETLIST/tt_025C_1v80/contour_benchmark.md, rebuild_benchmark.md, "
                             "solver_benchmark.md or solver_brackets_benchmark.md")
    parser.add_argument("--brackets", action="store_true",
                        help="the fixed subset by ngspice alone and with solver brackets, side by side")
    parser.add_argument("--sources", action="store_true",
                        help="ngspice alone, solver brackets and neighbouring-slew brackets side by side at --corner "
                             "(default ss_n40C_1v60), on --workers (default 2); report "
                             "reports/NETLIST/CORNER/bracket_sources_benchmark.md")
    parser.add_argument("--corner", default=None, help="with --sources: the corner (default ss_n40C_1v60)")
    arguments = parser.parse_args(argv)
    project.enter()
    root = project.root()
    if arguments.sources:
        corner = arguments.corner or brackets.COLD
        kit.corner(corner)
        report = arguments.report or root / "reports" / arguments.netlist / corner / "bracket_sources_benchmark.md"
        return brackets.sources_benchmark(arguments.netlist, corner, root / "results",
                                          build=root / "build" / "benchmark" / f"sources-{arguments.netlist}",
                                          report=report, workers=arguments.workers or 2)
    if arguments.corner is not None:
        raise ValueError("--corner goes with --sources only")
    if arguments.brackets:
        report = arguments.report or root / "reports" / arguments.netlist / CORNER / "solver_brackets_benchmark.md"
        return bracket_benchmark(arguments.netlist, root / "results", build=root / "build" / "benchmark", report=report)
    if arguments.solver:
        report = arguments.report or root / "reports" / "plain" / CORNER / "solver_benchmark.md"
        return solver(build=root / "build" / "benchmark", report=report)
    if arguments.profile:
        report = arguments.report or root / "reports" / "plain" / CORNER / "search_profile.md"
        return profile(build=root / "build" / "benchmark", report=report)
    if arguments.decks:
        jobs = [characterise.Job(resolve(cell), CORNER, arguments.netlist) for cell in arguments.cell or [CELL]]
        report = arguments.report or root / "reports" / arguments.netlist / CORNER / "deck_benchmark.md"
        return decks(jobs, root / "results", build=root / "build" / "benchmark", report=report, workers=arguments.workers)
    if arguments.rebuild:
        jobs = [characterise.Job(resolve(cell), CORNER, arguments.netlist) for cell in arguments.cell or [CELL]]
        report = arguments.report or root / "reports" / arguments.netlist / CORNER / "rebuild_benchmark.md"
        return rebuild(jobs, root / "results", build=root / "build" / "benchmark", report=report, workers=arguments.workers)
    report = arguments.report or root / "reports" / arguments.netlist / CORNER / "contour_benchmark.md"
    return contour(arguments.netlist, build=root / "build" / "benchmark", report=report)


if __name__ == "__main__":
    sys.exit(main())
