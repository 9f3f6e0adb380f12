"""Settled delay, 10% push-out limits, settling windows and contour rays"""

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellbook
from . import spice
from .spice import SENTINEL, SpiceError

LIMIT_RESOLUTION = 0.25e-12
EDGE_RESOLUTION = 0.5e-12
COARSE_STEP = 10e-12
FINE_STEP = 2e-12
SETTLE_SPAN = 100e-12
MAX_RUNS = 1200
MARGIN = 1e-9
CLOCK_GAP = 0.1e-9
# The characterisation decks and the playback of written values step at most 10 ps. At 20 ps a limit or crossing
# moved by two 0.25 ps grid steps against the 5 ps deck. The second-opinion decks (dense contour sweeps, window
# playback, solver agreement) keep the 5 ps that every deck used before
TRAN_MAX_STEP = 10e-12
REFERENCE_MAX_STEP = 5e-12
TIME_GRID = 1e-14
# Where a run of max steps lands on a corner by itself, rounding leaves the time short of the corner by up to half an
# ulp a step. Beyond 100 ulps and ngspice's least breakpoint gap, ngspice keeps the corner and then stops with
# "Timestep too small" on the sub-attosecond step to it. It takes 200 max steps to drift 100 ulps, so every run of
# SETTLED_RUN or more gets a supply corner half a step before the corner, which the deck has MARK_SLOTS places for.
SETTLED_RUN = 150
MARK_SLOTS = 2
MARK_TOLERANCE = 1e-18
STAND_LIMIT = 0.1
STAND_TOLERANCE = 0.01
PRESET_AFTER = 0.25e-9
PRESET_RAMP = 50e-12
TAIL = 1.5e-9
RAY_REACH = 400e-12
RAY_DOUBLINGS = 4
# Seven rays at odd multiples of 90/14 degrees from the setup axis, the fourth at 45
RAY_ANGLES = tuple((2 * k + 1) * 90 / 14 for k in range(7))
EQUAL_SLACK = 45.0


@dataclass(frozen=True)
class Geometry:
    """Edge times of one search, in seconds; skews follow the plan's signs."""
    clock_ramp: float
    data_ramp: float
    clock_lead: float
    clock_fall_lead: float
    lead_capture: float
    lead_return: float
    first_clock: float
    clock_fall: float
    tc: float
    s_far: float
    s_low: float
    h_capture: float
    h_low: float
    h_high: float
    t_end: float

    @property
    def t_none(self):
        return self.t_end + self.lead_return + MARGIN


def geometry(header, clock_slew, data_slew, edge, active="rise"):
    """Where the edges of a search lie for a clock and data slew (library time units), a data edge and the active clock edge."""
    scale = header.time_scale
    rise, fall = (value / 100 for value in header.input_threshold)
    clock_ramp = header.ramp(clock_slew, active) * scale
    data_ramp = header.ramp(data_slew, edge) * scale
    clock_lead, clock_fall_lead = rise * clock_ramp, (1 - fall) * clock_ramp
    if active == "fall":
        clock_lead, clock_fall_lead = clock_fall_lead, clock_lead
    lead_capture = (rise if edge == "rise" else 1 - fall) * data_ramp
    lead_return = (1 - fall if edge == "rise" else rise) * data_ramp
    clock_trail = clock_ramp - clock_lead

    # Place every data edge a margin clear of the clock ramps at the ends of each bracket
    first_clock = 0.1e-9 + clock_lead
    earliest = first_clock + clock_trail + MARGIN + lead_capture
    s_far = data_ramp + 2e-9
    s_low = -(clock_trail + MARGIN + lead_capture)
    h_low = lead_return - data_ramp - clock_lead - MARGIN
    h_high = clock_trail + MARGIN + lead_return
    tc = max(earliest + s_far, earliest - lead_capture + data_ramp - h_low + lead_return)

    # Keep the preset pulse's falling ramp clear of both rising ramps, because a slow clock with fast data
    # otherwise gives a clock source whose corners run backwards
    first_end = first_clock - clock_lead + clock_ramp
    tc = max(tc, first_end + 2 * clock_ramp + 2 * CLOCK_GAP + clock_lead)
    clock_fall = (first_clock + tc) / 2
    if not first_end + CLOCK_GAP <= clock_fall - clock_fall_lead <= tc - clock_lead - clock_ramp - CLOCK_GAP:
        clock_fall = (first_end + tc - clock_lead - clock_ramp) / 2 + clock_fall_lead
    t_end = tc + h_high - lead_return + data_ramp + TAIL
    return Geometry(clock_ramp, data_ramp, clock_lead, clock_fall_lead, lead_capture, lead_return, first_clock,
                    clock_fall, tc, s_far, s_low, tc - earliest, h_low, h_high, t_end)


def clock_points(shape, vdd, active="rise"):
    if active == "fall":
        # A latch enable is high from the start, so the operating point holds the old value, and falls once
        return [(0, vdd), (shape.tc - shape.clock_lead, vdd), (shape.tc - shape.clock_lead + shape.clock_ramp, 0)]
    return [(0, 0), (shape.first_clock - shape.clock_lead, 0), (shape.first_clock - shape.clock_lead + shape.clock_ramp, vdd),
            (shape.clock_fall - shape.clock_fall_lead, vdd), (shape.clock_fall - shape.clock_fall_lead + shape.clock_ramp, 0),
            (shape.tc - shape.clock_lead, 0), (shape.tc - shape.clock_lead + shape.clock_ramp, vdd)]


def clock_pwl(shape, vdd, active="rise"):
    return " ".join(f"{spice.seconds(snap(time))} {volts:g}" for time, volts in clock_points(shape, vdd, active))


