"""Skews of one task in one solver batch"""

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as cellbook
from .. import windows
from ..spice import SENTINEL
from . import circuit as circuits
from . import transient
from .circuit import SolverError

# How long a settled output is watched after both its settling and its member's last input corner
SETTLED_SPAN = 0.1e-9
# A failing member is watched to this many times the delay limit, so that a late delay still places the crossing
LATE = 1.3
# A member starts from a shared run's point no further than this before its own first corner
LANDING = 10e-12


@dataclass
class Outcome:
    """One skew as the solver saw it, judged by the plan's pass rule against the solver's own settled delay."""
    side: str
    skew: float
    delay: float
    settle: float
    extreme: float
    captures: bool = False
    passes: bool = False


@dataclass
class Batch:
    """What one batch gave: the settled delay, each point's outcome, and the work it took."""
    name: str
    d_inf: float
    outcomes: list
    members: int
    steps: int
    iterations: int
    seconds: float
    problems: list = field(default_factory=list)

    def summary(self):
        return (f"{self.members} solver transients, {self.steps} steps, {self.iterations} Newton iterations in "
                f"{self.seconds:.1f} s")


def check_task(task):
    """Refuse a task whose stimulus the solver does not build: a cell other than a flip-flop, or side inputs."""
    cell = cellbook.cell(task.cell)
    if cell.kind != "flop" or task.state.sides or task.state.preset:
        raise SolverError(f"{task.name}: the solver drives the clock and data of a flip-flop alone so far")
    return cell


def task_circuit(task, points, devices):
    """The circuit of a task with the clock and one data pulse per (side, skew) point as batch members."""
    cell = check_task(task)
    shape = windows.geometry(task.header, task.clock_slew, task.data_slew, task.edge, cell.active)
    sources = [circuits.clock_source(shape, task.corner.vdd, len(points), cell.active),
               circuits.data_source(shape, task.corner.vdd, task.edge, points)]
    return circuits.build(task.netlist, cell, task.corner, devices, task.pin, task.load, sources), shape


def measure(task, shape, times, output, edge=None):
    """Delay, settle time and extreme of one output wave, as the search decks measure them from the active clock
    edge (edge, where a ray point moved it; the task's own otherwise); SENTINEL where a crossing is missing."""
    levels = task.thresholds
    rising = task.outcome == "rise"
    edge = shape.tc if edge is None else edge
    start = edge - shape.clock_lead
    crossed = transient.crossing(times, output, levels["out"], rising, start)
    settled = transient.crossing(times, output, levels["settle"], rising, start)
    delay = SENTINEL if crossed is None else crossed - edge
    if settled is None:
        return delay, SENTINEL, SENTINEL
    after = output[np.searchsorted(times, settled):]
    extreme = float(after.min() if rising else after.max()) if after.size else SENTINEL
    return delay, settled, extreme


def run_circuit(circuit, members, t_end, heads=None, watch=None):
    """Output waves of every member. Each member starts from a shared run at the last accepted point before its own
    stimulus leaves that run's. The shared runs are those of heads, carried on where a member needs more of them,
    and where heads is None, one run of the stimulus that every member shares."""
    if heads is None:
        # Members that differ from time zero settle each on their own
        if min(circuits.common_until(source) for source in circuit.sources) <= 0:
            waves, _ = transient.run(circuit, members, t_end, watch=watch)
            return list(waves.times), list(waves.outputs), int(waves.steps.sum()), int(waves.iterations.sum())
        heads = Heads()
        heads.add(shared_prefix(circuit))
    start, head_times, head_outputs, head_steps, head_iterations = heads.starts(circuit, t_end)
    waves, _ = transient.run(circuit, members, t_end, start, watch=watch)
    times = [np.concatenate([before, moments]) for before, moments in zip(head_times, waves.times)]
    outputs = [np.concatenate([before, values]) for before, values in zip(head_outputs, waves.outputs)]
    return times, outputs, head_steps + int(waves.steps.sum()), head_iterations + int(waves.iterations.sum())


def shared_prefix(circuit):
    """The circuit's sources cut to what every member shares: a source on which the members differ keeps the first
    member's corners up to its common time and stands level after it, as one-member sources."""
    found = []
    for source in circuit.sources:
        times, levels = source.times[0], source.levels[0]
        until = circuits.common_until(source)
        if until < np.inf:
            kept = times < until
            times = np.append(times[kept], until)
            levels = np.append(levels[kept], np.interp(until, source.times[0], source.levels[0]))
        found.append(circuits.Source(source.node, times[None], levels[None]))
    return found


