"""Delay and transition tables and pin capacitances"""

from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellbook
from . import liberty
from . import spice
from .spice import SENTINEL, SpiceError
from .windows import TRAN_MAX_STEP, snap

MARGIN = 1e-9
SETTLE_PER_FARAD = 25e-9 / 1e-12
DATA_LAG = 0.3e-9
START = 0.1e-9
RAIL_BAND = 0.1
SAVE_LEAD = 0.1e-9
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FALL_TABLES = ("cell_fall", "fall_transition")
TRANSITION_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


# Arcs and their side states

@dataclass(frozen=True)
class State:
    """Side levels of one arc measurement. The mover sets up each capture, and clock is the clock level under a clear.
    Under a clear the mover starts high for the capture and falls before the clear."""
    key: str
    label: str
    levels: tuple[tuple[str, int], ...] = ()
    mover: str | None = None
    clock: int | None = None


@dataclass(frozen=True)
class Arc:
    related: str
    timing_type: str
    timing_sense: str
    stimulus: str
    states: tuple[State, ...]
    tables: tuple[str, ...] = DELAY_TABLES


def _clock_to_q(*states):
    return Arc("CLK", "rising_edge", "non_unate", "edge", states)


ARCS = {
    "sky130_fd_sc_hd__dfxtp_1": (_clock_to_q(State("d", "D toggles", mover="D")),),
    "sky130_fd_sc_hd__dfrtp_4": (
        _clock_to_q(State("reset_b-high", "RESET_B high", (("RESET_B", 1),), mover="D")),
        Arc("RESET_B", "clear", "positive_unate", "clear", (
            State("clk-low", "Q high, CLK low", (("D", 1),), clock=0),
            State("clk-high", "Q high, CLK high", (("D", 1),), clock=1),
            State("clk-low-d-low", "Q high, CLK low, D low", mover="D", clock=0),
            State("clk-high-d-low", "Q high, CLK high, D low", mover="D", clock=1),
        ), FALL_TABLES),
    ),
    "sky130_fd_sc_hd__sdfxtp_1": (_clock_to_q(
        State("sce-low", "SCE low, D toggles, SCD low", (("SCE", 0), ("SCD", 0)), mover="D"),
        State("sce-low-scd-high", "SCE low, D toggles, SCD high", (("SCE", 0), ("SCD", 1)), mover="D"),
        State("sce-high", "SCE high, SCD toggles, D low", (("SCE", 1), ("D", 0)), mover="SCD"),
        State("sce-high-d-high", "SCE high, SCD toggles, D high", (("SCE", 1), ("D", 1)), mover="SCD"),
    ),),
    "sky130_fd_sc_hd__edfxtp_1": (_clock_to_q(State("de-high", "DE high", (("DE", 1),), mover="D")),),
    "sky130_fd_sc_hd__dlxtp_1": (
        Arc("D", "combinational", "positive_unate", "combinational", (State("gate-high", "GATE high", (("GATE", 1),)),)),
        Arc("GATE", "rising_edge", "non_unate", "edge", (State("d", "D set while GATE is low", mover="D"),)),
    ),
    "sky130_fd_sc_hd__dlclkp_2": (
        Arc("CLK", "combinational", "positive_unate", "combinational", (State("gate-high", "GATE high and latched", (("GATE", 1),)),)),
    ),
}


def arcs(cell_name):
    cellbook.cell(cell_name)
    if cell_name not in ARCS:
        raise ValueError(f"{cell_name} has no delay arcs: onsetcontour knows arcs of {', '.join(ARCS)}")
    return ARCS[cell_name]


def arc_state(cell_name, related, state_key):
    for arc in arcs(cell_name):
        if arc.related == related:
            for state in arc.states:
                if state.key == state_key:
                    return arc, state
            raise ValueError(f"{cell_name} {related}: no side state {state_key!r}")
    raise ValueError(f"{cell_name}: no delay arc from {related}")


def loads(header):
    return tuple(load * header.cap_scale for load in header.delay_index_2)


# Delay sessions

@dataclass(frozen=True)
class RowTask:
    """One arc in one side state at one input slew, over every load of the index."""
    cell: str
    related: str
    state: str
    slew: float
    loads: tuple
    corner: object
    header: object
    netlist: object

    @property
    def name(self):
        return (f"{self.cell.split('__')[-1]}-{self.netlist.source}-{self.corner.name}-delay-"
                f"{self.related.lower()}-{self.state}-{self.slew:g}")


