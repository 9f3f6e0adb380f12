"""Shipped Liberty header"""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from onsetcontour.kit import CORNERS, kit


class HeaderError(Exception):
    pass


TIME_SCALES = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAP_SCALES = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Header:
    kit: str
    corner: str
    source: Path
    borrowed_from: str | None
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold: tuple[float, float]
    output_threshold: tuple[float, float]
    slew_lower: tuple[float, float]
    slew_upper: tuple[float, float]
    slew_derate: float
    voltage: float
    temperature: float
    process: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    driver_waveform_name: str
    driver_slews: tuple
    driver_shares: tuple
    driver_times: tuple[tuple, ...]
    constraint_template: str
    constraint_index_1: tuple
    constraint_index_2: tuple
    delay_template: str
    delay_index_1: tuple
    delay_index_2: tuple
    degrade_pct: float
    time_scale: float
    cap_scale: float
    driver_model: str | None = None

    def ramp(self, slew, edge="rise"):
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge must be rise or fall, not {edge!r}")
        side = 0 if edge == "rise" else 1
        span = (self.slew_upper[side] - self.slew_lower[side]) / 100
        return slew * self.slew_derate / span


def read_header(kit_name, corner_name, cell="sky130_fd_sc_hd__dfxtp_1", path=None):
    pdk = kit(kit_name)
    if corner_name not in CORNERS:
        raise HeaderError(f"unknown corner {corner_name!r}: onsetcontour knows {', '.join(CORNERS)}")
    corner = CORNERS[corner_name]
    borrowed_from = None if corner.shipped else corner.borrows
    source = Path(path) if path is not None else pdk.liberty(borrowed_from or corner_name)
    if not source.is_file():
        raise HeaderError(f"{source}: Liberty file is missing")
    text = source.read_text(errors="replace")

    library = _parse_library(source, text)
    cell_group = _parse_cell(source, text, cell)
    read = _Reader(source, "library header")

    # Read units
    time_unit = read.text(library, "time_unit")
    cap_value = read.value(library, "capacitive_load_unit")
    if not isinstance(cap_value, list) or len(cap_value) != 2:
        raise HeaderError(f"{source}: capacitive_load_unit must be (number, unit), found {cap_value}")
    try:
        capacitive_load_unit = (float(cap_value[0]), _plain(cap_value[1]).lower())
    except (TypeError, ValueError):
        raise HeaderError(f"{source}: capacitive_load_unit {cap_value} is not (number, unit)") from None
    time_scale = _scale(source, "time_unit", time_unit, TIME_SCALES)
    if capacitive_load_unit[1] not in CAP_SCALES:
        raise HeaderError(f"{source}: capacitive_load_unit has unknown unit {capacitive_load_unit[1]!r}")
    cap_scale = capacitive_load_unit[0] * CAP_SCALES[capacitive_load_unit[1]]

    # Read operating conditions
    conditions = _operating_conditions(source, library)
    where = f"operating_conditions ({_plain(conditions.args[0]) if conditions.args else ''})"
    conditions_read = _Reader(source, where)

    # Read driver waveform
    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise HeaderError(f"{source}: library header has no normalized_driver_waveform group")
    waveform_read = _Reader(source, "normalized_driver_waveform")
    driver_slews = waveform_read.numbers(waveforms[0], "index_1")
    driver_shares = waveform_read.numbers(waveforms[0], "index_2")
    driver_times = waveform_read.table(waveforms[0], len(driver_slews), len(driver_shares))
    driver_models = library.get_attributes("driver_model")

    # Check slew thresholds
    slew_lower = read.pair(library, "slew_lower_threshold_pct")
    slew_upper = read.pair(library, "slew_upper_threshold_pct")
    for edge, lower, upper in zip(("rise", "fall"), slew_lower, slew_upper):
        if not 0 <= lower < upper <= 100:
            raise HeaderError(f"{source}: slew thresholds for {edge} must satisfy 0 <= lower < upper <= 100, found {lower:g} and {upper:g}")

    # Read cell tables
    cell_read = _Reader(source, f"cell {cell}")
    setup = _table(source, cell, cell_group, ("setup_rising", "setup_falling"), "rise_constraint")
    delay = _table(source, cell, cell_group, ("rising_edge", "combinational"), "cell_rise")

    return Header(
        kit=kit_name,
        corner=corner_name,
        source=source,
        borrowed_from=borrowed_from,
        library=_plain(library.args[0]) if library.args else "",
        time_unit=time_unit,
        voltage_unit=read.text(library, "voltage_unit"),
        current_unit=read.text(library, "current_unit"),
        leakage_power_unit=read.text(library, "leakage_power_unit"),
        pulling_resistance_unit=read.text(library, "pulling_resistance_unit"),
        capacitive_load_unit=capacitive_load_unit,
        input_threshold=read.pair(library, "input_threshold_pct"),
        output_threshold=read.pair(library, "output_threshold_pct"),
        slew_lower=slew_lower,
        slew_upper=slew_upper,
        slew_derate=read.number(library, "slew_derate_from_library"),
        voltage=conditions_read.number(conditions, "voltage"),
        temperature=conditions_read.number(conditions, "temperature"),
        process=conditions_read.number(conditions, "process"),
        nom_voltage=read.number(library, "nom_voltage"),
        nom_temperature=read.number(library, "nom_temperature"),
        nom_process=read.number(library, "nom_process"),
        driver_waveform_name=waveform_read.text(waveforms[0], "driver_waveform_name"),
        driver_slews=driver_slews,
        driver_shares=driver_shares,
        driver_times=driver_times,
        constraint_template=_template(source, cell, setup),
        constraint_index_1=cell_read.numbers(setup, "index_1"),
        constraint_index_2=cell_read.numbers(setup, "index_2"),
        delay_template=_template(source, cell, delay),
        delay_index_1=cell_read.numbers(delay, "index_1"),
        delay_index_2=cell_read.numbers(delay, "index_2"),
        degrade_pct=_degrade(source, cell, cell_group),
        time_scale=time_scale,
        cap_scale=cap_scale,
        driver_model=_plain(driver_models[0]) if driver_models else None,
    )


