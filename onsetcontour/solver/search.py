"""The solver's own search of a task's limits and ray crossings, which places ngspice's narrow brackets"""

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import windows
from ..windows import LIMIT_RESOLUTION, RAY_DOUBLINGS
from . import batch
from . import circuit as circuits
from ..spice import SENTINEL
from .circuit import SolverError

# A search's first round: grid skews at these multiples of LADDER_UNIT either side of the clock edge for a limit,
# and past the vanished pulse for a ray, because crossings gather near the clock edge at every slew
LADDER = (0, 1, 3, 9, 27, 81, 243, 729, 2187)
LADDER_UNIT = 2e-12
# Later rounds: grid steps around the crossing that the push-out predicts, and points that split the bracket evenly
FAN = (0, -1, 1, -4, 4)
SPLITS = 2
# Rounds after the first, by count
MAX_ROUNDS = 12


def step_of(value):
    """The grid step at or below a skew, as the deck's bisection takes it."""
    return math.floor(value / LIMIT_RESOLUTION + 0.001)


def step_above(value):
    return math.floor(value / LIMIT_RESOLUTION + 0.5)


@dataclass
class Search:
    """One search of the solver on the 0.25 ps grid between a failing lower end and a passing upper end. Each round
    asks for a few grid skews inside the bracket: where two passing points show push-out, around the skew at which
    the push-out reaches the limit, and otherwise spread over the bracket."""
    name: str
    low: float
    high: float
    low_passes: bool | None = None
    high_passes: bool | None = None
    span: float = 0.0
    floor: float | None = None
    doublings: int = 0
    problem: str = ""
    centre: float = 0.0
    delays: dict = field(default_factory=dict)
    rounds: int = 0

    @property
    def done(self):
        return bool(self.problem) or (self.low_passes is False and self.high_passes is True
                                      and step_above(self.high) - step_of(self.low) <= 1)

    @property
    def found(self):
        """The least passing grid skew, or None where the search gave none."""
        return None if self.problem or not self.done else self.high

    def estimate(self, d_inf, limit):
        """The grid step at which the push-out reaches the limit, with 1 / (delay - d_inf) taken as linear in skew:
        between the greatest failing skew that gave a delay and the least passing one, or else from the two least
        passing skews; None where they show no push-out."""
        passing = sorted((skew, delay) for skew, (passes, delay) in self.delays.items() if passes and skew >= self.high)
        failing = [(skew, delay) for skew, (passes, delay) in self.delays.items()
                   if not passes and skew <= self.low and delay is not None and delay > limit]
        if not passing:
            return None
        ends = [max(failing), passing[0]] if failing else passing[:2]
        if len(ends) < 2:
            return None
        (first, first_delay), (second, second_delay) = ends
        if not (first_delay > d_inf and second_delay > d_inf) or first_delay == second_delay:
            return None
        target, first_y, second_y = (1 / (value - d_inf) for value in (limit, first_delay, second_delay))
        crossing = first + (target - first_y) * (second - first) / (second_y - first_y)
        return math.ceil(crossing / LIMIT_RESOLUTION - 1e-6)

    def wanted(self, d_inf=None, limit=None):
        """The skews of the next round: the ends not yet run and a ladder out from the centre in the first round,
        then the fan around the estimated crossing and even splits of the bracket."""
        if self.problem or self.done:
            return []
        ends = [value for value, known in ((self.low, self.low_passes), (self.high, self.high_passes)) if known is None]
        first, last = step_of(self.low) + 1, step_above(self.high) - 1
        if last < first:
            return ends
        centre = round(self.centre / LIMIT_RESOLUTION)
        unit = round(LADDER_UNIT / LIMIT_RESOLUTION)
        if self.rounds == 0:
            chosen = {centre + sign * rung * unit for rung in LADDER for sign in (1, -1)}
        else:
            estimate = None if d_inf is None else self.estimate(d_inf, limit)
            chosen = set() if estimate is None else {estimate + offset for offset in FAN}
            chosen |= {first + round((last - first) * at / (SPLITS + 1)) for at in range(1, SPLITS + 1)}
            if estimate is None:
                chosen |= {first + round((last - first) * at / (len(FAN) + SPLITS + 1))
                           for at in range(1, len(FAN) + SPLITS + 1)}
        inside = sorted(step for step in chosen if first <= step <= last)
        return ends + [step * LIMIT_RESOLUTION for step in inside]

    def take(self, verdicts):
        """Narrow the bracket by the verdicts of {skew: (passes, delay)} of the points it asked for."""
        self.rounds += 1
        for skew, (passes, delay) in verdicts.items():
            self.delays[skew] = (passes, delay if delay is not None and delay > 0 else None)
        verdicts = {skew: passes for skew, (passes, _) in verdicts.items()}
        if self.low_passes is None:
            self.low_passes = bool(verdicts.pop(self.low))
            if self.low_passes:
                self.problem = f"the solver passes at the lower end {self.low * 1e12:.3f} ps"
                return
        if self.high_passes is None:
            self.high_passes = bool(verdicts.pop(self.high))
            if not self.high_passes:
                failing = [skew for skew, passes in verdicts.items() if not passes]
                passing = [skew for skew, passes in verdicts.items() if passes]
                if passing:
                    self.problem = f"the solver fails at the upper end {self.high * 1e12:.3f} ps but passes below it"
                elif self.floor is None or self.doublings >= RAY_DOUBLINGS:
                    self.problem = f"the solver fails at the upper end {self.high * 1e12:.3f} ps"
                else:
                    # A ray's upper end is doubled as the deck doubles it
                    self.doublings += 1
                    self.span *= 2
                    self.low, self.low_passes = max([self.high, *failing]), False
                    self.high = -math.floor(-(self.floor + self.span) / LIMIT_RESOLUTION) * LIMIT_RESOLUTION
                    self.high_passes = None
                return
        passing = [skew for skew, passes in verdicts.items() if passes and self.low < skew < self.high]
        if passing:
            self.high = min(passing)
        failing = [skew for skew, passes in verdicts.items() if not passes and self.low < skew < self.high]
        if failing:
            self.low = max(failing)