@dataclass
class Row:
    name: str
    cell: str
    related: str
    state: str
    slew: float
    loads: tuple
    tables: dict
    cached: bool = False

    def summary(self):
        first = next(iter(self.tables))
        values = self.tables[first]
        return (f"{self.related} {self.state} {first} {values[0] * 1e12:.1f} to {values[-1] * 1e12:.1f} ps"
                + (" (cached)" if self.cached else ""))


@dataclass(frozen=True)
class Measure:
    """An output edge timed from the related pin's threshold crossing at reference, lead after its ramp starts.
    The output must be back at a rail by settle."""
    edge: str
    reference: float
    lead: float
    settle: float


def row_tasks(cell_name, corner, header, netlist):
    return [RowTask(cell_name, arc.related, state.key, slew, loads(header), corner, header, netlist)
            for arc in arcs(cell_name) for state in arc.states for slew in header.delay_index_1]


def _common(task, cell):
    models, model_files = spice.model_lines(task.corner.process)
    values = {"models": models, "netlist": task.netlist.path.resolve(), "temp": f"{task.corner.temp:g}",
              "options": spice.OPTIONS, "vdd": f"{task.corner.vdd:g}", "instance": cell.instance(task.netlist.ports, None)}
    return values, [task.netlist.path, *model_files]


def _ramps(events, vdd, start):
    """PWL points of a signal from level start through (threshold time, ramp, lead) edges."""
    level, points = start, [(0.0, start * vdd)]
    for time, ramp, lead in events:
        points += [(snap(time - lead), level * vdd), (snap(time - lead + ramp), (1 - level) * vdd)]
        level = 1 - level
    return " ".join(f"{spice.seconds(time)} {volts:g}" for time, volts in points)


class _Edges:
    """Ramps and threshold leads of one input slew."""

    def __init__(self, header, slew):
        scale = header.time_scale
        rise, fall = (value / 100 for value in header.input_threshold)
        self.ramp = {"rise": header.ramp(slew, "rise") * scale, "fall": header.ramp(slew, "fall") * scale}
        self.lead = {"rise": rise * self.ramp["rise"], "fall": (1 - fall) * self.ramp["fall"]}

    def event(self, time, edge):
        return (time, self.ramp[edge], self.lead[edge])

    @property
    def longest(self):
        return max(self.ramp.values())


def stimulus(task):
    """Input waveforms, as (start level, events) by pin, the measured output edges and the end of the run."""
    cell, header = cellbook.cell(task.cell), task.header
    arc, state = arc_state(task.cell, task.related, task.state)
    related, other = _Edges(header, task.slew), _Edges(header, header.constraint_index_2[0])
    phase = max(related.longest, other.longest) + MARGIN + SETTLE_PER_FARAD * max(task.loads)

    if arc.stimulus == "edge":
        # Capture 0, then 1, then 0, with the mover changing after each falling clock edge
        edges = [START + related.lead["rise"] + 2 * phase * at for at in range(3)]
        clock = [related.event(time + offset, edge) for time in edges for offset, edge in ((0, "rise"), (phase, "fall"))]
        moves = [other.event(edges[0] + phase + related.ramp["fall"] + DATA_LAG, "rise"),
                 other.event(edges[1] + phase + related.ramp["fall"] + DATA_LAG, "fall")]
        signals = {arc.related: (0, clock[:-1]), state.mover: (0, moves)}
        measures = [("rise", edges[1], "rise"), ("fall", edges[2], "rise")]
    elif arc.stimulus == "combinational":
        # Pulse twice and time the second pulse, so that the output starts from a driven state
        starts = [START + related.lead["rise"] + 2 * phase * at for at in range(2)]
        pulses = [related.event(time + offset, edge) for time in starts for offset, edge in ((0, "rise"), (phase, "fall"))]
        signals = {arc.related: (0, pulses)}
        measures = [("rise", starts[1], "rise"), ("fall", starts[1] + phase, "fall")]
    elif arc.stimulus == "clear":
        # Capture a 1, leave the clock at the state's level, then clear
        capture = START + other.lead["rise"]
        clock = [other.event(capture, "rise")] + ([other.event(capture + phase, "fall")] if state.clock == 0 else [])
        clear = capture + 2 * phase
        signals = {cell.clock: (0, clock), arc.related: (1, [related.event(clear, "fall")])}

        # Drop the mover once the clock has settled at the state's level
        if state.mover is not None:
            signals[state.mover] = (1, [other.event(capture + phase + other.ramp["fall"] + DATA_LAG, "fall")])
        measures = [("fall", clear, "fall")]
    else:
        raise ValueError(f"{task.cell} {arc.related}: unknown stimulus {arc.stimulus!r}")

    # Hold every other input at its side or resting level
    where = f"{task.cell} {arc.related} {state.key}"
    if None in signals:
        raise ValueError(f"{where}: no input sets up the captures")
    if clash := sorted(set(signals) & {pin for pin, _ in state.levels}):
        raise ValueError(f"{where}: {', '.join(clash)} both moves and holds")
    if unknown := sorted(set(signals) - set(cell.inputs)):
        raise ValueError(f"{where}: {', '.join(unknown)} is not an input")
    levels = dict(cell.rest) | dict(state.levels)
    signals |= {pin: (levels.get(pin, 0), []) for pin in cell.inputs if pin not in signals}

    wanted = {"rise": "cell_rise" in arc.tables, "fall": "cell_fall" in arc.tables}
    timed = [Measure(edge, reference, related.lead[input_edge], reference - related.lead[input_edge] + phase)
             for edge, reference, input_edge in measures if wanted[edge]]
    return signals, timed, measures[-1][1] + phase


