"""The solver's own search of a task's limits and ray crossings, which places ngspice's narrow brackets"""

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import windows
from ..windows import LIMIT_RESOLUTION, RAY_DOUBLINGS
from . import batch
from . import circuit as circuits
from .circuit import SolverError

# Grid points that each unfinished search adds inside its bracket in one round. A batch costs about as much to start
# as a dozen members, so a round holds many points and the search takes few rounds.
ROUND_POINTS = 23
# Rounds after the ends; 24 points a round split a bracket of 24 ** 4 grid steps (83 ns) to one step
MAX_ROUNDS = 4


def step_of(value):
    """The grid step at or below a skew, as the deck's bisection takes it."""
    return math.floor(value / LIMIT_RESOLUTION + 0.001)


def step_above(value):
    return math.floor(value / LIMIT_RESOLUTION + 0.5)


@dataclass
class Search:
    """One bisection of the solver on the 0.25 ps grid: a failing lower end and a passing upper end."""
    name: str
    low: float
    high: float
    low_passes: bool | None = None
    high_passes: bool | None = None
    span: float = 0.0
    floor: float | None = None
    doublings: int = 0
    problem: str = ""

    @property
    def done(self):
        return bool(self.problem) or (self.low_passes is False and self.high_passes is True
                                      and step_above(self.high) - step_of(self.low) <= 1)

    @property
    def found(self):
        """The least passing grid skew, or None where the search gave none."""
        return None if self.problem or not self.done else self.high

    def wanted(self, count=ROUND_POINTS):
        """The skews of the next round: the ends not yet run, and up to count grid points spread inside the bracket,
        which the same round runs on the chance that the ends hold the crossing."""
        if self.problem or self.done:
            return []
        ends = [value for value, known in ((self.low, self.low_passes), (self.high, self.high_passes)) if known is None]
        first, last = step_of(self.low) + 1, step_above(self.high) - 1
        inside = last - first + 1
        chosen = sorted({first + round(at * (inside - 1) / max(count - 1, 1)) for at in range(min(count, inside))})
        return ends + [step * LIMIT_RESOLUTION for step in chosen]

    def take(self, verdicts):
        """Narrow the bracket by the verdicts of {skew: passes} of the points it asked for."""
        if self.low_passes is None:
            self.low_passes = bool(verdicts.pop(self.low))
            if self.low_passes:
                self.problem = f"the solver passes at the lower end {self.low * 1e12:.3f} ps"
                return
        if self.high_passes is None:
            self.high_passes = bool(verdicts.pop(self.high))
            if not self.high_passes:
                if self.floor is None or self.doublings >= RAY_DOUBLINGS:
                    self.problem = f"the solver fails at the upper end {self.high * 1e12:.3f} ps"
                else:
                    # A ray's upper end is doubled as the deck doubles it
                    self.doublings += 1
                    self.span *= 2
                    self.low, self.low_passes = self.high, False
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

    def summary(self):
        rays = [] if self.prediction is None else self.prediction.rays
        found = "no prediction" if self.prediction is None else (
            f"s_inf {_ps(self.prediction.setup)} ps, h_inf {_ps(self.prediction.hold)} ps, "
            f"{sum(ray is not None for ray in rays)} of {len(rays)} rays")
        return (f"{found}, {self.members} solver transients in {self.batches} batches, {self.cpu:.1f} CPU s"
                + (f"; {'; '.join(self.problems)}" if self.problems else ""))


def _ps(value):
    return "n/a" if value is None else f"{value * 1e12:.2f}"


