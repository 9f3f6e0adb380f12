"""Unseen-point playback of written constraint tables"""

import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellbook
from . import characterise, kit as kits, project, spice, windows
from .contour_check import CheckError, Segment, Session, groups, pulses, run_group
from .header import read_header
from .interpolate import InterpolationError, bilinear, holding_interval, unseen_pairs

STEP = 1e-12
REACH = 12e-12
BOUND = 3e-12
ROOT2 = math.sqrt(2)
# A read setup or hold lies within 5% or 2 ps, whichever is larger, of the equal-slack point found at its own pair
EQUAL_SHARE = 0.05
EQUAL_FLOOR = 2e-12
# First reach of a bracket placed at the committed crossings read at the pair, in 0.25 ps grid steps
PREDICTED_REACH = 8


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


def probes(pulse, time_scale, where, within=None, at=None):
    """The unseen pairs of a pulse's tables and the setup and hold read there by bilinear interpolation: every
    interval of the index, only those that hold a (clock, data) pair of within, or exactly the (clock, data) pairs
    of at."""
    tables = [table for table in (pulse.setup, pulse.hold) if table is not None]
    if not tables:
        raise CheckError(f"{where}: the pulse has no table")
    index_1, index_2 = tables[0][0], tables[0][1]
    if any(table[0] != index_1 or table[1] != index_2 for table in tables):
        raise CheckError(f"{where}: the setup and hold tables of the pulse have different indexes")
    if within is not None and at is not None:
        raise CheckError(f"{where}: pairs are chosen either by the intervals that hold them or exactly, not both")
    found = []
    try:
        if at is not None:
            pairs = [(holding_interval(index_1, clock, "clock slew", where), holding_interval(index_2, data, "data slew", where),
                      clock, data) for clock, data in dict.fromkeys(at)]
        else:
            chosen = None if within is None else {
                (holding_interval(index_1, clock, "clock slew", where), holding_interval(index_2, data, "data slew", where))
                for clock, data in within}
            pairs = [(i, j, clock, data) for i, j, clock, data in unseen_pairs(index_1, index_2, where)
                     if chosen is None or (i, j) in chosen]
        for i, j, clock, data in pairs:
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


def sessions(found_pulses, corner, source, build=Path("build"), within=None, at=None):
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
        for probe in probes(pulse, header.time_scale, where, within, at):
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
    equal: "Equal | None" = None

    @property
    def worst(self):
        """The largest offset over the side states, because the pulse must pass in each of them; None where a state
        has no reading."""
        if not self.offsets or any(value is None for value in self.offsets):
            return None
        return max(self.offsets)

    @property
    def offset_passed(self):
        return self.worst is not None and abs(self.worst) <= BOUND

    @property
    def passed(self):
        """t* within its bound, and the read setup and hold each within theirs of the equal-slack point at the pair."""
        return self.offset_passed and self.equal is not None and self.equal.passed

    @property
    def offset_problem(self):
        if self.worst is None:
            return "no fail-then-pass bracket in the sweep"
        if self.worst == math.inf:
            return f"fails over the whole sweep, so t* lies beyond +{REACH * 1e12:g} ps"
        if self.worst == -math.inf:
            return f"passes over the whole sweep, so t* lies below -{REACH * 1e12:g} ps"
        if not self.offset_passed:
            return f"t* {self.worst * 1e12:.2f} ps beyond ±{BOUND * 1e12:g} ps"
        return ""

    @property
    def problem(self):
        found = [self.offset_problem] + (["no equal-slack point was searched"] if self.equal is None else self.equal.misses)
        return "; ".join(text for text in found if text)


def verdicts(planned, results):
    grouped = {}
    for (probe, _), result in zip(planned, results, strict=True):
        grouped.setdefault(id(probe), Verdict(probe, [])).offsets.append(offset(result.segments[0]))
    return list(grouped.values())


# Equal-slack point at the pair

def equal_bound(value):
    """How far a read setup or hold may lie from the equal-slack value at its pair: 5% of it or 2 ps, whichever is
    larger."""
    return max(EQUAL_SHARE * abs(value), EQUAL_FLOOR)


@dataclass(frozen=True)
class Equal:
    """The equal-slack point (S_eq, H_eq) that the search finds at a probe's own pair, in seconds, or why there is
    none."""
    probe: Probe
    setup: float | None
    hold: float | None
    problem: str = ""

    def error(self, side):
        """The read value less the equal-slack value of one side, None where the library has no group for it."""
        read, found = (self.probe.setup, self.setup) if side == "setup" else (self.probe.hold, self.hold)
        return None if read is None or found is None else read - found

    def bound(self, side):
        found = self.setup if side == "setup" else self.hold
        return None if found is None else equal_bound(found)

    @property
    def misses(self):
        if self.problem:
            return [self.problem]
        found = []
        for side in ("setup", "hold"):
            read, value = (self.probe.setup, self.setup) if side == "setup" else (self.probe.hold, self.hold)
            if read is None:
                continue
            if value is None or not math.isfinite(value):
                found.append(f"no finite equal-slack {side} at the pair")
                continue
            error = self.error(side)
            if abs(error) > self.bound(side):
                found.append(f"{side} {error * 1e12:+.2f} ps from the equal-slack point, bound {self.bound(side) * 1e12:.2f} ps")
        return found

    @property
    def passed(self):
        return not self.problem and not self.misses


