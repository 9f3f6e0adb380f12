"""Transient solver on the device tables"""

from dataclasses import dataclass

import numpy as np

from ..devices.table import TableError
from .circuit import GMIN, GROUND, SUPPLY, SolverError

# Newton and step control
MAX_ITERATIONS = 40
MAX_HALVINGS = 12
MAX_STEPS = 200_000
VOLTAGE_TOLERANCE = 1e-6
RELATIVE_TOLERANCE = 1e-4
CURRENT_TOLERANCE = 1e-12
DAMPING = 0.3
MIN_STEP = 1e-18
LTE_TOLERANCE = 1e-3
START_STEP = 0.25e-12
MAX_STEP = 50e-12
SETTLE_STEPS = 400
SETTLE_SPAN = 1.0
SETTLE_CAPACITANCE = 1e-15
SETTLE_RESOLVE = 2e-9
SETTLE_RESOLVE_STEP = 10e-12
# Corners closer than this are one breakpoint, because a step between them would be below MIN_STEP
SAME_MOMENT = 1e-16


@dataclass
class Waves:
    """Accepted time points of each member and the output voltage at them."""
    times: list
    outputs: list
    steps: np.ndarray
    iterations: np.ndarray


class Equations:
    """Device currents and terminal charges of a circuit, and their slopes, at given node voltages."""

    def __init__(self, circuit):
        self.circuit = circuit
        self.size = size = len(circuit.nodes)
        self.solved = np.arange(circuit.driven, size)
        # Terminals in the tables' order (gate, drain, source, bulk)
        terminals = np.concatenate([kind.terminals for kind in circuit.kinds])[:, [1, 0, 2, 3]]
        self.slices = np.cumsum([0] + [len(kind.terminals) for kind in circuit.kinds])
        count = len(terminals)

        # Stamps: the drain and source currents leave their nodes, and what they carry returns through the bulk
        self.into = np.zeros((count, 2, size))
        for place, terminal in ((0, 1), (1, 2)):
            np.add.at(self.into, (np.arange(count), place, terminals[:, terminal]), -1.0)
            np.add.at(self.into, (np.arange(count), place, terminals[:, 3]), 1.0)
        self.slope_stamp = np.zeros((count, 2, 4, size, size))
        for place in range(2):
            for at in range(4):
                for row in range(size):
                    self.slope_stamp[np.arange(count), place, at, row, terminals[:, at]] += self.into[:, place, row]
        self.slope_stamp = self.slope_stamp.reshape(count * 8, size * size)
        self.into = self.into.reshape(count * 2, size)
        self.charge_stamp = np.zeros((count, 4, 4, size, size))
        for row in range(4):
            for column in range(4):
                self.charge_stamp[np.arange(count), row, column, terminals[:, row], terminals[:, column]] += 1.0
        self.charge_stamp = self.charge_stamp.reshape(count * 16, size * size)
        self.charge_nodes = np.zeros((count, 4, size))
        for row in range(4):
            self.charge_nodes[np.arange(count), row, terminals[:, row]] += 1.0
        self.charge_nodes = self.charge_nodes.reshape(count * 4, size)

    def evaluate(self, voltages, time, lenient=False):
        """At node voltages (members, nodes): the device currents into every node (members, nodes), their slopes
        (members, nodes, nodes), the charge at every node (members, nodes) and its slopes, the capacitance matrix
        (members, nodes, nodes). A device outside its tables is refused; where lenient, its member is marked in a
        fifth result instead and its values are not meaningful."""
        members = len(voltages)
        outside = np.zeros(members, dtype=bool)
        count = self.slices[-1]
        current = np.empty((members, count, 2))
        slopes = np.empty((members, count, 2, 4))
        charge = np.empty((members, count, 4))
        coupling = np.empty((members, count, 4, 4))
        for kind, first, last in zip(self.circuit.kinds, self.slices[:-1], self.slices[1:]):
            drain, gate, source, bulk = (kind.terminals[:, at] for at in range(4))
            vs = voltages[:, source]
            biases = (voltages[:, gate] - vs, voltages[:, drain] - vs, voltages[:, bulk] - vs)
            which = np.broadcast_to(kind.which, biases[0].shape).ravel()
            if lenient:
                inside = kind.stack.inside(*biases)
                outside |= ~inside.all(axis=1)
                biases = tuple(np.where(inside, bias, 0.0) for bias in biases)
            flat = tuple(bias.ravel() for bias in biases)
            try:
                found, gradient = kind.stack.current_slopes(which, *flat)
                charges, charge_slopes = kind.stack.charges(which, *flat)
            except TableError as error:
                raise SolverError(self._refused(kind, voltages, time, error)) from None
            shape = (members, last - first)
            current[:, first:last] = found.reshape(shape + (2,))
            charge[:, first:last] = charges.reshape(shape + (4,))
            gradient = gradient.reshape(shape + (2, 3))
            charge_slopes = charge_slopes.reshape(shape + (4, 3))

            # Slopes against the gate, drain, source and bulk voltages
            for into, against in ((slopes, gradient), (coupling, charge_slopes)):
                into[:, first:last, ..., 0] = against[..., 0]
                into[:, first:last, ..., 1] = against[..., 1]
                into[:, first:last, ..., 2] = -against.sum(axis=-1)
                into[:, first:last, ..., 3] = against[..., 2]
        currents = current.reshape(members, -1) @ self.into
        jacobian = (slopes.reshape(members, -1) @ self.slope_stamp).reshape(members, self.size, self.size)
        charges = charge.reshape(members, -1) @ self.charge_nodes + voltages @ self.circuit.linear.T
        capacitance = (coupling.reshape(members, -1) @ self.charge_stamp).reshape(members, self.size, self.size)
        capacitance += self.circuit.linear

        # gmin from every solved node to ground
        currents[:, self.solved] -= GMIN * voltages[:, self.solved]
        jacobian[:, self.solved, self.solved] -= GMIN
        if lenient:
            return currents, jacobian, charges, capacitance, outside
        return currents, jacobian, charges, capacitance

    def _refused(self, kind, voltages, time, error):
        """A table refusal named by the time, the device and its nodes."""
        for at, name in enumerate(kind.names):
            terminals = kind.terminals[at]
            values = voltages[:, terminals]
            biases = (values[:, 1] - values[:, 2], values[:, 0] - values[:, 2], values[:, 3] - values[:, 2])
            which = np.full(len(values), kind.which[at])
            try:
                kind.stack.current_slopes(which, *biases)
                kind.stack.charges(which, *biases)
            except TableError:
                left = np.flatnonzero(~kind.stack.inside(*biases))
                member = int(left[0]) if left.size else 0
                nodes = ", ".join(f"{self.circuit.nodes[node]} {values[member, place]:.4f} V"
                                  for place, node in enumerate(terminals))
                moment = np.atleast_1d(time)[member if np.size(time) > 1 else 0]
                return f"solver miss at {moment * 1e12:.3f} ps: {name} ({nodes}) leaves its table: {error}"
        return f"solver miss at {_when(time)}: {error}"


