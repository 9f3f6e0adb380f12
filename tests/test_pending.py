"""The pending list and its guard"""

import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from onsetcontour import pending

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
    good = (CASES / "good.txt").read_text()
    (tmp_path / "signoff" / "pending").write_text(good)
    passed = run_ci_guard(tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr

    (tmp_path / "signoff" / "pending").write_text(good + "onsetcontour:checks:contour_agreement  the dense sweep is not built yet\n")
    failed = run_ci_guard(tmp_path)
    assert failed.returncode == 1
    assert "contour_agreement" in failed.stdout and "FAIL" in failed.stdout
