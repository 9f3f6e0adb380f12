"""Committed unseen-point reports of the written libraries"""

from pathlib import Path

import pytest

from onsetcontour import unseen
from onsetcontour.contour_check import pulses
from onsetcontour.header import read_header

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
LIBRARIES = sorted(path for path in (ROOT / "liberty").glob(f"*/{CORNER}/*.lib") if path.name != "header.lib")
HEAD = "| pulse | clock slew | data slew | S read | H read | t* | S_eq | H_eq | S read − S_eq | H read − H_eq | verdict |"
READ_MATCH_PS = 0.006


def report_of(library):
    return ROOT / "reports" / library.parent.parent.name / CORNER / f"{library.stem}.unseen.md"


def rows(path, cell, netlist):
    """{(pulse, clock, data): (S read, H read, verdict)} of a report, slews as printed and times in ps."""
    if not path.is_file():
        raise AssertionError(f"{path} is missing: run onsetcontour check unseen --netlist {netlist} --cell {cell}")
    lines = path.read_text().splitlines()
    title = f"# Unseen-point playback, {cell} at {CORNER}, {netlist} netlist"
    if not lines or lines[0] != title:
        raise AssertionError(f"{path.name} does not begin with {title!r}")
    if HEAD not in lines:
        raise AssertionError(f"{path.name} has no table headed {HEAD!r}")
    found = {}
    for line in lines[lines.index(HEAD) + 2:]:
        if not line.startswith("|"):
            break
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) != 11:
            raise AssertionError(f"{path.name}: a row of {len(cells)} cells: {line!r}")
        try:
            read = tuple(None if text == "n/a" else float(text) for text in cells[3:5])
        except ValueError:
            raise AssertionError(f"{path.name}: an unreadable S or H in {line!r}") from None
        key = tuple(cells[:3])
        if key in found:
            raise AssertionError(f"{path.name}: two rows for {key}")
        found[key] = (*read, cells[10])
    return found


def mismatches(library, report):
    """What keeps the report from standing for the library: a missing, extra or failing row, or a read value that
    is not the library's."""
    netlist = library.parent.parent.name
    header = read_header("sky130hd", CORNER, library.stem)
    expected = {}
    for pulse in pulses(library):
        for probe in unseen.probes(pulse, header.time_scale, library.name):
            name = f"{pulse.pin} {pulse.edge}{', when ' + pulse.when if pulse.when else ''}"
            expected[(name, f"{probe.clock:.4g}", f"{probe.data:.4g}")] = tuple(
                None if value is None else value * 1e12 for value in (probe.setup, probe.hold))
    found = rows(report, library.stem, netlist)
    problems = [f"no row for {key}" for key in expected if key not in found]
    problems += [f"a row for {key}, which the library has no interval for" for key in found if key not in expected]
    for key in expected.keys() & found.keys():
        *read, verdict = found[key]
        for side, mine, theirs in zip(("S", "H"), read, expected[key]):
            if (mine is None) != (theirs is None) or (mine is not None and abs(mine - theirs) > READ_MATCH_PS):
                problems.append(f"{key}: {side} read {mine} ps in the report, {theirs} ps in the library")
        if verdict != "pass":
            problems.append(f"{key}: {verdict}")
    return problems


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: f"{path.parent.parent.name}-{path.stem.split('__')[-1]}")
def test_each_written_library_has_a_passing_report_of_its_own(library):
    report = report_of(library)
    print(f"{library.relative_to(ROOT)} against {report.relative_to(ROOT)}")
    problems = mismatches(library, report)
    assert not problems, f"{len(problems)} problems, the first: {'; '.join(problems[:3])}"


def test_every_written_corner_library_is_judged():
    print("libraries: the plain and the extracted dfxtp_1 at tt_025C_1v80 are written, so both are judged")
    assert {(path.parent.parent.name, path.stem) for path in LIBRARIES} >= {
        ("plain", "sky130_fd_sc_hd__dfxtp_1"), ("extracted", "sky130_fd_sc_hd__dfxtp_1")}


# Reports that must not stand for a library

def mutated(tmp_path, library, old, new, count=1):
    text = report_of(library).read_text()
    assert text.count(old) >= count, f"the report holds no {old!r}"
    path = tmp_path / report_of(library).name
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("netlist", ["plain", "extracted"])
def test_a_stale_failing_or_short_report_is_refused(tmp_path, netlist):
    library = ROOT / "liberty" / netlist / CORNER / "sky130_fd_sc_hd__dfxtp_1.lib"
    text = report_of(library).read_text()
    first = next(line for line in text.splitlines() if line.startswith("| D "))
    cells = [part.strip() for part in first.strip().strip("|").split("|")]
    print(f"{netlist}: a FAIL verdict, a read value 0.01 ps off, a dropped row, another netlist and a missing file")
    assert any("FAIL" in problem for problem in mismatches(library, mutated(tmp_path, library, first, first.replace("| pass |", "| FAIL: setup |"))))
    moved = f"{float(cells[3]) + 0.01:.2f}"
    assert any("S read" in problem for problem in
               mismatches(library, mutated(tmp_path, library, f"| {cells[3]} | {cells[4]} |", f"| {moved} | {cells[4]} |")))
    assert any("no row" in problem for problem in mismatches(library, mutated(tmp_path, library, first + "\n", "")))
    other = "extracted" if netlist == "plain" else "plain"
    with pytest.raises(AssertionError, match="does not begin with"):
        mismatches(library, mutated(tmp_path, library, f"{netlist} netlist", f"{other} netlist"))
    with pytest.raises(AssertionError, match="is missing"):
        rows(tmp_path / "absent.unseen.md", library.stem, netlist)