def _when(time):
    moment = np.atleast_1d(time)
    return ", ".join(f"{value * 1e12:.3f} ps" for value in np.unique(moment)[:3])


def source_levels(circuit, voltages, time):
    """Node voltages with the supply and every driven input set at each member's time."""
    voltages[:, GROUND] = 0.0
    voltages[:, SUPPLY] = circuit.vdd
    for at, source in enumerate(circuit.sources):
        voltages[:, 2 + at] = source.at(time)
    return voltages


def breakpoints(circuit, members):
    """Every corner of every input ramp, per member, sorted, as rows padded with infinity."""
    found = []
    for member in range(members):
        times = np.concatenate([source.times[member] for source in circuit.sources]) if circuit.sources else np.zeros(0)
        found.append(np.unique(times[times > 0]))
    width = max((len(marks) for marks in found), default=0) + 1
    rows = np.full((members, width), np.inf)
    for member, marks in enumerate(found):
        rows[member, :len(marks)] = marks
    return rows


def newton(equations, previous, guess, time, step, trapezoid, active, fixed=None):
    """One implicit step of each active member on the node charges, trapezoidal where trapezoid is set and backward
    Euler elsewhere: the new voltages, the converged mask, the iteration count and the evaluation at the last
    iterate. previous holds (voltages, currents, charges) of the last accepted point. A fixed capacitance at every
    node, where given, stands in for the devices' charges."""
    solved = equations.solved
    voltages = guess.copy()
    old_voltages, old_currents, old_charges = previous
    members = len(voltages)
    converged = ~active
    dropped = np.zeros(members, dtype=bool)
    iterations = np.zeros(members, dtype=int)
    weight = np.where(trapezoid, 0.5, 1.0)
    evaluation = (np.zeros_like(old_currents), np.zeros_like(old_charges))
    for _ in range(MAX_ITERATIONS):
        # Evaluate only the members still iterating, so that a batch costs what its working members cost
        place = np.flatnonzero(~converged & ~dropped)
        if not place.size:
            break
        currents, slopes, charges, capacitance, outside = equations.evaluate(voltages[place], time[place], lenient=True)
        evaluation[0][place], evaluation[1][place] = currents, charges

        # A member whose iterate leaves the tables fails this step
        if outside.any():
            dropped[place[outside]] = True
            keep = ~outside
            place, currents, slopes, charges, capacitance = (part[keep] for part in (place, currents, slopes, charges,
                                                                                      capacitance))
            if not place.size:
                break
        taken, share = step[place], weight[place]
        if fixed is not None:
            capacitance = fixed[place]
            change = np.einsum("mij,mj->mi", capacitance[:, solved], voltages[place] - old_voltages[place])
        else:
            change = (charges - old_charges[place])[:, solved]
        drive = share[:, None] * currents[:, solved] + (1 - share[:, None]) * old_currents[place][:, solved]
        residual = change / taken[:, None] - drive
        jacobian = capacitance[:, solved][:, :, solved] / taken[:, None, None] - share[:, None, None] * slopes[:, solved][:, :, solved]
        try:
            update = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise SolverError(f"singular equations at {_when(time[place])}") from None

        # Damp the update so that no node moves more than DAMPING volts in one iteration
        largest = np.abs(update).max(axis=1)
        scale = np.minimum(1.0, DAMPING / np.maximum(largest, 1e-30))
        update = update * scale[:, None]

        # Converged on both the update and every node's residual, each against its own size
        limit = VOLTAGE_TOLERANCE + RELATIVE_TOLERANCE * np.abs(voltages[place][:, solved]).max(axis=1)
        flow = np.abs(change / taken[:, None]) + np.abs(drive)
        settled = (largest <= limit) & (np.abs(residual) <= CURRENT_TOLERANCE + RELATIVE_TOLERANCE * flow).all(axis=1)
        voltages[np.ix_(place, solved)] += update
        iterations[place] += 1
        converged[place[settled]] = True
    return voltages, converged & active & ~dropped, iterations, evaluation


