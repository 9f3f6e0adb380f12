"""Contour agreement and constraint playback against ngspice"""

import dataclasses
import math
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells as cellbook
from . import characterise, project, spice, windows
from .header import read_header
from .spice import SENTINEL, SpiceError

RESOLUTION = 0.25e-12
DENSE_STEP = 2e-12
DENSE_REACH = 12e-12
AGREEMENT_BOUND = 3e-12
INWARD = 2e-12
MAX_RUNS = 400
SHIFT = 1e-6
CORNER = "tt_025C_1v80"
AGREEMENT_CELL = "sky130_fd_sc_hd__dfxtp_1"
FIXED_PAIR = (0.01, 0.01)
STATUS = {0: "no bracket", 1: "crossing", 2: "listed"}
RAY_MATCH = 0.005
# Playback runs the written values with the characterisation's own step; the dense sweeps are a second opinion
MAX_STEPS = {"agreement": windows.REFERENCE_MAX_STEP, "playback": windows.TRAN_MAX_STEP, "unseen": windows.TRAN_MAX_STEP}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    """Points along one direction from an origin (S, H), in seconds. A None setup means the capture edge lies far
    before the clock, and a None hold means no return edge."""
    label: str
    origin: tuple
    angle: float
    radii: tuple
    bisect: bool = False

    def point(self, radius):
        setup, hold = self.origin
        return (None if setup is None else setup + radius * math.cos(math.radians(self.angle)),
                None if hold is None else hold + radius * math.sin(math.radians(self.angle)))


@dataclass(frozen=True)
class Session:
    purpose: str
    cell: str
    pin: str
    edge: str
    state: cellbook.State
    clock_slew: float
    data_slew: float
    corner: object
    header: object
    netlist: object
    active: str
    segments: tuple

    @property
    def name(self):
        return self.named(f"{self.data_slew:g}")

    def named(self, data):
        """The session's name with data in place of its data slew."""
        cell = cellbook.cell(self.cell)
        sides = ("".join(f"-{pin.lower()}{level}" for pin, level in self.state.sides)
                 if len(cell.constrained_pin(self.pin).states) > 1 else "")
        return (f"{self.purpose}-{self.cell.split('__')[-1]}-{self.netlist.source}-{self.corner.name}-{self.pin}{sides}-"
                f"{self.edge}-clk{self.active}-{self.clock_slew:g}-{data}")

    @property
    def task(self):
        """The search task of the same pulse, for its output outcome and thresholds."""
        return windows.Task(self.cell, self.pin, self.edge, self.clock_slew, self.data_slew, self.corner, self.header,
                            self.netlist, False, state=self.state)


@dataclass
class Sample:
    radius: float
    setup: float
    hold: float
    value: float
    captures: bool
    passes: bool


@dataclass
class SegmentResult:
    segment: Segment
    samples: list
    status: str
    fail: float = math.nan
    radius: float = math.nan


@dataclass
class SessionResult:
    name: str
    session: Session
    settled: float
    segments: list
    transients: int
    cached: bool = False

    def summary(self):
        crossed = [found for found in self.segments if found.status == "crossing"]
        return (f"{len(self.segments)} segments, {len(crossed)} bracketed, {self.transients} transients"
                + (" (cached)" if self.cached else ""))


# Deck

def layout(session):
    """Every listed point as (segment, radius, S, H), with the search's own clock geometry moved out so that the
    largest setup fits, and the session's run length."""
    shape = windows.geometry(session.header, session.clock_slew, session.data_slew, session.edge, session.active)
    points = []
    for at, segment in enumerate(session.segments):
        for radius in segment.radii:
            setup, hold = segment.point(radius)
            points.append((at, radius, setup, hold))
    reach = [segment.point(radius) for segment in session.segments
             for radius in ((min(segment.radii), max(segment.radii)) if segment.radii else ())]
    setups = [setup for setup, _ in reach if setup is not None]
    holds = [hold for _, hold in reach if hold is not None]
    shift = max(0.0, max(setups, default=0.0) - shape.h_capture)
    tc = shape.tc + shift
    t_end = tc + max([shape.h_high, *holds]) - shape.lead_return + shape.data_ramp + windows.TAIL
    moved = dataclasses.replace(shape, tc=tc, t_end=t_end)
    return moved, points


PER_PART = ("tc", "tdata", "lead_capture", "lead_return", "s_far", "t_none", "t_end", "t_save")