def _waveforms(cell, signals, vdd):
    """The (node, PWL points, level) of every input, with the points of a moving input or the level of a steady one."""
    nodes = cell.nodes(None)
    found = []
    for pin in cell.inputs:
        start, events = signals[pin]
        found.append((nodes[pin], _ramps(events, vdd, start), None) if events else (nodes[pin], None, f"{start * vdd:g}"))
    return found


def _sources(cell, signals, vdd):
    lines = [f"v{node} {node} 0 " + (f"pwl({points})" if points else level)
             for node, points, level in _waveforms(cell, signals, vdd)]
    return "\n".join(lines)


def row_deck(task):
    values, includes, measures = _row_values(task)
    return spice.Deck(task.name, spice.render("arc_delay.sp", values), includes), measures


def _row_values(task):
    """The values of arc_delay.sp for one row, its included files and its measures."""
    header, vdd, cell = task.header, task.corner.vdd, cellbook.cell(task.cell)
    arc, state = arc_state(task.cell, task.related, task.state)
    signals, measures, end = stimulus(task)
    lower, upper = header.slew_lower, header.slew_upper
    levels = {"rise": (header.output_threshold[0], lower[0], upper[0]), "fall": (header.output_threshold[1], upper[1], lower[1])}

    # Measure each output edge at its start, once settled, at the threshold and at both slew thresholds
    lines, names = [], []
    for measure in measures:
        edge, start = measure.edge, spice.seconds(measure.reference - measure.lead)
        crossing, first, second = (f"{percent / 100 * vdd:.6g}" for percent in levels[edge])
        found = {"start": f"find v(out) at={start}", "settled": f"find v(out) at={spice.seconds(measure.settle)}",
                 "delay": f"when v(out)={crossing} {edge}=1 from={start}",
                 "first": f"when v(out)={first} {edge}=1 from={start}", "second": f"when v(out)={second} {edge}=1 from={start}"}
        for name, text in found.items():
            lines.append(f"  meas tran {edge}_{name} {text}")
            names.append(f"{edge}_{name}")

    # Save from 0.1 ns before the first ramp, because the first saved point can lie a whole step past the save time
    # and a measure at the ramp's start must find it
    saved_from = (measures[0].reference - max(header.ramp(task.slew, "rise"), header.ramp(task.slew, "fall")) * header.time_scale
                  - SAVE_LEAD)
    values, includes = _common(task, cell)
    values |= {
        "title": f"{task.cell} {arc.related} to {cell.output} {arc.timing_type}, {state.label}, {task.corner.name}, "
                 f"slew {task.slew:g} {header.time_unit}",
        "sources": _sources(cell, signals, vdd),
        "loads": " ".join(f"{load:.6g}" for load in task.loads),
        "sentinels": "\n".join(f"  let {name} = {SENTINEL:g}" for name in names),
        "measures": "\n".join(lines),
        "printed": " ".join(f"$&{name}" for name in names),
        "tran": f"1p {spice.seconds(end)} {spice.seconds(saved_from)} {spice.seconds(TRAN_MAX_STEP)}",
    }
    return values, includes, measures