def settle(equations, members):
    """The operating point with the inputs at their levels at time zero, by pseudo-transient steps on a fixed
    capacitance at every node that double from a picosecond until nothing moves, so that a latch lands in one of its
    states instead of on its balance point."""
    circuit = equations.circuit
    voltages = np.zeros((members, equations.size))
    time = np.zeros(members)
    source_levels(circuit, voltages, time)
    currents, _, charges, _ = equations.evaluate(voltages, time)
    fixed = np.broadcast_to(np.eye(equations.size) * SETTLE_CAPACITANCE, (members, equations.size, equations.size))
    step = np.full(members, 1e-12)
    active = np.ones(members, dtype=bool)
    elapsed = 0.0
    for _ in range(SETTLE_STEPS):
        found, converged, _, evaluation = newton(equations, (voltages, currents, charges), voltages, time, step,
                                                 np.zeros(members, dtype=bool), active, fixed)
        if not converged.all():
            step = np.where(converged, step, step / 2)
            if (step < MIN_STEP).any():
                member = int(np.argmin(step))
                raise SolverError(f"{circuit.name}: no operating point at time zero, "
                                  f"{_worst(equations, found[member], 0.0)}")
            continue
        moved = np.abs(found - voltages).max()
        voltages = found
        currents = evaluation[0]
        elapsed += step.min()
        if moved < VOLTAGE_TOLERANCE and step.min() >= SETTLE_SPAN:
            currents, _, charges, _ = equations.evaluate(voltages, time)
            return voltages, currents, charges

        # Keep the steps short until any latch has had time to fall into a state, because a long step is a plain
        # Newton solve that may land on the balance point
        step = np.minimum(step * 2, SETTLE_SPAN if elapsed > SETTLE_RESOLVE else SETTLE_RESOLVE_STEP)
    raise SolverError(f"{circuit.name}: the operating point did not settle in {SETTLE_STEPS} steps")


