"""The pending list and its guard"""

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from . import characterise, records

PROJECT = "onsetcontour"

# Accuracy gates of the project's own, which can never be pending
ACCURACY_CHECKS = (
    "constraint_playback",
    "contour_agreement",
    "solver_agreement",
    "window_playback",
    "table_playback",
    "unseen_playback",
    "timed_path",
)

MIN_REASON_WORDS = 3
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+){1,2}$")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str


def read(path):
    """Rows of a pending file; a missing file or a garbled row is an error."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing: the pending list must exist, even when it holds no row")
    rows, problems, seen = [], [], {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, _, reason = stripped.partition(" ")
        reason = reason.strip()
        if not KEY.match(key):
            problems.append(f"{path}:{number}: {key!r} is not a key of the form NAME:CHECK or NAME:CHECK:ITEM")
        elif len(reason.split()) < MIN_REASON_WORDS:
            problems.append(f"{path}:{number}: {key} needs a reason of at least {MIN_REASON_WORDS} words, not {reason!r}")
        elif key in seen:
            problems.append(f"{path}:{number}: {key} stands on line {seen[key]} already")
        else:
            seen[key] = number
            rows.append(Row(number, key, reason))
    if problems:
        raise PendingError("\n".join(problems))
    return rows


def accuracy_checks(key):
    """The accuracy checks that a key names, or covers by a wildcard."""
    plain = key.lower().replace("-", "_")
    found = []
    for name in ACCURACY_CHECKS:
        named = name in plain
        covered = "*" in key and any(fnmatch.fnmatchcase(f"{PROJECT}:{middle}{name}", key) for middle in ("", "checks:"))
        if named or covered:
            found.append(name)
    return found


def ray_key(netlist, corner, row):
    """The pending key of a committed ray with no crossing."""
    state = re.sub(r"[^A-Za-z0-9]+", "-", row["state"]).strip("-").lower()
    fixed = f"-hold{row['fixed_hold_ps']}ps" if row["fixed_hold_ps"] else ""
    return (f"{PROJECT}:contour:{row['cell'].split('__')[-1]}/{netlist}/{corner}/{row['pin']}/{state}/{row['data_edge']}/"
            f"{row['clock_slew_ns']}-{row['data_slew_ns']}/{row['angle_deg']}{fixed}")


def unmatched_rays(rows, results):
    """Committed rays with no crossing that the pending list does not name, and contour rows that name no such ray."""
    if not Path(results).is_dir():
        raise PendingError(f"{results} is missing, so the rays with no crossing cannot be matched with the list")
    wanted = set()
    for path in sorted(Path(results).glob("*/*/*.contour.csv")):
        netlist, corner = path.parent.parent.name, path.parent.name
        try:
            found = records.read_rows(path, characterise.CONTOUR_COLUMNS)
        except ValueError as error:
            raise PendingError(str(error)) from None
        for row in found:
            if row["status"] == "none":
                wanted.add(ray_key(netlist, corner, row))
    listed = {row.key: row for row in rows if row.key.startswith(f"{PROJECT}:contour:")}
    problems = [f"{key} has no crossing in {results} but stands on no row" for key in sorted(wanted - set(listed))]
    problems += [f"line {listed[key].line}: {key} names no ray without a crossing in {results}"
                 for key in sorted(set(listed) - wanted)]
    return problems


def guard(path, results=None):
    """Problems of a pending file: garbled rows, rows that hold an accuracy check, and rays with no crossing that are
    not listed (or listed rays that cross)."""
    try:
        rows = read(path)
        rays = unmatched_rays(rows, results) if results is not None else []
    except PendingError as error:
        return str(error).splitlines()
    return [f"{path}:{row.line}: {row.key} holds the accuracy check {', '.join(names)}, which must pass and can never be pending"
            for row in rows if (names := accuracy_checks(row.key))] + [f"{path}: {problem}" for problem in rays]


def main(path, results=Path("results")):
    """Print the pending list, then fail on any row that the guard refuses."""
    path = Path(path)
    if path.is_file():
        print(path.read_text(), end="", flush=True)
    problems = guard(path, results)
    for problem in problems:
        print(f"pending: {problem}", flush=True)
    if problems:
        print(f"pending: FAIL, {len(problems)} problems in {path}", flush=True)
        return 1
    print(f"pending: {len(read(path))} rows, none names an accuracy check, and every ray with no crossing in {results} "
          "stands on its own row", flush=True)
    return 0