def row_judge(task, text, measures):
    records = spice.parse(text, {"@tab", "@end"})
    rows = [record for record in records if record.tag == "@tab"]
    if not records or records[-1].tag != "@end":
        raise SpiceError(f"{task.name}: the session printed no @end line")
    if len(rows) != len(task.loads):
        raise SpiceError(f"{task.name}: {len(rows)} table lines for {len(task.loads)} loads")
    vdd, derate = task.corner.vdd, task.header.slew_derate
    low, high = RAIL_BAND * vdd, (1 - RAIL_BAND) * vdd
    found = {}
    for at, (record, load) in enumerate(zip(rows, task.loads)):
        count = 2 + 5 * len(measures)
        if len(record.words) != count:
            raise SpiceError(f"{task.name}: {len(record.words)} values where {count} were printed: {record.line}")
        numbers = [record.number(place) for place in range(count)]
        if SENTINEL in numbers[2:]:
            raise SpiceError(f"{task.name}: a measure failed at load {load:.4g} F: {record.line}")
        if round(numbers[0]) != at or abs(numbers[1] - load) > 1e-6 * load:
            raise SpiceError(f"{task.name}: line {numbers[0]:g} for load {numbers[1]:.4g} F where {load:.4g} F was run")

        # Check the output starts at one rail and settles at the other
        for place, measure in enumerate(measures):
            start, settled, crossing, first, second = numbers[2 + 5 * place: 7 + 5 * place]
            rises = measure.edge == "rise"
            if (start > low or settled < high) if rises else (start < high or settled > low):
                raise SpiceError(f"{task.name}: at load {load:.4g} F the output {measure.edge} goes from {start:.3g} V "
                                 f"to {settled:.3g} V, not rail to rail")
            found.setdefault(f"cell_{measure.edge}", []).append(crossing - measure.reference)
            found.setdefault(f"{measure.edge}_transition", []).append((second - first) / derate)
    if min(min(values) for values in found.values()) <= 0:
        raise SpiceError(f"{task.name}: a delay or transition is not positive: {found}")
    return Row(task.name, task.cell, task.related, task.state, task.slew, task.loads, found)


def run_row(task, build=Path("build")):
    deck, measures = row_deck(task)
    text, cached = spice.run(deck, Path(build) / "runs" / task.name, Path(build) / "cache")
    row = row_judge(task, text, measures)
    row.cached = cached
    return row


# Sessions of every slew of one arc and side state

ROW_GROUP_FIELDS = ("cell", "related pin", "side state", "corner", "netlist", "header", "loads")

# Each row's tran and meas lines are written out as arc_delay.sp writes them, not taken from vectors, because
# ngspice rounds a substituted vector to csnumprec digits and would move the run's end and measure times.
ROW_BLOCK = """* slew {{slew}}
echo "@row {{row}}"
{{alters}}
let k = 0
while k < length(loads)
  let c = loads[k]
  alter cload = $&c

  * run with every measured value at the sentinel
  destroy all
{{sentinels}}
  tran {{tran}}
{{measures}}
  echo "@tab $&k $&c {{printed}}"
  let k = k + 1
end
echo "@done {{row}}"
"""


@dataclass
class RowSession:
    """The rows of one session, in the order of its tasks."""
    name: str
    rows: list
    cached: bool = False

    def summary(self):
        first = self.rows[0]
        table = next(iter(first.tables))
        spans = [f"{row.tables[table][0] * 1e12:.1f} to {row.tables[table][-1] * 1e12:.1f} ps at slew {row.slew:g}"
                 for row in self.rows[:1] + self.rows[1:][-1:]]
        count = f"{len(self.rows)} slew" + ("s" if len(self.rows) > 1 else "")
        return (f"{first.related} {first.state} {table} {count}, {', '.join(spans)}"
                + (" (cached)" if self.cached else ""))