@dataclass
class Forecast:
    """The solver's prediction of one task's crossings, the work it took, and what kept a crossing from it."""
    name: str
    prediction: windows.Prediction | None
    members: int = 0
    batches: int = 0
    cpu: float = 0.0
    problems: list = field(default_factory=list)
    steps: int = 0
    crossings: int = 0

    def summary(self):
        rays = [] if self.prediction is None else self.prediction.rays
        found = "no prediction" if self.prediction is None else (
            f"s_inf {_ps(self.prediction.setup)} ps, h_inf {_ps(self.prediction.hold)} ps, "
            f"{sum(ray is not None for ray in rays)} of {len(rays)} rays")
        return (f"{found}, {self.members} solver transients and {self.steps} steps in {self.batches} batches, "
                f"{self.cpu:.1f} CPU s" + (f"; {'; '.join(self.problems)}" if self.problems else ""))


def _ps(value):
    return "n/a" if value is None else f"{value * 1e12:.2f}"


class Judge:
    """Verdicts of the pass rule on solver waves, against the solver's own settled delay. Every batch of a task starts
    from the shared runs of the batches before it, and each member ends once its verdict is known."""

    def __init__(self, task, devices):
        self.task, self.devices = task, Path(devices)
        self.cell = batch.check_task(task)
        if task.standing:
            raise SolverError(f"{task.name}: the solver judges a switching output alone so far")
        self.shape = windows.geometry(task.header, task.clock_slew, task.data_slew, task.edge, self.cell.active)
        self.band, self.rises = task.thresholds["band"], task.outcome == "rise"
        self.heads = batch.Heads()
        vdd, old = task.corner.vdd, (0.0 if task.edge == "rise" else task.corner.vdd)
        clock = circuits.clock_source(self.shape, vdd, 1, self.cell.active)
        captured = circuits.data_source(self.shape, vdd, task.edge, [("setup", self.shape.h_capture)])
        self.heads.add([clock, circuits.Source("data", np.zeros((1, 1)), np.full((1, 1), old))])
        self.heads.add([clock, captured])
        self.d_inf = self.limit = None
        self.members = self.batches = self.steps = 0

    def verdict(self, moments, output, edge=None):
        """(passes, delay) of one member's wave."""
        delay, settle, extreme = batch.measure(self.task, self.shape, moments, output, edge)
        passes = windows.verdicts(1, delay, settle, extreme, self.band, self.rises, self.d_inf, self.limit, 0.0)[1]
        return passes, (None if delay == SENTINEL else delay)

    def _run(self, circuit, members, t_end, edges):
        watch = None
        if self.limit is not None:
            watch = batch.Watch(self.task, self.shape, edges, batch.last_corners(circuit, t_end), self.limit)
        times, outputs, steps, _ = batch.run_circuit(circuit, members, t_end, self.heads, watch)
        self.members += members
        self.batches += 1
        self.steps += steps
        return times, outputs

    def settle(self):
        """The settled delay and the limit of the pass rule, from the settled point alone."""
        circuit, shape = batch.task_circuit(self.task, [("settled", 0.0)], self.devices)
        times, outputs = self._run(circuit, 1, shape.t_end, [shape.tc])
        d_inf, settle, extreme = batch.measure(self.task, shape, times[0], outputs[0])
        if not windows.verdicts(0, d_inf, settle, extreme, self.band, self.rises, d_inf, np.inf, 0.0)[0]:
            raise SolverError(f"{self.task.name}-solver: the settled point does not capture under the solver")
        self.d_inf = d_inf
        self.limit = (1 + self.task.header.degrade_pct / 100) * d_inf

    def sides(self, points):
        """(passes, delay) of (side, skew) points in one batch."""
        circuit, shape = batch.task_circuit(self.task, points, self.devices)
        times, outputs = self._run(circuit, len(points), shape.t_end, [shape.tc] * len(points))
        return [self.verdict(moments, output) for moments, output in zip(times, outputs)]

    def rays(self, points):
        """(passes, delay) of (S, H) ray points in one batch."""
        clock, data, edges = circuits.ray_sources(self.shape, self.task.corner.vdd, self.task.edge, points, self.cell.active)
        circuit = circuits.build(self.task.netlist, self.cell, self.task.corner, self.devices, self.task.pin,
                                 self.task.load, [clock, data])
        shape = self.shape
        stops = [edge + max(shape.h_high, hold) - shape.lead_return + shape.data_ramp + windows.TAIL
                 for edge, (_, hold) in zip(edges, points)]
        times, outputs = self._run(circuit, len(points), max(stops), edges)
        return [self.verdict(moments, output, edge) for moments, output, edge in zip(times, outputs, edges)]


