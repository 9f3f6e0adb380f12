"""Yosys mapping check"""

import json
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import pending, project
from .characterise import revision

LIBERTY = Path("liberty")
DESIGNS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mapping"
BUILD = Path("build/mapping")
PENDING = Path("signoff/pending")
REPORT = Path("reports/mapping.md")
COMMAND = "onsetcontour check mapping"
HEADER = "header.lib"
PREFIX = "sky130_fd_sc_hd__"

# A hung Yosys must end as a failure, not stall CI. The designs map in well under a second.
TIMEOUT = 120

PASS, FAIL, UNMAPPABLE = "pass", "FAIL", "not mappable"

# Stages at which a run can stop: only a stop in the mapping stage can mean "not mappable"
READ, DESIGN, MAPPING = "read", "design", "mapping"


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    label: str
    design: str
    elements: tuple[tuple[str, int], ...]
    group: tuple[str, ...]
    pins: tuple[tuple[str, str, tuple[str, ...]], ...]
    function: str
    left: tuple[tuple[str, int], ...] = ()
    cells: int = 1

    @property
    def top(self):
        return f"{self.name}_design"

    @property
    def gate(self):
        return self.name == "clock_gate"

    @property
    def command(self):
        return "clockgate" if self.gate else "dfflibmap"


_FLOP_PINS = (("CLK", "input", ("clock : true;",)), ("D", "input", ()), ("Q", "output", ('function : "IQ";',)))


def _ff(*lines):
    return ('ff ("IQ", "IQ_N") {', *(f"    {line}" for line in lines), "}")


KINDS = {kind.name: kind for kind in [
    Kind("flop", "flip-flop", "flop.v", (("$_DFF_P_", 1),),
         _ff('clocked_on : "CLK";', 'next_state : "D";'), _FLOP_PINS, 'ff next_state "D"'),
    Kind("reset_flop", "flip-flop with reset", "reset_flop.v", (("$_DFF_PN0_", 1),),
         _ff('clear : "!RESET_B";', 'clocked_on : "CLK";', 'next_state : "D";'),
         _FLOP_PINS + (("RESET_B", "input", ()),), 'ff clear "!RESET_B"'),
    Kind("scan_flop", "scan flip-flop", "scan_flop.v", (("$_DFF_P_", 1), ("$_MUX_", 1)),
         _ff('clocked_on : "CLK";', 'next_state : "(D&!SCE) | (SCD&SCE)";'),
         _FLOP_PINS + (("SCD", "input", ()), ("SCE", "input", ())), 'ff next_state "(D&!SCE) | (SCD&SCE)"'),
    Kind("enable_flop", "enable flip-flop", "enable_flop.v", (("$_DFFE_PP_", 1),),
         _ff('clocked_on : "CLK";', 'next_state : "(D&DE) | (IQ&!DE)";'),
         _FLOP_PINS + (("DE", "input", ()),), 'ff next_state "(D&DE) | (IQ&!DE)"'),
    Kind("latch", "latch", "latch.v", (("$_DLATCH_P_", 1),),
         ('latch ("IQ", "IQ_N") {', '    enable : "GATE";', '    data_in : "D";', "}"),
         (("D", "input", ()), ("GATE", "input", ()), ("Q", "output", ('function : "IQ";',))), 'latch enable "GATE"'),
    # The gated register stays a $_DFF_P_ because a clock-gate library holds no flip-flop to take it
    Kind("clock_gate", "clock gate", "clock_gate.v", (("$_DFFE_PP_", 1),),
         ('clock_gating_integrated_cell : "latch_posedge";',),
         (("CLK", "input", ("clock : true;", "clock_gate_clock_pin : true;")),
          ("GATE", "input", ("clock_gate_enable_pin : true;",)),
          ("GCLK", "output", ("clock_gate_out_pin : true;",))),
         'clock_gating_integrated_cell "latch_posedge"', left=(("$_DFF_P_", 1),)),
]}

BASES = {"dfxtp": "flop", "dfrtp": "reset_flop", "sdfxtp": "scan_flop", "edfxtp": "enable_flop",
         "dlxtp": "latch", "dlclkp": "clock_gate"}
CELL_NAME = re.compile(rf"^{PREFIX}([a-z]+)_\d+$")
SEQUENTIAL = re.compile(r"^\$(_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_"
                        r"|(dff|dffe|adff|adffe|sdff|sdffe|sdffce|dffsr|dffsre|aldff|aldffe|dlatch|adlatch|dlatchsr|sr|ff)$)")
