"""Contour search benchmark"""

import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

from . import characterise, kit, project, spice, windows
from .cells import cell as cell_named
from .header import read_header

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onsetcontour.benchmark", description="contour search benchmark")
    parser.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    parser.add_argument("--report", type=Path, default=None, help="default: reports/NETLIST/tt_025C_1v80/contour_benchmark.md")
    arguments = parser.parse_args(argv)
    root = project.root()
    report = arguments.report or root / "reports" / arguments.netlist / CORNER / "contour_benchmark.md"
    return contour(arguments.netlist, build=root / "build" / "benchmark", report=report)


if __name__ == "__main__":
    sys.exit(main())