class Judge:
    """Verdicts of the pass rule on solver waves, against the solver's own settled delay."""

    def __init__(self, task, devices):
        self.task, self.devices = task, Path(devices)
        self.cell = batch.check_task(task)
        if task.standing:
            raise SolverError(f"{task.name}: the solver judges a switching output alone so far")
        self.shape = windows.geometry(task.header, task.clock_slew, task.data_slew, task.edge, self.cell.active)
        self.band, self.rises = task.thresholds["band"], task.outcome == "rise"
        self.d_inf = None
        self.members = self.batches = 0

    def verdict(self, moments, output, edge=None):
        delay, settle, extreme = batch.measure(self.task, self.shape, moments, output, edge)
        limit = (1 + self.task.header.degrade_pct / 100) * self.d_inf
        return windows.verdicts(1, delay, settle, extreme, self.band, self.rises, self.d_inf, limit, 0.0)[1]

    def sides(self, points):
        """Verdicts of (side, skew) points, with the settled point run first in the same batch."""
        found = batch.solve(self.task, points, self.devices)
        self.members += found.members
        self.batches += 1
        if self.d_inf is None:
            self.d_inf = found.d_inf
        return [outcome.passes for outcome in found.outcomes]

    def rays(self, points):
        """Verdicts of (S, H) ray points in one batch."""
        clock, data, edges = circuits.ray_sources(self.shape, self.task.corner.vdd, self.task.edge, points, self.cell.active)
        circuit = circuits.build(self.task.netlist, self.cell, self.task.corner, self.devices, self.task.pin,
                                 self.task.load, [clock, data])
        shape = self.shape
        stops = [edge + max(shape.h_high, hold) - shape.lead_return + shape.data_ramp + windows.TAIL
                 for edge, (_, hold) in zip(edges, points)]
        times, outputs, _, _ = batch.run_circuit(circuit, len(points), max(stops))
        self.members += len(points)
        self.batches += 1
        return [self.verdict(moments, output, edge) for moments, output, edge in zip(times, outputs, edges)]


def run_rounds(searches, simulate):
    """Rounds of every unfinished search in one batch each, until all are done or the rounds run out."""
    for _ in range(MAX_ROUNDS + 1 + RAY_DOUBLINGS):
        asked = [(search, skew) for search in searches for skew in search.wanted()]
        if not asked:
            return
        verdicts = simulate(asked)
        by_search = {}
        for (search, skew), passes in zip(asked, verdicts):
            by_search.setdefault(id(search), {})[skew] = bool(passes)
        for search in searches:
            if id(search) in by_search:
                search.take(by_search[id(search)])
    for search in searches:
        if not search.done:
            search.problem = f"the solver's search was still {(search.high - search.low) * 1e12:.2f} ps wide"


def forecast(task, devices=Path("build/devices"), reach=1):
    """The solver's s_inf, h_inf and ray radii of a task, each on the 0.25 ps grid, as a prediction whose brackets
    have the given first reach. The rays start from the solver's own limits. A search that the solver cannot finish
    predicts nothing, and ngspice searches it from the wide bracket."""
    started = time.process_time()
    problems = []
    try:
        judge = Judge(task, devices)
        shape = judge.shape
        limits = [Search(f"{task.name} setup", step_of(shape.s_low) * LIMIT_RESOLUTION,
                         -math.floor(-shape.s_far / LIMIT_RESOLUTION) * LIMIT_RESOLUTION),
                  Search(f"{task.name} hold", step_of(shape.h_low) * LIMIT_RESOLUTION,
                         -math.floor(-shape.h_high / LIMIT_RESOLUTION) * LIMIT_RESOLUTION)]
        run_rounds(limits, lambda asked: judge.sides([("setup" if search is limits[0] else "hold", skew)
                                                      for search, skew in asked]))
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
                rays.append((ray, (s0, h0), Search(f"{task.name} ray {ray.label}", r0, high, span=span, floor=r0)))
            cosines = {id(search): (math.cos(math.radians(ray.angle)), abs(math.sin(math.radians(ray.angle))), start)
                       for ray, start, search in rays}

            def points(asked):
                found = []
                for search, radius in asked:
                    cos, sin, (s0, h0) = cosines[id(search)]
                    found.append((s0 + radius * cos, h0 + radius * sin))
                return judge.rays(found)

            run_rounds([search for _, _, search in rays], points)
            for at, (_, _, search) in enumerate(rays):
                if search.problem:
                    problems.append(f"{search.name}: {search.problem}")
                radii[at] = search.found
        prediction = windows.Prediction(setup, hold, tuple(radii), reach, "solver")
        return Forecast(task.name, prediction, judge.members, judge.batches, time.process_time() - started, problems)
    except SolverError as error:
        return Forecast(task.name, None, cpu=time.process_time() - started, problems=[str(error)])