MATCH = re.compile(r"cell (\S+) \(.*\) is an? (\w+) match for cell type (\S+?)\.$")
SELECTED = re.compile(r"Selected (\w+) edge ICG \\?(\S+) from Liberty file")


@dataclass
class Run:
    folder: Path
    returncode: int | None = None
    errors: list = field(default_factory=list)
    modules: list | None = None
    before: dict | None = None
    after: dict | None = None
    matches: list = field(default_factory=list)
    selected: list = field(default_factory=list)
    problem: str = ""
    stage: str = ""


@dataclass
class Result:
    library: str
    cell: str
    kind: Kind | None
    design: str
    result: str
    detail: str
    folder: Path | None = None

    @property
    def key(self):
        return f"onsetcontour:mapping:{self.library.removesuffix('.lib')}"


@dataclass
class Outcome:
    results: list
    yosys: str

    @property
    def failed(self):
        return [result for result in self.results if result.result == FAIL]

    @property
    def unmappable(self):
        """Libraries this Yosys cannot map, as pending rows (key and reason)."""
        return [(result.key, f"not mappable by this Yosys: {result.detail}") for result in self.results
                if result.result == UNMAPPABLE]

    @property
    def passed(self):
        return [result for result in self.results if result.result == PASS]

    @property
    def status(self):
        return 1 if self.failed or not self.results else 0


def libraries(root):
    """Every cell library under root/NETLIST/CORNER/, header libraries left out."""
    root = Path(root)
    if not root.is_dir():
        raise MappingError(f"{root} is not a folder of written Liberty")
    return sorted(path for path in root.glob("*/*/*.lib") if path.name != HEADER)


def kind_of(cell):
    found = CELL_NAME.match(cell)
    if not found or found.group(1) not in BASES:
        raise MappingError(f"{cell} is no cell kind with a mapping design ({', '.join(PREFIX + base + '_N' for base in BASES)})")
    return KINDS[BASES[found.group(1)]]


def cell_names(path):
    """Names of the cell groups in a Liberty file; an unreadable or garbled file is an error.

    The file is parsed whole first, because Yosys's Liberty reader stops quietly at a brace that
    closes the library early, and a file cut short there would fail the mapping for the wrong reason.
    """
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{path} cannot be read: {error}") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise MappingError(f"{path} is garbled: {' '.join(str(error).split())[:200]}") from None
    return [str(group.args[0]).strip('"') for group in library.get_groups("cell") if group.args]


def yosys_version(yosys="yosys"):
    found = shutil.which(yosys)
    if found is None:
        raise MappingError(f"{yosys} is not on PATH, so no library can be mapped")
    try:
        done = subprocess.run([found, "-V"], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MappingError(f"{yosys} -V did not run: {error}") from error
    version = done.stdout.strip().splitlines()
    if done.returncode != 0 or not version or not version[0].startswith("Yosys"):
        raise MappingError(f"{yosys} -V gave no Yosys version (exit {done.returncode}): {done.stdout.strip()[:200]!r}")
    return version[0]


def probe_text(cell, kind):
    """A Liberty of one cell holding only the kind's function, to learn whether this Yosys maps the kind at all."""
    lines = [f"/* Written by {COMMAND} as a probe: the {kind.label} function of {cell} alone, with no timing */",
             'library ("mapping_probe") {', '    delay_model : "table_lookup";', '    time_unit : "1ns";',
             '    voltage_unit : "1V";', '    capacitive_load_unit (1, "pf");', f'    cell ("{cell}") {{']
    lines += [f"        {line}" for line in kind.group]
    for name, direction, attributes in kind.pins:
        lines.append(f'        pin ("{name}") {{')
        lines += [f"            direction : {direction};", *(f"            {attribute}" for attribute in attributes)]
        lines.append("        }")
    lines += ["    }", "}"]
    return "\n".join(lines) + "\n"


def script(liberty, design, kind):
    for path in (liberty, design):
        if re.search(r'[\s";]', str(path)):
            raise MappingError(f"{path}: Yosys script paths may hold no space, quote or semicolon")
    lines = [f"read_liberty -lib {liberty}", "tee -q -o library.txt ls =*",
             f"read_verilog {design}", f"synth -top {kind.top}", "tee -q -o before.json stat -json"]
    if kind.gate:
        lines.append(f"clockgate -liberty {liberty}")
    else:
        lines += [f"dfflibmap -info -liberty {liberty}", f"dfflibmap -liberty {liberty}"]
    lines.append("tee -q -o after.json stat -json")
    return "\n".join(lines) + "\n"


def run_yosys(folder, liberty, design, kind, yosys="yosys", timeout=TIMEOUT):
    """Map the kind's design with one library in a fresh run folder and read back what Yosys left."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Run Yosys on its own script
    (folder / "map.ys").write_text(script(Path(liberty).resolve(), Path(design).resolve(), kind))
    run = Run(folder)
    try:
        done = subprocess.run([yosys, "-q", "-l", "yosys.log", "-s", "map.ys"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        run.problem, run.stage = f"Yosys did not finish within {timeout} s", ""
        return run
    except OSError as error:
        run.problem, run.stage = f"Yosys did not start: {error}", ""
        return run
    run.returncode = done.returncode

    # Collect error lines and what the mapping passes said
    log = (folder / "yosys.log").read_text(errors="replace") if (folder / "yosys.log").is_file() else ""
    for line in (log + "\n" + done.stdout + "\n" + done.stderr).splitlines():
        if line.startswith("ERROR:") and line not in run.errors:
            run.errors.append(line)
    run.matches = sorted({(found.group(1), found.group(2), found.group(3)) for found in map(MATCH.search, log.splitlines()) if found})
    run.selected = sorted({(found.group(1), found.group(2)) for found in map(SELECTED.search, log.splitlines()) if found})

    # Read the module list and both stats
    try:
        if (folder / "library.txt").is_file():
            run.modules = read_modules((folder / "library.txt").read_text())
        if (folder / "before.json").is_file():
            run.before = read_stat(folder / "before.json", kind.top)
        if (folder / "after.json").is_file():
            run.after = read_stat(folder / "after.json", kind.top)
    except MappingError as error:
        run.problem, run.stage = str(error), ""
    return run


def read_modules(text):
    """Module names from Yosys `ls`, which prints a count line and then one name a line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"\d+ modules:", lines[0]) or int(lines[0].split()[0]) != len(lines) - 1:
        raise MappingError(f"unparsed Yosys ls output: {text.strip()[:200]!r}")
    return [line.removeprefix("\\") for line in lines[1:]]