def row_group_key(task):
    """What the rows of one session share: everything but the input slew."""
    return (task.cell, task.related, task.state, task.corner, task.netlist, task.header, task.loads)


def row_groups(tasks):
    """The row tasks gathered into sessions, in the order of each session's first task."""
    return spice.gather(tasks, row_group_key)


def one_row_group(tasks):
    """The row tasks of one session, refused where a task differs from the first in a shared field or repeats a slew."""
    tasks = (tasks,) if isinstance(tasks, RowTask) else tuple(tasks)
    if not tasks:
        raise SpiceError("a delay session needs at least one row")
    key = row_group_key(tasks[0])
    for task in tasks[1:]:
        if differ := [field for field, mine, first in zip(ROW_GROUP_FIELDS, row_group_key(task), key) if mine != first]:
            raise SpiceError(f"{tasks[0].name}: the row at slew {task.slew:g} cannot share its session, "
                             f"because its {', '.join(differ)} differs")
    slews = [task.slew for task in tasks]
    if repeated := sorted({slew for slew in slews if slews.count(slew) > 1}):
        raise SpiceError(f"{tasks[0].name}: slew {', '.join(f'{slew:g}' for slew in repeated)} appears twice in one session")
    return tasks


def rows_name(tasks):
    tasks = one_row_group(tasks)
    first = tasks[0]
    return (f"{first.cell.split('__')[-1]}-{first.netlist.source}-{first.corner.name}-delays-"
            f"{first.related.lower()}-{first.state}-{'+'.join(f'{task.slew:g}' for task in tasks)}")


def pwl_alter(node, points):
    """The control line that gives the source of node new PWL points."""
    if any(word.startswith("-") for word in points.split()):
        raise SpiceError(f"v{node}: a negative PWL value, which alter would read as a subtraction: {points}")
    return f"alter @v{node}[pwl] = [ {points} ]"


def rows_deck(tasks):
    return _rows_deck(tasks)[0]


def _rows_deck(tasks):
    """One ngspice session for every slew of a group, and the measures of each row."""
    tasks = one_row_group(tasks)
    name, first = rows_name(tasks), tasks[0]
    cell, vdd = cellbook.cell(first.cell), first.corner.vdd
    arc, state = arc_state(first.cell, first.related, first.state)

    # Check that every slew moves the same inputs and holds the others at the same levels
    waveforms = [_waveforms(cell, stimulus(task)[0], vdd) for task in tasks]
    steady = [[(node, points is None, level) for node, points, level in found] for found in waveforms]
    for task, mine in zip(tasks[1:], steady[1:]):
        if mine != steady[0]:
            raise SpiceError(f"{name}: the row at slew {task.slew:g} moves or holds other inputs than the first")

    # Write each row with its own PWL points, tran line and measures
    parts = [_row_values(task) for task in tasks]
    rows = []
    for at, (task, found, (values, _, _)) in enumerate(zip(tasks, waveforms, parts)):
        alters = [pwl_alter(node, points) for node, points, _ in found if points is not None]
        mine = {key: values[key] for key in ("sentinels", "tran", "measures", "printed")}
        rows.append(spice.render(ROW_BLOCK, {"slew": f"{task.slew:g}", "row": at, "alters": "\n".join(alters), **mine}))

    # Build the circuit from the first row
    values, includes, _ = parts[0]
    values = {key: values[key] for key in ("models", "netlist", "temp", "options", "vdd", "instance", "sources", "loads")}
    values["title"] = (f"{first.cell} {arc.related} to {cell.output} {arc.timing_type}, {state.label}, {first.corner.name}, "
                       f"slews {' '.join(f'{task.slew:g}' for task in tasks)} {first.header.time_unit}")
    values["rows"] = "\n".join(rows)
    return spice.Deck(name, spice.render("arc_delays.sp", values), includes), [timed for _, _, timed in parts]


def _row_number(name, record, count):
    number = record.number(0)
    if len(record.words) != 1 or number != int(number) or not 0 <= number < count:
        raise SpiceError(f"{name}: {record.line} names no row of the {count} in the session")
    return int(number)