def deck(sessions):
    """One ngspice run for a group of sessions, which plays each session in turn as a part of its own."""
    sessions = one_group(sessions)
    first = sessions[0]
    name = group_name(sessions)

    # Check that the circuit and loop settings are the same for every part
    shared = [_shared_values(session) for session in sessions]
    if differ := sorted({key for values in shared[1:] for key in values if values[key] != shared[0][key]}):
        raise CheckError(f"{name}: the sessions differ in {', '.join(differ)}, which their run shares")

    # Gather the points and segments of every part into one list each
    parts = [_part_values(session) for session in sessions]
    lists = {key: [] for key in parts[0]["lists"]}
    columns = {key: [part[key] for part in parts] for key in PER_PART}
    columns |= {"first_point": [], "points": [], "first_segment": []}
    for part in parts:
        columns["first_point"].append(len(lists["shifted_s"]))
        columns["points"].append(len(part["lists"]["shifted_s"]))
        columns["first_segment"].append(len(lists["shifted_s0"]))
        for key in lists:
            lists[key] += part["lists"][key]
    corners = len(parts[0]["clock"])
    columns |= {f"clock_{k}": [part["clock"][k] for part in parts] for k in range(1, corners)}

    values = dict(shared[0])
    values["title"] = (f"{first.purpose} of {first.cell} {first.pin} {first.edge} pulse, {first.state.label}, clock "
                       f"{first.active} {first.clock_slew:g} data {' '.join(f'{session.data_slew:g}' for session in sessions)} "
                       f"{first.header.time_unit}, {first.corner.name}")
    values["clock_pwl"] = parts[0]["clock_pwl"]
    values["n_parts"] = len(sessions)
    values["shift"] = f"{SHIFT:g}"
    values["point_vectors"] = windows.task_vectors(lists, "")
    values["part_vectors"] = windows.task_vectors(columns, "part_")
    values["clock_settings"] = "\n".join(f"let clock_{k} = part_clock_{k}[$&part]" for k in range(1, corners))
    _, model_files = spice.model_lines(first.corner.process)
    return spice.Deck(name, spice.render("pulse_check.sp", values), [first.netlist.path, *model_files])


def _shared_values(session):
    """The deck values of a session that every part of its run holds in common."""
    cell = cellbook.cell(session.cell)
    task = session.task
    shape = windows.geometry(session.header, session.clock_slew, session.data_slew, session.edge, session.active)
    vdd, rises = session.corner.vdd, session.edge == "rise"
    levels = task.thresholds
    outcome = task.outcome
    preset = dict(session.state.preset)
    models, _ = spice.model_lines(session.corner.process)
    preset_at = shape.first_clock - shape.clock_lead + shape.clock_ramp + windows.PRESET_AFTER
    return {
        "models": models, "netlist": session.netlist.path.resolve(), "temp": f"{session.corner.temp:g}",
        "options": spice.OPTIONS, "vdd": f"{vdd:g}", "instance": cell.instance(session.netlist.ports, session.pin),
        "sides": "\n".join(windows.side_sources(cell, task, preset_at, vdd)),
        "load": f"{task.load:.6g}", "old": f"{0 if rises else vdd:g}", "new": f"{vdd if rises else 0:g}",
        "preset": f"{preset.get(session.pin, 0 if rises else 1) * vdd:g}",
        "preset_at": spice.seconds(windows.snap(preset_at)),
        "preset_done": spice.seconds(windows.snap(preset_at + windows.PRESET_RAMP)),
        "clock_lead": spice.seconds(shape.clock_lead), "time_grid": f"{windows.TIME_GRID:g}",
        "resolution": spice.seconds(RESOLUTION), "degrade": f"{session.header.degrade_pct:g}",
        "standing": int(task.standing), "from_data": int(cell.kind == "latch"), "half": f"{levels['half']:.6g}",
        "max_runs": MAX_RUNS, "sentinel": f"{SENTINEL:g}", "max_step": spice.seconds(max_step(session)),
        "out_threshold": f"{levels['out']:.6g}", "out_settle": f"{levels['settle']:.6g}", "out_band": f"{levels['band']:.6g}",
        "out_edge": "rise" if outcome == "rise" else "fall", "extreme": "min" if outcome in ("rise", "high") else "max",
        "band_test": ">=" if outcome == "rise" else "<=", "excursion": f"{vdd:g} - qext" if outcome == "high" else "qext",
        "stand_limit": f"{levels['stand_limit']:.6g}",
        "clock_alter": windows.clock_alter(shape, vdd, session.active),
    }


def max_step(session):
    if session.purpose not in MAX_STEPS:
        raise CheckError(f"{session.name}: no time step is set for the purpose {session.purpose!r}")
    return MAX_STEPS[session.purpose]