class _Reader:

    def __init__(self, source, where):
        self.source = source
        self.where = where

    def fail(self, message):
        raise HeaderError(f"{self.source}: {self.where}: {message}")

    def value(self, group, name):
        values = group.get_attributes(name)
        if not values:
            self.fail(f"attribute {name} is missing")
        if len(values) > 1:
            self.fail(f"attribute {name} is given {len(values)} times")
        return values[0]

    def text(self, group, name):
        return _plain(self.value(group, name))

    def number(self, group, name):
        value = self.value(group, name)
        try:
            return float(_plain(value))
        except (TypeError, ValueError):
            self.fail(f"attribute {name} is not a number: {value}")

    def pair(self, group, stem):
        return (self.number(group, f"{stem}_rise"), self.number(group, f"{stem}_fall"))

    def rows(self, group, name):
        value = self.value(group, name)
        strings = value if isinstance(value, list) else [value]
        rows = []
        for string in strings:
            cleaned = _plain(string).replace("\\\n", "").strip().rstrip(",")
            try:
                rows.append(tuple(float(item) for item in cleaned.split(",")))
            except ValueError:
                self.fail(f"{name} holds something that is not a number: {cleaned!r}")
        return rows

    def numbers(self, group, name):
        rows = self.rows(group, name)
        if len(rows) != 1:
            self.fail(f"{name} must be a single list, found {len(rows)}")
        return rows[0]

    def table(self, group, length_1, length_2):
        rows = self.rows(group, "values")
        if len(rows) != length_1 or any(len(row) != length_2 for row in rows):
            self.fail(f"values are not {length_1} rows of {length_2}")
        return tuple(rows)


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _scale(source, name, unit, scales):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", unit)
    if not match or match.group(2).lower() not in scales:
        raise HeaderError(f"{source}: {name} {unit!r} is not a known unit")
    try:
        number = float(match.group(1) or 1)
    except ValueError:
        raise HeaderError(f"{source}: {name} {unit!r} is not a known unit") from None
    return number * scales[match.group(2).lower()]


def _parse_library(source, text):
    # Parse only the header slice because liberty-parser is far too slow on a whole 12 MB file
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    header = text[:first_cell.start()] + "\n}\n" if first_cell else text
    try:
        library = parse_liberty(header)
    except Exception as error:
        raise HeaderError(f"{source}: library header does not parse: {error}") from None
    if library.group_name != "library":
        raise HeaderError(f"{source}: top group is {library.group_name}, not library")
    return library


def _parse_cell(source, text, cell):
    opening = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
    if not opening:
        raise HeaderError(f"{source}: cell {cell} is not in the file")

    # Match braces outside strings and comments
    depth = 0
    end = None
    tokens = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
    for token in tokens.finditer(text, opening.end() - 1):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                end = token.end()
                break
    if end is None:
        raise HeaderError(f"{source}: cell {cell} has no closing brace")

    try:
        return parse_liberty(text[opening.start():end])
    except Exception as error:
        raise HeaderError(f"{source}: cell {cell} does not parse: {error}") from None


def _operating_conditions(source, library):
    groups = library.get_groups("operating_conditions")
    default = library.get_attribute("default_operating_conditions")
    if default is not None:
        groups = [group for group in groups if group.args and _plain(group.args[0]) == _plain(default)]
        if not groups:
            raise HeaderError(f"{source}: default_operating_conditions {_plain(default)} has no operating_conditions group")
    if len(groups) != 1:
        raise HeaderError(f"{source}: expected one operating_conditions group, found {len(groups)}")
    return groups[0]


def _timings(cell_group):
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            yield pin, timing


def _table(source, cell, cell_group, timing_types, table_name):
    """The first table of that name in a timing group of the first timing type that has one."""
    for timing_type in timing_types:
        for _, timing in _timings(cell_group):
            if _plain(timing.get_attribute("timing_type", "")) == timing_type:
                tables = timing.get_groups(table_name)
                if tables:
                    return tables[0]
    raise HeaderError(f"{source}: cell {cell} has no {table_name} table in a {' or '.join(timing_types)} timing group")


def _template(source, cell, table):
    if not table.args:
        raise HeaderError(f"{source}: cell {cell}: {table.group_name} names no template")
    return _plain(table.args[0])


def _degrade(source, cell, cell_group):
    found = {}
    for pin, timing in _timings(cell_group):
        if not any(timing.get_groups(name) for name in CONSTRAINT_TABLES):
            continue
        value = timing.get_attribute("violation_delay_degrade_pct")
        if value is None:
            continue
        label = f"{_plain(pin.args[0])} {_plain(timing.get_attribute('timing_type', 'timing'))}"
        try:
            found[label] = float(_plain(value))
        except ValueError:
            raise HeaderError(f"{source}: cell {cell}: {label} violation_delay_degrade_pct is not a number: {value}") from None

    if not found:
        raise HeaderError(f"{source}: cell {cell}: attribute violation_delay_degrade_pct is missing from its constraint timing groups")
    if len(set(found.values())) > 1:
        listing = ", ".join(f"{label} {value:g}" for label, value in found.items())
        raise HeaderError(f"{source}: cell {cell}: violation_delay_degrade_pct disagrees ({listing})")
    return next(iter(found.values()))