def read_stat(path, top):
    """Cell counts by type of the top module from `stat -json`; anything else there is an unparsed stat."""
    try:
        stat = json.loads(Path(path).read_text())
        counts = stat["modules"][f"\\{top}"]["num_cells_by_type"]
        total = stat["modules"][f"\\{top}"]["num_cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"unparsed Yosys stat in {path}: {type(error).__name__} {error}") from error
    if not isinstance(counts, dict) or not all(isinstance(count, int) and count > 0 for count in counts.values()):
        raise MappingError(f"unparsed Yosys stat in {path}: cell counts {counts!r}")
    if sum(counts.values()) != total:
        raise MappingError(f"unparsed Yosys stat in {path}: {sum(counts.values())} cells by type against num_cells {total}")
    return {name.removeprefix("\\"): count for name, count in counts.items()}


def judge(run, cell, kind):
    """The first problem of a run and its stage, or ("", "") when the design maps to the library cell alone."""
    if run.problem:
        return run.problem, run.stage
    if run.returncode is not None and run.returncode < 0:
        return f"Yosys crashed (signal {-run.returncode})", ""
    if run.modules is None:
        return f"Yosys could not read the Liberty: {_first(run.errors, 'no module list was written')}", READ
    if cell not in run.modules:
        return f"Yosys read {', '.join(run.modules) or 'no cell'} from the Liberty, not {cell}", READ
    if run.before is None:
        return f"Yosys stopped before the design was synthesised: {_first(run.errors, f'exit {run.returncode}')}", DESIGN
    if run.before != dict(kind.elements):
        return f"the design synthesised to {_counts(run.before)}, not {_counts(dict(kind.elements))}", DESIGN
    if run.returncode != 0 or run.errors:
        if not run.errors:
            return f"Yosys exited {run.returncode} with no error line", ""
        return f"Yosys stops: {_first(run.errors, '')}", MAPPING
    if run.after is None:
        return "Yosys exited 0 but wrote no stat after mapping", ""
    return compare(run.after, cell, kind), MAPPING


def compare(after, cell, kind):
    """What differs between the mapped design and the library cell alone plus the kind's own leftovers."""
    expected = Counter({cell: kind.cells}) + Counter(dict(kind.left))
    found = Counter(after)
    problems = []
    if found[cell] != expected[cell]:
        problems.append(f"{found[cell]} {cell} instantiated where {expected[cell]} {'was' if expected[cell] == 1 else 'were'} expected")
    extra = found - expected
    unmapped = {name: count for name, count in extra.items() if name != cell and SEQUENTIAL.match(name)}
    added = {name: count for name, count in extra.items() if name != cell and name.startswith("$") and name not in unmapped}
    other = {name: count for name, count in extra.items() if name != cell and not name.startswith("$")}
    if unmapped:
        problems.append(f"{_counts(unmapped)} left unmapped")
    if added:
        problems.append(f"{_counts(added)} added around the cell")
    if other:
        problems.append(f"{_counts(other)} of another library")
    missing = {name: count for name, count in (expected - found).items() if name != cell}
    if missing:
        problems.append(f"{_counts(missing)} missing after mapping")
    return "; ".join(problems)


def reason(run, cell, kind, problem):
    """Why this Yosys cannot map the kind, from the probe run."""
    if kind.gate:
        found = [edge for edge, name in run.selected if name == cell]
        said = (f"clockgate -liberty selects the cell as the {' and '.join(found)} edge ICG" if found
                else "clockgate -liberty selects no ICG from the cell")
    else:
        found = sorted({internal for name, _, internal in run.matches if name == cell})
        said = (f"dfflibmap matches the cell to {', '.join(found)}" if found
                else f"dfflibmap matches no internal cell type to {kind.function}")
    return f"{said}; {problem}"


def check(root=LIBERTY, designs=DESIGNS, build=BUILD, report=REPORT, yosys="yosys", timeout=TIMEOUT):
    """Map the kind's design with every cell library under root, print one line a library and write the report."""
    version = yosys_version(yosys)
    yosys = shutil.which(yosys)
    found = libraries(root)
    if not found:
        raise MappingError(f"no cell library under {root}/NETLIST/CORNER/, so nothing was mapped")
    print(f"mapping: {len(found)} libraries under {root} with {version}", flush=True)

    # Map each library
    probes = {}
    results = []
    for path in found:
        result = _map_one(Path(root), path, Path(designs), Path(build), probes, yosys, timeout)
        results.append(result)
        line = f"mapping {result.library}: {result.kind.label if result.kind else 'unknown kind'}, {result.design or 'no design'}: "
        if result.result == UNMAPPABLE:
            line += f"not mappable by this Yosys: {result.detail}"
        else:
            line += f"{result.result}, {result.detail}"
        print(line, flush=True)

    # Write the report
    outcome = Outcome(results, version)
    write_report(report, outcome, root, designs, build)
    print(f"mapping: {len(outcome.passed)} pass, {len(outcome.unmappable)} not mappable by this Yosys, "
          f"{len(outcome.failed)} fail of {len(results)} libraries, report {report}", flush=True)
    return outcome


def _map_one(root, path, designs, build, probes, yosys, timeout):
    library = path.relative_to(root).as_posix()

    # Find the cell and its design
    try:
        names = cell_names(path)
    except MappingError as error:
        return Result(library, path.stem, None, "", FAIL, str(error))
    if len(names) != 1:
        return Result(library, path.stem, None, "", FAIL, f"holds {len(names)} cell groups, where a cell library holds exactly one")
    cell = names[0]
    if cell != path.stem:
        return Result(library, cell, None, "", FAIL, f"holds cell {cell}, but the file is named for {path.stem}")
    try:
        kind = kind_of(cell)
    except MappingError as error:
        return Result(library, cell, None, "", FAIL, str(error))
    design = designs / kind.design
    if not design.is_file():
        return Result(library, cell, kind, kind.design, FAIL, f"the {kind.label} design {design} is missing")

    # Probe whether this Yosys maps the kind at all
    if cell not in probes:
        folder = build / "probe" / cell
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f"{cell}.lib"
        probe.write_text(probe_text(cell, kind))
        run = run_yosys(folder / "run", probe, design, kind, yosys, timeout)
        problem, stage = judge(run, cell, kind)
        probes[cell] = (problem, stage, reason(run, cell, kind, problem) if problem else "")
    probe_problem, probe_stage, probe_reason = probes[cell]
    if probe_problem and probe_stage != MAPPING:
        return Result(library, cell, kind, kind.design, FAIL, f"the probe library did not run: {probe_problem}")

    # Map the written library
    folder = build / path.relative_to(root).with_suffix("")
    run = run_yosys(folder, path, design, kind, yosys, timeout)
    problem, stage = judge(run, cell, kind)
    if not problem:
        return Result(library, cell, kind, kind.design, PASS, _mapped(run, cell, kind), folder)
    if probe_problem and stage == MAPPING:
        return Result(library, cell, kind, kind.design, UNMAPPABLE, probe_reason, folder)
    if stage == MAPPING:
        problem = reason(run, cell, kind, problem)
    return Result(library, cell, kind, kind.design, FAIL, problem, folder)


def _mapped(run, cell, kind):
    text = f"{_counts(run.before)} to {_counts({cell: run.after[cell]})}"
    if kind.left:
        text += f", {_counts(dict(kind.left))} left for a flip-flop library"
    return text


def _counts(counts, code=False):
    quote = "`" if code else ""
    return ", ".join(f"{count} {quote}{name}{quote}" for name, count in sorted(counts.items())) or "no cell"


def _cell(text):
    return re.sub(r"(\$[\w$]+)", r"`\1`", str(text)).replace("|", "\\|")


def _first(lines, otherwise):
    """The first error line without Yosys's generated cell names, which change from run to run."""
    if not lines:
        return otherwise
    return re.sub(r"FF \S+ \(type (\S+)\)", r"the design's \1", lines[0].removeprefix("ERROR:").strip())


def run_name():
    commit, stamp = revision()
    return f"`{COMMAND}` at {commit}, {stamp}"


def write_report(path, outcome, root, designs, build):
    lines = ["# Yosys mapping of the written Liberty", "",
             f"Generated by {run_name()}, with {outcome.yosys}.", "",
             f"Every cell library under {_shown(root)}/NETLIST/CORNER/ is given to Yosys with a small design of its "
             "cell kind. Yosys reads the Liberty, synthesises the design and maps its storage element with `dfflibmap -liberty` "
             "(flip-flops and the latch) or `clockgate -liberty` (the clock gate), and `stat -json` is read before and after "
             "the mapping. A library passes when Yosys exits 0 with no error line and the mapped design holds the library "
             "cell and nothing else. The libraries hold no combinational cell, so every design is written without logic, "
             "and an internal cell left after mapping counts as unmapped. That includes an inverter that dfflibmap adds "
             "when the cell's clock, clear or enable polarity differs from the design's.", "",
             "| kind | design | synthesises to | mapped by | left unmapped on purpose |", "|---|---|---|---|---|"]
    for kind in KINDS.values():
        left = f"{_counts(dict(kind.left), True)}, the gated register" if kind.left else "none"
        lines.append(f"| {kind.label} | {kind.design} | {_counts(dict(kind.elements), True)} | {kind.command} | {left} |")
    lines += ["", f"The designs are in {_shown(designs)}/. The clock gate's register is not mapped, because a clock-gate "
              "library holds no flip-flop, and it is not judged here.", "",
              "Before a kind is judged, Yosys maps the same design with a probe library that holds only the kind's "
              "function and no timing. A kind whose probe does not map is not mappable by this Yosys. Its libraries are "
              "still read by Yosys and fail if they cannot be read, and otherwise they are listed below and on the pending "
              "list, never counted as a pass.", "",
              "| library | cell | kind | design | result |", "|---|---|---|---|---|"]
    for result in outcome.results:
        verdict = "not mappable by this Yosys" if result.result == UNMAPPABLE else f"{result.result}: {result.detail}"
        lines.append(f"| {result.library} | {result.cell} | {result.kind.label if result.kind else 'unknown'} | "
                     f"{result.design or 'none'} | {_cell(verdict)} |")
    if outcome.unmappable:
        lines += ["", "## Not mappable by this Yosys", "",
                  "These rows belong on signoff/pending until a Yosys maps the kind.", ""]
        lines += [f"    {key}  {text}" for key, text in outcome.unmappable]
    lines += ["", f"{len(outcome.results)} libraries were mapped: {len(outcome.passed)} pass, "
              f"{len(outcome.unmappable)} not mappable by this Yosys and {len(outcome.failed)} fail. "
              f"The run folders, each with its map.ys and yosys.log, are under {_shown(build)}/, and you can repeat a "
              "mapping by hand with `yosys -s map.ys` in its folder.", ""]
    project.write_report(path, "\n".join(lines))


def _shown(path):
    return project.shown(path)


def main(root=LIBERTY, designs=DESIGNS, build=BUILD, report=REPORT, yosys="yosys", pending_list=PENDING):
    try:
        outcome = check(root, designs, build, report, yosys)
        listed = {row.key for row in pending.read(pending_list)} if outcome.unmappable else set()
    except (MappingError, pending.PendingError) as error:
        print(f"mapping: {error}", flush=True)
        return 1

    # A library that this Yosys cannot map must stand on the pending list
    status = outcome.status
    for key, text in outcome.unmappable:
        print(f"mapping pending: {key}  {text}", flush=True)
        if key not in listed:
            print(f"mapping: {key} is not mappable and is missing from {pending_list}", flush=True)
            status = 1
    for result in outcome.failed:
        print(f"mapping: {result.library} fails: {result.detail}", flush=True)
    return status
