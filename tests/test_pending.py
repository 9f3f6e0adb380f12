"""The pending list and its guard"""

import csv
import math
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from onsetcontour import characterise, pending

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pending"


def written(folder, text):
    path = folder / "pending"
    path.write_text(text)
    return path


# Rows that name an accuracy check

@pytest.mark.parametrize("name", pending.ACCURACY_CHECKS)
@pytest.mark.parametrize("form", ["onsetcontour:checks:{}", "onsetcontour:{}", "onsetcontour:contour:{}/D-rise", "plain:{}"])
def test_row_keyed_by_an_accuracy_check_fails(tmp_path, name, form):
    key = form.format(name)
    print(f"guard: {key}")
    path = written(tmp_path, f"{key}  this check is not built yet\n")
    problems = pending.guard(path)
    assert len(problems) == 1 and name in problems[0]


@pytest.mark.parametrize("name", pending.ACCURACY_CHECKS)
def test_spelling_with_hyphens_or_capitals_still_fails(tmp_path, name):
    key = f"onsetcontour:checks:{name.replace('_', '-').upper()}"
    print(f"guard: {key}")
    assert pending.guard(written(tmp_path, f"{key}  this check is not built yet\n"))


def test_wildcard_that_covers_a_check_fails():
    print("guard: onsetcontour:checks:* covers every accuracy check")
    problems = pending.guard(CASES / "wildcard_check.txt")
    assert len(problems) == 1 and all(name in problems[0] for name in pending.ACCURACY_CHECKS)


def test_check_named_in_a_reason_passes(tmp_path):
    print("guard: the words of a check inside another key's reason are allowed")
    names = ", ".join(name.replace("_", " ") for name in pending.ACCURACY_CHECKS)
    path = written(tmp_path, f"onsetcontour:solver  the solver is not built yet; {names} and solver_agreement come with it\n")
    assert pending.guard(path) == []


def test_good_list_passes():
    print("guard: a list with a project row and a signoff row")
    assert pending.guard(CASES / "good.txt") == []
    assert [row.key for row in pending.read(CASES / "good.txt")] == ["onsetcontour:solver", "plain:liberty:*/tt_100C_1v80/present"]


def test_committed_list_passes():
    print("guard: signoff/pending as committed")
    assert pending.guard(ROOT / "signoff" / "pending") == []


# Garbled or missing lists

@pytest.mark.parametrize("case, words", [("no_reason.txt", "reason"), ("short_reason.txt", "reason"),
                                         ("bad_key.txt", "not a key"), ("repeated_key.txt", "stands on line 1")])
def test_garbled_list_fails(case, words):
    print(f"guard: {case}")
    problems = pending.guard(CASES / case)
    assert len(problems) == 1 and words in problems[0]
    with pytest.raises(pending.PendingError):
        pending.read(CASES / case)


def test_reason_of_exactly_three_words_passes(tmp_path):
    print("guard: three words are enough, two are not")
    assert pending.guard(written(tmp_path, "onsetcontour:findings  not built yet\n")) == []
    assert pending.guard(written(tmp_path, "onsetcontour:findings  not built\n"))


def test_missing_list_fails(tmp_path):
    print("guard: no pending file")
    problems = pending.guard(tmp_path / "pending")
    assert len(problems) == 1 and "missing" in problems[0]
    assert pending.main(tmp_path / "pending") == 1


# The guard as CI runs it

def ci_guard_command():
    """The pending step of .ci/run, without its step wrapper."""
    lines = [line for line in (ROOT / ".ci" / "run").read_text().splitlines() if "onsetcontour pending" in line]
    assert len(lines) == 1, "CI must run the pending guard exactly once"
    words = shlex.split(lines[0])
    assert words[0] == "step" and words[-2:] == ["||", "failed=1"], f"a failing guard must fail CI: {lines[0]}"
    return words[2:-2]


def run_ci_guard(folder):
    command = ci_guard_command()
    assert command[:2] == ["onsetcontour", "pending"]
    return subprocess.run([sys.executable, "-m", "onsetcontour", *command[1:]], cwd=folder, capture_output=True, text=True)


