"""OpenSTA constraint lookup against bilinear"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from onsetcontour.contour_check import pulses
from onsetcontour.interpolate import bilinear

REPOSITORY = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
LIBERTY = REPOSITORY / "liberty" / "plain" / "tt_025C_1v80" / f"{CELL}.lib"
DESIGN = REPOSITORY / "tests" / "cases" / "sta" / "flop.v"
SCRIPT = REPOSITORY / "tcl" / "constraint_lookup.tcl"
TOP = "flop_design"
INSTANCE = "flop"
CLOCK_SLEW = 0.2
DATA_SLEW = 0.9
BOUND_NS = 1e-4
SLEW_BOUND_NS = 1e-6
TIME_BOUND_NS = 1e-6
TIMEOUT = 120
SECTIONS = [(check, edge) for check in ("setup", "hold") for edge in ("rise", "fall")]

# Each OpenSTA check at the D edge that it names, as the pulse whose table holds it.
# The hold of a rising D edge closes a falling pulse, so it is the hold rise_constraint.
PULSE_OF = {("setup", "rise"): "rise", ("setup", "fall"): "fall", ("hold", "rise"): "fall", ("hold", "fall"): "rise"}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


# Report parsing

def sections(output):
    """The text of each check's report by (check, edge), from the markers the script prints."""
    found, name, lines = {}, None, []
    for line in output.splitlines():
        marker = re.fullmatch(r"== (\w+)(?: (\w+))?", line.strip())
        if marker:
            if name is not None:
                found[name] = "\n".join(lines)
            name, lines = (marker[1], marker[2]), []
            if marker[1] == "end":
                break
        elif name is not None:
            lines.append(line)
    if name != ("end", None):
        raise ReportError("the report has no end marker, so sta stopped early")
    missing = [f"{check} {edge}" for check, edge in SECTIONS if (check, edge) not in found]
    if missing:
        raise ReportError(f"the report has no section for {', '.join(missing)}")
    return {key: found[key] for key in SECTIONS}


