"""Reports and records that CI writes are kept when only the run changed"""

import re
import shutil
from collections import namedtuple
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, mapping, playback, project, records, unseen, windows
from onsetcontour.contour_check import Pulse
from onsetcontour.devices import playback as table_playback
from onsetcontour.solver import agreement, brackets

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
FOLDER = ROOT / "results" / "plain" / CORNER
JOB = characterise.Job(CELL, CORNER, "plain")
NETLIST = SimpleNamespace(cell=CELL, source="plain", path=Path(f"{CELL}.sp"), sha256="de0eaeba492f1cb1" * 4)

# Two runs with the same findings: another commit, core count, date, cache state, wall and CPU seconds
Run = namedtuple("Run", "commit cores stamp cached seconds cpu")
RUNS = (Run("5cf0fea with local changes", 8, "2026-12-24 15:27 UTC", False, 31.4, 231.2),
        Run("26daba0", 2, "2026-12-25 09:03 UTC", True, 1350.0, 197.0))


def run_name(run, command):
    return f"onsetcontour {command} at {run.commit}, ngspice 45, {run.cores} cores, {run.stamp}"


# Each writer, given one run and one finding (a value in ps or a verdict that the test changes)

def write_solver_report(path, run, finding, monkeypatch):
    points, crossings, inverter = solver_findings(finding)
    edge = agreement.Edge("D rise", "rise", points, crossings, 33, run.seconds, 8429)
    agreement.write_report(path, CELL, CORNER, "plain", NETLIST, FOLDER / f"{CELL}.csv", [edge], run_name(run, "check solver"),
                           (0.01, 0.01), inverter)


def write_solver_record(path, run, finding, monkeypatch):
    points, crossings, inverter = solver_findings(finding)
    edge = agreement.Edge("D rise", "rise", points, crossings, 33, run.seconds, 8429)
    records.write_record(path, JOB, [edge], inverter, run_name(run, "check solver"))


def solver_findings(finding):
    points = [agreement.Point("rise", "settled", 2016.667e-12, ngspice=168.02e-12, solver=169.86e-12),
              agreement.Point("rise", "setup", 39.375e-12, ngspice=180.30e-12, solver=finding * 1e-12),
              agreement.Point("rise", "hold", -35.125e-12, ngspice=182.38e-12, solver=184.85e-12)]
    crossings = [agreement.Crossing("rise", "setup", 36e-12, 36.5e-12),
                 agreement.Crossing("rise", "hold", -38e-12, problem="the solver's limit lies beyond 8 ps of ngspice's")]
    inverter = [agreement.Point("inverter", "input rise", 1.1e-10, ngspice=16.33e-12, solver=16.37e-12)]
    return points, crossings, inverter


def write_brackets_report(path, run, finding, monkeypatch):
    held = windows.Bracket(predicted=144, doublings=0, fell_back=False)
    missed = windows.Bracket(predicted=330, doublings=1, fell_back=False)
    results = [SimpleNamespace(crossings=lambda: [(5, held), (4, missed)], transients=11,
                               rays=[SimpleNamespace(status="crossing", transients=5)])]
    forecasts = [SimpleNamespace(members=969, batches=16, cpu=run.cpu)]
    fixed = brackets.Run("brackets", results, forecasts, 41.0 * run.cpu, run.cpu, run.seconds)
    rows = [brackets.Row("D rise", "rise", "s_inf", 35.5e-12, finding * 1e-12, 36e-12, "crossing", "crossing", 5, held),
            brackets.Row("D fall", "fall", "ray 6.42857", 82.5e-12, 83.5e-12, 83.5e-12, "crossing", "crossing", 4, missed)]
    record = records.Record(FOLDER / f"{CELL}.solver.csv", True, 0.5e-12)
    brackets.write_check_report(path, "plain", record, fixed, rows, run_name(run, "check brackets"))


def write_table_report(path, run, finding, monkeypatch):
    point = table_playback.Point("saturation", 1.23, 1.47, -0.27)
    readings = [table_playback.Reading(point, quantity, 1.0e-4, 1.0e-4 * (1 + finding / 1000), 5e-6)
                for quantity in table_playback.QUANTITIES]
    played = [table_playback.Played("sky130_fd_pr__nfet_01v8 W0.42 L0.15", path.parent / "nfet.npz", 4e-4, 1e-15, readings)]
    table_playback.write_report(path, NETLIST, SimpleNamespace(name=CORNER), played, run_name(run, "check tables"), run.cached)


