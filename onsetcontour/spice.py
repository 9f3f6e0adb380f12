"""ngspice sessions, deck templates and the result cache"""

import concurrent.futures
import functools
import hashlib
import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits

DECKS = Path(__file__).resolve().parent.parent / "decks"
SENTINEL = -999.0
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set csnumprec=12
set numdgt=10
"""
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"


class SpiceError(Exception):
    pass


@dataclass
class Record:
    """One printed line of a control loop: its tag and its numbers."""
    tag: str
    words: list[str]
    line: str

    def number(self, at):
        try:
            return float(self.words[at])
        except (IndexError, ValueError):
            raise SpiceError(f"unreadable value {at} in ngspice line: {self.line}") from None


@dataclass
class Deck:
    name: str
    text: str
    includes: list[Path] = field(default_factory=list)


# Templates

def render(template, values):
    """The template's text with every {{name}} replaced; a missing or unused value is an error."""
    text = (DECKS / template).read_text() if not isinstance(template, str) or "\n" not in template else template
    wanted = set(re.findall(r"\{\{(\w+)\}\}", text))
    if missing := wanted - set(values):
        raise SpiceError(f"deck {template}: no value for {', '.join(sorted(missing))}")
    if unused := set(values) - wanted:
        raise SpiceError(f"deck {template}: {', '.join(sorted(unused))} is not in the template")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(values[match[1]]), text)


def seconds(value):
    """A time for a deck line, to the femtosecond."""
    return f"{value:.15g}"


# Model files and the cache key

@functools.cache
def ngspice_version():
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    found = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    if not (match := re.search(r"ngspice-(\S+)", found)):
        raise SpiceError(f"could not read the ngspice version from: {found[:200]}")
    return match[1]


def model_files(library, section):
    """The model library file and every file its section includes, as whole paths."""
    text = library.read_text()
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SpiceError(f"{library} has no section {section}")
    found = [library]
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            found.append(library.parent / words[1])
        elif line.startswith(".lib "):
            found += model_files(library.parent / words[1], words[2])
    return found


@functools.cache
def _digest(path, size, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"included file {path} is missing")
    state = path.stat()
    return _digest(str(path), state.st_size, state.st_mtime_ns)