def clock_alter(shape, vdd, active="rise", ray=False):
    """The control loop's clock source, from the task's corner times clock_1, clock_2 and so on. A ray point moves
    its active edge to the loop's c1 and c2."""
    levels = [volts for _, volts in clock_points(shape, vdd, active)]
    times = ["0"] + [f"$&clock_{k}" for k in range(1, len(levels))]
    if ray:
        times[-2:] = ["$&c1", "$&c2"]
    return f"alter @vclk[pwl] = [ {' '.join(f'{time} {volts:g}' for time, volts in zip(times, levels))} ]"


def snap(time):
    """A corner time on the deck's grid, as the control loop snaps the data corners."""
    return math.floor(time / TIME_GRID + 0.5) * TIME_GRID


def step_marks(corners, end, max_step=TRAN_MAX_STEP):
    """The supply corners that the search deck adds to one run, from the corner times of its sources and its end
    time. The steps are those ngspice takes where the cell is settled: after each corner a tenth of the shorter of the
    cut step and the gap to the next corner, doubled up to max_step. Where a run of SETTLED_RUN or more max steps
    lands on a corner by itself, the supply gets a corner half a max step before it."""
    times = sorted(float(time) for time in corners)
    if not times or not all(math.isfinite(time) and time >= 0 for time in [*times, end]):
        raise SpiceError(f"step marks need finite corner times of zero or more, not {list(corners)!r} to {end!r}")

    # Take each corner once, the end last
    walk = []
    for time in times:
        if MARK_TOLERANCE < time < end - MARK_TOLERANCE and (not walk or time > walk[-1] + MARK_TOLERANCE):
            walk.append(time)
    walk.append(end)

    # Reach each corner from the one before, ramping up to max steps
    marks = []
    now, candidate, saved = walk[0], max_step, max_step
    for corner in walk[1:]:
        step = min(candidate, 0.1 * saved, 0.1 * (corner - now))
        while True:
            while step < max_step and now + step < corner - MARK_TOLERANCE:
                now, step = now + step, 2 * step
            step = min(step, max_step)
            if step < max_step:
                candidate = 2 * step
                if now + step > corner + MARK_TOLERANCE:
                    saved, candidate = step, 2 * (corner - now)
                break
            settled = math.floor((corner - now + MARK_TOLERANCE) / max_step)
            rest = corner - now - settled * max_step
            if abs(rest) > MARK_TOLERANCE:
                saved, candidate = max_step, 2 * rest
                break
            if settled < SETTLED_RUN:
                candidate = max_step
                break
            marks.append(snap(corner - max_step / 2))
            now, saved, candidate = marks[-1], max_step, max_step
            step = 0.1 * (corner - now)
        candidate, now = min(candidate, max_step), corner
    if len(marks) > MARK_SLOTS:
        raise SpiceError(f"a run needs {len(marks)} step marks, and the search deck has room for {MARK_SLOTS}")
    return tuple(marks)


@dataclass(frozen=True)
class Ray:
    """A direction from the origin (degrees from the setup axis). With a fixed hold, the ray starts at
    (s_inf, hold) instead of (s_inf, h_inf)."""
    angle: float
    hold: float | None = None

    @property
    def label(self):
        return f"{self.angle:g}" + ("" if self.hold is None else f"@{self.hold * 1e12:g}ps")


CONTOUR = tuple(Ray(angle) for angle in RAY_ANGLES)
EQUAL_SLACK_RAY = (Ray(EQUAL_SLACK),)


@dataclass(frozen=True)
class Prediction:
    """Predicted crossings of a task that place its narrow brackets, in seconds: s_inf, h_inf and the radius of each
    ray, None where nothing is predicted. Only the brackets come from them; every point is simulated. reach is the
    first bracket's reach in grid steps: it runs from reach steps below the predicted step to reach - 1 above it, so
    a reach of n + 1 holds every crossing within n steps of the prediction. source says where the prediction came
    from (the committed results, the solver, or the neighbouring slews of the same session)."""
    setup: float | None = None
    hold: float | None = None
    rays: tuple = ()
    reach: int = 1
    source: str = "committed"

    def __post_init__(self):
        if isinstance(self.reach, bool) or not isinstance(self.reach, int) or self.reach < 1:
            raise SpiceError(f"a predicted bracket needs a reach of at least one whole grid step, not {self.reach!r}")


@dataclass(frozen=True)
class Bracket:
    """How a predicted bracket went: the grid step it was centred on, how often its reach doubled, and whether the
    search fell back to the wide bracket."""
    predicted: int
    doublings: int
    fell_back: bool

    @property
    def missed(self):
        return self.doublings > 0 or self.fell_back


def grid_index(value, where):
    """The grid step of a committed crossing. Crossings found on the grid are whole steps; an older result between
    steps gives the nearest, and the bracket around it still holds the crossing."""
    if value is None or not math.isfinite(value):
        raise SpiceError(f"{where}: no finite value to centre a bracket on")
    return round(value / LIMIT_RESOLUTION)


def on_grid(value):
    return abs(value / LIMIT_RESOLUTION - round(value / LIMIT_RESOLUTION)) <= 1e-6


def least_setup_rays(holds):
    """Rays along the setup axis at fixed holds: each crossing is the least setup that passes at that hold."""
    return tuple(Ray(0.0, hold) for hold in holds)