def _part_values(session):
    """The deck values that one part sets for itself: its times, clock corners, points and segments, as deck text."""
    shape, listed = layout(session)
    if not listed:
        raise CheckError(f"{session.name}: no point to run")
    vdd = session.corner.vdd
    t_none = shape.t_end + shape.lead_return + windows.MARGIN
    save_from = min(shape.tc - shape.clock_lead, shape.tc - shape.s_far - shape.lead_capture) - 0.1e-9
    times = {"tc": shape.tc, "tdata": shape.data_ramp, "lead_capture": shape.lead_capture,
             "lead_return": shape.lead_return, "s_far": shape.s_far, "t_none": t_none, "t_end": shape.t_end,
             "t_save": max(0.0, save_from)}
    found = {name: spice.seconds(value) for name, value in times.items()}
    found["clock"] = [spice.seconds(windows.snap(time)) for time, _ in windows.clock_points(shape, vdd, session.active)]
    found["clock_pwl"] = windows.clock_pwl(shape, vdd, session.active)

    last = {}
    for at, (segment, *_rest) in enumerate(listed):
        last[segment] = at

    # A missing setup puts the capture edge at s_far, and a missing hold puts no return edge in the run
    found["lists"] = {
        "shifted_s": _shifted(shape.s_far if setup is None else setup for _, _, setup, _ in listed),
        "shifted_h": _shifted(t_none - shape.tc if hold is None else hold for _, _, _, hold in listed),
        "shifted_r": _shifted(radius for _, radius, _, _ in listed),
        "point_segment": [segment for segment, *_ in listed],
        "shifted_s0": _shifted(shape.s_far if segment.origin[0] is None else segment.origin[0] for segment in session.segments),
        "shifted_h0": _shifted(t_none - shape.tc if segment.origin[1] is None else segment.origin[1]
                               for segment in session.segments),
        "segment_cos": [f"{math.cos(math.radians(segment.angle)):.15g}" for segment in session.segments],
        "segment_sin": [f"{math.sin(math.radians(segment.angle)):.15g}" for segment in session.segments],
        "segment_bisect": [int(segment.bisect) for segment in session.segments],
        "segment_last": [last.get(at, -1) for at in range(len(session.segments))],
    }
    return found


def _shifted(values):
    return [f"{value + SHIFT:.15g}" for value in values]


# Sessions run together

GROUP_FIELDS = ("purpose", "cell", "pin", "data edge", "side state", "clock slew", "corner", "header", "netlist",
                "active clock edge")


def group_key(session):
    """What the sessions of one ngspice run share: everything but the data slew and the segments."""
    return (session.purpose, session.cell, session.pin, session.edge, session.state, session.clock_slew, session.corner,
            session.header, session.netlist, session.active)


def groups(sessions):
    """The sessions gathered into ngspice runs, in the order of each run's first session."""
    return spice.gather(sessions, group_key)


def one_group(sessions):
    """The sessions of one ngspice run, refused where any of them differs from the first in a shared field."""
    sessions = (sessions,) if isinstance(sessions, Session) else tuple(sessions)
    if not sessions:
        raise CheckError("an ngspice run needs at least one session")
    key = group_key(sessions[0])
    for session in sessions[1:]:
        if differ := [name for name, mine, first in zip(GROUP_FIELDS, group_key(session), key) if mine != first]:
            raise CheckError(f"{sessions[0].name}: the session at data slew {session.data_slew:g} cannot share its run, "
                             f"because its {', '.join(differ)} differs")
    return sessions


def group_name(sessions):
    sessions = one_group(sessions)
    return sessions[0].named("+".join(f"{session.data_slew:g}" for session in sessions))


def split(sessions, text):
    """Each part's printed lines from a run of several, closed with @end as a run of that part alone closes them."""
    return spice.split_blocks(group_name(sessions), len(sessions), text, "part", "run")


# Judging

def verdict(task, settled, value, tsettle, extreme, first=False):
    """(captures, passes) of one printed point, by the pass rule of the task's outcome."""
    levels = task.thresholds
    if task.standing:
        captures = value != SENTINEL and extreme != SENTINEL and value < levels["half"]
        return captures, captures and (first or value <= levels["stand_limit"])
    rises = task.outcome == "rise"
    stays = extreme >= levels["band"] if rises else extreme <= levels["band"]
    captures = SENTINEL not in (value, tsettle, extreme) and stays
    return captures, captures and (first or value <= (1 + task.header.degrade_pct / 100) * settled)