def write_window_report(path, run, finding, monkeypatch):
    window = playback.Window("D rise setup", "δ1", "setup", "D", 0.01, 0.01, 168.02e-12, 168.10e-12, 72.5e-12,
                             finding * 1e-12, 168.0e-12, 168.1e-12, 182.0e-12, 182.3e-12, 0.3e-12, 3.6e-12, "δ", 40,
                             cached=run.cached)
    playback.write_report(path, CELL, CORNER, "plain", NETLIST, FOLDER / f"{CELL}.csv", [window],
                          run_name(run, "check windows"), 49)


def write_unseen_report(path, run, finding, monkeypatch):
    monkeypatch.setattr(characterise, "run_name", lambda command: run_name(run, command))
    pulse = Pulse(CELL, "D", "CLK", "rise", None, "rise", None, None)
    found = [unseen.Verdict(unseen.Probe(pulse, (0, 0), 0.0175, 0.0175, 40e-12, -20e-12), [finding * 1e-12])]
    unseen.report(path, CELL, "plain", SimpleNamespace(name=CORNER), f"{CELL}.lib", found, 812, 4, run.seconds)


def write_mapping_report(path, run, finding, monkeypatch):
    monkeypatch.setattr(mapping, "run_name", lambda: f"`{mapping.COMMAND}` at {run.commit}, {run.stamp}")
    result = mapping.PASS if finding < 100 else mapping.FAIL
    outcome = mapping.Outcome([mapping.Result(f"{CELL}.lib", CELL, mapping.KINDS["flop"], "flop.v", result, "1 cell")],
                              f"Yosys 0.69+post (run {run.cores})")
    # The Yosys line is part of the provenance line, so a second build of the same version changes nothing
    mapping.write_report(path, outcome, ROOT / "liberty", ROOT / "tests" / "cases" / "mapping", path.parent / "build")


