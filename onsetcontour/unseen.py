"""Unseen-point playback of written constraint tables"""

import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellbook
from . import characterise, kit as kits, project, spice
from .contour_check import CheckError, Segment, Session, groups, pulses, run_group
from .header import read_header
from .interpolate import InterpolationError, bilinear, holding_interval, unseen_pairs

STEP = 1e-12
REACH = 12e-12
BOUND = 3e-12
ROOT2 = math.sqrt(2)


@dataclass(frozen=True)
class Probe:
    """One slew pair inside an interval of a pulse's index, with the setup and hold read there (seconds, None where
    the library has no group for that side)."""
    pulse: object
    interval: tuple
    clock: float
    data: float
    setup: float | None
    hold: float | None

    @property
    def label(self):
        kinds = " and ".join(kind for kind, value in (("setup", self.setup), ("hold", self.hold)) if value is not None)
        return (f"{self.pulse.cell.split('__')[-1]} {self.pulse.pin} {self.pulse.edge} pulse ({kinds}"
                f"{', when ' + self.pulse.when if self.pulse.when else ''}) at {self.clock:.4g}/{self.data:.4g}")


def probes(pulse, time_scale, where, within=None):
    """The unseen pairs of a pulse's tables and the setup and hold read there by bilinear interpolation: every
    interval of the index, or only those that hold a (clock, data) pair of within."""
    tables = [table for table in (pulse.setup, pulse.hold) if table is not None]
    if not tables:
        raise CheckError(f"{where}: the pulse has no table")
    index_1, index_2 = tables[0][0], tables[0][1]
    if any(table[0] != index_1 or table[1] != index_2 for table in tables):
        raise CheckError(f"{where}: the setup and hold tables of the pulse have different indexes")
    found = []
    try:
        chosen = None if within is None else {
            (holding_interval(index_1, clock, "clock slew", where), holding_interval(index_2, data, "data slew", where))
            for clock, data in within}
        for i, j, clock, data in unseen_pairs(index_1, index_2, where):
            if chosen is not None and (i, j) not in chosen:
                continue
            values = [None if table is None else bilinear(*table, clock, data, where) * time_scale
                      for table in (pulse.setup, pulse.hold)]
            found.append(Probe(pulse, (i, j), clock, data, *values))
    except InterpolationError as error:
        raise CheckError(str(error)) from None
    return found


def line(probe):
    """The 45 degree line through the read point, (S + t, H + t) for t every STEP over +-REACH; the radius along
    the line is t times the square root of two."""
    steps = round(REACH / STEP)
    return Segment("45 degree line", (probe.setup, probe.hold), 45.0,
                   tuple(step * STEP * ROOT2 for step in range(-steps, steps + 1)), True)


def sessions(found_pulses, corner, source, build=Path("build"), within=None):
    """A session per unseen pair, pulse and side state. Those that differ only in data slew share one ngspice run."""
    planned = []
    for pulse in found_pulses:
        cell = cellbook.cell(pulse.cell)
        if pulse.related != cell.clock:
            raise CheckError(f"{pulse.cell} {pulse.pin}: related_pin {pulse.related} is not the clock {cell.clock}")
        if pulse.active != cell.active:
            raise CheckError(f"{pulse.cell} {pulse.pin}: the tables name the clock's {pulse.active} edge, "
                             f"the cell captures on its {cell.active} edge")
        header = read_header("sky130hd", corner.name, pulse.cell)
        netlist = characterise.NETLISTS[source](pulse.cell, Path(build))
        where = f"{pulse.cell} {pulse.pin} {pulse.edge} pulse"
        for probe in probes(pulse, header.time_scale, where, within):
            for state in cell.constrained_pin(pulse.pin).states:
                planned.append((probe, Session("unseen", pulse.cell, pulse.pin, pulse.edge, state, probe.clock, probe.data,
                                               corner, header, netlist, pulse.active, (line(probe),))))
    return planned


def offset(found):
    """Where pass begins along the line in one side state, in seconds of t: +inf where every point of the sweep
    fails, -inf where every point passes, and None where the sweep holds no fail-then-pass bracket otherwise."""
    if found.status == "crossing":
        # Round to the femtosecond, because t* moves in steps of 0.125 ps and a point exactly on the bound
        # would otherwise fall either side of it by the last bit of the square root of two
        return round(found.radius / ROOT2, 15)
    samples = found.samples[:len(found.segment.radii)]
    if samples and all(not sample.passes for sample in samples):
        return math.inf
    if samples and all(sample.passes for sample in samples):
        return -math.inf
    return None


@dataclass
class Verdict:
    probe: Probe
    offsets: list

    @property
    def worst(self):
        """The largest offset over the side states, because the pulse must pass in each of them; None where a state
        has no reading."""
        if not self.offsets or any(value is None for value in self.offsets):
            return None
        return max(self.offsets)

    @property
    def passed(self):
        return self.worst is not None and abs(self.worst) <= BOUND

    @property
    def problem(self):
        if self.worst is None:
            return "no fail-then-pass bracket in the sweep"
        if self.worst == math.inf:
            return f"fails over the whole sweep, so t* lies beyond +{REACH * 1e12:g} ps"
        if self.worst == -math.inf:
            return f"passes over the whole sweep, so t* lies below -{REACH * 1e12:g} ps"
        return ""