def departures(prefix, sources):
    """For each member of sources, the last moment up to which every one of its waves follows the one-member prefix
    sources; both are piecewise linear, so they part at the last corner at which they still agree."""
    members = len(sources[0].times)
    found = np.full(members, np.inf)
    for mine, theirs in zip(prefix, sources):
        if mine.node != theirs.node:
            return np.zeros(members)
        for member, (times, levels) in enumerate(zip(theirs.times, theirs.levels)):
            moments = np.union1d(mine.times[0], times)
            apart = ~np.isclose(np.interp(moments, mine.times[0], mine.levels[0]), np.interp(moments, times, levels),
                                rtol=0, atol=1e-9)
            if apart.any():
                first = int(np.argmax(apart))
                found[member] = min(found[member], moments[first - 1] if first else 0.0)
    return found


@dataclass
class Head:
    """One shared run: its stimulus, its input levels at time zero, and the state at every accepted point once it
    has started."""
    sources: list
    levels: tuple
    states: list = field(default_factory=list)


class Heads:
    """Shared runs of one task's batches, each of a stimulus that members follow up to their own first corners,
    kept so that each member simulates only what is its own. A run is carried further when a later member follows
    it for longer."""

    def __init__(self):
        self.runs = []
        self.points = {}
        self.steps = self.iterations = 0

    def add(self, sources):
        """A shared run of one-member sources, started from the operating point of their levels at time zero, which
        is settled once for every run that starts from the same levels."""
        levels = tuple(float(source.levels[0][0]) for source in sources)
        self.runs.append(Head(list(sources), levels))

    def _single(self, circuit, sources):
        return circuits.Circuit(circuit.name, circuit.vdd, circuit.nodes, circuit.driven, circuit.kinds, circuit.linear,
                                circuit.output, sources)

    def starts(self, circuit, t_end):
        """Each member's start (time, voltages, currents, charges) at the last accepted point at or before the moment
        its stimulus leaves the shared run it follows longest, each member's output wave before that point, and the
        steps and iterations that carrying the shared runs on took."""
        if not self.runs:
            raise SolverError(f"{circuit.name}: no shared run to start the batch from")
        parting = np.array([departures(head.sources, circuit.sources) for head in self.runs])
        chosen = np.argmax(parting, axis=0)
        for member, place in enumerate(chosen):
            levels = tuple(float(source.levels[member][0]) for source in circuit.sources)
            if levels != self.runs[place].levels:
                raise SolverError(f"{circuit.name}: member {member} starts at input levels {levels} V, which no shared "
                                  "run starts from")
        reach = np.minimum(parting[chosen, np.arange(parting.shape[1])], t_end)
        steps = iterations = 0
        for place, head in enumerate(self.runs):
            mine = reach[chosen == place]
            if not mine.size:
                continue
            single = self._single(circuit, head.sources)
            if not head.states:
                if head.levels not in self.points:
                    self.points[head.levels] = transient.settle(transient.Equations(single), 1)
                head.states.append((0.0, *(part[0] for part in self.points[head.levels])))
            if head.states[-1][0] < mine.max() * (1 - 1e-12):
                waves, states = transient.run(single, 1, mine.max(), tuple(np.array([part]) for part in head.states[-1]),
                                              keep=True)
                head.states += states[1:]
                steps += int(waves.steps.sum())
                iterations += int(waves.iterations.sum())

            # Land the shared run on each member's parting, so that no member starts a quiet step early
            for until in np.unique(mine):
                moments = np.array([state[0] for state in head.states])
                at = int(np.searchsorted(moments, until * (1 + 1e-12), side="right")) - 1
                if until - moments[at] <= LANDING:
                    continue
                waves, states = transient.run(single, 1, until, tuple(np.array([part]) for part in head.states[at]),
                                              keep=True)
                head.states[at + 1:at + 1] = states[1:]
                steps += int(waves.steps.sum())
                iterations += int(waves.iterations.sum())
        self.steps += steps
        self.iterations += iterations

        # Start each member at the last shared point at or before its own parting
        parts, before_times, before_outputs = [], [], []
        for member, (place, until) in enumerate(zip(chosen, reach)):
            states = self.runs[place].states
            moments = np.array([state[0] for state in states])
            at = int(np.searchsorted(moments, until * (1 + 1e-12), side="right")) - 1
            parts.append(states[at])
            before_times.append(moments[:at])
            before_outputs.append(np.array([state[1][circuit.output] for state in states[:at]]))
        start = tuple(np.array([part[index] for part in parts]) for index in range(4))
        return start, before_times, before_outputs, steps, iterations