def _lines(text, pattern, label):
    matches = [re.fullmatch(pattern, line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if not matches:
        raise ReportError(f"no readable {label} line")
    return matches


def _single(text, pattern, label):
    matches = _lines(text, pattern, label)
    if len(matches) != 1:
        raise ReportError(f"{len(matches)} {label} lines where one was expected")
    return matches[0]


def constraint(text, check, instance=INSTANCE):
    """The library setup or hold of one report_checks path, in ns, with the slews at the data and clock pins.

    The value is worked out from the slack and checked against the library line, because OpenSTA prints
    setup as a negative delay subtracted from the required time and hold as a positive one added to it."""
    if check not in ("setup", "hold"):
        raise ReportError(f"unknown check {check}")
    data = _single(text, rf"({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\^v]\s+{re.escape(instance)}/D\s+\(.*\)",
                   f"{instance}/D")
    clock = _single(text, rf"({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\^\s+{re.escape(instance)}/CLK\s+\(.*\)",
                    f"{instance}/CLK")
    library = _single(text, rf"({NUMBER})\s+({NUMBER})\s+library {check} time", f"library {check} time")
    required = _lines(text, rf"({NUMBER})\s+data required time", "data required time")
    arrival = _lines(text, rf"({NUMBER})\s+data arrival time", "data arrival time")
    slack = _single(text, rf"({NUMBER})\s+slack \((?:MET|VIOLATED)\)", "slack")

    # Read the arrival and required times twice over
    if len(arrival) != 2 or abs(float(arrival[0][1]) + float(arrival[1][1])) > TIME_BOUND_NS:
        raise ReportError("the data arrival time lines do not pair up")
    if len(required) != 2 or abs(float(required[0][1]) - float(required[1][1])) > TIME_BOUND_NS:
        raise ReportError("the data required time lines do not pair up")
    arrival_time, required_time = float(arrival[0][1]), float(required[0][1])
    clock_time, slack_value = float(clock[3]), float(slack[1])
    delay, library_time = float(library[1]), float(library[2])

    # Work the constraint out from the slack
    if check == "setup":
        value = clock_time - arrival_time - slack_value
        signed_delay, slack_again = -value, required_time - arrival_time
    else:
        value = arrival_time - clock_time - slack_value
        signed_delay, slack_again = value, arrival_time - required_time
    if abs(signed_delay - delay) > TIME_BOUND_NS or abs(clock_time + delay - library_time) > TIME_BOUND_NS:
        raise ReportError(f"library {check} time {delay:g} does not match {value:g} from the slack")
    if abs(slack_again - slack_value) > TIME_BOUND_NS or abs(library_time - required_time) > TIME_BOUND_NS:
        raise ReportError(f"the {check} report does not add up")
    return {"value": value, "data_slew": float(data[1]), "clock_slew": float(clock[1])}


# OpenSTA

def run_sta(liberty, clock_slew=CLOCK_SLEW, data_slew=DATA_SLEW):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH, so the OpenSTA lookup cannot run")
    environment = dict(os.environ, STA_LIBERTY=str(liberty), STA_DESIGN=str(DESIGN), STA_TOP=TOP,
                       STA_INSTANCE=INSTANCE, STA_CLOCK_SLEW=f"{clock_slew:g}", STA_DATA_SLEW=f"{data_slew:g}")
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"sta ran past {TIMEOUT} s")
    complaints = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(Error|Warning)", line)]
    assert done.returncode == 0 and not complaints, \
        f"sta exited {done.returncode}: {' | '.join(complaints) or done.stderr.strip()[-500:]}"
    found = sections(done.stdout)
    return {key: constraint(text, key[0]) for key, text in found.items()}


@pytest.fixture(scope="module")
def reported():
    print(f"sta: setup and hold of {CELL} at clock {CLOCK_SLEW} ns, data {DATA_SLEW} ns", flush=True)
    return run_sta(LIBERTY)


@pytest.fixture(scope="module")
def tables():
    found = {}
    for pulse in pulses(LIBERTY):
        if pulse.cell == CELL and pulse.pin == "D" and pulse.related == "CLK" and pulse.active == "rise":
            assert pulse.when is None and pulse.edge not in found, f"a second {pulse.edge} pulse of D"
            found[pulse.edge] = pulse
    assert sorted(found) == ["fall", "rise"], f"D pulses in {LIBERTY.name}: {sorted(found)}"
    return {key: getattr(found[PULSE_OF[key]], key[0]) for key in SECTIONS}


def transposed(table):
    index_1, index_2, rows = table
    return index_2, index_1, [list(column) for column in zip(*rows)]


# Tests

def test_pair_lies_off_the_grid(tables):
    print(f"pair: clock {CLOCK_SLEW} ns and data {DATA_SLEW} ns lie strictly inside every index, off its points")
    for (check, edge), (index_1, index_2, _rows) in tables.items():
        for value, index, name in ((CLOCK_SLEW, index_1, "index_1"), (DATA_SLEW, index_2, "index_2")):
            assert index[0] < value < index[-1], f"{check} {edge}: {value} outside {name} {index}"
            assert all(abs(value - point) > 1e-3 for point in index), f"{check} {edge}: {value} on {name} {index}"


def test_lookup_slew_is_the_input_transition(reported):
    derate = float(str(parse_liberty(LIBERTY.read_text())["slew_derate_from_library"]))
    print(f"slews: OpenSTA looks up the set input transitions, slew_derate_from_library {derate:g} in the file")
    for (check, edge), found in reported.items():
        assert abs(found["clock_slew"] - CLOCK_SLEW) < SLEW_BOUND_NS, f"{check} {edge}: clock slew {found['clock_slew']}"
        assert abs(found["data_slew"] - DATA_SLEW) < SLEW_BOUND_NS, f"{check} {edge}: data slew {found['data_slew']}"


def test_derate_leaves_the_lookup_alone(reported, tmp_path):
    print("slews: halving slew_derate_from_library leaves all four OpenSTA constraints as they were")
    text = LIBERTY.read_text()
    derated, count = re.subn(r"slew_derate_from_library\s*:\s*[^;]+;", "slew_derate_from_library : 0.5;", text)
    assert count == 1, f"{LIBERTY.name} holds {count} slew_derate_from_library lines"
    library = tmp_path / LIBERTY.name
    library.write_text(derated)
    again = run_sta(library)
    for key in SECTIONS:
        assert abs(again[key]["value"] - reported[key]["value"]) < TIME_BOUND_NS, \
            f"{key}: {again[key]['value']} with derate 0.5 against {reported[key]['value']}"


def test_bilinear_matches_opensta(reported, tables):
    print(f"bilinear: each of the four tables at ({CLOCK_SLEW}, {DATA_SLEW}) ns within 0.1 ps of OpenSTA")
    for (check, edge), table in tables.items():
        expected = bilinear(*table, CLOCK_SLEW, DATA_SLEW, where=f"{check} {edge}")
        found = reported[(check, edge)]["value"]
        print(f"  {check} {edge} data: OpenSTA {found * 1e3:.3f} ps, bilinear {expected * 1e3:.3f} ps, "
              f"difference {(found - expected) * 1e3:+.4f} ps")
        assert abs(found - expected) <= BOUND_NS, f"{check} {edge}: OpenSTA {found} ns against bilinear {expected} ns"


def test_swapped_axes_would_be_caught(reported, tables):
    print("bilinear: the tables read with their axes exchanged miss OpenSTA by more than 0.1 ps")
    for (check, edge), table in tables.items():
        swapped = bilinear(*transposed(table), CLOCK_SLEW, DATA_SLEW, where=f"{check} {edge} transposed")
        found = reported[(check, edge)]["value"]
        print(f"  {check} {edge} data: exchanged axes {swapped * 1e3:.3f} ps, off by {(swapped - found) * 1e3:+.3f} ps")
        assert abs(swapped - found) > BOUND_NS, f"{check} {edge}: the exchanged reading agrees with OpenSTA"


GOOD = """\
== setup rise
         Slew         Delay          Time   Description
                10.00000000   10.00000000   clock clock (rise edge)
   0.89999998    0.00000000    1.00000000 ^ flop/D (sky130_fd_sc_hd__dfxtp_1)
                               1.00000000   data arrival time
   0.19999999    0.00000000   10.00000000 ^ flop/CLK (sky130_fd_sc_hd__dfxtp_1)
                -0.26778638    9.73221397   library setup time
                               9.73221397   data required time
                               9.73221397   data required time
                              -1.00000000   data arrival time
                               8.73221302   slack (MET)
== setup fall
== hold rise
== hold fall
== end
"""


def test_parser_reads_a_setup_report():
    print("parser: a setup report gives 0.267786 ns and both slews")
    found = constraint(sections(GOOD)[("setup", "rise")], "setup")
    assert abs(found["value"] - 0.26778638) < TIME_BOUND_NS
    assert abs(found["data_slew"] - 0.9) < SLEW_BOUND_NS and abs(found["clock_slew"] - 0.2) < SLEW_BOUND_NS


GARBLED = {
    "a garbled library line": ("9.73221397   library setup time", "9.7x   library setup time"),
    "no library line": ("library setup time", "library time"),
    "a setup with the hold sign": ("-0.26778638    9.73221397", "0.26778638    10.26778638"),
    "no slack": ("slack (MET)", "slack"),
    "no clock pin": ("flop/CLK", "flop/CK"),
    "a second data pin": ("== setup fall", "   0.9    0.0    1.0 v flop/D (sky130_fd_sc_hd__dfxtp_1)\n== setup fall"),
}


@pytest.mark.parametrize("label", GARBLED)
def test_parser_refuses_a_garbled_report(label):
    print(f"parser: a report with {label} raises")
    old, new = GARBLED[label]
    assert old in GOOD
    with pytest.raises(ReportError):
        constraint(sections(GOOD.replace(old, new, 1))[("setup", "rise")], "setup")


CUT = {
    "no end marker": GOOD.replace("== end\n", ""),
    "a missing section": GOOD.replace("== hold rise\n", ""),
    "no markers at all": "Startpoint: D (input port clocked by clock)\nNo paths found.\n",
}


@pytest.mark.parametrize("label", CUT)
def test_sections_refuse_a_cut_report(label):
    print(f"parser: a report with {label} raises")
    with pytest.raises(ReportError):
        sections(CUT[label])


def test_parser_refuses_an_empty_path():
    print("parser: a section that reads 'No paths found.' raises")
    with pytest.raises(ReportError):
        constraint("No paths found.\n", "hold")