def verdicts(planned, results):
    grouped = {}
    for (probe, _), result in zip(planned, results, strict=True):
        grouped.setdefault(id(probe), Verdict(probe, [])).offsets.append(offset(result.segments[0]))
    return list(grouped.values())


def _ps(value):
    return "n/a" if value is None or math.isinf(value) else f"{value * 1e12:.2f}"


def report(path, cell_name, source, corner, library, found, transients, sessions_run, seconds):
    passed = sum(verdict.passed for verdict in found)
    lines = [f"# Unseen-point playback, {cell_name} at {corner.name}, {source} netlist", "",
             f"Made by {characterise.run_name('check unseen')}, from {library}.", "",
             "Each constraint pulse is read at one slew pair inside every interval of its index, the geometric mean of the "
             "interval's ends on each axis, by bilinear interpolation of the written setup and hold. ngspice then runs the "
             f"pulse along the 45° line (S + t, H + t), every {STEP * 1e12:g} ps of t over ±{REACH * 1e12:g} ps, and bisects to "
             "0.25 ps along the line between the last failing and the first passing point. t* is where pass begins, the "
             f"largest over the pin's side states. The bound is |t*| ≤ {BOUND * 1e12:g} ps. The pairs of one pulse, side state "
             "and clock slew run in one ngspice session, each data slew with its own settled point. Slews are in ns, times "
             "in ps.", "",
             "| pulse | clock slew | data slew | S read | H read | t* | verdict |", "|---|---|---|---|---|---|---|"]
    for verdict in found:
        probe = verdict.probe
        lines.append(f"| {probe.pulse.pin} {probe.pulse.edge}{', when ' + probe.pulse.when if probe.pulse.when else ''} | "
                     f"{probe.clock:.4g} | {probe.data:.4g} | {_ps(probe.setup)} | {_ps(probe.hold)} | {_ps(verdict.worst)} | "
                     f"{'pass' if verdict.passed else 'FAIL' + (': ' + verdict.problem if verdict.problem else '')} |")
    lines += ["", f"{passed} of {len(found)} unseen pairs pass. {transients} transients in {sessions_run} sessions, "
              f"{seconds:.0f} s.", ""]
    project.write_report(path, "\n".join(lines))
    return path


def unseen_playback(source="plain", corner_name="tt_025C_1v80", cells=None, liberty=Path("liberty"), reports=Path("reports"),
                    build=Path("build"), workers=None, edges=None, within=None):
    """Every written constraint table of the cells, played at its unseen pairs; 0 when every pair passes. edges keeps
    the pulses of those data edges and within the intervals that hold those (clock, data) pairs, and a run scoped
    either way writes no report."""
    started = time.time()
    corner = kits.corner(corner_name)
    folder = Path(liberty) / source / corner.name
    paths = [folder / f"{cell}.lib" for cell in cells] if cells else sorted(
        path for path in folder.glob("*.lib") if path.name != "header.lib")
    if not paths:
        raise CheckError(f"{folder} holds no cell library to play back")
    by_cell = {}
    for path in paths:
        found = [pulse for pulse in pulses(path) if pulse.cell == path.stem]
        if not found:
            raise CheckError(f"{path} holds no setup or hold group of {path.stem}")
        if edges:
            found = [pulse for pulse in found if pulse.edge in edges]
            if not found:
                raise CheckError(f"{path} holds no {' or '.join(edges)} data pulse of {path.stem}")
        by_cell[path] = found
    planned = [(path, entry) for path, found in by_cell.items() for entry in sessions(found, corner, source, build, within)]
    runs = groups([session for _, (_, session) in planned])
    played = spice.pool([(run_group, (members, build)) for members in runs], workers, label="unseen playback")

    # Hand each session its own result, in the planned order
    by_session = {id(session): result for members, run in zip(runs, played, strict=True)
                  for session, result in zip(members, run.results, strict=True)}
    results = [by_session[id(session)] for _, (_, session) in planned]

    failed = 0
    for path in by_cell:
        mine = [(entry, result) for (owner, entry), result in zip(planned, results) if owner == path]
        cell_runs = sum(members[0].cell == path.stem for members in runs)
        found = verdicts([entry for entry, _ in mine], [result for _, result in mine])
        for verdict in found:
            print(f"unseen playback: {verdict.probe.label}: S {_ps(verdict.probe.setup)} H {_ps(verdict.probe.hold)} ps, "
                  f"t* {_ps(verdict.worst)} ps of ±{BOUND * 1e12:g}: {'pass' if verdict.passed else 'FAIL'}"
                  f"{' (' + verdict.problem + ')' if verdict.problem else ''}", flush=True)
        where = "scoped run, no report"
        if not (edges or within):
            where = report(Path(reports) / source / corner.name / f"{path.stem}.unseen.md", path.stem, source, corner,
                           path.name, found, sum(result.transients for _, result in mine), cell_runs, time.time() - started)
        passed = sum(verdict.passed for verdict in found)
        print(f"unseen playback: {path.stem}: {passed} of {len(found)} unseen pairs within ±{BOUND * 1e12:g} ps ({where})",
              flush=True)
        failed += passed != len(found)
    if failed:
        print("unseen playback: FAIL", flush=True)
        return 1
    return 0
