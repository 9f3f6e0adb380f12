"""Second opinion on an unseen-point offset"""

import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from onsetcontour.kit import corner as open_corner
from onsetcontour.kit import kit as open_kit
from onsetcontour.netlist import plain_netlist
from test_second_opinion import CELL, CORNER, ROOT, STEP_NS, instance, measured, printed, pwl, simulate
from test_second_opinion_gates import SETTLE_FRACTION, degraded, switched

REPORT = Path(os.environ.get("ONSETCONTOUR_UNSEEN_REPORT", ROOT / "reports" / "plain" / CORNER / f"{CELL}.unseen.md"))
LIBERTY = Path(os.environ.get("ONSETCONTOUR_UNSEEN_LIBERTY", ROOT / "liberty" / "plain" / CORNER / f"{CELL}.lib"))
SAMPLE = Path(__file__).parent / "cases" / "second_opinion" / "unseen_sample.md"
SAMPLE_CLOCKS = [0.01, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.5]
SAMPLE_DATAS = [0.01, 0.0266, 0.0707, 0.188, 0.307, 0.5, 0.866, 1.14, 1.5]

PIN = "D"
EDGE = "fall"
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
TABLES = {"rise": ("rise_constraint", "fall_constraint"), "fall": ("fall_constraint", "rise_constraint")}
COLUMNS = ("pulse", "clock slew", "data slew", "S read", "H read", "t*", "S_eq", "H_eq", "S read − S_eq",
           "H read − H_eq", "verdict")
READ_BOUND_PS = 0.01
INWARD_PS = 0.5
OFFSET_BOUND_PS = 3.0
EQUAL_SHARE = 0.05
EQUAL_FLOOR_PS = 2.0
SLEW_MATCH = 1e-3
CLOCK_START_NS = 0.1
CLOCK_GAP_NS = 0.1
DATA_CLEAR_NS = 1.0
FAR_SETUP_NS = 2.0
TAIL_NS = 1.5


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    pulse: str
    clock: float
    data: float
    setup: float | None
    hold: float | None
    offset: float | None
    equal_setup: float | None
    equal_hold: float | None
    setup_error: float | None
    hold_error: float | None
    verdict: str


# Report rows

def present(path):
    # Fail rather than skip, because a missing file is itself a fault.
    if not path.is_file():
        pytest.fail(f"{path} is missing: run onsetcontour check unseen and commit what it writes (or point "
                    "ONSETCONTOUR_UNSEEN_REPORT and ONSETCONTOUR_UNSEEN_LIBERTY at a development copy)")
    return path


def number(text, column, line, absent=False):
    if absent and text == "n/a":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{column} {text!r} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{column} {text!r} is not finite in {line!r}")
    return value


def report_rows(path, cell=CELL):
    lines = path.read_text().splitlines()

    # Check the title and the table head
    title = f"# Unseen-point playback, {cell} at {CORNER}, plain netlist"
    if not lines or lines[0].strip() != title:
        raise ReportError(f"{path.name} does not begin with {title!r}")
    head = "| " + " | ".join(COLUMNS) + " |"
    if head not in lines:
        raise ReportError(f"{path.name} has no table headed {head!r}")
    start = lines.index(head) + 1
    if start >= len(lines) or not re.fullmatch(rf"\|(---\|){{{len(COLUMNS)}}}", lines[start].strip()):
        raise ReportError(f"{path.name} has no separator line under the table head")

    # Read every row, so that a garbled row anywhere fails
    rows = []
    for line in lines[start + 1:]:
        if not line.startswith("|"):
            break
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ReportError(f"{path.name} has a row of {len(cells)} cells, not {len(COLUMNS)}: {line!r}")
        pulse, verdict = cells[0], cells[-1]
        if verdict != "pass" and not verdict.startswith("FAIL"):
            raise ReportError(f"verdict {verdict!r} is neither pass nor FAIL in {line!r}")
        slews = [number(text, column, line) for text, column in zip(cells[1:3], COLUMNS[1:3])]
        times = [number(text, column, line, True) for text, column in zip(cells[3:-1], COLUMNS[3:-1])]
        rows.append(Row(pulse, *slews, *times, verdict))
    if not rows:
        raise ReportError(f"{path.name} has an empty table")
    return rows