WRITERS = {"solver_agreement.md": (write_solver_report, 181.67, 190.02),
           f"{CELL}.solver.csv": (write_solver_record, 181.67, 190.02),
           "solver_brackets.md": (write_brackets_report, 36.00, 36.25),
           f"{CELL}.table_playback.md": (write_table_report, 10.0, 30.0),
           "window_playback.md": (write_window_report, 72.25, 74.25),
           f"{CELL}.unseen.md": (write_unseen_report, 0.25, 2.75),
           "mapping.md": (write_mapping_report, 1, 200)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first-then-second", "second-then-first"])
@pytest.mark.parametrize("name", WRITERS)
def test_same_findings_keep_the_file(tmp_path, monkeypatch, capsys, name, order):
    write, finding, _ = WRITERS[name]
    path = tmp_path / name
    write(path, RUNS[order[0]], finding, monkeypatch)
    written = path.read_bytes()
    write(path, RUNS[order[1]], finding, monkeypatch)
    shown = capsys.readouterr().out
    print(f"{name}: second run with other provenance and times: {shown.strip().splitlines()[-1]}")
    assert "unchanged, kept as written" in shown
    assert path.read_bytes() == written


@pytest.mark.parametrize("name", WRITERS)
def test_changed_finding_rewrites_the_file(tmp_path, monkeypatch, capsys, name):
    write, finding, changed = WRITERS[name]
    path = tmp_path / name
    write(path, RUNS[0], finding, monkeypatch)
    written = path.read_bytes()
    write(path, RUNS[0], changed, monkeypatch)
    shown = capsys.readouterr().out
    print(f"{name}: a finding changed, so the file was written again")
    assert "unchanged" not in shown
    assert path.read_bytes() != written


def test_record_keeps_its_columns_and_line_ends(tmp_path, monkeypatch):
    print("the agreement record: generator line, job line, CRLF rows, and read back as a record that names its job")
    path = tmp_path / f"{CELL}.solver.csv"
    write_solver_record(path, RUNS[0], 181.67, monkeypatch)
    data = path.read_bytes()
    assert data.startswith(f"# generated by {run_name(RUNS[0], 'check solver')}\n# job {CELL} plain {CORNER}\n".encode())
    assert data.split(b"\n", 2)[2].startswith(",".join(records.RECORD_COLUMNS).encode() + b"\r\n")
    record = records.read_record(path, JOB)
    assert record.passed is False and "no crossing error at rise hold" in record.reason


# The committed files that CI writes, changed the way a second run changes them

RUN_NAME = re.compile(r"at [0-9a-f]{7,}( with local changes)?, (ngspice \d+, \d+ cores, )?\d{4}-\d\d-\d\d \d\d:\d\d UTC")
SESSION_SECONDS = r"sessions, (\d+) s\."
COMMITTED = {
    "reports/plain/tt_025C_1v80/solver_agreement.md": [r"\| (\d+) s \|"],
    f"results/plain/tt_025C_1v80/{CELL}.solver.csv": [],
    "reports/plain/tt_025C_1v80/solver_brackets.md": [r"(\d+) CPU s\."],
    f"reports/plain/tt_025C_1v80/{CELL}.table_playback.md": [],
    "reports/plain/tt_025C_1v80/window_playback.md": [],
    "reports/extracted/tt_025C_1v80/window_playback.md": [],
    "reports/plain/tt_025C_1v80/contour_agreement.md": [SESSION_SECONDS],
    "reports/extracted/tt_025C_1v80/contour_agreement.md": [SESSION_SECONDS],
    "reports/plain/tt_025C_1v80/constraint_playback.md": [SESSION_SECONDS],
    "reports/extracted/tt_025C_1v80/constraint_playback.md": [SESSION_SECONDS],
    f"reports/plain/tt_025C_1v80/{CELL}.unseen.md": [SESSION_SECONDS],
    f"reports/extracted/tt_025C_1v80/{CELL}.unseen.md": [SESSION_SECONDS],
    "reports/mapping.md": [],
}


def second_run(text, times):
    """The file as a later run with the same findings writes it: another run name, cache state and time figures."""
    lines = text.split("\n")
    at = next(number for number, line in enumerate(lines) if line.startswith(("Made by ", "Generated by ", "# generated by ")))
    line = RUN_NAME.sub("at 0123abc, ngspice 45, 2 cores, 2027-01-02 03:04 UTC", lines[at])
    line = re.sub(r"with \d+ of the (\d+) windows", r"with \1 of the \1 windows", line.replace("run afresh", "read from the ngspice cache"))
    assert line != lines[at], f"the run name in {lines[at]!r} was not found"
    lines[at] = line
    changed = "\n".join(lines)
    for pattern in times:
        changed, count = re.subn(pattern, lambda found: found.group(0).replace(found.group(1), str(int(found.group(1)) * 3 + 7)),
                                 changed)
        assert count, f"no time figure {pattern!r}"
    return changed


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_file_is_kept_after_a_rerun(tmp_path, name):
    path = tmp_path / Path(name).name
    shutil.copyfile(ROOT / name, path)
    committed = path.read_bytes()
    again = second_run(committed.decode("utf-8"), COMMITTED[name])
    print(f"{name}: rerun differs in {sum(a != b for a, b in zip(again.splitlines(), committed.decode().splitlines()))} lines")
    assert not project.write_report(path, again)
    assert path.read_bytes() == committed

    # A verdict that changes is written
    changed = again.replace("pass", "FAIL", 1)
    assert changed != again, f"{name} holds no verdict"
    assert project.write_report(path, changed)
    assert path.read_bytes() == changed.encode("utf-8")


# What counts in a report

@pytest.mark.parametrize("before, after", [
    ("ran 231 CPU s.", "ran 197 CPU s."),
    ("in 2 sessions, 41 s.", "in 2 sessions, 1350 s."),
    ("(3.22 s for the rays)", "(12.5 s for the rays)"),
    ("| rise | 33 | 31 s |", "| rise | 33 | 4 s |"),
    ("Made by onsetcontour check x at 5cf0fea, 2026-12-24 15:27 UTC.\nbody", "Made by other.\nbody"),
    ("# generated by onsetcontour check solver at 5cf0fea\r\nkind\r\n", "# generated by another run\r\nkind\r\n"),
    ("written on 2026-12-24 15:27 UTC", "written on 2027-01-02 03:04 UTC"),
])
def test_run_figures_do_not_count(before, after):
    print(f"{before!r} and {after!r} hold the same findings")
    assert project.stable(before) == project.stable(after)


@pytest.mark.parametrize("before, after", [
    ("36.00 ps", "36.25 ps"),
    ("88 transients in 16 sessions", "89 transients in 16 sessions"),
    ("in 12 sessions", "in 13 sessions"),
    ("plus 2 s∞", "plus 3 s∞"),
    ("| 31 s | pass |", "| 31 s | FAIL |"),
    ("| # generated by a |", "| # generated by b |"),
    ("a 5 ms step", "a 6 ms step"),
    ("x1.5 s", "x2.5 s"),
])
def test_findings_count(before, after):
    print(f"{before!r} and {after!r} differ in a finding")
    assert project.stable(before) != project.stable(after)


def test_unreadable_old_file_is_written_over(tmp_path):
    path = tmp_path / "report.md"
    path.write_bytes(b"\xff\xfe\x00binary")
    print("an old report that is not UTF-8 is written over")
    assert project.write_report(path, "# Report\n")
    assert path.read_bytes() == b"# Report\n"
