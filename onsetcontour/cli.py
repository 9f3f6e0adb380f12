"""onsetcontour command line"""

import argparse
import sys
from pathlib import Path

from . import kit as kits
from . import contour_check, mapping, pending, playback, project, unseen
from .cells import resolve
from . import windows
from .characterise import NETLISTS, Job, characterise, least_setup_run, write_corner_headers, write_liberty
from .devices import playback as table_playback
from .devices import sweep as device_sweep
from .header import HeaderError
from .kit import KitError
from .netlist import NetlistError, extract_cells
from .solver import agreement as solver_agreement
from .solver import brackets
from .solver.circuit import SolverError
from .spice import SpiceError

# The fixed sample that CI rebuilds and signoff's [[rebuilt]] entries name. Cells and corners added later do not join
# it. The plain sdfxtp_1 misses the kit median at tt, and the plain dfrtp_4, edfxtp_1, dlxtp_1 and dlclkp_2 read their
# constraint tables too far from the equal-slack point between index points, so their libraries are not written
# (signoff/pending); their results stay committed.
SAMPLE = [("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "plain"), ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted")]
EXTRACTED = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2"]
QUICK = ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")
SCOPES = {"--edge": ("agreement", "playback", "unseen"), "--ray": ("agreement",), "--at": ("unseen",)}
OUT = "build/characterised"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="onsetcontour", description="Setup-hold contours of sky130_fd_sc_hd sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="measure cells with ngspice and write results, reports and Liberty")
    run.add_argument("--cell", action="append",
                     help="cell name, full or short (dfxtp_1), repeatable; default: dfxtp_1 at tt_025C_1v80, plain netlist")
    run.add_argument("--corner", action="append", help="corner name (repeatable); default: tt_025C_1v80")
    run.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    run.add_argument("--sample", action="store_true",
                     help="run the fixed sample that the committed libraries hold (the plain and the extracted dfxtp_1 "
                          "at tt_025C_1v80); hours on two cores")
    run.add_argument("--out", type=Path, default=None,
                     help=f"folder that receives liberty/, results/ and reports/; default: {OUT}/ under the project")
    run.add_argument("--in-place", action="store_true",
                     help="write over the project's committed liberty/, results/ and reports/ instead of --out")
    run.add_argument("--build", type=Path, default=None,
                     help="netlists, run folders and the ngspice cache; default: build/ under the project")
    run.add_argument("--limits-only", action="store_true",
                     help="find s_inf, h_inf and the 45 degree crossing only, without the windows and the other six rays")
    run.add_argument("--contour-only", action="store_true",
                     help="find s_inf, h_inf and the seven rays without the windows, whose committed results must agree")
    run.add_argument("--origins", type=Path, default=None,
                     help="results folder whose contour files give the common origins of pins with several side states, "
                          "so that their rays run in the first session (the origins are checked against the limits found)")
    run.add_argument("--predict", type=Path, default=None,
                     help="results folder whose limits and contour files place a narrow bracket at each committed "
                          "crossing and the 0.25 ps grid step below it; ngspice runs both ends, a wrong bracket is doubled at "
                          "most four times and then the wide bracket is searched, so the points equal those of a run without it")
    run.add_argument("--solver-brackets", action="store_true",
                     help="start each bisection of a cell whose solver agreement record (results/NETLIST/CORNER/CELL.solver.csv) "
                          "passes from a bracket around the solver's crossing, as wide as the measured crossing error; "
                          "ngspice runs both ends and every point, so the points equal those of a run without it")
    run.add_argument("--neighbour-brackets", action="store_true",
                     help="start each bisection after the first of a session from a bracket at the crossing predicted from "
                          "the one or two data slews searched before it; ngspice runs both ends and every point, so the "
                          "points equal those of a run without it. Excludes --predict and --solver-brackets")
    run.add_argument("--workers", type=int, default=None, help="parallel ngspice sessions (default: one per core)")
    extract = commands.add_parser("extract", help="extract cells from the kit's layouts with Magic, C only")
    extract.add_argument("--cell", action="append", help=f"cell name, full or short (repeatable); default: {', '.join(EXTRACTED)}")
    extract.add_argument("--build", type=Path, default=None,
                         help="receives netlists/extracted/ and the Magic run folders; default: build/ under the project")
    devices = commands.add_parser("devices", help="write the device tables of a cell at a corner from ngspice sweeps")
    devices.add_argument("--cell", default=QUICK[0], help="cell name, full or short; default: dfxtp_1")
    devices.add_argument("--corner", default=QUICK[1], help=f"corner name; default: {QUICK[1]}")
    devices.add_argument("--netlist", default="plain", choices=["plain", "extracted"],
                         help="extracted runs Magic on the kit's layout first")
    devices.add_argument("--build", type=Path, default=None,
                         help="receives devices/CORNER/*.npz, the run folders and the cache; default: build/ under the project")
    devices.add_argument("--workers", type=int, default=None, help="parallel ngspice sessions (default: one per core)")
    headers = commands.add_parser("headers", help="write a header-only library for each corner that has no cell yet")
    headers.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    headers.add_argument("--out", type=Path, default=None, help="folder that receives liberty/; default: the project's root")
    rewrite = commands.add_parser("liberty", help="write Liberty from the committed results alone, without ngspice")
    rewrite.add_argument("--cell", action="append",
                         help="cell name, full or short (repeatable); default: every cell of the fixed sample")
    rewrite.add_argument("--corner", action="append", help="corner name (repeatable); default: tt_025C_1v80")
    rewrite.add_argument("--netlist", default=None, choices=["plain", "extracted"], help="default: as in the fixed sample")
    rewrite.add_argument("--results", type=Path, default=None,
                         help="folder that holds NETLIST/CORNER/CELL.*.csv; default: the project's results/")
    rewrite.add_argument("--out", type=Path, default=None,
                         help="folder that receives NETLIST/CORNER/CELL.lib; default: the project's liberty/")
    least = commands.add_parser("least-setup", help="the least setup that passes at each given hold, by ngspice bisection")
    least.add_argument("--cell", required=True, help="cell name, full or short")
    least.add_argument("--pin", required=True, help="constrained pin")
    least.add_argument("--edge", required=True, choices=["rise", "fall"], help="data edge that brings the new value")
    least.add_argument("--corner", default="tt_025C_1v80")
    least.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    least.add_argument("--pair", nargs=2, type=float, default=[0.01, 0.01], metavar=("CLOCK", "DATA"), help="slews in ns")
    least.add_argument("--hold", type=float, action="append", required=True, help="hold skew in ps (repeatable)")
    least.add_argument("--workers", type=int, default=None)
    listed = commands.add_parser("pending", help="print the pending list and fail on a garbled row or an accuracy check")
    listed.add_argument("file", nargs="?", type=Path, default=None, help="default: the project's signoff/pending")
    commands.add_parser("findings", help="kit setup and hold pairs against the contours")
    check = commands.add_parser("check", help="the project's own checks")
    check.add_argument("name", choices=["windows", "agreement", "playback", "unseen", "mapping", "tables", "solver", "brackets"],
                       help="windows: play the committed windows back at unused skews; agreement: sweep each committed contour "
                            "crossing of dfxtp_1 densely; playback: run each written setup and hold pulse and the pulse 2 ps inward; "
                            "unseen: play each written constraint table between its index points; "
                            "mapping: map a small design with each written Liberty in Yosys; "
                            "tables: read every device table of a cell against fresh ngspice operating points; "
                            "solver: the transient solver's clock-to-Q of dfxtp_1 against ngspice at unused skews; "
                            "brackets: the fixed subset searched from solver brackets, each point held to the committed one")
    check.add_argument("--cell", action="append",
                       help="playback, unseen and tables: cell name, full or short (repeatable); default: every written "
                            "cell, and dfxtp_1 for tables")
    check.add_argument("--corner", default=None, help="unseen, tables and solver: corner name; default: tt_025C_1v80")
    check.add_argument("--pair", nargs=2, type=float, action="append", metavar=("CLOCK", "DATA"),
                       help="clock and data slew in ns (repeatable); default: 0.01 0.01. unseen: plays only the interval "
                            "of each table's index that holds the pair, at that interval's own unseen pair; excludes --at")
    check.add_argument("--at", nargs=2, type=float, action="append", metavar=("CLOCK", "DATA"),
                       help="unseen: plays exactly this clock and data slew in ns (repeatable), which must lie inside one "
                            "interval of each table's index on both axes; excludes --pair")
    check.add_argument("--edge", choices=["rise", "fall"], action="append",
                       help="agreement, playback and unseen: the data edge whose pulses run (repeatable); default: both")
    check.add_argument("--ray", type=float, action="append", metavar="ANGLE",
                       help="agreement: a committed ray in degrees from the setup axis, as the report prints it "
                            "(repeatable); default: all seven")
    check.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    check.add_argument("--workers", type=int, default=None)
    check.add_argument("--out", type=Path, default=None,
                       help="folder that receives the report (NETLIST/CORNER/... or mapping.md); default: the project's reports/. "
                            "A report is written only when its findings changed, and never when an input cannot be read")
    arguments = parser.parse_args(argv)

    try:
        project.check_clone()
        return _command(parser, check, arguments, argv)
    except (KitError, HeaderError, NetlistError, SpiceError, SolverError, ValueError, contour_check.CheckError,
            mapping.MappingError, pending.PendingError) as error:
        print(f"onsetcontour: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"onsetcontour: {error.filename or ''}{': ' if error.filename else ''}{error.strerror or error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("onsetcontour: interrupted; the ngspice cache keeps every session that finished", file=sys.stderr)
        return 130


def _command(parser, check, arguments, argv):
    root = project.root()
    build = _given(arguments, "build", root / "build")
    if isinstance(getattr(arguments, "cell", None), str):
        arguments.cell = resolve(arguments.cell)
    elif getattr(arguments, "cell", None):
        arguments.cell = [resolve(name) for name in arguments.cell]
    if arguments.command == "characterise":
        return _characterise(arguments, root, build)
    if arguments.command == "extract":
        extract_cells(arguments.cell or EXTRACTED, build)
        return 0
    if arguments.command == "liberty":
        jobs = _rewritten(arguments)
        for job in jobs:
            kits.corner(job.corner)
        for job in jobs:
            write_liberty(job, _given(arguments, "results", root / "results"), _given(arguments, "out", root / "liberty"))
        return 0
    if arguments.command == "least-setup":
        kits.corner(arguments.corner)
        least_setup_run(Job(arguments.cell, arguments.corner, arguments.netlist), arguments.pin, arguments.edge,
                        *arguments.pair, [hold * 1e-12 for hold in arguments.hold], build=build, workers=arguments.workers)
        return 0
    if arguments.command == "devices":
        corner = kits.corner(arguments.corner)
        netlist = NETLISTS[arguments.netlist](arguments.cell, build)
        device_sweep.device_tables(netlist, corner, build, arguments.workers)
        return 0
    if arguments.command == "headers":
        write_corner_headers(arguments.netlist, _given(arguments, "out", root))
        return 0
    if arguments.command == "pending":
        # The list stands at PROJECT/signoff/pending, beside the project's results/
        listed = _given(arguments, "file", root / "signoff" / "pending")
        return pending.main(listed, results=listed.resolve().parent.parent / "results")
    if arguments.command != "check":
        print(f"onsetcontour {arguments.command} is not built yet; signoff/pending lists it", file=sys.stderr)
        return 2

    reports = _given(arguments, "out", root / "reports")
    for flag, takers in SCOPES.items():
        if getattr(arguments, flag[2:]) is not None and arguments.name not in takers:
            names = ", ".join(takers[:-1]) + " and " + takers[-1] if len(takers) > 1 else takers[0]
            raise ValueError(f"check {arguments.name} takes no {flag}, which scopes only check {names}")
    scoped = bool(arguments.edge or arguments.ray or arguments.at)
    if arguments.name == "solver":
        if arguments.cell or (arguments.pair and len(arguments.pair) > 1):
            raise ValueError("check solver runs dfxtp_1 at one slew pair, so it takes no --cell and one --pair at most")
        pair = tuple(arguments.pair[0]) if arguments.pair else solver_agreement.PAIR
        corner = kits.corner(arguments.corner or solver_agreement.CORNER).name
        folder = Path(arguments.netlist) / corner
        return solver_agreement.solver_agreement(
            arguments.netlist, root / "results" / folder / f"{solver_agreement.CELL}.csv",
            report=reports / folder / "solver_agreement.md" if not arguments.pair else None, build=build,
            workers=arguments.workers, corner=corner, pair=pair)
    if arguments.name == "brackets":
        if arguments.cell or arguments.corner or arguments.pair:
            raise ValueError("check brackets runs the fixed subset (dfxtp_1, tt_025C_1v80, 0.01/0.01 ns), so it takes no "
                             "--cell, --corner or --pair")
        return brackets.bracket_check(arguments.netlist, root / "results",
                                      report=reports / arguments.netlist / brackets.CORNER / "solver_brackets.md",
                                      build=build, workers=arguments.workers)
    if arguments.name == "tables":
        if arguments.pair:
            raise ValueError("check tables reads devices at operating points, so it takes no --pair")
        corner = kits.corner(arguments.corner or QUICK[1])
        status = 0
        for cell in arguments.cell or [QUICK[0]]:
            netlist = NETLISTS[arguments.netlist](cell, build)
            report = reports / arguments.netlist / corner.name / f"{cell}.table_playback.md"
            status |= table_playback.table_playback(netlist, corner, report, build, arguments.workers)
        return status
    if arguments.name == "unseen":
        if arguments.pair and arguments.at:
            raise ValueError("check unseen plays either the intervals that hold --pair or exactly the pairs of --at, not both")
        return unseen.unseen_playback(arguments.netlist, arguments.corner or "tt_025C_1v80", arguments.cell,
                                      liberty=root / "liberty", reports=reports, build=build, workers=arguments.workers,
                                      edges=arguments.edge, within=[tuple(pair) for pair in arguments.pair or []] or None,
                                      at=[tuple(pair) for pair in arguments.at or []] or None, results=root / "results")
    if arguments.corner is not None:
        raise ValueError(f"check {arguments.name} runs at tt_025C_1v80 only, so it takes no --corner")
    if arguments.name == "mapping":
        # Parse again without the plain default, so that a --netlist on the line is told from none
        check.set_defaults(netlist=None)
        given = parser.parse_args(argv)
        refused = {"--pair": "runs no slew pair", "--netlist": "maps the written Liberty of every netlist",
                   "--workers": "runs Yosys on one library at a time", "--cell": "maps every written library"}
        for flag, why in refused.items():
            if getattr(given, flag[2:]) is not None:
                raise ValueError(f"check mapping {why}, so it takes no {flag}")
        return mapping.main(root=root / "liberty", build=build / "mapping", report=reports / "mapping.md",
                            pending_list=root / "signoff" / "pending")
    folder = Path(arguments.netlist) / contour_check.CORNER
    if arguments.name == "agreement":
        return contour_check.contour_agreement(
            arguments.netlist, [tuple(pair) for pair in arguments.pair or [contour_check.FIXED_PAIR]], results=root / "results",
            report=None if scoped else reports / folder / "contour_agreement.md", build=build, workers=arguments.workers,
            edges=arguments.edge, rays=arguments.ray)
    if arguments.name == "playback":
        return contour_check.constraint_playback(
            arguments.netlist, arguments.cell, [tuple(pair) for pair in arguments.pair] if arguments.pair else None,
            liberty=root / "liberty", report=reports / folder / "constraint_playback.md" if not
            (arguments.cell or arguments.pair or scoped) else None, build=build, workers=arguments.workers,
            edges=arguments.edge)
    folder = Path(arguments.netlist) / playback.CORNER
    return playback.window_playback(pairs=[tuple(pair) for pair in arguments.pair or playback.PAIRS],
                                    results_path=root / "results" / folder / f"{playback.CELL}.csv",
                                    out_report=reports / folder / "window_playback.md", build=build,
                                    source=arguments.netlist, workers=arguments.workers)


def _given(arguments, name, otherwise):
    """An option's folder as given on the line, or the project's own where none was given."""
    value = getattr(arguments, name, None)
    return otherwise if value is None else Path(value)


def _characterise(arguments, root, build):
    if arguments.sample and (arguments.cell or arguments.corner):
        raise ValueError("--sample runs the fixed sample, so it takes no --cell or --corner")
    if arguments.in_place and arguments.out is not None:
        raise ValueError("--in-place writes into the project itself, so it takes no --out")
    out = root if arguments.in_place else _given(arguments, "out", root / OUT)
    if not arguments.in_place and out.resolve() == root:
        raise ValueError(f"--out {arguments.out} is the project's root, whose liberty/, results/ and reports/ are committed; "
                         "say --in-place to write over them")
    if arguments.sample:
        jobs = [Job(*entry) for entry in SAMPLE]
        print("onsetcontour: the fixed sample is " + ", ".join(f"{cell.split('__')[-1]} ({source})" for cell, _, source in SAMPLE)
              + " at tt_025C_1v80", flush=True)
    else:
        cells = arguments.cell or [QUICK[0]]
        corners = arguments.corner or [QUICK[1]]
        jobs = [Job(cell, corner, arguments.netlist) for cell in cells for corner in corners]
    for job in jobs:
        kits.corner(job.corner)
    if arguments.limits_only and arguments.contour_only:
        raise ValueError("--limits-only and --contour-only exclude each other")
    rays = windows.EQUAL_SLACK_RAY if arguments.limits_only else windows.CONTOUR
    with_windows = not (arguments.limits_only or arguments.contour_only)
    print(f"onsetcontour: writing liberty/, results/ and reports/ under {out}"
          + (", over the committed files" if arguments.in_place else ""), flush=True)
    written = characterise(jobs, out, build, with_windows, arguments.workers, rays, arguments.origins, committed=root / "results",
                           predict=arguments.predict, solver=root / "results" if arguments.solver_brackets else None,
                           neighbour=arguments.neighbour_brackets)
    print(f"onsetcontour: wrote {len(written)} Liberty files under {out / 'liberty'}", flush=True)
    return 0


def _rewritten(arguments):
    """Jobs whose Liberty is written again from results: those asked for, or the fixed sample."""
    if not (arguments.cell or arguments.corner or arguments.netlist):
        return [Job(*entry) for entry in SAMPLE]
    return [Job(cell, corner, arguments.netlist or "plain") for cell in arguments.cell or [SAMPLE[0][0]]
            for corner in arguments.corner or [SAMPLE[0][1]]]


if __name__ == "__main__":
    sys.exit(main())
