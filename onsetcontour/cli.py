"""onsetcontour command line"""

import argparse
import sys
from pathlib import Path

from . import kit as kits
from . import mapping, pending, playback
from .cells import CELLS
from .characterise import Job, characterise, write_corner_headers
from .header import HeaderError
from .kit import KitError
from .netlist import NetlistError, extract_cells
from .spice import SpiceError

# The plain sdfxtp_1 misses the kit median at tt, so its library is not written (signoff/pending)
LEFT_OUT = {("sky130_fd_sc_hd__sdfxtp_1", "tt_025C_1v80", "plain")}
SAMPLE = [(cell, "tt_025C_1v80", "plain") for cell in CELLS if (cell, "tt_025C_1v80", "plain") not in LEFT_OUT]
SAMPLE += [("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted")]
EXTRACTED = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="onsetcontour", description="Setup-hold contours of sky130_fd_sc_hd sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="measure cells with ngspice and write results, reports and Liberty")
    run.add_argument("--cell", action="append", help="full cell name (repeatable); default: the fixed sample")
    run.add_argument("--corner", action="append", help="corner name (repeatable)")
    run.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    run.add_argument("--out", type=Path, default=Path("."), help="folder that receives liberty/, results/ and reports/")
    run.add_argument("--build", type=Path, default=Path("build"), help="netlists, run folders and the ngspice cache")
    run.add_argument("--limits-only", action="store_true", help="find s_inf and h_inf only, without the windows")
    run.add_argument("--workers", type=int, default=None, help="parallel ngspice sessions (default: one per core)")
    extract = commands.add_parser("extract", help="extract cells from the kit's layouts with Magic, C only")
    extract.add_argument("--cell", action="append", help=f"full cell name (repeatable); default: {', '.join(EXTRACTED)}")
    extract.add_argument("--build", type=Path, default=Path("build"), help="receives netlists/extracted/ and the Magic run folders")
    headers = commands.add_parser("headers", help="write a header-only library for each corner that has no cell yet")
    headers.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    headers.add_argument("--out", type=Path, default=Path("."))
    listed = commands.add_parser("pending", help="print the pending list and fail on a garbled row or an accuracy check")
    listed.add_argument("file", nargs="?", type=Path, default=Path("signoff/pending"))
    commands.add_parser("findings", help="kit setup and hold pairs against the contours")
    check = commands.add_parser("check", help="the project's own checks")
    check.add_argument("name", choices=["windows", "mapping"],
                       help="windows: play the committed windows back at unused skews; mapping: map a small design with each written Liberty in Yosys")
    check.add_argument("--pair", nargs=2, type=float, action="append", metavar=("CLOCK", "DATA"),
                       help="clock and data slew in ns (repeatable); default: 0.01 0.01")
    check.add_argument("--netlist", default="plain", choices=["plain", "extracted"])
    check.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "characterise":
            return _characterise(arguments)
        if arguments.command == "extract":
            extract_cells(arguments.cell or EXTRACTED, arguments.build)
            return 0
        if arguments.command == "headers":
            write_corner_headers(arguments.netlist, arguments.out)
            return 0
        if arguments.command == "check" and arguments.name == "mapping":
            return mapping.main()
        if arguments.command == "check":
            folder = Path(arguments.netlist) / playback.CORNER
            return playback.window_playback(pairs=[tuple(pair) for pair in arguments.pair or playback.PAIRS],
                                            results_path=Path("results") / folder / f"{playback.CELL}.csv",
                                            out_report=Path("reports") / folder / "window_playback.md",
                                            source=arguments.netlist, workers=arguments.workers)
        if arguments.command == "pending":
            return pending.main(arguments.file)
        print(f"onsetcontour {arguments.command} is not built yet; signoff/pending lists it", file=sys.stderr)
        return 2
    except (KitError, HeaderError, NetlistError, SpiceError, ValueError) as error:
        print(f"onsetcontour: {error}", file=sys.stderr)
        return 1


def _characterise(arguments):
    if arguments.cell or arguments.corner:
        cells = arguments.cell or [SAMPLE[0][0]]
        corners = arguments.corner or [SAMPLE[0][1]]
        jobs = [Job(cell, corner, arguments.netlist) for cell in cells for corner in corners]
    else:
        jobs = [Job(*entry) for entry in SAMPLE]
        print("onsetcontour: the fixed sample is " + ", ".join(f"{cell.split('__')[-1]} ({source})" for cell, _, source in SAMPLE)
              + " at tt_025C_1v80", flush=True)
    for job in jobs:
        kits.corner(job.corner)
    written = characterise(jobs, arguments.out, arguments.build, not arguments.limits_only, arguments.workers)
    print(f"onsetcontour: wrote {len(written)} Liberty files", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
