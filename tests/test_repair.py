"""Bad input ends in one line that names the file, a failed read leaves a report alone, and a run writes where it says"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from onsetcontour import characterise, cli, playback, project, spice
from onsetcontour.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
COMMITTED = ROOT / "results" / "plain" / CORNER


def command(*words, cwd=ROOT):
    """The command line as a user runs it, in its own process."""
    return subprocess.run([sys.executable, "-m", "onsetcontour", *map(str, words)], cwd=cwd, capture_output=True, text=True,
                          timeout=300)


def copied_results(tmp_path):
    """The committed results of the plain dfxtp_1, copied to a folder of the test's own."""
    folder = tmp_path / "results" / "plain" / CORNER
    folder.mkdir(parents=True)
    for path in COMMITTED.glob(f"{CELL}.*"):
        shutil.copy(path, folder)
    return tmp_path / "results", folder


def one_line_error(done, *expected):
    """Exit 1, one line on stderr holding every expected piece, and no traceback."""
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in done.stderr
    for piece in expected:
        assert piece in lines[0]


# Garbled results: each read names the file and what it expected

def test_capacitance_file_without_a_pin(tmp_path):
    results, folder = copied_results(tmp_path)
    path = folder / f"{CELL}.capacitance.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("D,")))
    print("liberty: a capacitance file with no row for D")
    one_line_error(command("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", tmp_path / "lib"),
                   str(path), "no row for input D")
    assert not (tmp_path / "lib").exists()


def test_binary_contour_file(tmp_path):
    results, folder = copied_results(tmp_path)
    path = folder / f"{CELL}.contour.csv"
    path.write_bytes(b"\x80\x81\x00\xff" * 64)
    print("liberty: a contour file of binary bytes")
    one_line_error(command("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", tmp_path / "lib"),
                   str(path), "not a text file")


@pytest.mark.parametrize("line, added, expected", [
    (2, ",9", ("line 3", "7 fields where the header names 6")),
    (1, ",note", ("line 2", "differ from the expected")),
])
def test_extra_column_in_the_tables_file(tmp_path, line, added, expected):
    results, folder = copied_results(tmp_path)
    path = folder / f"{CELL}.tables.csv"
    lines = path.read_text().splitlines(True)
    lines[line] = lines[line].rstrip("\r\n") + added + "\n"
    path.write_text("".join(lines))
    print(f"liberty: a tables file with {added!r} added to line {line + 1}")
    one_line_error(command("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", tmp_path / "lib"),
                   f"{path} {expected[0]}", expected[1])


def test_short_field_in_a_results_row(tmp_path):
    _, folder = copied_results(tmp_path)
    path = folder / f"{CELL}.csv"
    lines = path.read_text().splitlines(True)
    lines[2] = lines[2].rstrip("\r\n").rsplit(",", 1)[0] + "\n"
    path.write_text("".join(lines))
    with pytest.raises(ValueError, match=f"{path} line 3: 24 fields where the header names 25"):
        characterise.read_results(path)


# Cell names

def test_short_name_resolves(tmp_path):
    results, _ = copied_results(tmp_path)
    done = command("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", tmp_path / "lib")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "lib" / "plain" / CORNER / f"{CELL}.lib").is_file()


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1", "inv_1", "dfxtp_2"])
def test_a_cell_not_characterised_is_refused_and_leaves_no_netlist(tmp_path, name):
    print(f"characterise --cell {name}: refused with the six cells, nothing written")
    done = command("characterise", "--cell", name, "--build", tmp_path / "build", "--out", tmp_path / "out")
    one_line_error(done, name, *CELLS)
    assert not (tmp_path / "build").exists() and not (tmp_path / "out").exists()