def rows_judge(tasks, text, measures):
    """Each row's @tab lines, taken from between its @row and @done lines and judged as a session of its own."""
    tasks = one_row_group(tasks)
    name = rows_name(tasks)
    records = spice.parse(text, {"@row", "@tab", "@done", "@end"})
    if not records or records[-1].tag != "@end":
        raise SpiceError(f"{name}: the session printed no @end line")

    # Split the lines by row, every row opened and closed once and in order
    lines, opened, closed = [[] for _ in tasks], None, 0
    for record in records[:-1]:
        if record.tag == "@row":
            at = _row_number(name, record, len(tasks))
            if opened is not None:
                raise SpiceError(f"{name}: row {at} opens before row {opened} is done")
            if at != closed:
                raise SpiceError(f"{name}: row {at} opens where row {closed} is due")
            opened = at
        elif record.tag == "@done":
            at = _row_number(name, record, len(tasks))
            if at != opened:
                raise SpiceError(f"{name}: {record.line} closes a row that is not open")
            opened, closed = None, closed + 1
        elif record.tag == "@tab":
            if opened is None:
                raise SpiceError(f"{name}: a table line outside the row markers: {record.line}")
            lines[opened].append(record.line)
        else:
            raise SpiceError(f"{name}: @end before the last line of the session")
    if opened is not None or closed != len(tasks):
        raise SpiceError(f"{name}: the session closed {closed} of its {len(tasks)} rows")
    if len(measures) != len(tasks):
        raise SpiceError(f"{name}: measures of {len(measures)} rows for {len(tasks)} rows")
    return [row_judge(task, "\n".join([*mine, "@end"]), timed) for task, mine, timed in zip(tasks, lines, measures)]


def run_rows(tasks, build=Path("build")):
    """The rows of one group, run in one ngspice session, in the order of its tasks."""
    tasks = one_row_group(tasks)
    deck, measures = _rows_deck(tasks)
    text, cached = spice.run(deck, Path(build) / "runs" / deck.name, Path(build) / "cache")
    rows = rows_judge(tasks, text, measures)
    for row in rows:
        row.cached = cached
    return RowSession(deck.name, rows, cached)


# Liberty timing groups

def slowest(candidates):
    """The (state, delay, transition) with the largest delay among {state: (delay, transition)}. The first state wins a tie."""
    if not candidates:
        raise ValueError("no side state to choose from")
    state = max(candidates, key=lambda key: candidates[key][0])
    return (state, *candidates[state])


def timings(cell_name, header, rows):
    cell = cellbook.cell(cell_name)
    expected = loads(header)

    # File each row by arc, state and slew
    found = {}
    for row in rows:
        if row.cell != cell_name:
            raise ValueError(f"{cell_name}: row {row.name} belongs to {row.cell}")
        arc, _ = arc_state(cell_name, row.related, row.state)
        key = (row.related, row.state, row.slew)
        if key in found:
            raise ValueError(f"{cell_name}: two rows for {row.related} {row.state} at slew {row.slew:g}")
        if len(row.loads) != len(expected) or any(abs(load - want) > 1e-9 * want for load, want in zip(row.loads, expected)):
            raise ValueError(f"{cell_name}: row {row.name} was run at other loads than the header's")
        missing = [name for name in arc.tables if len(row.tables.get(name, ())) != len(expected)]
        if missing:
            raise ValueError(f"{cell_name}: row {row.name} lacks {', '.join(missing)}")
        found[key] = row

    # Take each entry from the slowest side state, with that state's transition
    index_1, index_2 = list(header.delay_index_1), list(header.delay_index_2)
    written = []
    for arc in arcs(cell_name):
        values = {name: [] for name in arc.tables}
        for slew in header.delay_index_1:
            absent = [state.key for state in arc.states if (arc.related, state.key, slew) not in found]
            if absent:
                raise ValueError(f"{cell_name}: no row for {arc.related} {', '.join(absent)} at slew {slew:g}")
            states = {state.key: found[(arc.related, state.key, slew)] for state in arc.states}
            for delay, transition in TRANSITION_OF.items():
                if delay not in arc.tables:
                    continue
                picked = [slowest({key: (row.tables[delay][at], row.tables[transition][at]) for key, row in states.items()})
                          for at in range(len(expected))]
                values[delay].append([value / header.time_scale for _, value, _ in picked])
                values[transition].append([value / header.time_scale for _, _, value in picked])
        tables = {name: liberty.Table(header.delay_template, index_1, index_2, values[name]) for name in arc.tables}
        written.append(liberty.Timing(arc.related, arc.timing_type, tables, timing_sense=arc.timing_sense))
    return {cell.output: written}