def judge(session, text):
    records, printed = spice.loop_records(session.name, text, {"@seg"})
    closing = [record for record in records if record.tag == "@seg"]
    task = session.task
    settled = printed[0].number(5)
    if not verdict(task, settled, settled, printed[0].number(6), printed[0].number(7), first=True)[0]:
        raise SpiceError(f"{session.name}: the settled point does not capture")

    # Judge every point again, and hold the loop's own verdict to it
    samples = {at: [] for at in range(len(session.segments))}
    for record in printed[1:]:
        mode, segment, radius, setup, hold, value, tsettle, extreme = (record.number(at) for at in range(8))
        captures, passes = verdict(task, settled, value, tsettle, extreme)
        if (record.number(8) == 1, record.number(9) == 1) != (captures, passes):
            raise SpiceError(f"{session.name}: ngspice judged (captures, passes) = ({record.number(8):g}, {record.number(9):g}) "
                             f"and Python judges ({captures}, {passes}) for: {record.line}")
        if int(segment) not in samples:
            raise SpiceError(f"{session.name}: a point of unknown segment {segment:g}: {record.line}")
        if task.standing and extreme != SENTINEL:
            excursion = extreme if task.outcome == "low" else session.corner.vdd - extreme
            if abs(value - excursion) > 1e-6:
                raise SpiceError(f"{session.name}: ngspice printed an excursion of {value:g} V where its extreme gives "
                                 f"{excursion:g} V: {record.line}")
        expected = session.segments[int(segment)].point(radius)
        if any(want is not None and abs(got - want) > 1e-15 for got, want in zip((setup, hold), expected)):
            raise SpiceError(f"{session.name}: the point at radius {radius:g} s was run at S {setup:g} s, H {hold:g} s, "
                             f"off its segment: {record.line}")
        samples[int(segment)].append(Sample(radius, setup, hold, value, captures, passes))

    if len(closing) != len(session.segments) or [int(record.number(0)) for record in closing] != list(range(len(session.segments))):
        raise SpiceError(f"{session.name}: {len(closing)} segments closed, {len(session.segments)} were listed")
    found = []
    for at, (segment, record) in enumerate(zip(session.segments, closing)):
        mine = samples[at]
        listed = mine[:len(segment.radii)]
        if len(listed) != len(segment.radii) or not all(
                math.isclose(sample.radius, radius, rel_tol=0, abs_tol=1e-18) for sample, radius in zip(listed, segment.radii)):
            raise SpiceError(f"{session.name} {segment.label}: the listed radii were not run as given")
        status = STATUS.get(int(record.number(1)))
        if status is None:
            raise SpiceError(f"{session.name} {segment.label}: unknown segment status in {record.line}")
        result = SegmentResult(segment, mine, status)
        if segment.bisect:
            result = _bracket(session, segment, listed, mine, record, status)
        elif status != "listed" or len(mine) != len(segment.radii):
            raise SpiceError(f"{session.name} {segment.label}: a listed segment was closed with {record.line}")
        found.append(result)
    return SessionResult(session.name, session, settled, found, len(printed))


def _bracket(session, segment, listed, mine, record, status):
    """The bisection of one segment, judged again from its points."""
    name = f"{session.name} {segment.label}"
    last_fail = max((at for at, sample in enumerate(listed) if not sample.passes), default=None)
    first_pass = (next((at for at in range(last_fail + 1, len(listed)) if listed[at].passes), None)
                  if last_fail is not None else None)
    if last_fail is None or first_pass is None:
        if status != "no bracket" or len(mine) != len(listed):
            raise SpiceError(f"{name}: the listed points hold no fail-then-pass bracket, but ngspice closed with {record.line}")
        return SegmentResult(segment, mine, status)
    if status != "crossing":
        raise SpiceError(f"{name}: the listed points hold a bracket, but ngspice closed with {record.line}")
    lo, hi = listed[last_fail].radius, listed[first_pass].radius
    for sample in mine[len(listed):]:
        if not lo < sample.radius < hi:
            raise SpiceError(f"{name}: a bisection point at {sample.radius * 1e12:.3f} ps lies outside "
                             f"[{lo * 1e12:.3f}, {hi * 1e12:.3f}] ps")
        if sample.passes:
            hi = sample.radius
        else:
            lo = sample.radius
    if hi - lo > RESOLUTION * (1 + 1e-6):
        raise SpiceError(f"{name}: the bisection stopped {(hi - lo) * 1e12:.3f} ps wide")
    if not (math.isclose(lo, record.number(2), rel_tol=0, abs_tol=1e-16) and math.isclose(hi, record.number(3), rel_tol=0, abs_tol=1e-16)):
        raise SpiceError(f"{name}: ngspice closed with {record.line}, Python finds {lo:.6g} to {hi:.6g}")
    return SegmentResult(segment, mine, status, lo, hi)