def test_ci_fails_on_an_accuracy_row(tmp_path):
    print("guard: the CI step exits non-zero on a contour agreement row, and zero on a good list")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "results").mkdir()
    good = (CASES / "good.txt").read_text()
    (tmp_path / "signoff" / "pending").write_text(good)
    passed = run_ci_guard(tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr

    (tmp_path / "signoff" / "pending").write_text(good + "onsetcontour:checks:contour_agreement  the dense sweep is not built yet\n")
    failed = run_ci_guard(tmp_path)
    assert failed.returncode == 1
    assert "contour_agreement" in failed.stdout and "FAIL" in failed.stdout


# Rays with no crossing

CELL = "sky130_fd_sc_hd__edfxtp_1"
KEY_45 = "onsetcontour:contour:edfxtp_1/plain/tt_025C_1v80/DE/d-high-q-low/rise/0.01-0.5/45"
KEY_19 = "onsetcontour:contour:edfxtp_1/plain/tt_025C_1v80/DE/d-high-q-low/rise/0.01-0.5/19.2857"


def ray(angle="45", status="none", fixed_hold=""):
    """One contour row of edfxtp_1 DE, crossing 10 ps out from (100, -20) ps where it crosses at all."""
    row = {"cell": CELL, "pin": "DE", "data_edge": "rise", "state": "D high, Q low", "output": "fall", "clock_slew_ns": "0.01",
           "data_slew_ns": "0.5", "angle_deg": angle, "fixed_hold_ps": fixed_hold, "origin_setup_ps": "100.000",
           "origin_hold_ps": "-20.000", "status": status, "r0_ps": "-60.000", "fail_radius_ps": "", "radius_ps": "",
           "setup_ps": "", "hold_ps": "", "transients": "24"}
    if status == "crossing":
        start_hold = float(fixed_hold) if fixed_hold else -20.0
        row.update(fail_radius_ps="9.750", radius_ps="10.000",
                   setup_ps=f"{100 + 10 * math.cos(math.radians(float(angle))):.3f}",
                   hold_ps=f"{start_hold + 10 * math.sin(math.radians(float(angle))):.3f}")
    return row


def contour(results, rows, netlist="plain", corner="tt_025C_1v80"):
    """A committed contour file of edfxtp_1, read back once to prove it is well formed."""
    path = results / netlist / corner / f"{CELL}.contour.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# generated by a test case\n")
        writer = csv.DictWriter(handle, characterise.CONTOUR_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    characterise.read_contour(path)
    return results


def listed(folder, keys):
    path = written(folder, "".join(f"{key}  the ray leaves the searched range before it crosses\n" for key in keys))
    return path, pending.read(path)


def test_ray_key_of_a_state_with_spaces_and_commas():
    print("ray key: state 'D high, Q low' becomes one lower-case word group that the list can hold")
    key = pending.ray_key("plain", "tt_025C_1v80", ray())
    assert key == KEY_45
    assert pending.KEY.match(key)


def test_listed_ray_with_no_crossing_passes(tmp_path):
    print("rays: a ray with no crossing on its own row")
    results = contour(tmp_path / "results", [ray(), ray("19.2857", "crossing")])
    path, rows = listed(tmp_path, [KEY_45])
    assert pending.unmatched_rays(rows, results) == []
    assert pending.guard(path, results) == []


def test_unlisted_ray_with_no_crossing_fails(tmp_path):
    print("rays: a ray with no crossing and no row")
    results = contour(tmp_path / "results", [ray(), ray("19.2857", "crossing")])
    path, rows = listed(tmp_path, [])
    problems = pending.unmatched_rays(rows, results)
    assert len(problems) == 1 and KEY_45 in problems[0] and "stands on no row" in problems[0]
    assert len(pending.guard(path, results)) == 1


def test_row_that_names_a_crossing_ray_fails(tmp_path):
    print("rays: a row that names a ray which crosses")
    results = contour(tmp_path / "results", [ray(), ray("19.2857", "crossing")])
    path, rows = listed(tmp_path, [KEY_45, KEY_19])
    problems = pending.unmatched_rays(rows, results)
    assert len(problems) == 1 and KEY_19 in problems[0] and "names no ray without a crossing" in problems[0]
    assert problems[0].startswith("line 2:")


@pytest.mark.parametrize("file_order", [1, -1])
@pytest.mark.parametrize("list_order", [1, -1])
def test_two_rays_with_no_crossing_in_either_order(tmp_path, file_order, list_order):
    print(f"rays: two rays with no crossing, file order {file_order}, list order {list_order}")
    results = contour(tmp_path / "results", [ray(), ray("19.2857")][::file_order])
    path, rows = listed(tmp_path, [KEY_45, KEY_19][::list_order])
    assert pending.unmatched_rays(rows, results) == []

    # Drop either row
    for kept in ([KEY_45], [KEY_19]):
        _, rows = listed(tmp_path, kept)
        problems = pending.unmatched_rays(rows, results)
        assert len(problems) == 1 and ({KEY_45, KEY_19} - set(kept)).pop() in problems[0]


def test_missing_results_folder_is_an_error(tmp_path):
    print("rays: no results folder to match the list with")
    path, rows = listed(tmp_path, [KEY_45])
    with pytest.raises(pending.PendingError, match="missing"):
        pending.unmatched_rays(rows, tmp_path / "results")
    problems = pending.guard(path, tmp_path / "results")
    assert len(problems) == 1 and "missing" in problems[0]


def test_fixed_hold_ray_with_no_crossing_can_be_listed(tmp_path):
    print("rays: a ray on a fixed hold of -35 ps with no crossing, on its own row")
    results = contour(tmp_path / "results", [ray("0", fixed_hold="-35.000")])
    key = pending.ray_key("plain", "tt_025C_1v80", ray("0", fixed_hold="-35.000"))
    assert pending.guard(written(tmp_path, f"{key}  the ray leaves the searched range before it crosses\n"), results) == []


def test_ci_fails_on_a_ray_with_no_crossing_off_the_list(tmp_path):
    print("guard: the CI step exits non-zero when a committed ray with no crossing stands on no row")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text((CASES / "good.txt").read_text())
    contour(tmp_path / "results", [ray()])
    failed = run_ci_guard(tmp_path)
    assert failed.returncode == 1
    assert "stands on no row" in failed.stdout and "FAIL" in failed.stdout