# Pin capacitance

@dataclass(frozen=True)
class CapacitanceTask:
    cell: str
    corner: object
    header: object
    netlist: object

    @property
    def name(self):
        return f"{self.cell.split('__')[-1]}-{self.netlist.source}-{self.corner.name}-capacitance"


@dataclass
class Capacitances:
    name: str
    pins: dict = field(default_factory=dict)
    cached: bool = False

    def summary(self):
        return ", ".join(f"{pin} {rise * 1e15:.2f}/{fall * 1e15:.2f} fF" for pin, (rise, fall) in self.pins.items())


def pulsed(cell):
    """Input pins in the order they are pulsed: the clock last."""
    return [pin for pin in cell.inputs if pin != cell.clock] + [cell.clock]


def capacitance_deck(task):
    header, vdd, cell = task.header, task.corner.vdd, cellbook.cell(task.cell)
    slew, settle = header.delay_index_1[0], 1e-9
    nodes, rest = cell.nodes(None), dict(cell.rest)

    # Pulse one pin at a time away from its resting level and back, 1 ns after the last ramp
    signals, lines, names, time = {}, [], [], 0.0
    for pin in pulsed(cell):
        start = rest.get(pin, 0)
        events = []
        for edge in ("fall", "rise") if start else ("rise", "fall"):
            ramp = header.ramp(slew, edge) * header.time_scale
            time += 1e-9
            events.append((time, ramp, 0.0))
            window = f"from={spice.seconds(snap(time))} to={spice.seconds(snap(time + ramp + settle))}"
            lines.append(f"meas tran {nodes[pin]}_{edge} integ i(v{nodes[pin]}) {window}")
            time += ramp
        signals[pin] = (start, events)
        names += [f"{nodes[pin]}_rise", f"{nodes[pin]}_fall"]
    signals |= {pin: (rest.get(pin, 0), []) for pin in cell.inputs if pin not in signals}

    values, includes = _common(task, cell)
    values |= {
        "title": f"{task.cell} input capacitance, {task.corner.name}",
        "sources": _sources(cell, signals, vdd),
        "load": f"{header.delay_index_2[0] * header.cap_scale:.6g}",
        "sentinels": "\n".join(f"let {name} = {SENTINEL:g}" for name in names),
        "measures": "\n".join(lines),
        "printed": " ".join(f"$&{name}" for name in names),
        "tran": f"1p {spice.seconds(time + settle + 0.1e-9)} 0 {spice.seconds(TRAN_MAX_STEP)}",
    }
    return spice.Deck(task.name, spice.render("pin_capacitance.sp", values), includes)


def capacitance_judge(task, text):
    cell = cellbook.cell(task.cell)
    pins = pulsed(cell)
    records = spice.parse(text, {"@cap", "@end"})
    lines = [record for record in records if record.tag == "@cap"]
    if len(lines) != 1 or records[-1].tag != "@end":
        raise SpiceError(f"{task.name}: expected one @cap line and @end")
    if len(lines[0].words) != 2 * len(pins):
        raise SpiceError(f"{task.name}: {len(lines[0].words)} charges for the {len(pins)} pins {', '.join(pins)}: {lines[0].line}")
    charges = [lines[0].number(at) for at in range(2 * len(pins))]
    if SENTINEL in charges:
        raise SpiceError(f"{task.name}: a charge measure failed: {lines[0].line}")

    # The source's current flows into the circuit as negative, so a rising pin draws negative charge
    volts, found = task.corner.vdd, {}
    for at, pin in enumerate(pins):
        rise, fall = charges[2 * at: 2 * at + 2]
        if not rise < 0 < fall:
            raise SpiceError(f"{task.name}: {pin} charges have the wrong sign: rise {rise:.4g} C, fall {fall:.4g} C")
        found[pin] = (-rise / volts, fall / volts)
    return Capacitances(task.name, {pin: found[pin] for pin in cell.inputs})


def run_capacitance(task, build=Path("build")):
    text, cached = spice.run(capacitance_deck(task), Path(build) / "runs" / task.name, Path(build) / "cache")
    found = capacitance_judge(task, text)
    found.cached = cached
    return found