@dataclass
class Run:
    """The results of one ngspice run, one for each of its sessions in their order."""
    name: str
    results: list
    cached: bool = False

    def summary(self):
        several = "s" if len(self.results) > 1 else ""
        slews = ", ".join(f"{result.session.data_slew:g}" for result in self.results)
        return (f"{len(self.results)} part{several} at data slew{several} {slews}, "
                f"{sum(result.transients for result in self.results)} transients" + (" (cached)" if self.cached else ""))


def run_group(sessions, build=Path("build")):
    sessions = one_group(sessions)
    played = deck(sessions)
    text, cached = spice.run(played, Path(build) / "runs" / played.name, Path(build) / "cache")
    results = [judge(session, part) for session, part in zip(sessions, split(sessions, text))]
    for result in results:
        result.cached = cached
    return Run(played.name, results, cached)


def run_session(session, build=Path("build")):
    return run_group([session], build).results[0]


# Contour agreement

def _job_parts(cell_name, source, build):
    corner = characterise.kits.corner(CORNER)
    header = read_header("sky130hd", CORNER, cell_name)
    netlist = characterise.NETLISTS[source](cell_name, Path(build))
    return corner, header, netlist


def chosen_rays(angles):
    """The committed ray angles that the given angles name, each matched as the report prints it (two decimals)."""
    if angles is None:
        return windows.RAY_ANGLES
    listed = ", ".join(f"{angle:.2f}" for angle in windows.RAY_ANGLES)
    chosen = []
    for given in angles:
        found = [angle for angle in windows.RAY_ANGLES if abs(angle - given) <= RAY_MATCH]
        if not found:
            raise CheckError(f"no committed ray at {given:g}°; the rays are {listed}")
        chosen += [angle for angle in found if angle not in chosen]
    return tuple(sorted(chosen))


def agreement_sessions(source, pairs, cell_name=AGREEMENT_CELL, results=Path("results"), build=Path("build"), edges=None,
                       rays=None):
    """One session per data edge, state and pair: each committed ray crossing with a dense sweep around it. edges and
    rays keep those data edges and ray angles (degrees) alone."""
    contour = characterise.read_contour(Path(results) / source / CORNER / f"{cell_name}.contour.csv")
    corner, header, netlist = _job_parts(cell_name, source, build)
    cell = cellbook.cell(cell_name)
    angles = chosen_rays(rays)
    steps = round(DENSE_REACH / DENSE_STEP)
    sessions, expected = [], {}
    for item in cell.constrained:
        for state in item.states:
            for edge in edges or characterise.EDGES:
                for clock, data in pairs:
                    rows = [point for key, point in contour.items() if key[:5] == (item.pin, edge, clock, data, state.label)
                            and point.fixed_hold is None]
                    if len(rows) != len(windows.RAY_ANGLES):
                        raise CheckError(f"{cell_name} {item.pin} {edge} {state.label} at {clock:g}/{data:g}: "
                                         f"{len(rows)} committed rays, {len(windows.RAY_ANGLES)} expected")
                    segments = []
                    for point in sorted(rows, key=lambda point: point.angle):
                        if not any(abs(point.angle - angle) <= RAY_MATCH for angle in angles):
                            continue
                        if point.status != "crossing":
                            raise CheckError(f"{cell_name} {item.pin} {edge} ray {point.angle:g}: the committed ray has "
                                             f"status {point.status}, so nothing can agree with it")
                        label = f"ray {point.angle:.2f}"
                        segments.append(Segment(label, point.origin, point.angle,
                                                tuple(point.radius + step * DENSE_STEP for step in range(-steps, steps + 1)), True))
                        expected[(item.pin, edge, state.label, clock, data, label)] = point
                    sessions.append(Session("agreement", cell_name, item.pin, edge, state, clock, data, corner, header,
                                            netlist, cell.active, tuple(segments)))
    return sessions, expected


@dataclass
class Agreement:
    label: str
    committed: float
    found: float
    error: float
    passed: bool
    problem: str = ""


def agreement_verdicts(results, expected):
    verdicts = []
    for result in results:
        session = result.session
        for found in result.segments:
            key = (session.pin, session.edge, session.state.label, session.clock_slew, session.data_slew, found.segment.label)
            committed = expected[key].radius
            label = (f"{session.pin} {session.edge} {session.state.label} {session.clock_slew:g}/{session.data_slew:g} "
                     f"{found.segment.label}")
            if found.status != "crossing":
                verdicts.append(Agreement(label, committed, math.nan, math.inf, False,
                                          f"no fail-then-pass bracket within ±{DENSE_REACH * 1e12:g} ps"))
                continue
            error = abs(found.radius - committed)
            verdicts.append(Agreement(label, committed, found.radius, error, error <= AGREEMENT_BOUND))
    return verdicts