@dataclass(frozen=True)
class Task:
    cell: str
    pin: str
    edge: str
    clock_slew: float
    data_slew: float
    corner: object
    header: object
    netlist: object
    windows: bool = True
    output_load: float | None = None
    state: cellbook.State = cellbook.ALONE[0]
    rays: tuple = ()
    origin: tuple | None = None
    predicted: Prediction | None = None
    neighbour: bool = False

    @property
    def name(self):
        return self.named(f"{self.data_slew:g}")

    def named(self, data):
        """The task's name with data in place of its data slew."""
        sides = "".join(f"-{pin.lower()}{level}" for pin, level in self.state.sides) if self.several_states else ""
        if self.rays == CONTOUR:
            rays = "-contour"
        elif self.rays == EQUAL_SLACK_RAY:
            rays = "-ray45"
        else:
            rays = "".join(f"-ray{ray.label}" for ray in self.rays)
        return (f"{self.cell.split('__')[-1]}-{self.netlist.source}-{self.corner.name}-{self.pin}{sides}-{self.edge}-"
                f"{self.clock_slew:g}-{data}" + ("" if self.windows else "-limits") + rays
                + ("" if self.origin is None else "-common")
                + ("-neighbour" if self.neighbour else "" if self.predicted is None else "-predicted")
                + ("" if self.output_load is None else f"-load{self.output_load * 1e15:g}f"))

    def limit_prediction(self, side):
        """The grid step that centres the bracket of s_inf (side 0) or h_inf (side 1), or None. A windows search
        keeps the wide bracket, because its last-capture search needs the wide bracket's far points."""
        if self.predicted is None or self.windows:
            return None
        value = (self.predicted.setup, self.predicted.hold)[side]
        return None if value is None else grid_index(value, f"{self.name} {('setup', 'hold')[side]}")

    def ray_prediction(self, at):
        if self.predicted is None or at >= len(self.predicted.rays) or self.predicted.rays[at] is None:
            return None
        return grid_index(self.predicted.rays[at], f"{self.name} ray {self.rays[at].label}")

    @property
    def reach(self):
        """The first reach of the task's predicted brackets in grid steps."""
        return 1 if self.predicted is None else self.predicted.reach

    @property
    def several_states(self):
        return len(cellbook.cell(self.cell).constrained_pin(self.pin).states) > 1

    @property
    def outcome(self):
        """rise or fall where the output switches, low or high where it stands."""
        return cellbook.cell(self.cell).outcome(self.pin, self.edge, self.state)

    @property
    def standing(self):
        return self.outcome in ("low", "high")

    @property
    def load(self):
        """The constraint load: the smallest load index of the cell's delay table, where 10% push-out is tightest."""
        if self.output_load is not None:
            return self.output_load
        return self.header.delay_index_2[0] * self.header.cap_scale

    @property
    def thresholds(self):
        vdd, rises = self.corner.vdd, self.outcome in ("rise", "high")
        output = self.header.output_threshold[0 if rises else 1] / 100 * vdd
        return {"out": output, "settle": (0.95 if rises else 0.05) * vdd, "band": (0.9 if rises else 0.1) * vdd,
                "half": 0.5 * vdd, "stand_limit": STAND_LIMIT * vdd, "stand_tolerance": STAND_TOLERANCE * vdd}


# Sessions of several tasks

GROUP_FIELDS = ("cell", "pin", "data edge", "side state", "clock slew", "netlist", "corner", "header", "windows flag",
                "rays", "origin given", "output load", "neighbour flag")
PER_TASK = ("tc", "tdata", "lead_capture", "lead_return", "s_far", "s_low", "h_capture", "h_low", "h_high", "t_none",
            "t_end", "t_save", "origin_s", "origin_h", "ray_span", "pred_s", "has_s", "pred_h", "has_h", "pred_reach",
            "neighbour", "slew_fs")


def group_key(task):
    """What the tasks of one session share: everything but the data slew, the origin's value and the predictions."""
    return (task.cell, task.pin, task.edge, task.state, task.clock_slew, task.netlist, task.corner, task.header,
            task.windows, task.rays, task.origin is not None, task.output_load, task.neighbour)


def groups(tasks):
    """The tasks gathered into sessions, in the order of each session's first task."""
    return spice.gather(tasks, group_key)


def one_group(tasks):
    """The tasks of one session, refused where any of them differs from the first in a shared field."""
    tasks = (tasks,) if isinstance(tasks, Task) else tuple(tasks)
    if not tasks:
        raise SpiceError("a search session needs at least one task")
    key = group_key(tasks[0])
    for task in tasks[1:]:
        if differ := [field for field, mine, first in zip(GROUP_FIELDS, group_key(task), key) if mine != first]:
            raise SpiceError(f"{tasks[0].name}: the task at data slew {task.data_slew:g} cannot share its session, "
                             f"because its {', '.join(differ)} differs")
    return tasks


def session_name(tasks):
    tasks = one_group(tasks)
    return tasks[0].named("+".join(f"{task.data_slew:g}" for task in tasks))


def deck(tasks, template="flop_search.sp", max_step=TRAN_MAX_STEP):
    """One ngspice session for a group of tasks, which runs the search of each task in turn. template (a deck file's
    name or its text) and max_step are given only to run an earlier search deck beside this one."""
    tasks = one_group(tasks)
    first = tasks[0]
    if first.neighbour:
        neighbour_session(tasks)

    # Check that the circuit, side sources and loop settings are the same for every task
    shared = [_shared_values(task, max_step) for task in tasks]
    if differ := sorted({name for values in shared[1:] for name in values if values[name] != shared[0][name]}):
        raise SpiceError(f"{session_name(tasks)}: the tasks differ in {', '.join(differ)}, which their session shares")

    # Gather each task's own times into one column a setting
    settings = [_task_values(task) for task in tasks]
    corners = len(settings[0]["clock"])
    columns = {name: [values[name] for values in settings] for name in PER_TASK}
    columns |= {f"clock_{k}": [values["clock"][k] for values in settings] for k in range(1, corners)}

    # Lay the ray predictions out task by task, n_rays each
    rays = [None if task.neighbour else task.ray_prediction(at) for task in tasks for at in range(len(first.rays))]
    columns["ray_pred"] = [f"{0 if step is None else step}" for step in rays]
    columns["ray_known"] = [f"{0 if step is None else 1}" for step in rays]

    values = dict(shared[0])
    values["title"] = (f"{first.cell} {first.pin} {first.edge} search, {first.state.label}, {first.corner.name}, "
                       f"clock {first.clock_slew:g} data {' '.join(f'{task.data_slew:g}' for task in tasks)} "
                       f"{first.header.time_unit}")
    values["clock_pwl"] = settings[0]["clock_pwl"]
    values["n_tasks"] = len(tasks)
    values["task_vectors"] = task_vectors(columns)
    values["clock_settings"] = "\n".join(f"let clock_{k} = task_clock_{k}[$&task]" for k in range(1, corners))
    models, model_files = spice.model_lines(first.corner.process)
    return spice.Deck(session_name(tasks), spice.render(template, values), [first.netlist.path, *model_files])