def committed_at(folder, source, corner, cell_name):
    """The job's committed limits and contour, which place the brackets of the searches at its pairs; None without a
    results folder, and an error that names a missing or garbled file."""
    if folder is None:
        return None
    return characterise.committed_crossings(characterise.Job(cell_name, corner.name, source), folder)


def _near(found, pin, edge, clock, data, state, rest=()):
    for key, value in found.items():
        if (key[0], key[1], key[4], key[5:]) == (pin, edge, state, rest) and math.isclose(key[2], clock, rel_tol=1e-6) \
                and math.isclose(key[3], data, rel_tol=1e-6):
            return value
    return None


def interpolated(committed, probe, state):
    """Brackets for the searches at a probe's pair: s_inf, h_inf and the 45 degree radius committed at the four index
    points around it, read at the pair by bilinear interpolation. A figure that one of the four lacks is searched
    from the wide bracket."""
    if committed is None:
        return None
    limits, contour = committed
    index_1, index_2, _ = probe.pulse.setup or probe.pulse.hold
    i, j = probe.interval
    clocks, datas = index_1[i:i + 2], index_2[j:j + 2]
    pin, edge = probe.pulse.pin, probe.pulse.edge

    def read(values):
        if any(value is None for row in values for value in row):
            return None
        return bilinear(clocks, datas, values, probe.clock, probe.data)

    found = [[_near(limits, pin, edge, clock, data, state.label) for data in datas] for clock in clocks]
    setup = read([[None if pair is None else pair[0] for pair in row] for row in found])
    hold = read([[None if pair is None else pair[1] for pair in row] for row in found])
    points = [[_near(contour, pin, edge, clock, data, state.label, (windows.EQUAL_SLACK, None)) for data in datas]
              for clock in clocks]
    radius = read([[point.radius if point is not None and point.status == "crossing" else None for point in row]
                   for row in points])
    if setup is None and hold is None and radius is None:
        return None
    return windows.Prediction(setup, hold, (radius,), PREDICTED_REACH, "interpolated")


def searches(probe, corner, header, netlist, committed=None):
    """The searches at a probe's own pair, one a side state: s_inf, h_inf and the 45 degree ray, which a pin with
    several side states runs later from their common origin."""
    cell = cellbook.cell(probe.pulse.cell)
    item = cell.constrained_pin(probe.pulse.pin)
    rays = () if len(item.states) > 1 else windows.EQUAL_SLACK_RAY
    return [windows.Task(cell.name, item.pin, probe.pulse.edge, probe.clock, probe.data, corner, header, netlist, False,
                         state=state, rays=rays, predicted=interpolated(committed, probe, state)) for state in item.states]


def search_key(task):
    return (task.cell, task.pin, task.edge, task.clock_slew, task.data_slew, task.state.label)


def probe_keys(probe):
    """The search keys of a probe's side states."""
    states = cellbook.cell(probe.pulse.cell).constrained_pin(probe.pulse.pin).states
    return [(probe.pulse.cell, probe.pulse.pin, probe.pulse.edge, probe.clock, probe.data, state.label) for state in states]


def equal_point(probe, results):
    """The equal-slack point at the probe's pair by the writer's own rule: the outermost 45 degree crossing over the
    pin's side states, from their common origin."""
    points = []
    for result in results:
        task = result.task
        crossing = [found for found in result.rays if found.ray.angle == windows.EQUAL_SLACK and found.ray.hold is None]
        if len(crossing) != 1:
            return Equal(probe, None, None, f"{task.name} holds {len(crossing)} 45 degree rays, not one")
        crossing = crossing[0]
        placed = crossing.status in characterise.PLACED
        points.append(characterise.ContourPoint(
            task.pin, task.edge, task.state.label, task.clock_slew, task.data_slew, windows.EQUAL_SLACK, None,
            crossing.origin, crossing.status, crossing.radius if placed else None, crossing.setup if placed else None,
            crossing.hold if placed else None))
    try:
        point = characterise.outermost(points)
    except ValueError as error:
        return Equal(probe, None, None, f"no equal-slack point at the pair: {error}")
    return Equal(probe, point.setup, point.hold)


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
             "and clock slew run in one ngspice session, each data slew with its own settled point.", "",
             "At the same pair the search deck finds s∞, h∞ and the 45° crossing from them, as it does at an index point, and "
             "the outermost crossing over the side states is the equal-slack point (S_eq, H_eq). The read setup and the read "
             f"hold must each lie within {EQUAL_SHARE * 100:g}% or {EQUAL_FLOOR * 1e12:g} ps, whichever is larger, of S_eq "
             "and H_eq. Slews are in ns, times in ps.", "",
             "| pulse | clock slew | data slew | S read | H read | t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for verdict in found:
        probe, equal = verdict.probe, verdict.equal
        figures = [None] * 4 if equal is None else [equal.setup, equal.hold, equal.error("setup"), equal.error("hold")]
        lines.append(f"| {probe.pulse.pin} {probe.pulse.edge}{', when ' + probe.pulse.when if probe.pulse.when else ''} | "
                     f"{probe.clock:.4g} | {probe.data:.4g} | {_ps(probe.setup)} | {_ps(probe.hold)} | {_ps(verdict.worst)} | "
                     + " | ".join(_ps(value) for value in figures) + " | "
                     f"{'pass' if verdict.passed else 'FAIL' + (': ' + verdict.problem if verdict.problem else '')} |")
    lines += ["", f"{passed} of {len(found)} unseen pairs pass. {transients} transients in {sessions_run} sessions, "
              f"{seconds:.0f} s.", ""]
    project.write_report(path, "\n".join(lines))
    return path