class Watch:
    """Ends each member of a batch once the pass rule's verdict on it can no longer change: once its output crosses
    the delay threshold past the delay limit, when it has not crossed by LATE times the limit after the active clock
    edge, or when it has settled and a span has passed since both its settling and its last input corner."""

    def __init__(self, task, shape, edges, lasts, limit):
        levels = task.thresholds
        self.rising = task.outcome == "rise"
        self.out, self.settle = levels["out"], levels["settle"]
        self.edges, self.lasts = np.asarray(edges, dtype=float), np.asarray(lasts, dtype=float)
        self.starts = self.edges - shape.clock_lead
        self.limit = limit
        members = len(self.edges)
        self.previous = np.full(members, np.nan)
        self.moments = np.full(members, np.nan)
        self.crossed = np.full(members, np.nan)
        self.settled = np.full(members, np.nan)

    def _crossing(self, before, after, earlier, now, level):
        """Where each member's step from (earlier, before) to (now, after) crosses a level in the output's sense, by
        linear interpolation as the measure takes it, and NaN where it does not."""
        crosses = (before < level) & (after >= level) if self.rising else (before > level) & (after <= level)
        with np.errstate(divide="ignore", invalid="ignore"):
            moment = earlier + (level - before) / (after - before) * (now - earlier)
        return np.where(crosses, np.maximum(moment, self.starts_of), np.nan)

    def update(self, place, now, values):
        before, earlier = self.previous[place], self.moments[place]
        self.starts_of = self.starts[place]
        watching = now > self.starts[place]
        for found, level in ((self.crossed, self.out), (self.settled, self.settle)):
            moment = self._crossing(before, values, earlier, now, level)
            new = watching & np.isnan(found[place]) & ~np.isnan(moment)
            found[place[new]] = moment[new]
        self.previous[place] = values
        self.moments[place] = now
        finished = np.zeros(len(self.edges), dtype=bool)
        crossing = self.crossed[place]
        late = self.edges[place] + self.limit
        failed = np.where(np.isnan(crossing), now > self.edges[place] + LATE * self.limit, crossing > late)
        done = now >= np.maximum(self.settled[place], self.lasts[place]) + SETTLED_SPAN
        finished[place] = failed | done
        return finished


def last_corners(circuit, t_end):
    """Each member's last input corner before t_end."""
    found = np.zeros(len(circuit.sources[0].times))
    for source in circuit.sources:
        inside = np.where(source.times < t_end, source.times, 0.0)
        found = np.maximum(found, inside.max(axis=1))
    return found


def run_points(task, points, devices, t_end=None):
    """Output waves of every (side, skew) point, with the shape of the task."""
    circuit, shape = task_circuit(task, points, devices)
    times, outputs, steps, iterations = run_circuit(circuit, len(points), shape.t_end if t_end is None else t_end)
    return shape, times, outputs, steps, iterations


def solve(task, points, devices=Path("build/devices")):
    """The settled point and every (side, skew) point of a flip-flop task in one batch, judged by the pass rule with
    the solver's own settled delay."""
    started = time.time()
    rises = task.outcome == "rise"
    band = task.thresholds["band"]
    shape, times, outputs, steps, iterations = run_points(task, [("settled", 0.0), *points], devices)
    d_inf, settle, extreme = measure(task, shape, times[0], outputs[0])
    captured, _, _ = windows.verdicts(0, d_inf, settle, extreme, band, rises, d_inf, np.inf, 0.0)
    name = f"{task.name}-solver"
    if not captured:
        raise SolverError(f"{name}: the settled point does not capture under the solver")
    limit = (1 + task.header.degrade_pct / 100) * d_inf
    outcomes = []
    for (side, skew), moments, output in zip(points, times[1:], outputs[1:]):
        delay, settle, extreme = measure(task, shape, moments, output)
        captures, passes, _ = windows.verdicts(1, delay, settle, extreme, band, rises, d_inf, limit, 0.0)
        outcomes.append(Outcome(side, skew, delay, settle, extreme, captures, passes))
    return Batch(name, d_inf, outcomes, len(points) + 1, steps, iterations, time.time() - started)