def _shared_values(task, max_step=TRAN_MAX_STEP):
    """The deck values of a task that its whole session holds in common."""
    cell = cellbook.cell(task.cell)
    shape = geometry(task.header, task.clock_slew, task.data_slew, task.edge, cell.active)
    vdd, rises = task.corner.vdd, task.edge == "rise"
    levels = task.thresholds
    outcome = task.outcome
    old = 0 if rises else 1
    preset = dict(task.state.preset)
    models, _ = spice.model_lines(task.corner.process)
    if task.origin is not None and not task.rays:
        raise SpiceError(f"{task.name}: an origin is given but no ray")

    # Move the preset levels to the search levels once the first clock edge has stored its value
    preset_at = shape.first_clock - shape.clock_lead + shape.clock_ramp + PRESET_AFTER
    return {
        "models": models, "netlist": task.netlist.path.resolve(), "temp": f"{task.corner.temp:g}", "options": spice.OPTIONS,
        "vdd": f"{vdd:g}", "instance": cell.instance(task.netlist.ports, task.pin),
        "sides": "\n".join(side_sources(cell, task, preset_at, vdd)),
        "old": f"{0 if rises else vdd:g}", "new": f"{vdd if rises else 0:g}", "load": f"{task.load:.6g}",
        "preset": f"{preset.get(task.pin, old) * vdd:g}", "preset_at": spice.seconds(snap(preset_at)),
        "preset_done": spice.seconds(snap(preset_at + PRESET_RAMP)), "degrade": f"{task.header.degrade_pct:g}",
        "limit_resolution": spice.seconds(LIMIT_RESOLUTION), "edge_resolution": spice.seconds(EDGE_RESOLUTION),
        "coarse_step": spice.seconds(COARSE_STEP), "fine_step": spice.seconds(FINE_STEP), "settle_span": spice.seconds(SETTLE_SPAN),
        "max_runs": MAX_RUNS, "windows": int(task.windows), "time_grid": f"{TIME_GRID:g}", "sentinel": f"{SENTINEL:g}",
        "out_threshold": f"{levels['out']:.6g}", "out_settle": f"{levels['settle']:.6g}", "out_band": f"{levels['band']:.6g}",
        "out_edge": "rise" if outcome == "rise" else "fall", "extreme": "min" if outcome in ("rise", "high") else "max",
        "band_test": ">=" if outcome == "rise" else "<=",
        "standing": int(task.standing), "excursion": f"{vdd:g} - qext" if outcome == "high" else "qext",
        "half": f"{levels['half']:.6g}", "stand_limit": f"{levels['stand_limit']:.6g}",
        "stand_tolerance": f"{levels['stand_tolerance']:.6g}",
        "from_data": int(cell.kind == "latch"),
        "clock_lead": spice.seconds(shape.clock_lead), "clock_ramp": spice.seconds(shape.clock_ramp),
        "tail": spice.seconds(TAIL), "max_step": spice.seconds(max_step),
        "n_rays": len(task.rays), "origin_given": int(task.origin is not None), "doublings": RAY_DOUBLINGS,
        "ray_vectors": ray_vectors(task.rays), "clock_task": clock_alter(shape, vdd, cell.active),
        "clock_alter": clock_alter(shape, vdd, cell.active, ray=True),
    }


def _task_values(task):
    """The deck values that each task of a session sets for itself, as deck text."""
    cell = cellbook.cell(task.cell)
    shape = geometry(task.header, task.clock_slew, task.data_slew, task.edge, cell.active)
    preset_at = shape.first_clock - shape.clock_lead + shape.clock_ramp + PRESET_AFTER
    first_data = shape.tc - shape.h_capture - shape.lead_capture
    if task.state.preset and preset_at + PRESET_RAMP >= first_data:
        raise SpiceError(f"{task.name}: the preset levels move too close to the first data edge")

    # A latch's delay runs from its data edge, which may come long before the enable falls
    save_from = first_data if cell.kind == "latch" else shape.tc - shape.clock_lead
    origin = task.origin or (0.0, 0.0)
    times = {"tc": shape.tc, "tdata": shape.data_ramp, "lead_capture": shape.lead_capture, "lead_return": shape.lead_return,
             "s_far": shape.s_far, "s_low": shape.s_low, "h_capture": shape.h_capture, "h_low": shape.h_low,
             "h_high": shape.h_high, "t_none": shape.t_none, "t_end": shape.t_end,
             "t_save": max(0.0, save_from - 0.1e-9), "origin_s": origin[0], "origin_h": origin[1],
             "ray_span": RAY_REACH + 2 * shape.data_ramp}
    found = {name: spice.seconds(value) for name, value in times.items()}
    for side, name in ((0, "s"), (1, "h")):
        step = None if task.neighbour else task.limit_prediction(side)
        found[f"pred_{name}"], found[f"has_{name}"] = f"{0 if step is None else step}", f"{0 if step is None else 1}"
    found["pred_reach"] = f"{task.reach}"
    found["neighbour"] = f"{int(task.neighbour)}"
    found["slew_fs"] = f"{slew_femtoseconds(task) if task.neighbour else 0}"
    found["clock"] = [spice.seconds(snap(time)) for time, _ in clock_points(shape, task.corner.vdd, cell.active)]
    found["clock_pwl"] = clock_pwl(shape, task.corner.vdd, cell.active)
    return found


def task_vectors(columns, prefix="task_"):
    """Control-loop vectors of per-task settings, one element a value and one unused at the end, because compose
    makes a scalar of a single value. Every element is set with let, since compose reads a negative number as a
    subtraction."""
    lines = []
    for name, values in columns.items():
        lines.append(f"compose {prefix}{name} values {' '.join('0' for _ in range(len(values) + 1))}")
        lines += [f"let {prefix}{name}[{at}] = {value}" for at, value in enumerate(values)]
    return "\n".join(lines)