def test_a_part_of_several_names_lists_them():
    done = command("characterise", "--cell", "dfxtp", "--build", "/nonexistent/build")
    one_line_error(done, "did you mean", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1")


# Where a run writes

def test_characterise_refuses_to_write_over_the_committed_files_unasked(tmp_path):
    one_line_error(command("characterise", "--out", ROOT, "--build", tmp_path / "build"), "--in-place")
    one_line_error(command("characterise", "--out", ".", "--build", tmp_path / "build"), "--in-place")
    one_line_error(command("characterise", "--in-place", "--out", tmp_path / "out"), "takes no --out")
    one_line_error(command("characterise", "--sample", "--cell", "dfxtp_1"), "takes no --cell")
    assert not (tmp_path / "build").exists()


def test_commands_run_from_outside_the_root_leave_nothing_there(tmp_path):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    results, _ = copied_results(tmp_path)
    print(f"liberty and pending, run from {elsewhere}")
    assert command("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", tmp_path / "lib",
                   cwd=elsewhere).returncode == 0
    listed = command("pending", cwd=elsewhere)
    assert listed.returncode == 0, listed.stdout + listed.stderr
    assert list(elsewhere.iterdir()) == []


def test_root_outside_a_clone_is_refused(tmp_path, monkeypatch):
    package = tmp_path / "site-packages" / "onsetcontour"
    package.mkdir(parents=True)
    monkeypatch.setattr(project, "PACKAGE", package)
    with pytest.raises(project.ProjectError, match="not inside an onsetcontour clone"):
        project.root()
    monkeypatch.setattr(project, "PACKAGE", ROOT / "onsetcontour")
    assert project.root() == ROOT


# Reports

REPORT = """# A check

Made by onsetcontour check windows at 1234567, ngspice 45, 8 cores, 2026-12-22 21:49 UTC, on netlist x.sp.

| window | error |
|---|---|
| δ1 | 1.00 |

4 of 4 windows pass. 233 transients in 2 sessions, 37 s.
"""


def test_a_report_whose_findings_are_the_same_is_kept(tmp_path):
    path = tmp_path / "check.md"
    assert project.write_report(path, REPORT)
    again = REPORT.replace("1234567", "89abcde with local changes").replace("21:49", "23:01").replace("37 s", "41 s")
    assert not project.write_report(path, again)
    assert path.read_text() == REPORT


def test_a_report_whose_findings_changed_is_written(tmp_path):
    path = tmp_path / "check.md"
    project.write_report(path, REPORT)
    changed = REPORT.replace("| δ1 | 1.00 |", "| δ1 | 1.25 |")
    assert project.write_report(path, changed)
    assert path.read_text() == changed


def test_a_report_over_an_unreadable_file_is_written(tmp_path):
    path = tmp_path / "check.md"
    path.write_bytes(b"\x80\x81")
    assert project.write_report(path, REPORT)
    assert path.read_text() == REPORT


def test_window_playback_leaves_its_report_after_a_failed_read(tmp_path):
    _, folder = copied_results(tmp_path)
    path = folder / f"{CELL}.csv"
    path.write_bytes(b"\x80" + path.read_bytes())
    report = tmp_path / "window_playback.md"
    shutil.copy(ROOT / "reports" / "plain" / CORNER / "window_playback.md", report)
    before = report.read_bytes()
    print("window playback on a results file that is not text: an error, no session, the report as it was")
    with pytest.raises(ValueError, match=f"{path}: not a text file"):
        playback.window_playback(results_path=path, out_report=report, build=tmp_path / "build")
    assert report.read_bytes() == before
    assert not (tmp_path / "build").exists()


def test_check_out_folder_receives_the_report(tmp_path, monkeypatch):
    taken = {}

    def window_playback(**options):
        taken.update(options)
        return 0

    monkeypatch.setattr(playback, "window_playback", window_playback)
    assert cli.main(["check", "windows", "--out", str(tmp_path / "mine")]) == 0
    assert taken["out_report"] == tmp_path / "mine" / "plain" / CORNER / "window_playback.md"
    assert taken["results_path"] == ROOT / "results" / "plain" / CORNER / f"{CELL}.csv"


# Progress

class Done:
    def __init__(self, name):
        self.name = name

    def summary(self):
        return "done"


def finish(name):
    return Done(name)


def test_pool_counts_the_cache_and_says_k_of_n(tmp_path, capsys):
    decks = [spice.Deck("one", "* one\n.end\n"), spice.Deck("two", "* two\n.end\n")]
    stored = spice.stored_path(decks[0], tmp_path)
    stored.parent.mkdir(parents=True)
    stored.write_text("@end\n")
    spice.pool([(finish, ("one",)), (finish, ("two",))], workers=1, label="trial", decks=decks, cache=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("trial: 2 ngspice sessions, 1 of them already in the cache")
    assert lines[1].startswith("trial: 1 of 2,") and lines[2].startswith("trial: 2 of 2,")
    with pytest.raises(spice.SpiceError, match="1 decks for 2 sessions"):
        spice.pool([(finish, ("one",)), (finish, ("two",))], workers=1, label="trial", decks=decks[:1], cache=tmp_path)


# Library names

def test_plain_and_extracted_libraries_have_their_own_names(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH, so the two libraries cannot be read together")
    paths = []
    for netlist in ("plain", "extracted"):
        done = command("liberty", "--cell", "dfxtp_1", "--netlist", netlist, "--out", tmp_path / "lib")
        assert done.returncode == 0, done.stderr
        paths.append(tmp_path / "lib" / netlist / CORNER / f"{CELL}.lib")
    names = [next(line for line in path.read_text().splitlines() if line.startswith("library")) for path in paths]
    print("\n".join(names))
    assert names == [f'library ("onsetcontour_{netlist}_{CORNER}_{CELL}") {{' for netlist in ("plain", "extracted")]
    script = tmp_path / "both.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in paths)
                      + "".join(f"report_lib_cell onsetcontour_{netlist}_{CORNER}_{CELL}/{CELL}\n" for netlist in ("plain", "extracted")))
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    print(output[-600:])
    assert run.returncode == 0 and "already exists" not in output and "Error" not in output
    assert output.count(f"Cell {CELL}") == 2


def test_mapping_twice_writes_its_report_once(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH, so the mapping check cannot run")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    first = command("check", "mapping", "--out", tmp_path / "reports", cwd=elsewhere)
    assert first.returncode == 0, first.stdout + first.stderr
    report = tmp_path / "reports" / "mapping.md"
    written = report.read_text()
    stamp = report.stat().st_mtime_ns
    second = command("check", "mapping", "--out", tmp_path / "reports", cwd=elsewhere)
    print(second.stdout.splitlines()[-2:])
    assert second.returncode == 0 and "unchanged, kept as written" in second.stdout
    assert report.read_text() == written and report.stat().st_mtime_ns == stamp
    assert "/elsewhere" not in written and str(ROOT) not in written
    assert list(elsewhere.iterdir()) == []


def test_liberty_written_again_from_the_same_results_is_kept(tmp_path):
    results, folder = copied_results(tmp_path)
    out = tmp_path / "lib"
    words = ("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", out)
    assert command(*words).returncode == 0
    path = out / "plain" / CORNER / f"{CELL}.lib"
    first = path.read_text()
    again = command(*words)
    assert again.returncode == 0 and "unchanged, kept as written" in again.stdout
    assert path.read_text() == first

    # A changed capacitance changes the library, which is written
    capacitance = folder / f"{CELL}.capacitance.csv"
    lines = capacitance.read_text().splitlines(True)
    pin, rise, fall = lines[2].strip().split(",")
    lines[2] = f"{pin},{float(rise) * 2:.6f},{fall}\n"
    capacitance.write_text("".join(lines))
    changed = command(*words)
    assert changed.returncode == 0 and "unchanged" not in changed.stdout
    assert path.read_text() != first


def test_contour_file_without_rays(tmp_path):
    results, folder = copied_results(tmp_path)
    path = folder / f"{CELL}.contour.csv"
    path.write_text("".join(path.read_text().splitlines(True)[:2]))
    print("liberty: a contour file that holds its header and no ray")
    one_line_error(command("liberty", "--cell", "dfxtp_1", "--netlist", "plain", "--results", results, "--out", tmp_path / "lib"),
                   str(folder), "no rise 45 degree ray at 0.01/0.01")


def test_window_playback_report_kept_when_only_the_cache_differs(tmp_path):
    from types import SimpleNamespace
    netlist = SimpleNamespace(path=Path("cell.sp"), sha256="0" * 64)

    def window(cached, delta=75.47e-12):
        return playback.Window("w", "δ1", "setup", pin="D", clock_slew=0.01, data_slew=0.01, d_inf=168e-12,
                               d_inf_played=168e-12, delta=75.35e-12, delta_played=delta, dmin=1e-10, dmin_played=1e-10,
                               dmax=1.8e-10, dmax_played=1.8e-10, error=0.12e-12, bound=2e-12, worst="δ", transients=64,
                               cached=cached)

    path = tmp_path / "window_playback.md"
    arguments = (CELL, CORNER, "plain", netlist, COMMITTED / f"{CELL}.csv")
    playback.write_report(path, *arguments, [window(False)], "onsetcontour check windows at a", 9)
    first = path.read_text()
    assert "0 of the 1 windows read from the ngspice cache" in first
    playback.write_report(path, *arguments, [window(True)], "onsetcontour check windows at b", 9)
    assert path.read_text() == first
    playback.write_report(path, *arguments, [window(True, 75.60e-12)], "onsetcontour check windows at c", 9)
    assert "75.60" in path.read_text()