def interval_middle(index, value, axis):
    """The geometric mean of the index interval that holds value, or None where value is an index point."""
    if any(math.isclose(value, point, rel_tol=SLEW_MATCH) for point in index):
        return None
    for low, high in zip(index, index[1:]):
        if low < value < high:
            middle = math.sqrt(low * high)
            if not math.isclose(value, middle, rel_tol=SLEW_MATCH):
                raise ReportError(f"{axis} slew {value:g} is not the geometric mean {middle:.6g} of {low:g} and {high:g}")
            return middle
    raise ReportError(f"{axis} slew {value:g} lies outside the index {index}")


def unseen_row(rows, pulse, index_1, index_2):
    """The first row of the pulse with both slews off the index points, its slews set to the exact interval means."""
    for row in rows:
        if row.pulse != pulse:
            continue
        clock = interval_middle(index_1, row.clock, "clock")
        data = interval_middle(index_2, row.data, "data")
        if clock is None or data is None:
            continue
        figures = (row.setup, row.hold, row.offset, row.equal_setup, row.equal_hold, row.setup_error, row.hold_error)
        missing = [name for name, value in zip(COLUMNS[3:-1], figures) if value is None]
        if missing:
            raise ReportError(f"the {pulse} row at {row.clock:g}/{row.data:g} has no {', '.join(missing)}")
        return replace(row, clock=clock, data=data)
    raise ReportError(f"the report has no {pulse} row with both slews off the index points")


# Equal-slack arithmetic

def equal_bound(value):
    return max(EQUAL_SHARE * abs(value), EQUAL_FLOOR_PS)


def equal_slack_problems(row):
    """Where the row's errors or verdict disagree with its own S read, H read, t*, S_eq and H_eq."""
    problems = []
    sides = (("S", row.setup, row.equal_setup, row.setup_error), ("H", row.hold, row.equal_hold, row.hold_error))

    # Recompute each error from the rounded figures
    for side, read, equal, error in sides:
        if abs(read - equal - error) > READ_BOUND_PS + 1e-9:
            problems.append(f"{side} read − {side}_eq is {error:.2f} ps, but {read:.2f} − {equal:.2f} is "
                            f"{read - equal:.2f} ps")

    # Judge the verdict against both bounds
    # Give every bound the 0.01 ps of rounding either way, so a figure on a bound never decides the verdict.
    outside = [f"{side} read − {side}_eq {error:.2f} ps lies outside ±{equal_bound(equal):.2f} ps"
               for side, _, equal, error in sides if abs(error) > equal_bound(equal) + READ_BOUND_PS]
    inside = all(abs(error) < equal_bound(equal) - READ_BOUND_PS for _, _, equal, error in sides)
    if row.verdict == "pass" and outside:
        problems.append(f"the verdict is pass, but {' and '.join(outside)}")
    if row.verdict != "pass" and inside and abs(row.offset) < OFFSET_BOUND_PS - READ_BOUND_PS:
        problems.append(f"the verdict is {row.verdict!r}, but both errors lie inside their bounds and t* "
                        f"{row.offset:.2f} ps inside ±{OFFSET_BOUND_PS:g} ps")
    return problems


# Liberty tables

def quoted(value):
    return str(value).strip('"')


def scale_ps(library):
    unit = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns)", quoted(library["time_unit"]))
    assert unit, f"time_unit {library['time_unit']} is not in ps or ns"
    return float(unit.group(1)) * (1e3 if unit.group(2) == "ns" else 1.0)


def full_ramp(library, slew, edge):
    """Time of a full-swing ramp of the given slew, in library time units."""
    lower = float(library[f"slew_lower_threshold_pct_{edge}"])
    upper = float(library[f"slew_upper_threshold_pct_{edge}"])
    return slew * float(library["slew_derate_from_library"]) / ((upper - lower) / 100)