def ray_vectors(rays):
    """Control-loop vectors of the rays, with one unused ray at the end: compose makes a scalar of a single value,
    which cannot be indexed. compose also reads a negative number as a subtraction, so every fixed hold is set
    element by element."""
    found = (*rays, Ray(0.0))
    lines = [f"compose ray_cos values {' '.join(f'{math.cos(math.radians(ray.angle)):.15g}' for ray in found)}",
             f"compose ray_sin values {' '.join(f'{abs(math.sin(math.radians(ray.angle))):.15g}' for ray in found)}",
             f"compose ray_fixed values {' '.join('0' if ray.hold is None else '1' for ray in found)}",
             f"compose ray_hold values {' '.join('0' for _ in found)}"]
    for at, ray in enumerate(rays):
        if not 0 <= ray.angle <= 90:
            raise SpiceError(f"ray angle {ray.angle:g} lies outside 0 to 90 degrees")
        if ray.hold is not None:
            lines.append(f"let ray_hold[{at}] = {spice.seconds(ray.hold)}")
    return "\n".join(lines)


def side_sources(cell, task, preset_at, vdd):
    """A source for every input that is neither the clock nor the constrained pin, at its preset and then its search level."""
    sides = dict(cell.rest) | dict(task.state.sides)
    preset = dict(task.state.preset)
    nodes = cell.nodes(task.pin)
    lines = []
    for pin in cell.inputs:
        if pin in (cell.clock, task.pin):
            continue
        if pin not in sides:
            raise SpiceError(f"{task.name}: no level for the side input {pin}")
        level = sides[pin] * vdd
        first = preset.get(pin, sides[pin]) * vdd
        if first == level:
            lines.append(f"v{pin.lower()} {nodes[pin]} 0 {level:g}")
        else:
            lines.append(f"v{pin.lower()} {nodes[pin]} 0 pwl(0 {first:g} {spice.seconds(snap(preset_at))} {first:g} "
                         f"{spice.seconds(snap(preset_at + PRESET_RAMP))} {level:g})")
    return lines


# Judging the printed lines

@dataclass
class Point:
    phase: int
    skew: float
    delay: float
    settle: float
    extreme: float
    captures: bool
    passes: bool
    within: bool


@dataclass
class Side:
    limit: float
    last_capture: float
    last_capture_delay: float
    edge: float
    delay_min: float
    delay_max: float
    bracket: Bracket | None = None
    transients: int = 0


@dataclass
class Crossing:
    """Where a ray from (s0, h0) crosses the contour: the passing end of the bisection (radius) and the failing
    end below it. status is crossing; origin, where the origin itself passes and is the point (behind it each
    limit alone fails); none, with no passing end after every doubling; or below, where the lower end at the
    vanished pulse passes, which only a state under a common origin may show."""
    ray: Ray
    origin: tuple
    r0: float
    fail: float
    radius: float
    status: str
    transients: int
    bracket: Bracket | None = None

    @property
    def setup(self):
        return self.origin[0] + self.radius * math.cos(math.radians(self.ray.angle))

    @property
    def hold(self):
        return self.origin[1] + self.radius * math.sin(math.radians(self.ray.angle))


@dataclass
class SearchResult:
    name: str
    task: Task
    d_inf: float
    setup: Side
    hold: Side
    transients: int
    cached: bool = False
    points: list = field(default_factory=list, repr=False)
    rays: list = field(default_factory=list)
    session: str = ""

    def summary(self):
        settled = f"excursion {self.d_inf * 1e3:.1f} mV" if self.task.standing else f"d_inf {self.d_inf * 1e12:.1f} ps"
        crossings = ""
        if equal := [found for found in self.rays if found.ray.angle == EQUAL_SLACK and found.ray.hold is None]:
            crossings = (f", equal slack ({equal[0].setup * 1e12:.2f}, {equal[0].hold * 1e12:.2f}) ps"
                         + (" at the origin" if equal[0].status == "origin" else "")
                         if equal[0].status in ("crossing", "origin") else f", 45 degree ray {equal[0].status}")
        brackets = self.brackets()
        missed = sum(bracket.missed for bracket in brackets)
        predicted = f", {len(brackets)} predicted brackets, {missed} missed" if brackets else ""
        return (f"{settled}, s_inf {self.setup.limit * 1e12:.2f} ps, h_inf {self.hold.limit * 1e12:.2f} ps{crossings}, "
                f"{self.transients} transients{predicted}" + (" (cached)" if self.cached else ""))

    def brackets(self):
        """The predicted brackets of the search: both limits, then the rays."""
        found = [self.setup.bracket, self.hold.bracket] + [crossing.bracket for crossing in self.rays]
        return [bracket for bracket in found if bracket is not None]

    def crossings(self):
        """(transients, bracket) of every bisection the search ran: both limits and every ray."""
        return [(self.setup.transients, self.setup.bracket), (self.hold.transients, self.hold.bracket)] + \
            [(crossing.transients, crossing.bracket) for crossing in self.rays]