def unseen_playback(source="plain", corner_name="tt_025C_1v80", cells=None, liberty=Path("liberty"), reports=Path("reports"),
                    build=Path("build"), workers=None, edges=None, within=None, at=None, results=None):
    """Every written constraint table of the cells, played at its unseen pairs; 0 when every pair passes. edges keeps
    the pulses of those data edges, within the intervals that hold those (clock, data) pairs and at exactly those
    pairs, and a run scoped any of these ways writes no report. results, a folder of committed results, places the
    brackets of the equal-slack searches; without it they start from the wide bracket."""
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
    planned = [(path, entry) for path, found in by_cell.items() for entry in sessions(found, corner, source, build, within, at)]
    runs = groups([session for _, (_, session) in planned])

    # Search every probe's own pair, once a side state
    tasks = {}
    for path in by_cell:
        committed = committed_at(results, source, corner, path.stem)
        first_session = {}
        for owner, (probe, session) in planned:
            if owner == path:
                first_session.setdefault(id(probe), (probe, session))
        for probe, session in first_session.values():
            for task in searches(probe, corner, session.header, session.netlist, committed):
                tasks.setdefault(search_key(task), task)
    first = windows.groups(list(tasks.values()))
    played = spice.pool([(run_group, (members, build)) for members in runs]
                        + [(windows.run_group, (group, build)) for group in first], workers, label="unseen playback")
    every = [result for session in played[len(runs):] for result in session.results]
    searched = {search_key(result.task): result for result in every}

    # Rays of the pins with several side states, from their common origin
    later = characterise.common_rays(every, windows.EQUAL_SLACK_RAY)
    if later:
        crossed = [result for session in spice.pool([(windows.run_group, (group, build)) for group in later], workers,
                                                    label="unseen playback, common origin") for result in session.results]
        every += crossed
        searched |= {search_key(result.task): result for result in crossed}

    # Hand each session its own result, in the planned order
    by_session = {id(session): result for members, run in zip(runs, played[:len(runs)], strict=True)
                  for session, result in zip(members, run.results, strict=True)}
    results_found = [by_session[id(session)] for _, (_, session) in planned]

    failed = 0
    for path in by_cell:
        mine = [(entry, result) for (owner, entry), result in zip(planned, results_found) if owner == path]
        found = verdicts([entry for entry, _ in mine], [result for _, result in mine])
        for verdict in found:
            verdict.equal = equal_point(verdict.probe, [searched[key] for key in probe_keys(verdict.probe)])
        for verdict in found:
            equal = verdict.equal
            print(f"unseen playback: {verdict.probe.label}: S {_ps(verdict.probe.setup)} H {_ps(verdict.probe.hold)} ps, "
                  f"t* {_ps(verdict.worst)} ps of ±{BOUND * 1e12:g}, equal slack ({_ps(equal.setup)}, {_ps(equal.hold)}) ps: "
                  f"{'pass' if verdict.passed else 'FAIL'}{' (' + verdict.problem + ')' if verdict.problem else ''}", flush=True)
        own = [result for result in every if result.task.cell == path.stem]
        cell_runs = sum(members[0].cell == path.stem for members in runs) + len({result.session for result in own})
        transients = sum(result.transients for _, result in mine) + sum(result.transients for result in own)
        where = "scoped run, no report"
        if not (edges or within or at):
            where = report(Path(reports) / source / corner.name / f"{path.stem}.unseen.md", path.stem, source, corner,
                           path.name, found, transients, cell_runs, time.time() - started)
        passed = sum(verdict.passed for verdict in found)
        print(f"unseen playback: {path.stem}: {passed} of {len(found)} unseen pairs within ±{BOUND * 1e12:g} ps of t* and "
              f"of their equal-slack points ({where})", flush=True)
        failed += passed != len(found)
    if failed:
        print("unseen playback: FAIL", flush=True)
        return 1
    return 0