def cache_key(deck):
    """The rendered deck, the ngspice version, the start-up file and the contents of every included file."""
    digest = hashlib.sha256()
    for part in (deck.text, ngspice_version(), SPICEINIT, *(file_digest(path) for path in deck.includes)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def model_lines(process, kit_name="sky130hd"):
    library = kits.kit(kit_name).models
    return f".lib {library} {process}", model_files(library, process)


# Sessions

def parse(text, tags):
    """The records whose first word is one of tags (each tag starts with @)."""
    records = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("@"):
            if words[0] not in tags:
                raise SpiceError(f"unknown ngspice record {words[0]}: {line}")
            records.append(Record(words[0], words[1:], line))
    return records


def loop_records(name, text, tags):
    """The records of a control loop that ran to its @end with no @abort, and its @pt lines, the first of which
    must be the settled point."""
    records = parse(text, {*tags, "@pt", "@abort", "@end"})
    if aborts := [record for record in records if record.tag == "@abort"]:
        raise SpiceError(f"{name}: {' '.join(aborts[0].words)}")
    if not records or records[-1].tag != "@end":
        raise SpiceError(f"{name}: the session printed no @end line")
    points = [record for record in records if record.tag == "@pt"]
    if not points or points[0].number(0) != 0:
        raise SpiceError(f"{name}: the first point is not the settled point")
    return records, points


def gather(items, key):
    """The items grouped by equal keys, each group in the order of its first item, as tuples. Keys are compared, not
    hashed, because they hold headers and netlists."""
    found = []
    for item in items:
        mine = key(item)
        if group := next((members for members in found if key(members[0]) == mine), None):
            group.append(item)
        else:
            found.append([item])
    return [tuple(members) for members in found]


def split_blocks(name, count, text, part="task", session="session"):
    """Each part's printed lines from a session of several, between its @task K and @done K lines, closed with @end as
    a session of that part alone closes them."""
    blocks, current, ended = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("@"):
            continue
        if ended:
            raise SpiceError(f"{name}: ngspice printed after its @end: {line}")
        if words[0] == "@task":
            if current is not None or len(blocks) >= count or _index(words) != len(blocks):
                raise SpiceError(f"{name}: {line} came where {part} {len(blocks)} was to "
                                 f"{'begin' if current is None else 'close'}")
            current = []
        elif words[0] == "@done":
            if current is None or _index(words) != len(blocks):
                raise SpiceError(f"{name}: {line} closes no open {part}")
            blocks.append("\n".join([*current, "@end"]) + "\n")
            current = None
        elif words[0] == "@end":
            if current is not None:
                raise SpiceError(f"{name}: the {session} ended inside {part} {len(blocks)}")
            ended = True
        elif current is None:
            raise SpiceError(f"{name}: a line outside every {part}: {line}")
        else:
            current.append(line)
    if not ended:
        raise SpiceError(f"{name}: the {session} printed no @end line")
    if len(blocks) != count:
        raise SpiceError(f"{name}: {len(blocks)} {part}s were reported, {count} were run")
    return blocks


def _index(words):
    try:
        return int(words[1])
    except (IndexError, ValueError):
        return None


def stored_path(deck, cache):
    """Where the cache keeps the printed output of a deck."""
    key = cache_key(deck)
    return Path(cache) / key[:2] / f"{key}.out"


def run(deck, folder, cache=Path("build/cache")):
    """The printed output of one ngspice session, from the cache where the same deck ran before."""
    stored = stored_path(deck, cache)
    if stored.exists():
        text = stored.read_text()
        if not text.rstrip().endswith("@end"):
            raise SpiceError(f"cache entry {stored} is damaged (no @end line): remove it to run the deck again")
        return text, True
    text = simulate(deck, folder)
    stored.parent.mkdir(parents=True, exist_ok=True)

    # Two processes can run the same deck, so each writes the entry under a name of its own and swaps it in whole to
    # avoid a reader seeing it half written
    partial = stored.with_name(f"{stored.name}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, stored)
    return text, False


def simulate(deck, folder):
    """The @ lines that one ngspice session printed, run in folder without the cache; a session that stopped short of
    its @end line, or whose transient aborted or whose source stalled, is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{deck.name}.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", f"{deck.name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())})
    text = done.stdout + done.stderr
    (folder / f"{deck.name}.log").write_text(text)

    # ngspice's exit code says nothing of the measures, so only the closing record counts
    lines = [line for line in text.splitlines() if line.startswith("@")]
    if not lines or lines[-1].split()[0] != "@end":
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"ngspice stopped before the end of {folder / deck.name}.sp (exit {done.returncode}):\n{tail}")
    if aborted := aborted_transients(text):
        raise SpiceError(f"{folder / deck.name}.sp: a transient stopped early, and its measures would read a partial run: {aborted}")
    if stalled := stalled_sources(text):
        raise SpiceError(f"{folder / deck.name}.sp: a source's corners do not rise, so a run did not get the stimulus that its "
                         f"point names: {stalled}")
    return "\n".join(lines) + "\n"


def aborted_transients(text):
    """The first line that shows a transient stopped short of its end time, or an empty string.
    An aborted run still leaves a vector behind, so a measure over the span it never reached can read as a pass."""
    for line in text.splitlines():
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            return line.strip()
    return ""


def stalled_sources(text):
    """The first warning of a PWL source whose corner times do not rise, or an empty string. ngspice runs such a
    source anyway, with a stimulus other than the one the deck asked for."""
    for line in text.splitlines():
        if "non-increasing PWL time points" in line:
            return line.strip()
    return ""


# Pool

def _call(job):
    function, arguments = job
    return function(*arguments)


def cores():
    """The cores this process may run on (its CPU affinity, which taskset and cgroups narrow)."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def child_cpu():
    """User and system CPU seconds of every child process that has ended, ngspice sessions included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def width():
    """The number of parallel ngspice sessions: ONSETCONTOUR_WORKERS where it is set, else the core count."""
    given = os.environ.get("ONSETCONTOUR_WORKERS", "")
    if not given:
        return cores()
    if not given.isdigit() or int(given) < 1:
        raise SpiceError(f"ONSETCONTOUR_WORKERS is {given!r}, and must be a whole number of sessions, 1 or more")
    return int(given)


def pool(jobs, workers=None, label="task", decks=None, cache=None):
    """Results of each (function, arguments) job, in order, on one worker per core, with progress. Given the deck of
    every job and the cache, it first says how many of the sessions the cache already holds."""
    workers = workers or width()
    started, results = time.time(), [None] * len(jobs)
    if decks is not None:
        if len(decks) != len(jobs):
            raise SpiceError(f"{label}: {len(decks)} decks for {len(jobs)} sessions")
        held = sum(stored_path(deck, cache).exists() for deck in decks)
        print(f"{label}: {len(jobs)} ngspice sessions, {held} of them already in the cache ({cache}), "
              f"{len(jobs) - held} to run on {workers} workers", flush=True)
    else:
        print(f"{label}: {len(jobs)} sessions on {workers} workers", flush=True)
    if workers == 1 or len(jobs) == 1:
        for at, job in enumerate(jobs):
            results[at] = _call(job)
            _progress(label, at + 1, len(jobs), started, results[at])
        return results
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(_call, job): at for at, job in enumerate(jobs)}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            results[futures[future]] = future.result()
            _progress(label, count, len(jobs), started, results[futures[future]])
    return results


def _progress(label, count, total, started, result):
    print(f"{label}: {count} of {total}, {time.time() - started:.0f} s, {result.name}: {result.summary()}", flush=True)