def judge(task, text):
    """The search result from ngspice's printed lines, each judged again here."""
    records, points = spice.loop_records(task.name, text, {"@side", "@ray", "@bracket"})
    sides = [record for record in records if record.tag == "@side"]
    brackets = {}
    for record in records:
        if record.tag == "@bracket":
            if len(record.words) != 4 or record.number(0) in brackets:
                raise SpiceError(f"{task.name}: a garbled or repeated predicted bracket: {record.line}")
            brackets[record.number(0)] = record

    levels = task.thresholds
    rises = task.outcome == "rise"
    d_inf = points[0].number(2)
    limit = (1 + task.header.degrade_pct / 100) * d_inf
    tolerance = max(0.01 * d_inf, 1e-12)
    judged = []
    for record in points:
        phase, skew, delay, settle, extreme = (record.number(at) for at in range(5))
        if task.standing:
            # Take the excursion from the printed extreme, and hold the loop's own figure to it
            if extreme != SENTINEL:
                excursion = extreme if task.outcome == "low" else task.corner.vdd - extreme
                if delay == SENTINEL or abs(delay - excursion) > 1e-6:
                    raise SpiceError(f"{task.name}: ngspice printed an excursion of {delay:g} V where its extreme "
                                     f"gives {excursion:g} V: {record.line}")
            captures, passes, within = standing_verdicts(phase, delay, extreme, levels["half"], d_inf,
                                                         levels["stand_limit"], levels["stand_tolerance"])
        else:
            captures, passes, within = verdicts(phase, delay, settle, extreme, levels["band"], rises, d_inf, limit, tolerance)
        printed = tuple(record.number(at) == 1 for at in (5, 6, 7))
        if printed != (captures, passes, within):
            raise SpiceError(f"{task.name}: ngspice judged (captures, passes, within) = {printed} and Python judges "
                             f"{(captures, passes, within)} for: {record.line}")
        judged.append(Point(int(phase), skew, delay, settle, extreme, captures, passes, within))
    if not judged[0].captures:
        raise SpiceError(f"{task.name}: the settled point does not capture")
    if len(sides) != 2:
        raise SpiceError(f"{task.name}: {len(sides)} sides were reported, two were expected")

    found = [_side(task, judged, base, record, brackets) for base, record in zip((0, 5), sides)]
    crossings = _rays(task, judged, [record for record in records if record.tag == "@ray"], found[0].limit, found[1].limit,
                      brackets)
    if brackets:
        raise SpiceError(f"{task.name}: a predicted bracket was reported for phase {min(brackets):g}, which had none")
    return SearchResult(task.name, task, d_inf, *found, transients=len(judged), points=judged, rays=crossings)


def verdicts(phase, delay, settle, extreme, band, rises, d_inf, limit, tolerance):
    """(captures, passes, within) of one point; a sentinel anywhere is a fail."""
    stays = extreme >= band if rises else extreme <= band
    captures = delay != SENTINEL and settle != SENTINEL and extreme != SENTINEL and stays
    passes = captures and (phase == 0 or delay <= limit)
    within = captures and (phase == 0 or abs(delay - d_inf) <= tolerance)
    return captures, passes, within


def standing_verdicts(phase, excursion, extreme, half, settled, limit, tolerance):
    """(captures, passes, within) of one point where the output should stand: it holds while its excursion
    from the rail stays under half the swing, and passes while it stays within the limit."""
    captures = excursion != SENTINEL and extreme != SENTINEL and excursion < half
    passes = captures and (phase == 0 or excursion <= limit)
    within = captures and (phase == 0 or abs(excursion - settled) <= tolerance)
    return captures, passes, within


def _split(points, test, name, resolution, what):
    """The least passing skew, after checking that every failing skew lies below every passing one."""
    passing = [point for point in points if test(point)]
    failing = [point for point in points if not test(point)]
    if not passing or not failing:
        raise SpiceError(f"{name}: the {what} search has no {'passing' if not passing else 'failing'} point")
    least = min(passing, key=lambda point: point.skew)
    worst = max(failing, key=lambda point: point.skew)
    if worst.skew > least.skew:
        raise SpiceError(f"{name}: the {what} search is not monotone (fails at {worst.skew * 1e12:.3f} ps, "
                         f"passes at {least.skew * 1e12:.3f} ps)")
    if least.skew - worst.skew > resolution * (1 + 1e-6):
        raise SpiceError(f"{name}: the {what} search stopped {(least.skew - worst.skew) * 1e12:.3f} ps wide")
    return least


def _side(task, points, base, record, brackets=None):
    name = f"{task.name} {'setup' if base == 0 else 'hold'}"
    mine = [point for point in points if base < point.phase <= base + 5]
    bisection = [point for point in mine if point.phase == base + 1]
    printed = None if brackets is None else brackets.pop(base + 1, None)
    bracket = _predicted(name, task.limit_prediction(0 if base == 0 else 1), bisection, None, printed, task.reach)[0]
    limit = _split(bisection, lambda point: point.passes, name, LIMIT_RESOLUTION, "10% push-out")
    if not on_grid(limit.skew):
        raise SpiceError(f"{name}: the limit {limit.skew * 1e12:.4f} ps lies off the {LIMIT_RESOLUTION * 1e12:g} ps grid")
    if not task.windows:
        if len(mine) != len(bisection) or not math.isclose(record.number(2), limit.skew, rel_tol=0, abs_tol=1e-16):
            raise SpiceError(f"{name}: ngspice closed the limits-only search with {record.line}")
        return Side(limit.skew, *[math.nan] * 5, bracket=bracket, transients=len(bisection))
    capture = _split([point for point in mine if point.phase in (base + 1, base + 2)], lambda point: point.captures,
                     name, LIMIT_RESOLUTION, "capture")
    samples = [limit] + [point for point in mine if point.phase in (base + 3, base + 4, base + 5)]
    outside = [point.skew for point in samples if not point.within]
    last_out = max(outside) if outside else limit.skew
    settled = [point.skew for point in samples if point.within and point.skew > last_out]
    if not settled:
        raise SpiceError(f"{name}: no settled sample beyond {last_out * 1e12:.2f} ps")
    edge = min(settled)
    if edge - last_out > EDGE_RESOLUTION * (1 + 1e-6):
        raise SpiceError(f"{name}: the window edge is bracketed only to {(edge - last_out) * 1e12:.2f} ps")
    inside = [point.delay for point in samples if limit.skew <= point.skew <= edge]

    # ngspice's own closing figures must match
    reported = [record.number(at) for at in range(1, 5)]
    ours = [points[0].delay, limit.skew, capture.skew, edge]
    if any(not math.isclose(a, b, rel_tol=0, abs_tol=1e-16) for a, b in zip(reported, ours)):
        raise SpiceError(f"{name}: ngspice closed with {reported}, Python finds {ours}")
    return Side(limit.skew, capture.skew, capture.delay, edge, min(inside), max(inside), transients=len(bisection))