def contour_agreement(source="plain", pairs=(FIXED_PAIR,), results=Path("results"), report=None, build=Path("build"),
                      workers=None, edges=None, rays=None):
    started = time.time()
    sessions, expected = agreement_sessions(source, pairs, results=results, build=build, edges=edges, rays=rays)
    found = spice.pool([(run_session, (session, build)) for session in sessions], workers, label="contour agreement")
    verdicts = agreement_verdicts(found, expected)
    for verdict in verdicts:
        print(f"contour agreement: {verdict.label}: committed {verdict.committed * 1e12:.3f} ps, dense "
              f"{_ps(verdict.found)} ps, error {_ps(verdict.error)} of {AGREEMENT_BOUND * 1e12:g} ps, "
              f"{'pass' if verdict.passed else 'FAIL'}{' (' + verdict.problem + ')' if verdict.problem else ''}", flush=True)
    netlist = sessions[0].netlist
    worst = max(verdicts, key=lambda verdict: verdict.error)
    lines = [f"# Contour agreement, {AGREEMENT_CELL} at {CORNER}, {source} netlist", "",
             f"Made by {characterise.run_name('check agreement')}, on netlist {netlist.path.name} (sha256 {netlist.sha256[:16]}), "
             f"from the committed {AGREEMENT_CELL}.contour.csv.", "",
             f"Each committed ray crossing is swept again by ngspice from decks/pulse_check.sp, every {DENSE_STEP * 1e12:g} ps over "
             f"±{DENSE_REACH * 1e12:g} ps of radius around it, and bisected to {RESOLUTION * 1e12:g} ps between the last failing "
             f"and the first passing sample. The bound is {AGREEMENT_BOUND * 1e12:g} ps along the ray. Radii are in ps.", "",
             "| pin | data edge | state | slews (ns) | ray (°) | committed radius | dense radius | error | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    # The verdicts follow the sessions' segments in order
    placed = iter(verdicts)
    for result in found:
        session = result.session
        for segment in result.segments:
            key = (session.pin, session.edge, session.state.label, session.clock_slew, session.data_slew, segment.segment.label)
            verdict = next(placed)
            lines.append(f"| {session.pin} | {session.edge} | {session.state.label} | {session.clock_slew:g}/{session.data_slew:g} | "
                         f"{segment.segment.angle:.2f} | {expected[key].radius * 1e12:.3f} | {_ps(verdict.found)} | "
                         f"{_ps(verdict.error)} | {'pass' if verdict.passed else 'FAIL: ' + (verdict.problem or 'over the bound')} |")
    passed = sum(verdict.passed for verdict in verdicts)
    lines += ["", f"{passed} of {len(verdicts)} crossings agree; the worst is {_ps(worst.error)} ps ({worst.label}). "
              f"{sum(result.transients for result in found)} transients in {len(found)} sessions, {time.time() - started:.0f} s.", ""]
    if report:
        project.write_report(report, "\n".join(lines))
    print(f"contour agreement: {passed} of {len(verdicts)} crossings within {AGREEMENT_BOUND * 1e12:g} ps, worst {_ps(worst.error)} ps",
          flush=True)
    if passed != len(verdicts):
        print("contour agreement: FAIL", flush=True)
        return 1
    return 0


def _ps(value):
    return "n/a" if value is None or math.isnan(value) or math.isinf(value) else f"{value * 1e12:.3f}"


# Constraint playback

@dataclass(frozen=True)
class Pulse:
    """One data pulse of a pin as the Liberty states it: the clock edge from timing_type and the data edge from
    the table's name, with its setup and hold tables (None where the library has no group for it)."""
    cell: str
    pin: str
    related: str
    active: str
    when: str | None
    edge: str
    setup: tuple | None
    hold: tuple | None


def _attribute(group, name):
    value = group.attributes.get(name) if hasattr(group, "attributes") else None
    if value is None:
        for attribute in getattr(group, "attributes", []):
            if getattr(attribute, "name", None) == name:
                value = attribute.value
    return None if value is None else str(value).strip('"')


def _numbers(text, where):
    if isinstance(text, list):
        text = " ".join(str(part) for part in text)
    try:
        return [float(value) for value in str(text).replace('"', "").replace("\\", "").replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"{where}: an unreadable number in {text!r}") from None


def _table(group, where):
    """(index_1, index_2, rows) of a constraint table group, in library units."""
    index_1 = _numbers(group["index_1"], where) if "index_1" in group else None
    index_2 = _numbers(group["index_2"], where) if "index_2" in group else None
    values = group["values"]
    rows = [_numbers(str(row), where) for row in (values if isinstance(values, list) else [values])]
    if index_1 is None or index_2 is None or len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CheckError(f"{where}: the table is not {len(index_1 or [])} by {len(index_2 or [])}")
    return index_1, index_2, rows


def pulses(path):
    """Every constraint pulse of every cell in a Liberty file."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    except Exception as error:
        raise CheckError(f"{path} is garbled: {' '.join(str(error).split())[:200]}") from None
    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[str(template.args[0]).strip('"')] = (str(template["variable_1"]).strip('"'), str(template["variable_2"]).strip('"'))
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                timing_type = str(timing["timing_type"]).strip('"') if "timing_type" in timing else ""
                kind, _, clock_edge = timing_type.partition("_")
                if kind not in ("setup", "hold"):
                    continue
                if clock_edge not in ("rising", "falling"):
                    raise CheckError(f"{path}: {cell_name} {pin_name} has timing_type {timing_type}")
                related = str(timing["related_pin"]).strip('"')
                when = str(timing["when"]).strip('"') if "when" in timing else None
                for name in ("rise_constraint", "fall_constraint"):
                    for group in timing.get_groups(name):
                        where = f"{path}: {cell_name} {pin_name} {timing_type} {name}"
                        template = str(group.args[0]).strip('"') if group.args else ""
                        if templates.get(template) != ("related_pin_transition", "constrained_pin_transition"):
                            raise CheckError(f"{where}: template {template} is not related_pin_transition by "
                                             "constrained_pin_transition")
                        table = _table(group, where)
                        # A rising pulse is the setup rise_constraint and the hold fall_constraint
                        edge = ("rise" if name == "rise_constraint" else "fall") if kind == "setup" else \
                               ("fall" if name == "rise_constraint" else "rise")
                        key = (cell_name, pin_name, related, "rise" if clock_edge == "rising" else "fall", when, edge)
                        entry = found.setdefault(key, {})
                        if kind in entry:
                            raise CheckError(f"{where}: a second {kind} table for the {edge} pulse")
                        entry[kind] = table
    return [Pulse(*key, entry.get("setup"), entry.get("hold")) for key, entry in found.items()]


def table_value(table, clock, data, where):
    index_1, index_2, rows = table
    at_1 = [at for at, value in enumerate(index_1) if math.isclose(value, clock, rel_tol=1e-6)]
    at_2 = [at for at, value in enumerate(index_2) if math.isclose(value, data, rel_tol=1e-6)]
    if len(at_1) != 1 or len(at_2) != 1:
        raise CheckError(f"{where}: {clock:g}/{data:g} is not a point of the table's index")
    return rows[at_1[0]][at_2[0]]


def playback_points(pulse, header, fixed):
    """The table points to play: the middle point of the index, and the fixed subset's pair where asked."""
    table = pulse.setup or pulse.hold
    index_1, index_2, _ = table
    points = [(index_1[len(index_1) // 2], index_2[len(index_2) // 2])]
    for pair in fixed:
        if pair not in points:
            points.append(pair)
    return points


def playback_sessions(pulses_found, source, pairs=None, build=Path("build"), fixed=((AGREEMENT_CELL, FIXED_PAIR),)):
    """A session per pulse, side state and table point, each with the written point and the point 2 ps inward."""
    sessions = []
    for pulse in pulses_found:
        corner, header, netlist = _job_parts(pulse.cell, source, build)
        cell = cellbook.cell(pulse.cell)
        item = cell.constrained_pin(pulse.pin)
        if pulse.related != cell.clock:
            raise CheckError(f"{pulse.cell} {pulse.pin}: related_pin {pulse.related} is not the clock {cell.clock}")
        points = pairs or playback_points(pulse, header, [pair for name, pair in fixed if name == pulse.cell])
        for clock, data in points:
            where = f"{pulse.cell} {pulse.pin} {pulse.edge} pulse at {clock:g}/{data:g}"
            scale = header.time_scale
            setup = None if pulse.setup is None else table_value(pulse.setup, clock, data, where) * scale
            hold = None if pulse.hold is None else table_value(pulse.hold, clock, data, where) * scale
            segment = Segment("written and 2 ps inward", (setup, hold), 45.0, (0.0, -INWARD))
            for state in item.states:
                sessions.append((pulse, Session("playback", pulse.cell, pulse.pin, pulse.edge, state, clock, data, corner,
                                                header, netlist, pulse.active, (segment,))))
    return sessions


@dataclass
class Playback:
    label: str
    setup: float | None
    hold: float | None
    written_passes: list
    inward_fails: list

    @property
    def passed(self):
        return all(self.written_passes) and any(self.inward_fails)


def constraint_playback(source="plain", cells=None, pairs=None, liberty=Path("liberty"), report=None, build=Path("build"),
                        workers=None, edges=None):
    started = time.time()
    folder = Path(liberty) / source / CORNER
    paths = sorted(path for path in folder.glob("*.lib") if path.name != "header.lib")
    if cells:
        paths = [folder / f"{cell}.lib" for cell in cells]
    if not paths:
        raise CheckError(f"{folder} holds no cell library to play back")
    found_pulses = [pulse for path in paths for pulse in pulses(path)]
    for path in paths:
        if not any(pulse.cell == path.stem for pulse in found_pulses):
            raise CheckError(f"{path} holds no setup or hold group")

    # Keep the asked data edges, and refuse a library left with nothing to play
    if edges:
        found_pulses = [pulse for pulse in found_pulses if pulse.edge in edges]
        for path in paths:
            if not any(pulse.cell == path.stem for pulse in found_pulses):
                raise CheckError(f"{path} holds no {' or '.join(edges)} data pulse")
    planned = playback_sessions(found_pulses, source, pairs, build)
    results = spice.pool([(run_session, (session, build)) for _, session in planned], workers, label="constraint playback")

    # Gather the states of each pulse and point
    grouped = {}
    for (pulse, session), result in zip(planned, results):
        samples = result.segments[0].samples
        key = (pulse.cell, pulse.pin, pulse.related, pulse.active, pulse.when, pulse.edge, session.clock_slew, session.data_slew)
        clock_edge = "rising" if pulse.active == "rise" else "falling"
        groups = " and ".join(f"{kind}_{clock_edge}" for kind, table in (("setup", pulse.setup), ("hold", pulse.hold)) if table)
        entry = grouped.setdefault(key, Playback(f"{pulse.cell.split('__')[-1]} {pulse.pin} {pulse.edge} pulse, {groups}"
                                                 f"{'' if pulse.setup and pulse.hold else ' alone'}"
                                                 f"{', when ' + pulse.when if pulse.when else ''}, {session.clock_slew:g}/{session.data_slew:g}",
                                                 session.segments[0].origin[0], session.segments[0].origin[1], [], []))
        entry.written_passes.append(samples[0].passes)
        entry.inward_fails.append(not samples[1].passes)
    verdicts = list(grouped.values())
    for verdict in verdicts:
        print(f"constraint playback: {verdict.label}: S {_ps(verdict.setup)} H {_ps(verdict.hold)} ps, written "
              f"{'passes' if all(verdict.written_passes) else 'FAILS'}, inward {'fails' if any(verdict.inward_fails) else 'PASSES'}: "
              f"{'pass' if verdict.passed else 'FAIL'}", flush=True)
    passed = sum(verdict.passed for verdict in verdicts)
    lines = [f"# Constraint playback, {source} netlist at {CORNER}", "",
             f"Made by {characterise.run_name('check playback')}, from {', '.join(path.name for path in paths)}.", "",
             "Each setup and hold group is read back from the Liberty: the clock edge from timing_type, and the data pulse from "
             "the table's name (a rising pulse is the setup rise_constraint and the hold fall_constraint). The pulse at the "
             f"written (S, H) must pass in every side state, and the pulse {INWARD * 1e12:g} ps inward along 45° must fail in at "
             "least one, both run by ngspice from decks/pulse_check.sp. Times are in ps.", "",
             "| pulse | S | H | written | inward | verdict |", "|---|---|---|---|---|---|"]
    for verdict in verdicts:
        lines.append(f"| {verdict.label} | {_ps(verdict.setup)} | {_ps(verdict.hold)} | "
                     f"{'passes' if all(verdict.written_passes) else 'fails'} | "
                     f"{'fails' if any(verdict.inward_fails) else 'passes'} | {'pass' if verdict.passed else 'FAIL'} |")
    lines += ["", f"{passed} of {len(verdicts)} pulses pass. {sum(result.transients for result in results)} transients in "
              f"{len(results)} sessions, {time.time() - started:.0f} s.", ""]
    if report:
        project.write_report(report, "\n".join(lines))
    print(f"constraint playback: {passed} of {len(verdicts)} pulses pass", flush=True)
    if passed != len(verdicts):
        print("constraint playback: FAIL", flush=True)
        return 1
    return 0