def run(circuit, members, t_end, start=None, watch=None, keep=False):
    """Transient of every member to t_end with its own step control; returns the output waves and the final state.
    start gives (time, voltages, currents, charges) of every member where a run carries on from a shared point. A
    watch, where given, is told of every accepted point and ends each member it calls finished. With keep, the final
    state is replaced by the state of the first member at every accepted point, as (time, voltages, currents,
    charges) tuples."""
    equations = Equations(circuit)
    solved = equations.solved
    if start is None:
        voltages, currents, charges = settle(equations, members)
        time = np.zeros(members)
    else:
        time, voltages, currents, charges = (np.array(part, copy=True) for part in start)
    marks = breakpoints(circuit, members)
    rows = np.arange(members)
    cursor = (marks <= time[:, None] + SAME_MOMENT).sum(axis=1)
    step = np.full(members, START_STEP)

    # The last four accepted points of each member, the newest last; depth counts those that are valid
    past_times = np.repeat(time[:, None], 4, axis=1)
    past_values = np.repeat(voltages[:, None, solved], 4, axis=1)
    depth = np.ones(members, dtype=int)
    since_break = np.zeros(members, dtype=int)
    halvings = np.zeros(members, dtype=int)
    finished = np.zeros(members, dtype=bool)
    logged = [(rows, time.copy(), voltages[:, circuit.output].copy())]
    kept = [(time[0], voltages[0].copy(), currents[0].copy(), charges[0].copy())] if keep else None
    steps = np.zeros(members, dtype=int)
    iterations = np.zeros(members, dtype=int)

    while True:
        active = (time < t_end * (1 - 1e-12)) & ~finished
        if not active.any():
            break
        if (steps > MAX_STEPS).any():
            raise SolverError(f"{circuit.name}: more than {MAX_STEPS} steps")

        # Land on the next breakpoint or the end
        target = np.minimum(time + step, t_end)
        mark = marks[rows, cursor]
        hit = mark <= target * (1 + 1e-12)
        target = np.where(hit, mark, target)
        now = np.where(active, target, time)
        taken = np.where(active, now - time, 1.0)

        # Predict linearly from the last two points, then iterate
        guess = voltages.copy()
        t0, t1 = past_times[:, 2], past_times[:, 3]
        linear = active & (since_break >= 1) & (depth >= 2) & (t1 > t0)
        if linear.any():
            slope = (now[linear] - t1[linear]) / (t1[linear] - t0[linear])
            v0, v1 = past_values[linear, 2], past_values[linear, 3]
            guess[np.ix_(linear, solved)] = v1 + (v1 - v0) * slope[:, None]
        source_levels(circuit, guess, now)
        trapezoid = since_break >= 1
        found, converged, used, evaluation = newton(equations, (voltages, currents, charges), guess, now, taken,
                                                    trapezoid, active)
        iterations += used

        # A step that does not converge is halved under a count limit
        failed = active & ~converged
        if failed.any():
            halvings[failed] += 1
            step[failed] = taken[failed] / 2
            if (stuck := np.flatnonzero((halvings > MAX_HALVINGS) | (step < MIN_STEP))).size:
                member = stuck[0]
                raise SolverError(f"{circuit.name}: no convergence at {time[member] * 1e12:.3f} ps after "
                                  f"{halvings[member]} halvings of the step, {_worst(equations, found[member], now[member])}")

        # Truncation error from the third divided difference of the last four points
        accept = active & converged
        grow = np.full(members, 2.0)
        checked = accept & (since_break >= 3) & (depth >= 3)
        if checked.any():
            moments = np.concatenate([past_times[checked, 1:], now[checked, None]], axis=1)
            values = np.concatenate([past_values[checked, 1:], found[checked][:, None, solved]], axis=1)
            error = 0.5 * taken[checked] ** 3 * np.abs(_third_differences(moments, values)).max(axis=1)
            wide = error > LTE_TOLERANCE
            place = np.flatnonzero(checked)
            accept[place[wide]] = False
            step[place[wide]] = taken[place[wide]] * np.maximum(0.25, 0.9 * (LTE_TOLERANCE / error[wide]) ** (1 / 3))
            grow[place[~wide]] = np.minimum(2.0, 0.9 * (LTE_TOLERANCE / np.maximum(error[~wide], 1e-30)) ** (1 / 3))

        # Accept
        if accept.any():
            time[accept] = now[accept]
            voltages[accept] = found[accept]
            currents[accept], charges[accept] = evaluation[0][accept], evaluation[1][accept]
            past_times[accept, :3] = past_times[accept, 1:]
            past_values[accept, :3] = past_values[accept, 1:]
            past_times[accept, 3] = now[accept]
            past_values[accept, 3] = found[accept][:, solved]
            depth[accept] = np.minimum(depth[accept] + 1, 4)
            place = np.flatnonzero(accept)
            logged.append((place, now[place], found[place, circuit.output]))
            if keep and accept[0]:
                kept.append((now[0], found[0].copy(), evaluation[0][0].copy(), evaluation[1][0].copy()))
            steps[accept] += 1
            halvings[accept] = 0
            broke = accept & hit
            cursor[broke] = (marks[broke] <= now[broke, None] + SAME_MOMENT).sum(axis=1)
            since_break[broke] = 0
            depth[broke] = 1
            step[broke] = START_STEP
            going = accept & ~hit
            since_break[going] += 1
            step[going] = np.minimum(MAX_STEP, taken[going] * np.maximum(grow[going], 0.25))
            if watch is not None:
                finished |= watch.update(place, now[place], found[place, circuit.output])

    # Split the log of accepted points by member, in time order
    members_of = np.concatenate([place for place, _, _ in logged])
    order = np.argsort(members_of, kind="stable")
    counts = np.bincount(members_of, minlength=members)
    times = np.split(np.concatenate([moments for _, moments, _ in logged])[order], np.cumsum(counts)[:-1])
    outputs = np.split(np.concatenate([values for _, _, values in logged])[order], np.cumsum(counts)[:-1])
    final = kept if keep else (time, voltages, currents, charges)
    return Waves(times, outputs, steps, iterations), final