def replay(name, predicted, points, floor=None, reach=1):
    """The narrow bracket as the deck runs it from the predicted grid step: from reach steps below the step to
    reach - 1 above it (with a reach of 1, the step and the one below it), then the reach doubled toward the crossing
    at most RAY_DOUBLINGS times. The points must be exactly those the rule gives. Returns the bracket and how many of
    the points it used; the rest belong to the wide bracket after a fall-back."""
    used = 0

    def run(skew):
        nonlocal used
        if used >= len(points):
            raise SpiceError(f"{name}: the predicted bracket stopped after {used} points")
        point = points[used]
        if not math.isclose(point.skew, skew, rel_tol=1e-9, abs_tol=1e-18):
            raise SpiceError(f"{name}: point {used + 1} of the predicted bracket ran at {point.skew * 1e12:.4f} ps, "
                             f"where the bracket puts it at {skew * 1e12:.4f} ps")
        used += 1
        return point.passes

    def clamp(value):
        return value if floor is None else max(value, floor)

    # Run both ends, then widen toward the side that holds the crossing
    doublings = 0
    low, high = clamp((predicted - reach) * LIMIT_RESOLUTION), (predicted + reach - 1) * LIMIT_RESOLUTION
    low_passes = run(low)
    high_passes = run(high)
    while True:
        if not low_passes and high_passes:
            return Bracket(predicted, doublings, False), used
        if low_passes and not high_passes:
            raise SpiceError(f"{name}: the predicted bracket passes at its lower end and fails at its upper end")
        up = not low_passes
        if doublings >= RAY_DOUBLINGS or (not up and floor is not None and low <= floor):
            return Bracket(predicted, doublings, True), used
        doublings += 1
        reach *= 2
        if up:
            low, high = high, (predicted + reach - 1) * LIMIT_RESOLUTION
            high_passes = run(high)
        else:
            low, high = clamp((predicted - reach) * LIMIT_RESOLUTION), low
            low_passes = run(low)


def _predicted(name, predicted, points, floor, record, reach=1):
    """The predicted bracket of one search, replayed from its points and held to the deck's closing record, and the
    points left to the wide bracket."""
    if predicted is None:
        if record is not None:
            raise SpiceError(f"{name}: ngspice reported a predicted bracket where none was given: {record.line}")
        return None, points
    if record is None:
        raise SpiceError(f"{name}: a bracket was predicted, but ngspice reported none")
    bracket, used = replay(name, predicted, points, floor, reach)
    printed = (int(record.number(1)), int(record.number(2)), record.number(3) == 1)
    if printed != (bracket.predicted, bracket.doublings, bracket.fell_back):
        raise SpiceError(f"{name}: ngspice closed the predicted bracket with {record.line}, Python finds step "
                         f"{bracket.predicted}, {bracket.doublings} doublings{', fallen back' if bracket.fell_back else ''}")
    return bracket, points[used:] if bracket.fell_back else []


def ray_start(origin, ray, data_ramp):
    """The ray's lower end, where the pulse has vanished: S + H = -(one full data ramp)."""
    s0, h0 = origin[0], origin[1] if ray.hold is None else ray.hold
    slope = math.cos(math.radians(ray.angle)) + abs(math.sin(math.radians(ray.angle)))
    return max(0.0, -(s0 + h0 + data_ramp) / slope)


def _rays(task, points, records, s_inf, h_inf, brackets):
    """Every ray's crossing, judged again from its points."""
    if len(records) != len(task.rays):
        raise SpiceError(f"{task.name}: {len(records)} rays were reported, {len(task.rays)} were asked for")
    if task.origin is not None and (task.origin[0] < s_inf - 1e-16 or task.origin[1] < h_inf - 1e-16):
        raise SpiceError(f"{task.name}: the given origin ({task.origin[0] * 1e12:.3f}, {task.origin[1] * 1e12:.3f}) ps lies inside "
                         f"this state's own limits ({s_inf * 1e12:.3f}, {h_inf * 1e12:.3f}) ps")
    origin = task.origin or (s_inf, h_inf)
    shape = geometry(task.header, task.clock_slew, task.data_slew, task.edge, cellbook.cell(task.cell).active)
    found = []
    for at, (ray, record) in enumerate(zip(task.rays, records)):
        name = f"{task.name} ray {ray.label}"
        if record.number(0) != at:
            raise SpiceError(f"{name}: ray {record.number(0):g} was reported in its place")
        status = {1: "crossing", 0: "none", 2: "below", 3: "origin"}.get(record.number(1))
        if status is None:
            raise SpiceError(f"{name}: unknown ray status in {record.line}")
        start, fail, radius = (record.number(place) for place in (2, 3, 4))
        mine = [point for point in points if point.phase == 11 + at]
        r0 = ray_start(origin, ray, shape.data_ramp)
        if not math.isclose(start, r0, rel_tol=1e-9, abs_tol=1e-17):
            raise SpiceError(f"{name}: the lower end is not at r0 = {r0 * 1e12:.4f} ps: {record.line}")
        bracket, wide = _predicted(name, task.ray_prediction(at), mine, r0, brackets.pop(11 + at, None), task.reach)
        if wide and not math.isclose(wide[0].skew, r0, rel_tol=1e-9, abs_tol=1e-17):
            raise SpiceError(f"{name}: the lower end is not at r0 = {r0 * 1e12:.4f} ps: {record.line}")
        if not mine or (not wide and (bracket is None or status != "crossing")):
            raise SpiceError(f"{name}: the points do not hold the ray that ngspice closed with {record.line}")
        ray_origin = (origin[0], origin[1] if ray.hold is None else ray.hold)
        if status == "origin":
            if r0 != 0 or len(wide) != 1 or not wide[0].passes:
                raise SpiceError(f"{name}: the origin was reported as the point, but the points disagree: {record.line}")
            fail, radius = math.nan, 0.0
        elif status == "below":
            if task.origin is None or r0 == 0 or len(wide) != 1 or not wide[0].passes:
                raise SpiceError(f"{name}: the lower end passes: {record.line}")
        elif status == "none":
            if any(point.passes for point in mine) or len(wide) != 2 + RAY_DOUBLINGS:
                raise SpiceError(f"{name}: no crossing was reported, but the points disagree: {record.line}")
            radius = math.nan
        else:
            if wide and wide[0].passes:
                raise SpiceError(f"{name}: the lower end passes")
            least = _split(mine, lambda point: point.passes, name, LIMIT_RESOLUTION, "ray")
            if not on_grid(least.skew):
                raise SpiceError(f"{name}: the crossing {least.skew * 1e12:.4f} ps lies off the "
                                 f"{LIMIT_RESOLUTION * 1e12:g} ps grid")
            worst = max(point.skew for point in mine if not point.passes)
            if not (math.isclose(least.skew, radius, rel_tol=0, abs_tol=1e-16) and math.isclose(worst, fail, rel_tol=0, abs_tol=1e-16)):
                raise SpiceError(f"{name}: ngspice closed the ray with {record.line}, Python finds {worst:.6g} to {least.skew:.6g}")
        found.append(Crossing(ray, ray_origin, r0, fail, radius, status, len(mine), bracket))
    return found