def run_rounds(searches, simulate, d_inf=None, limit=None):
    """Rounds of every unfinished search in one batch each, until all are done or the rounds run out. simulate
    takes [(search, skew)] and gives (passes, delay) of each."""
    for _ in range(1 + MAX_ROUNDS + RAY_DOUBLINGS):
        asked = [(search, skew) for search in searches for skew in search.wanted(d_inf, limit)]
        if not asked:
            return
        verdicts = simulate(asked)
        by_search = {}
        for (search, skew), verdict in zip(asked, verdicts):
            passes, delay = verdict
            by_search.setdefault(id(search), {})[skew] = (bool(passes), delay)
        for search in searches:
            if id(search) in by_search:
                search.take(by_search[id(search)])
    for search in searches:
        if not search.done:
            search.problem = f"the solver's search was still {(search.high - search.low) * 1e12:.2f} ps wide"


def limit_searches(task, shape):
    """The solver's searches of s_inf and h_inf over the deck's wide brackets."""
    return [Search(f"{task.name} setup", step_of(shape.s_low) * LIMIT_RESOLUTION,
                   -math.floor(-shape.s_far / LIMIT_RESOLUTION) * LIMIT_RESOLUTION),
            Search(f"{task.name} hold", step_of(shape.h_low) * LIMIT_RESOLUTION,
                   -math.floor(-shape.h_high / LIMIT_RESOLUTION) * LIMIT_RESOLUTION)]


def find_limits(judge):
    """The solver's s_inf and h_inf searches of a judge's task, run to the end."""
    task, shape = judge.task, judge.shape
    if judge.d_inf is None:
        judge.settle()
    limits = limit_searches(task, shape)
    run_rounds(limits, lambda asked: judge.sides([("setup" if search is limits[0] else "hold", skew)
                                                  for search, skew in asked]), judge.d_inf, judge.limit)
    return limits


def forecast(task, devices=Path("build/devices"), reach=1):
    """The solver's s_inf, h_inf and ray radii of a task, each on the 0.25 ps grid, as a prediction whose brackets
    have the given first reach. The rays start from the solver's own limits. A search that the solver cannot finish
    predicts nothing, and ngspice searches it from the wide bracket."""
    started = time.process_time()
    problems = []
    judge = None
    try:
        judge = Judge(task, devices)
        shape = judge.shape
        limits = find_limits(judge)
        problems += [f"{search.name}: {search.problem}" for search in limits if search.problem]
        setup, hold = (search.found for search in limits)
        radii = [None] * len(task.rays)
        if setup is not None and hold is not None and task.rays:
            origin = task.origin or (setup, hold)
            rays = []
            for ray in task.rays:
                s0, h0 = origin[0], origin[1] if ray.hold is None else ray.hold
                r0 = windows.ray_start(origin, ray, shape.data_ramp)
                span = windows.RAY_REACH + 2 * shape.data_ramp
                high = -math.floor(-(r0 + span) / LIMIT_RESOLUTION) * LIMIT_RESOLUTION
                rays.append((ray, (s0, h0), Search(f"{task.name} ray {ray.label}", r0, high, span=span, floor=r0,
                                                   centre=r0)))
            cosines = {id(search): (math.cos(math.radians(ray.angle)), abs(math.sin(math.radians(ray.angle))), start)
                       for ray, start, search in rays}

            def points(asked):
                found = []
                for search, radius in asked:
                    cos, sin, (s0, h0) = cosines[id(search)]
                    found.append((s0 + radius * cos, h0 + radius * sin))
                return judge.rays(found)

            run_rounds([search for _, _, search in rays], points, judge.d_inf, judge.limit)
            for at, (_, _, search) in enumerate(rays):
                if search.problem:
                    problems.append(f"{search.name}: {search.problem}")
                radii[at] = search.found
        prediction = windows.Prediction(setup, hold, tuple(radii), reach, "solver")
        crossings = sum(value is not None for value in (setup, hold, *radii))
        return Forecast(task.name, prediction, judge.members, judge.batches, time.process_time() - started, problems,
                        judge.steps, crossings)
    except SolverError as error:
        work = (judge.members, judge.batches) if judge is not None else (0, 0)
        return Forecast(task.name, None, *work, cpu=time.process_time() - started, problems=[str(error)])