def _third_differences(times, values):
    """Third divided differences of four points of each row: times (rows, 4), values (rows, 4, nodes)."""
    first = (values[:, 1:] - values[:, :-1]) / (times[:, 1:] - times[:, :-1])[..., None]
    second = (first[:, 1:] - first[:, :-1]) / (times[:, 2:] - times[:, :-2])[..., None]
    return (second[:, 1] - second[:, 0]) / (times[:, 3] - times[:, 0])[:, None]


def _worst(equations, voltages, time):
    """What stops a member: the device that leaves its tables, or else the node with the largest current."""
    try:
        currents = equations.evaluate(voltages[None, :], np.array([time]))[0]
    except SolverError as error:
        return str(error)
    worst = equations.solved[np.argmax(np.abs(currents[0, equations.solved]))]
    return f"worst at node {equations.circuit.nodes[worst]}"


# Measures on the output wave

def crossing(times, values, level, rising, after):
    """The first time after a moment at which a wave crosses a level in the given sense, by linear interpolation,
    or None."""
    start = max(1, int(np.searchsorted(times, after)))
    before, later = values[start - 1:-1], values[start:]
    mask = (before < level) & (later >= level) if rising else (before > level) & (later <= level)
    hits = np.flatnonzero(mask)
    if not hits.size:
        return None
    at = start + hits[0]
    fraction = (level - values[at - 1]) / (values[at] - values[at - 1])
    moment = times[at - 1] + fraction * (times[at] - times[at - 1])
    return max(moment, after)