# Brackets from the neighbouring slews

def slew_femtoseconds(task):
    """The task's data slew in whole femtoseconds. The deck extrapolates in these integers, so that its sums and
    quotients are exactly the ones Python makes here."""
    return round(task.data_slew * task.header.time_scale / 1e-15)


def neighbour_session(tasks):
    """Refuse a neighbour session that the deck cannot extrapolate in, or whose tasks also carry brackets from
    another source."""
    for task in tasks:
        if task.predicted is not None and task.predicted.source != "neighbour":
            raise SpiceError(f"{task.name}: a task with neighbour brackets cannot also take {task.predicted.source} "
                             "brackets")
    for last, task in zip(tasks, tasks[1:]):
        if slew_femtoseconds(last) == slew_femtoseconds(task):
            raise SpiceError(f"{session_name(tasks)}: two tasks in a row at data slew {task.data_slew:g}, between which "
                             "no neighbour bracket can be extrapolated")


def neighbour_step(earlier, slew):
    """The grid step predicted at slew (femtoseconds) from earlier, the (slew, step) of the tasks before in session
    order, with step None where that task found no crossing. Only the last two count. Where both crossed, the step is
    extrapolated linearly in slew and rounded half up, where one did it is that task's step, and otherwise None."""
    (slew_before, before), (slew_last, last) = ([(None, None), (None, None)] + list(earlier))[-2:]
    if last is None:
        return before
    if before is None:
        return last
    if slew_last == slew_before:
        raise SpiceError(f"no neighbour bracket can be extrapolated between two tasks at {slew_last} fs")
    lift = (last - before) * (slew - slew_last) / (slew_last - slew_before)
    return math.floor(last + lift + 0.5)


def neighbour_prediction(task, earlier):
    """The prediction that the deck makes for a neighbour task from the judged results of the tasks before it in the
    session. A windows search keeps its wide limit brackets, and the first task keeps every wide bracket."""
    recent = list(earlier)[-2:]
    slews = [slew_femtoseconds(result.task) for result in recent]

    def predicted(values):
        steps = [None if value is None else math.floor(value / LIMIT_RESOLUTION + 0.5) for value in values]
        step = neighbour_step(zip(slews, steps), slew_femtoseconds(task))
        return None if step is None else step * LIMIT_RESOLUTION

    setup = None if task.windows else predicted([result.setup.limit for result in recent])
    hold = None if task.windows else predicted([result.hold.limit for result in recent])
    rays = tuple(predicted([result.rays[at].radius if result.rays[at].status == "crossing" else None for result in recent])
                 for at in range(len(task.rays)))
    return Prediction(setup, hold, rays, task.reach, "neighbour")


def judge_session(tasks, text):
    """The result of each task of a session. A neighbour task is judged under the prediction that the results before
    it give, so that its brackets replay like any other and its result carries that prediction."""
    tasks = one_group(tasks)
    results = []
    for task, part in zip(tasks, split(tasks, text)):
        if task.neighbour:
            task = dataclasses.replace(task, predicted=neighbour_prediction(task, results))
        results.append(judge(task, part))
    return results


def split(tasks, text):
    """Each task's printed lines from a session of several, closed with @end as a session of its own would close them."""
    return spice.split_blocks(session_name(tasks), len(tasks), text)


@dataclass
class Session:
    """The results of one ngspice session, one for each of its tasks in their order."""
    name: str
    results: list
    cached: bool = False

    def summary(self):
        several = "s" if len(self.results) > 1 else ""
        slews = ", ".join(f"{result.task.data_slew:g}" for result in self.results)
        brackets = [bracket for result in self.results for bracket in result.brackets()]
        predicted = (f", {sum(bracket.missed for bracket in brackets)} of {len(brackets)} predicted brackets missed, "
                     f"{sum(bracket.fell_back for bracket in brackets)} fell back" if brackets else "")
        return (f"{len(self.results)} task{several} at data slew{several} {slews}, "
                f"{sum(result.transients for result in self.results)} transients{predicted}"
                + (" (cached)" if self.cached else ""))


def run_group(tasks, build=Path("build"), template="flop_search.sp", max_step=TRAN_MAX_STEP):
    tasks = one_group(tasks)
    session = deck(tasks, template, max_step)
    text, cached = spice.run(session, Path(build) / "runs" / session.name, Path(build) / "cache")
    results = judge_session(tasks, text)
    for result in results:
        result.cached, result.session = cached, session.name
    return Session(session.name, results, cached)


def run_task(task, build=Path("build")):
    return run_group([task], build).results[0]