def table(library, pin, timing_type, kind, variables):
    """(index_1, index_2, values) of one table of the cell, with the index taken from its template where absent."""
    templates = {quoted(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cells = [group for group in library.get_groups("cell") if quoted(group.args[0]) == CELL]
    assert len(cells) == 1, f"the Liberty has {len(cells)} cells named {CELL}"
    pins = [group for group in cells[0].get_groups("pin") if quoted(group.args[0]) == pin]
    assert len(pins) == 1, f"{CELL} has {len(pins)} pins named {pin}"
    found = [group for timing in pins[0].get_groups("timing") if quoted(timing["timing_type"]) == timing_type
             and quoted(timing["related_pin"]) == "CLK" for group in timing.get_groups(kind)]
    assert len(found) == 1, f"pin {pin} has {len(found)} {timing_type} {kind} tables related to CLK"
    group = found[0]

    # Check what the template indexes
    template = templates.get(quoted(group.args[0]))
    assert template is not None, f"{timing_type} {kind} names no known template"
    named = tuple(quoted(template[name]) for name in ("variable_1", "variable_2"))
    assert named == variables, f"{timing_type} {kind} is indexed by {named}, expected {variables}"

    # Fall back to the template for a missing index
    axes = []
    for name in ("index_1", "index_2"):
        source = group if group.get(name) is not None else template
        assert source is not None and source.get(name) is not None, f"{timing_type} {kind} has no {name}"
        axes.append([float(value) for value in source.get_array(name).flatten()])
    values = [[float(value) for value in line] for line in group.get_array("values")]
    assert len(values) == len(axes[0]) and all(len(line) == len(axes[1]) for line in values), \
        f"{timing_type} {kind} values do not fill its {len(axes[0])} x {len(axes[1])} index"
    return axes[0], axes[1], values


def bilinear(index_1, index_2, values, x, y):
    def cell_of(index, value):
        for i in range(len(index) - 1):
            if index[i] <= value <= index[i + 1]:
                return i, (value - index[i]) / (index[i + 1] - index[i])
        raise AssertionError(f"{value:g} lies outside the index {index}")

    i, u = cell_of(index_1, x)
    j, v = cell_of(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


# Stimulus

def pulse_points(capture_ns, capture_ramp, return_ns=None, return_ramp=None):
    """Corners of a data pulse as (ns, progress toward the new value), from the 50% times of its two ramps."""
    start = capture_ns - capture_ramp / 2
    full = start + capture_ramp
    if return_ns is None:
        return [(start, 0.0), (full, 1.0)]
    leave = return_ns - return_ramp / 2
    back = leave + return_ramp
    if full < leave:
        return [(start, 0.0), (full, 1.0), (leave, 1.0), (back, 0.0)]

    # Cut overlapping ramps where they cross, so the pulse stops short of the new rail
    depth = (back - start) / (capture_ramp + return_ramp)
    assert depth > 0, f"the pulse at {capture_ns:.6f} and {return_ns:.6f} ns has vanished"
    return [(start, 0.0), (start + depth * capture_ramp, depth), (back, 0.0)]


def wave(points, old, new):
    corners = [(0.0, 0.0), *points]
    return " ".join(f"{time:.6f}n {old + (new - old) * progress:g}" for time, progress in corners)


def clock_times(clock_ramp, data_ramp):
    """50% times of the preset, falling and active clock edges, in ns."""
    preset = CLOCK_START_NS + clock_ramp / 2
    active = max(CLOCK_START_NS + clock_ramp + DATA_CLEAR_NS + data_ramp / 2 + FAR_SETUP_NS + data_ramp,
                 CLOCK_START_NS + 2.5 * clock_ramp + 2 * CLOCK_GAP_NS)
    falling = (CLOCK_START_NS + clock_ramp + active - clock_ramp / 2) / 2
    return preset, falling, active


def run_pulses(tmp_path, library, clock_slew, data_slew, load_pf, pulses_ps):
    """d_inf first, then each (S, H) pulse in ps, each on its own flop in one transient."""
    conditions = open_corner(CORNER)
    vdd = conditions.vdd
    rises = EDGE == "rise"
    back = "fall" if rises else "rise"
    scale = scale_ps(library) * 1e-3
    clock_ramp = full_ramp(library, clock_slew, "rise") * scale
    capture_ramp = full_ramp(library, data_slew, EDGE) * scale
    return_ramp = full_ramp(library, data_slew, back) * scale
    preset, falling, active = clock_times(clock_ramp, capture_ramp)
    far_ns = FAR_SETUP_NS + capture_ramp
    earliest = CLOCK_START_NS + clock_ramp + DATA_CLEAR_NS

    # Place the data ramps around the active edge
    shapes = [pulse_points(active - far_ns, capture_ramp)]
    for setup_ps, hold_ps in pulses_ps:
        shapes.append(pulse_points(active - setup_ps * 1e-3, capture_ramp, active + hold_ps * 1e-3, return_ramp))
    assert all(shape[0][0] >= earliest - 1e-9 for shape in shapes), \
        f"a data ramp starts before {earliest:.3f} ns, inside the preset clock edge"
    stop = max(active + clock_ramp, max(shape[-1][0] for shape in shapes)) + TAIL_NS

    # Build one flop per pulse
    old, new = (0, vdd) if rises else (vdd, 0)
    netlist = plain_netlist(CELL, tmp_path / "build")
    lines = []
    for index, shape in enumerate(shapes, 1):
        nodes = {"CLK": "clk", "D": f"d{index}", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": f"q{index}"}
        lines.append(f"vd{index} d{index} 0 pwl({wave(shape, old, new)})")
        lines.append(instance(index, netlist, nodes))
        lines.append(f"cq{index} q{index} 0 {load_pf * 1e3:g}f")

    # Run every pulse in one transient
    print(f"simulating d_inf and {len(pulses_ps)} pulses with data {EDGE} in one ngspice session")
    arrive = SETTLE_FRACTION if rises else 1 - SETTLE_FRACTION
    output = simulate("window.sp", tmp_path / "unseen", {
        "cell": CELL, "models": open_kit("sky130hd").models, "process": conditions.process,
        "netlist": netlist.path.resolve(), "temp": f"{conditions.temp:g}", "vdd": f"{vdd:g}",
        "clock": pwl(0, [(preset, clock_ramp, 1), (falling, clock_ramp, 0), (active, clock_ramp, 1)], vdd),
        "samples": "\n".join(lines), "indices": " ".join(str(i) for i in range(1, len(shapes) + 1)),
        "step": f"{STEP_NS}n", "stop": f"{stop:.6f}n", "end": f"{stop - 0.01:.6f}n",
        "watch": f"{active - clock_ramp:.6f}n", "half": f"{0.5 * vdd:g}", "arrive": f"{arrive * vdd:g}",
        "sense": EDGE, "extreme": "min" if rises else "max",
    })
    return printed(output, 1), vdd


# Second opinion

@pytest.mark.spice
def test_unseen_pair(tmp_path):
    print(f"\nreading the {PIN} {EDGE} pulse tables from {LIBERTY}")
    library = parse_liberty(present(LIBERTY).read_text())
    setup_kind, hold_kind = TABLES[EDGE]
    setup_table = table(library, PIN, "setup_rising", setup_kind, CONSTRAINT_AXES)
    hold_table = table(library, PIN, "hold_rising", hold_kind, CONSTRAINT_AXES)
    assert setup_table[:2] == hold_table[:2], "the setup and hold tables of the pulse have different indexes"

    # Pick the report row
    print(f"reading the first {PIN} {EDGE} row off the index points from {REPORT}")
    row = unseen_row(report_rows(present(REPORT)), f"{PIN} {EDGE}", *setup_table[:2])
    print(f"report: clock {row.clock:.6g} ns, data {row.data:.6g} ns, S {row.setup:.2f} ps, H {row.hold:.2f} ps, "
          f"t* {row.offset:.2f} ps, S_eq {row.equal_setup:.2f} ps, H_eq {row.equal_hold:.2f} ps, "
          f"errors {row.setup_error:.2f} and {row.hold_error:.2f} ps, {row.verdict}")

    # Check the errors and verdict
    failures = equal_slack_problems(row)
    print(f"second opinion: S read − S_eq {row.setup - row.equal_setup:.2f} ps of ±{equal_bound(row.equal_setup):.2f}, "
          f"H read − H_eq {row.hold - row.equal_hold:.2f} ps of ±{equal_bound(row.equal_hold):.2f}, "
          f"{'; '.join(failures) or 'the errors and verdict agree'}")

    # Read S and H from the Liberty
    scale = scale_ps(library)
    setup_ps = bilinear(*setup_table, row.clock, row.data) * scale
    hold_ps = bilinear(*hold_table, row.clock, row.data) * scale
    print(f"second opinion: S {setup_ps:.4f} ps, H {hold_ps:.4f} ps read from {LIBERTY.name}")
    assert abs(setup_ps - row.setup) <= READ_BOUND_PS and abs(hold_ps - row.hold) <= READ_BOUND_PS, \
        f"the Liberty reads S {setup_ps:.4f} H {hold_ps:.4f} ps, the report S {row.setup:.2f} H {row.hold:.2f} ps"

    # Simulate d_inf, then each pulse and its neighbour half a ps inward
    load_pf = min(table(library, "Q", "rising_edge", "cell_fall", DELAY_AXES)[1])
    assert quoted(library["capacitive_load_unit"][1]).lower() == "pf", "capacitive_load_unit is not in pF"
    inward = f"{INWARD_PS:g} ps inward"
    samples = {
        "t*": (setup_ps + row.offset, hold_ps + row.offset),
        f"{inward} of t*": (setup_ps + row.offset - INWARD_PS, hold_ps + row.offset - INWARD_PS),
        "S_eq, H_eq": (row.equal_setup, row.equal_hold),
        f"{inward} of S_eq, H_eq": (row.equal_setup - INWARD_PS, row.equal_hold - INWARD_PS),
    }
    values, vdd = run_pulses(tmp_path, library, row.clock, row.data, load_pf, list(samples.values()))
    rises = EDGE == "rise"
    reason = switched(values, "1", math.inf, vdd, rises)
    assert reason is None, f"the d_inf sample fails: {reason}"
    d_inf_ps = measured(values, ("delay", "1")) * 1e12
    bound_ps = degraded(d_inf_ps)
    print(f"second opinion: d_inf {d_inf_ps:.2f} ps at {load_pf:g} pF, limit {bound_ps:.2f} ps")

    # Judge each pulse
    reasons = {}
    width = max(len(name) for name in samples)
    for index, (name, (setup, hold)) in enumerate(samples.items(), 2):
        reasons[name] = switched(values, str(index), bound_ps, vdd, rises)
        delay = values.get(("delay", str(index)))
        shown = f"{delay * 1e12:.2f} ps" if delay is not None else "none"
        print(f"  {name:>{width}}: S {setup:.2f} H {hold:.2f} ps, delay {shown}, {reasons[name] or 'passes'}")
    if reasons["t*"] is not None:
        failures.append(f"the pulse at t* {row.offset:.2f} ps fails: {reasons['t*']}")
    if reasons[f"{inward} of t*"] is None:
        failures.append(f"the pulse {inward} of t* still passes, so pass begins earlier than the report says")
    if reasons["S_eq, H_eq"] is not None:
        failures.append(f"the pulse at S_eq {row.equal_setup:.2f} H_eq {row.equal_hold:.2f} ps fails: "
                        f"{reasons['S_eq, H_eq']}")
    if reasons[f"{inward} of S_eq, H_eq"] is None:
        failures.append(f"the pulse {inward} of the equal-slack point still passes, so the report places it too far out")
    assert not failures, "; ".join(failures)


# Helper checks

def garbled(tmp_path, old, new, count=1):
    text = SAMPLE.read_text()
    assert text.count(old) >= count, f"the sample report holds no {old!r}"
    path = tmp_path / "garbled.unseen.md"
    path.write_text(text.replace(old, new, count))
    return path


def test_report_rows(tmp_path):
    print("\nreading the first falling row off the index points of the sample report")
    row = unseen_row(report_rows(SAMPLE), "D fall", SAMPLE_CLOCKS, SAMPLE_DATAS)
    assert row.clock == pytest.approx(math.sqrt(0.01 * 0.0707), rel=1e-12)
    assert row.data == pytest.approx(math.sqrt(0.01 * 0.0266), rel=1e-12)
    assert (row.setup, row.hold, row.offset) == (105.65, 5.44, 0.0)
    assert (row.equal_setup, row.equal_hold, row.setup_error, row.hold_error, row.verdict) == \
        (103.85, 6.60, 1.80, -1.16, "pass")

    print("checking that a row on an index point is passed over")
    rows = [Row("D fall", 0.0707, 0.01631, 1.0, 2.0, 3.0, 4.0, 5.0, -3.0, -3.0, "pass"), *report_rows(SAMPLE)]
    assert unseen_row(rows, "D fall", SAMPLE_CLOCKS, SAMPLE_DATAS).setup == 105.65

    print("checking that a rising row without an equal-slack point does not stop the falling pick")
    path = garbled(tmp_path, "| 61.59 | -5.41 | 1.83 | -1.31 | pass |",
                   "| n/a | n/a | n/a | n/a | FAIL: no equal-slack point at the pair |")
    assert unseen_row(report_rows(path), "D fall", SAMPLE_CLOCKS, SAMPLE_DATAS).equal_setup == 103.85


def test_garbled_report(tmp_path):
    sample = SAMPLE.read_text()
    cases = [
        ("a garbled S read", "| 105.65 |", "| 105.6x |", "S read '105.6x' is not a number"),
        ("a missing t*", "| 0.00 | 103.85 |", "| n/a | 103.85 |", "has no t\\*"),
        ("a garbled S_eq", "| 103.85 |", "| 103.8x |", "S_eq '103.8x' is not a number"),
        ("a missing S_eq", "| 103.85 |", "| n/a |", "has no S_eq"),
        ("a garbled H_eq", "| 6.60 |", "| 6.6.0 |", "H_eq '6.6.0' is not a number"),
        ("an infinite H_eq", "| 6.60 |", "| inf |", "H_eq 'inf' is not finite"),
        ("a missing H_eq", "| 6.60 |", "| n/a |", "has no H_eq"),
        ("a missing setup error", "| 1.80 |", "| n/a |", "has no S read − S_eq"),
        ("a dropped cell", "| 6.60 | 1.80 |", "| 1.80 |", "row of 10 cells"),
        ("a garbled verdict", "| -1.16 | pass |", "| -1.16 | maybe |", "neither pass nor FAIL"),
        ("a slew off the interval mean", "| D fall | 0.02659 | 0.01631 |", "| D fall | 0.03 | 0.01631 |",
         "not the geometric mean"),
        ("another cell", "dfxtp_1 at", "dfrtp_4 at", "does not begin with"),
        ("no S_eq column", "| S_eq |", "| S eq |", "no table headed"),
        ("the old table head", "| t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |", "| t* | verdict |",
         "no table headed"),
        ("a separator of seven columns", "|---|---|---|---|---|---|---|---|---|---|---|", "|---|---|---|---|---|---|---|",
         "no separator line"),
    ]
    print()
    for name, old, new, message in cases:
        print(f"checking that {name} is refused")
        with pytest.raises(ReportError, match=message):
            unseen_row(report_rows(garbled(tmp_path, old, new)), "D fall", SAMPLE_CLOCKS, SAMPLE_DATAS)

    print("checking that a report without falling rows is refused")
    with pytest.raises(ReportError, match="no D fall row"):
        unseen_row(report_rows(garbled(tmp_path, "| D fall |", "| D rise |", sample.count("| D fall |"))),
                   "D fall", SAMPLE_CLOCKS, SAMPLE_DATAS)

    print("checking that a missing report fails the test")
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        present(tmp_path / "absent.unseen.md")


def test_equal_slack_arithmetic():
    print("\nchecking the errors and verdict of the sample's falling row")
    row = unseen_row(report_rows(SAMPLE), "D fall", SAMPLE_CLOCKS, SAMPLE_DATAS)
    assert equal_slack_problems(row) == []

    print("checking that wrong errors are refused")
    assert equal_slack_problems(replace(row, setup_error=3.60)) == \
        ["S read − S_eq is 3.60 ps, but 105.65 − 103.85 is 1.80 ps"]
    assert "H read − H_eq is 1.16 ps" in equal_slack_problems(replace(row, hold_error=1.16))[0]

    print("checking that a pass is refused where an error lies outside its bound")
    far_hold = replace(row, equal_hold=9.00, hold_error=-3.56)
    assert equal_slack_problems(far_hold) == ["the verdict is pass, but H read − H_eq -3.56 ps lies outside ±2.00 ps"]
    far_setup = replace(row, equal_setup=99.00, setup_error=6.65)
    assert equal_slack_problems(far_setup) == ["the verdict is pass, but S read − S_eq 6.65 ps lies outside ±4.95 ps"]
    assert equal_slack_problems(replace(far_setup, verdict="FAIL: setup +6.65 ps from the equal-slack point")) == []

    print("checking that 5% of S_eq, not the 2 ps floor, bounds the setup")
    assert equal_slack_problems(replace(row, equal_setup=101.00, setup_error=4.65)) == []

    print("checking that a FAIL is refused where every figure lies inside its bound")
    assert "but both errors lie inside" in equal_slack_problems(replace(row, verdict="FAIL"))[0]
    assert equal_slack_problems(replace(row, offset=3.50, verdict="FAIL: t* 3.50 ps beyond ±3 ps")) == []

    print("checking that an error on its bound decides neither way")
    on_bound = replace(row, equal_hold=7.44, hold_error=-2.00)
    assert equal_slack_problems(on_bound) == []
    assert equal_slack_problems(replace(on_bound, verdict="FAIL")) == []


def test_bilinear_and_pulse_shape():
    print("\nchecking bilinear reads at a corner, an edge middle and a cell middle")
    index_1, index_2 = [0.01, 0.5, 1.5], [0.01, 0.5, 1.5]
    values = [[1.0, 3.0, 5.0], [2.0, 6.0, 8.0], [4.0, 7.0, 9.0]]
    assert bilinear(index_1, index_2, values, 0.5, 0.5) == pytest.approx(6.0)
    assert bilinear(index_1, index_2, values, 0.01, 0.255) == pytest.approx(2.0)
    assert bilinear(index_1, index_2, values, 1.0, 1.0) == pytest.approx((6.0 + 8.0 + 7.0 + 9.0) / 4)
    with pytest.raises(AssertionError, match="outside"):
        bilinear(index_1, index_2, values, 1.6, 0.5)

    print("checking a pulse with a flat top and one whose ramps overlap")
    flat = [value for corner in pulse_points(1.0, 0.2, 1.5, 0.2) for value in corner]
    assert flat == pytest.approx([0.9, 0, 1.1, 1, 1.4, 1, 1.6, 0])
    overlap = [value for corner in pulse_points(1.0, 0.2, 1.1, 0.2) for value in corner]
    assert overlap == pytest.approx([0.9, 0, 1.05, 0.75, 1.2, 0])
    assert wave(pulse_points(1.0, 0.2, 1.1, 0.2), 1.8, 0.0).split()[-3] == "0.45"
    with pytest.raises(AssertionError, match="vanished"):
        pulse_points(1.0, 0.2, 0.7, 0.2)
