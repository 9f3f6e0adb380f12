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


def run_circuit(circuit, members, t_end):
    """Output waves of every member: the members share one run up to the first moment at which any source differs
    between them, which is then copied to each member."""
    split = min(min(circuits.common_until(source) for source in circuit.sources), t_end)
    if split <= 0:
        waves, _ = transient.run(circuit, members, t_end)
        return list(waves.times), list(waves.outputs), int(waves.steps.sum()), int(waves.iterations.sum())
    first = [circuits.Source(source.node, source.times[:1], source.levels[:1]) for source in circuit.sources]
    single = circuits.Circuit(circuit.name, circuit.vdd, circuit.nodes, circuit.driven, circuit.kinds, circuit.linear,
                              circuit.output, first)
    head, state = transient.run(single, 1, split)
    start = tuple(np.repeat(part, members, axis=0) for part in state)
    waves, _ = transient.run(circuit, members, t_end, start)
    times = [np.concatenate([head.times[0][:-1], moments]) for moments in waves.times]
    outputs = [np.concatenate([head.outputs[0][:-1], values]) for values in waves.outputs]
    steps = int(head.steps.sum() + waves.steps.sum())
    iterations = int(head.iterations.sum() + waves.iterations.sum())
    return times, outputs, steps, iterations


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
