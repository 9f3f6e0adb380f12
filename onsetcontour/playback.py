"""Window playback against ngspice"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellbook
from . import characterise, project, spice, windows
from .spice import SENTINEL, SpiceError

# The sweep samples the window on a 0.5 ps lattice from the limit, so the playback lattice is
# offset by 0.625 ps and keeps at least 0.125 ps clear of every sweep sample.
OFFSET = 0.625e-12
STEP = 2e-12
RESOLUTION = 0.25e-12
REACH = 30e-12
MAX_TRANSIENTS = 400
FRACTION = 0.05
FLOOR = 2e-12
SKEW_MATCH = 1e-18
SIDES = ("setup", "hold")
LABELS = {("rise", "setup"): "δ1", ("rise", "hold"): "δ2", ("fall", "setup"): "δ3", ("fall", "hold"): "δ4"}
LIMITS = {"setup": "s_inf_ps", "hold": "h_inf_ps"}

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PAIRS = ((0.01, 0.01),)
RESULTS = Path("results/plain/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.csv")
REPORT = Path("reports/plain/tt_025C_1v80/window_playback.md")


@dataclass
class Sample:
    skew: float
    delay: float
    captures: bool
    within: bool


@dataclass
class Window:
    name: str
    label: str
    side: str
    pin: str = ""
    clock_slew: float = math.nan
    data_slew: float = math.nan
    d_inf: float = math.nan
    d_inf_played: float = math.nan
    delta: float = math.nan
    delta_played: float = math.nan
    dmin: float = math.nan
    dmin_played: float = math.nan
    dmax: float = math.nan
    dmax_played: float = math.nan
    error: float = math.nan
    bound: float = math.nan
    worst: str = ""
    transients: int = 0
    problems: list = field(default_factory=list)
    samples: list = field(default_factory=list, repr=False)
    cached: bool = False

    @property
    def passed(self):
        return not self.problems and self.error <= self.bound

    @property
    def error_ps(self):
        return self.error * 1e12

    @property
    def bound_ps(self):
        return self.bound * 1e12

    def summary(self):
        if self.problems:
            return f"{self.label} FAIL: {self.problems[0]}"
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.label} δ {_ps(self.delta)} δ' {_ps(self.delta_played)} ps, worst {self.worst} "
                f"{self.error_ps:.2f} of {self.bound_ps:.2f} ps, {verdict}, {self.transients} transients"
                + (" (cached)" if self.cached else ""))


def _ps(value):
    return "n/a" if value is None or math.isnan(value) else f"{value * 1e12:.2f}"


# Skews

def skews(limit, delta):
    """Playback skews: every 2 ps from the limit to 30 ps past the committed edge, and every 0.25 ps within 4 ps of that edge."""
    fine = round(STEP / RESOLUTION)
    last = math.floor((delta + REACH - limit - OFFSET) / RESOLUTION)
    band = (FLOOR + STEP) / RESOLUTION
    centre = (delta - limit - OFFSET) / RESOLUTION
    steps = {step for step in range(0, last + 1, fine)}
    steps |= {step for step in range(max(0, math.ceil(centre - band)), min(last, math.floor(centre + band)) + 1)}
    return [limit + OFFSET + step * RESOLUTION for step in sorted(steps)]


def committed(row, side):
    """The limit, edge, dmin and dmax of one side of a results row, in seconds."""
    if row is None:
        raise KeyError("the results file has no row for this task")
    names = (LIMITS[side], f"{side}_window_ps", f"{side}_dmin_ps", f"{side}_dmax_ps")
    missing = [name for name in names if name not in row or math.isnan(row[name])]
    if missing:
        raise KeyError(f"the results row has no {', '.join(missing)}")
    return tuple(row[name] for name in names)


# Judging

def judge(row, side, requested, records, band, rises, name="", label=""):
    """The playback verdict of one window from its printed @pt records and its committed results row."""
    window = Window(name, label, side, transients=len(records))
    try:
        limit, window.delta, window.dmin, window.dmax = committed(row, side)
        window.d_inf = row["d_inf_ps"]
    except KeyError as error:
        window.problems.append(str(error).strip("'\""))
        return window

    # Read every line
    settled, points = [], []
    for record in records:
        try:
            if record.tag != "@pt" or len(record.words) != 5:
                raise SpiceError(f"garbled ngspice line: {record.line}")
            kind, skew, delay, settle, extreme = (record.number(at) for at in range(5))
        except SpiceError as error:
            window.problems.append(str(error))
            continue
        if kind == 0:
            settled.append((delay, settle, extreme))
        elif kind == 1:
            points.append((skew, delay, settle, extreme))
        else:
            window.problems.append(f"unknown point kind in ngspice line: {record.line}")

    # Settled delay
    if len(settled) != 1:
        window.problems.append(f"{len(settled)} settled points were printed, one was expected")
        return window
    d_inf = settled[0][0]
    if not windows.verdicts(0, *settled[0], band, rises, d_inf, math.inf, 0.0)[0]:
        window.problems.append("the settled point does not capture")
        return window
    window.d_inf_played = d_inf
    tolerance = max(0.01 * d_inf, 1e-12)

    # One line for each requested skew; a missing one counts as not captured
    for skew in requested:
        found = [point for point in points if abs(point[0] - skew) <= SKEW_MATCH]
        if len(found) > 1:
            window.problems.append(f"{len(found)} lines for the skew {_ps(skew)} ps")
        if not found:
            window.problems.append(f"no line for the skew {_ps(skew)} ps")
            window.samples.append(Sample(skew, SENTINEL, False, False))
            continue
        _, delay, settle, extreme = found[0]
        captures, _, within = windows.verdicts(1, delay, settle, extreme, band, rises, d_inf, math.inf, tolerance)
        window.samples.append(Sample(skew, delay, captures, within))
    if stray := [point for point in points if all(abs(point[0] - skew) > SKEW_MATCH for skew in requested)]:
        window.problems.append(f"a line for the skew {_ps(stray[0][0])} ps, which was not requested")
    window.samples.sort(key=lambda sample: sample.skew)
    if not window.samples:
        window.problems.append("no skew was played back")
        return window

    # Playback edge
    outside = [sample.skew for sample in window.samples if not sample.within]
    last_out = max(outside) if outside else -math.inf
    inside = [sample.skew for sample in window.samples if sample.within and sample.skew > last_out]
    if not inside:
        window.problems.append(f"no settled sample beyond {_ps(last_out)} ps")
        return window
    window.delta_played = min(inside)
    bound = max(FRACTION * abs(window.delta), FLOOR)
    if late := [skew for skew in outside if skew > window.delta + bound]:
        window.problems.append(f"unsettled at {_ps(max(late))} ps, {_ps(max(late) - window.delta)} ps beyond δ")

    # Delay extremes from the limit to the playback edge
    span = [sample for sample in window.samples if limit <= sample.skew <= window.delta_played]
    if lost := [sample.skew for sample in span if not sample.captures]:
        window.problems.append(f"no capture at {_ps(lost[0])} ps, beyond the limit")
    delays = [sample.delay for sample in span if sample.captures]
    if not delays:
        window.problems.append("no captured sample from the limit to the playback edge")
        return window
    window.dmin_played, window.dmax_played = min(delays), max(delays)

    # Worst error against its bound
    errors = [("δ", abs(window.delta_played - window.delta), bound),
              ("dmin", abs(window.dmin_played - window.dmin), max(FRACTION * window.dmin, FLOOR)),
              ("dmax", abs(window.dmax_played - window.dmax), max(FRACTION * window.dmax, FLOOR))]
    window.worst, window.error, window.bound = max(errors, key=lambda entry: entry[1] / entry[2])
    return window


def worst(played):
    """The window whose error is largest against its bound; a window that could not be judged comes first."""
    return max(played, key=lambda window: math.inf if window.problems or math.isnan(window.error) else window.error / window.bound)


# ngspice sessions

def deck(task, side, points):
    shape = windows.geometry(task.header, task.clock_slew, task.data_slew, task.edge)
    cell = cellbook.cell(task.cell)
    vdd, rises = task.corner.vdd, task.edge == "rise"
    thresholds = task.thresholds
    models, model_files = spice.model_lines(task.corner.process)
    shift = 1e-9 * math.ceil(max(abs(skew) for skew in points) / 1e-9 + 1)
    values = {
        "title": f"{task.cell} {task.pin} {task.edge} {side} window playback, {task.corner.name}, "
                 f"clock {task.clock_slew:g} data {task.data_slew:g} {task.header.time_unit}",
        "models": models, "netlist": task.netlist.path.resolve(), "temp": f"{task.corner.temp:g}", "options": spice.OPTIONS,
        "vdd": f"{vdd:g}", "instance": cell.instance(task.netlist.ports, task.pin), "clock_pwl": windows.clock_pwl(shape, vdd),
        "old": f"{0 if rises else vdd:g}", "new": f"{vdd if rises else 0:g}", "load": f"{task.load:.6g}",
        "shifted": " ".join(spice.seconds(skew + shift) for skew in points), "shift": spice.seconds(shift),
        "tc": spice.seconds(shape.tc), "data_ramp": spice.seconds(shape.data_ramp),
        "lead_capture": spice.seconds(shape.lead_capture), "lead_return": spice.seconds(shape.lead_return),
        "s_far": spice.seconds(shape.s_far), "h_capture": spice.seconds(shape.h_capture), "t_none": spice.seconds(shape.t_none),
        "hold": int(side == "hold"), "time_grid": f"{windows.TIME_GRID:g}", "sentinel": f"{SENTINEL:g}",
        "tran": f"1p {spice.seconds(shape.t_end)} {spice.seconds(max(0.0, shape.tc - shape.clock_lead - 0.1e-9))} "
                f"{spice.seconds(windows.REFERENCE_MAX_STEP)}",
        "t_end": spice.seconds(shape.t_end), "measure_from": spice.seconds(shape.tc - shape.clock_lead),
        "out_threshold": f"{thresholds['out']:.6g}", "out_settle": f"{thresholds['settle']:.6g}",
        "out_edge": "rise" if rises else "fall", "extreme": "min" if rises else "max",
    }
    name = f"{task.name}-playback-{side}"
    return spice.Deck(name, spice.render("window_playback.sp", values), [task.netlist.path, *model_files])


def session(task, side, points, build):
    """The @pt records of one ngspice session, and whether they came from the cache."""
    found = deck(task, side, points)
    text, cached = spice.run(found, Path(build) / "runs" / found.name, Path(build) / "cache")
    return [record for record in spice.parse(text, {"@pt", "@end"}) if record.tag == "@pt"], cached


def play(task, row, side, build=Path("build")):
    """One window played back, every skew in one ngspice session."""
    label = LABELS[(task.edge, side)]
    name = f"{task.name} {label} {side}"
    band, rises = task.thresholds["band"], task.edge == "rise"
    requested, records, cached = [], [], []
    try:
        limit, delta, _, _ = committed(row, side)
        lattice = skews(limit, delta)
        if len(lattice) >= MAX_TRANSIENTS:
            raise SpiceError(f"the playback needs more than {MAX_TRANSIENTS} transients")
        found, hit = session(task, side, lattice, build)
        requested, records, cached = list(lattice), found, [hit]
        window = judge(row, side, requested, records, band, rises, name, label)
    except (SpiceError, KeyError, ValueError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else str(error)
        window = judge(row, side, requested, records, band, rises, name, label) if records else Window(name, label, side)
        window.problems.insert(0, f"could not run: {message}")
    window.pin, window.clock_slew, window.data_slew = task.pin, task.clock_slew, task.data_slew
    window.cached = bool(cached) and all(cached)
    return window


# The check

def window_playback(cell=CELL, corner=CORNER, pairs=PAIRS, results_path=RESULTS, out_report=REPORT, build=Path("build"),
                    source="plain", workers=None):
    """Play back the four windows of each slew pair and write the report; the status is 1 when any window misses."""
    name = characterise.run_name("check windows")

    # An input that cannot be read stops the check before any session, and leaves the committed report as it was
    results = characterise.read_results(results_path)
    _, netlist, planned = characterise.plan(characterise.Job(cell, corner, source), Path(build))
    tasks = [task for function, arguments in planned if function is windows.run_group for task in arguments[0]]

    # One pool job for each side of each task
    jobs = []
    for clock, data in pairs:
        mine = [task for task in tasks if math.isclose(task.clock_slew, clock) and math.isclose(task.data_slew, data)]
        if not mine:
            raise ValueError(f"window playback: the slew pair {clock:g}/{data:g} is not on the constraint grid of {cell}")
        for task in mine:
            row = next((values for key, values in results.items()
                        if key[:2] == (task.pin, task.edge) and math.isclose(key[2], clock) and math.isclose(key[3], data)), None)
            jobs += [(play, (task, row, side, build)) for side in SIDES]
    played = spice.pool(jobs, workers, label="window playback") if jobs else []

    grid = {(task.clock_slew, task.data_slew) for task in tasks}
    write_report(Path(out_report), cell, corner, source, netlist, results_path, played, name, len(grid))
    failed = [window for window in played if not window.passed]
    for window in failed:
        print(f"window playback: {window.name} misses: " + ("; ".join(window.problems) or
              f"{window.worst} is {window.error_ps:.2f} ps off, the bound is {window.bound_ps:.2f} ps"), flush=True)
    status = 1 if failed or not played else 0
    print(f"window playback: {len(played) - len(failed)} of {len(played)} windows within bounds, report {out_report}", flush=True)
    return status


def write_report(path, cell, corner, source, netlist, results_path, played, name, grid_size):
    # What the cache held belongs to this run alone, so it stands on the line that names the run
    cached = sum(window.cached for window in played)
    lines = [f"# Window playback of {cell} at {corner}, {source} netlist", "",
             f"Made by {name}, on netlist {netlist.path.name} (sha256 {netlist.sha256[:16]}), "
             f"against the windows in {project.shown(results_path)}, with {cached} of the {len(played)} windows read from "
             "the ngspice cache, which is keyed by the rendered deck, the ngspice version and every included file.", "",
             "Each window is simulated again with ngspice at skews the sweep did not use. The playback samples the limit "
             f"(s∞ or h∞) plus {OFFSET * 1e12:g} ps plus multiples of {STEP * 1e12:g} ps, out to {REACH * 1e12:g} ps past the "
             f"committed edge δ, and every {RESOLUTION * 1e12:g} ps within {(FLOOR + STEP) * 1e12:g} ps of δ. [dmin', dmax'] are the "
             "extreme playback delays from the limit to δ'. A window passes when δ', dmin' and dmax' each lie within "
             f"{FRACTION * 100:g}% of the committed value or {FLOOR * 1e12:g} ps, whichever is larger, and every line was read. "
             "Times are in ps, and the error is the worst of the three against its bound.", "",
             "| window | pin | clock slew (ns) | data slew (ns) | d∞ | d∞' | δ | δ' | dmin | dmin' | dmax | dmax' | worst | error | bound | result | transients |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for window in played:
        result = "pass" if window.passed else "FAIL"
        error = "n/a" if math.isnan(window.error) else f"{window.error_ps:.2f}"
        bound = "n/a" if math.isnan(window.bound) else f"{window.bound_ps:.2f}"
        lines.append(f"| {window.label} | {window.pin} | {window.clock_slew:g} | {window.data_slew:g} | {_ps(window.d_inf)} | {_ps(window.d_inf_played)} | "
                     f"{_ps(window.delta)} | {_ps(window.delta_played)} | {_ps(window.dmin)} | {_ps(window.dmin_played)} | "
                     f"{_ps(window.dmax)} | {_ps(window.dmax_played)} | {window.worst or 'n/a'} | {error} | {bound} | {result} | "
                     f"{window.transients} |")

    # What ran and what did not
    pairs = sorted({(window.clock_slew, window.data_slew) for window in played})
    pair_names = ", ".join(f"{clock:g}/{data:g} ns" for clock, data in pairs) or "none"
    passed = sum(window.passed for window in played)
    lines += ["", f"{len(played)} windows of the slew pairs {pair_names} were played back in "
              f"{sum(window.transients for window in played)} transients, and {passed} lie within the bounds. "
              f"The other {grid_size - len(pairs)} of the {grid_size} slew pairs of the constraint grid were not played back."]
    issues = [f"{window.name}: {problem}" for window in played for problem in window.problems]
    if issues:
        lines += ["", "## Problems", ""] + [f"- {issue}" for issue in issues]
    project.write_report(path, "\n".join(lines) + "\n")
    return path
