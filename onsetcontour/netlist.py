"""Cell netlists"""

import functools
import hashlib
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from onsetcontour.kit import kit as open_kit


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    length_um: float
    drain_area_um2: float | None = None
    drain_perimeter_um: float | None = None
    source_area_um2: float | None = None
    source_perimeter_um: float | None = None


@dataclass(frozen=True)
class Capacitor:
    name: str
    positive: str
    negative: str
    capacitance_ff: float


@dataclass(frozen=True)
class Netlist:
    cell: str
    source: str
    path: Path
    sha256: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Capacitor, ...] = ()

    def inventory(self) -> list[tuple[str, float, float, int]]:
        counts = Counter(_kind(device) for device in self.devices)
        return sorted((model, width, length, count) for (model, width, length), count in counts.items())

    @property
    def total_capacitance_ff(self) -> float:
        return round(sum(capacitor.capacitance_ff for capacitor in self.capacitors), 9)


MOSFET = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SUFFIXES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GEOMETRY = {"ad": "drain_area_um2", "pd": "drain_perimeter_um",
            "as": "source_area_um2", "ps": "source_perimeter_um"}
DEVICE_FORM = "Xname drain gate source bulk model w=W l=L [ad=A pd=P as=A ps=P]"
CAPACITOR_FORM = "Cname node node value"
CELL_NAME = re.compile(r"\w+")
TCL = Path(__file__).resolve().parent.parent / "tcl"


def plain_netlist(cell: str, build: Path = Path("build"), kit_name: str = "sky130hd",
                  spice: Path | None = None) -> Netlist:
    if spice is None:
        library = open_kit(kit_name)
        spice = library.spice
        origin = spice.relative_to(library.root.parent).as_posix()
    else:
        spice = Path(spice)
        origin = _origin(spice)

    # Cut and check before writing
    text = _read(spice).decode(errors="replace")
    lines, raw = _cut(spice, text, cell)
    ports, devices, capacitors = _parse(spice, lines)

    # Write the cut
    data = (f"* {cell} from {origin}\n" + "".join(line + "\n" for line in raw)).encode()
    path = Path(build) / "netlists" / "plain" / f"{cell}.sp"
    _write(path, data)

    return Netlist(cell, "plain", path, hashlib.sha256(data).hexdigest(), ports, devices, capacitors)


def extracted_netlist(cell: str, build: Path = Path("build"), kit_name: str = "sky130hd") -> Netlist:
    if not CELL_NAME.fullmatch(cell):
        raise NetlistError(f"{cell!r} is not a cell name")
    library = open_kit(kit_name)
    build = Path(build)
    path = build / "netlists" / "extracted" / f"{cell}.sp"

    # Drop the last extraction so a failed run leaves none behind
    path.unlink(missing_ok=True)

    # Check the inputs
    layout = library.mag(cell)
    if not layout.is_file():
        raise NetlistError(f"{cell} has no layout in the kit: {layout} is missing")
    if not library.magicrc.is_file():
        raise NetlistError(f"{library.magicrc} is missing, so Magic cannot load the technology")
    magic = shutil.which("magic")
    if magic is None:
        raise NetlistError(f"magic is not on PATH, so {cell} cannot be extracted")
    version = _magic_version(magic)

    # Copy the layout to a fresh folder
    # Magic writes beside the layout it loads and has the kit's folders on its
    # search path, so it is given a copy to load.
    folder = build / "magic" / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(layout, folder / layout.name)
    script = folder / "extract.tcl"
    title, _, body = _read(TCL / "extract.tcl").decode().partition("\n")
    script.write_text(f"{title}\nset cell {cell}\n{body}")

    # Run Magic
    log = folder / "magic.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(library.magicrc), script.name]
    try:
        with log.open("wb") as stream:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise NetlistError(f"cannot run {magic}: {error.strerror}") from None
    if result.returncode != 0:
        raise NetlistError(f"Magic failed on {cell} with exit code {result.returncode}, see {log}")
    output = folder / f"{cell}.sp"
    if not output.is_file():
        raise NetlistError(f"Magic wrote no netlist for {cell}, see {log}")

    # Read the extraction
    try:
        lines, raw = _cut(output, _read(output).decode(errors="replace"), cell)
    except NetlistError as error:
        raise NetlistError(f"{error}, see {log}") from None
    ports, devices, capacitors = _parse(output, lines)
    if not devices:
        raise NetlistError(f"Magic extracted no devices from {cell}, see {log}")

    # Compare with the kit's netlist
    extracted = Netlist(cell, "extracted", output, "", ports, devices, capacitors)
    compare_devices(plain_netlist(cell, build, kit_name), extracted)

    # Write the extraction
    origin = layout.relative_to(library.root.parent).as_posix()
    data = (f"* {cell} from {origin} by Magic {version}, C only\n"
            + "".join(line + "\n" for line in _in_order(raw))).encode()
    _write(path, data)
    return read_netlist(path, cell, "extracted")


def _in_order(raw):
    """The subcircuit with its capacitors sorted by node and numbered again."""
    # Magic writes the capacitors in a different order on every run, which would change the
    # netlist's hash and so miss the ngspice cache.
    capacitors = [line.split() for line in raw if line.lstrip().lower().startswith("c")]
    others = [line for line in raw if not line.lstrip().lower().startswith("c")]
    pairs = sorted((*sorted(words[1:3]), words[3]) for words in capacitors)
    return others[:-1] + [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(pairs)] + others[-1:]


def compare_devices(plain: Netlist, extracted: Netlist) -> None:
    if plain.ports != extracted.ports:
        raise NetlistError(f"{extracted.cell}: the ports of {plain.path} ({' '.join(plain.ports)}) and "
                           f"{extracted.path} ({' '.join(extracted.ports)}) differ")

    plain_kinds = Counter(_kind(device) for device in plain.devices)
    extracted_kinds = Counter(_kind(device) for device in extracted.devices)
    if plain_kinds == extracted_kinds:
        return
    raise NetlistError(f"{extracted.cell}: the devices of {plain.path} and {extracted.path} differ\n"
                       f"  only in plain: {_listing(plain_kinds - extracted_kinds)}\n"
                       f"  only in extracted: {_listing(extracted_kinds - plain_kinds)}")


def extract_cells(cells, build: Path = Path("build"), kit_name: str = "sky130hd") -> list[Netlist]:
    netlists = []
    for cell in cells:
        netlist = extracted_netlist(cell, build, kit_name)
        print(f"{cell}: {len(netlist.devices)} devices, {netlist.total_capacitance_ff:.3f} fF "
              f"in {len(netlist.capacitors)} capacitors", flush=True)
        netlists.append(netlist)
    return netlists


def read_netlist(path: Path, cell: str, source: str) -> Netlist:
    path = Path(path)
    data = _read(path)
    lines, _ = _cut(path, data.decode(errors="replace"), cell)
    ports, devices, capacitors = _parse(path, lines)
    return Netlist(cell, source, path, hashlib.sha256(data).hexdigest(), ports, devices, capacitors)


def _kind(device):
    return device.model, device.width_um, device.length_um


def _listing(kinds):
    if not kinds:
        return "none"
    return ", ".join(f"{count} x {model} W={width:g} L={length:g}"
                     for (model, width, length), count in sorted(kinds.items()))


@functools.cache
def _magic_version(magic):
    try:
        result = subprocess.run([magic, "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise NetlistError(f"cannot run {magic}: {error.strerror}") from None
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", version):
        raise NetlistError(f"cannot read the version of {magic} from {version!r}")
    return version


def _write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    # Parallel jobs can write the same cell, so the file is swapped in whole to
    # avoid a reader seeing it half written.
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_bytes(data)
    os.replace(partial, path)


def _origin(spice):
    # Name the file by its place in the PDK where possible
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return spice.resolve().relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    return spice.name


def _read(path):
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def _comment(line):
    return not line.strip() or line.lstrip().startswith("*")


def _logical(raw):
    # Join continuation lines onto the last statement
    # ngspice lets comments and blank lines sit between a statement and its
    # continuation, so the join skips back over them.
    lines = []
    statement = None
    for number, line in enumerate(raw, 1):
        if line.lstrip().startswith("+") and statement is not None:
            first, _, text = lines[statement]
            lines[statement] = (first, number, f"{text} {line.lstrip()[1:].strip()}")
            continue
        lines.append((number, number, line))
        if not _comment(line):
            statement = len(lines) - 1
    return lines


def _cut(path, text, cell):
    raw = [line.rstrip() for line in text.splitlines()]
    lines = _logical(raw)

    # Find the subcircuit
    start = None
    for index, (_, _, line) in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise NetlistError(f"{cell} is not defined in {path}")

    # Take every line up to .ends
    for index in range(start + 1, len(lines)):
        number, last, line = lines[index]
        words = line.split()
        if words and words[0].lower() == ".ends":
            if len(words) > 1 and words[1] != cell:
                raise NetlistError(f"{path}:{number}: {cell} is closed by {line!r}")
            return lines[start:index + 1], raw[lines[start][0] - 1:last]
    raise NetlistError(f"{path}: {cell} has no .ends")


def _parse(path, lines):
    # Read the ports
    number, _, header = lines[0]
    ports = tuple(header.split()[2:])
    if not ports or any("=" in port for port in ports):
        raise NetlistError(f"{path}:{number}: cannot read the ports of {header!r}")

    # Read the devices and capacitors
    devices = []
    capacitors = []
    for number, _, line in lines[1:-1]:
        if _comment(line):
            continue
        element = line.lstrip()[0].lower()
        if element == "x":
            devices.append(_device(path, number, line))
        elif element == "c":
            capacitors.append(_capacitor(path, number, line))
        else:
            raise NetlistError(f"{path}:{number}: cannot read {line!r}, expected a device "
                               f"({DEVICE_FORM}) or a capacitor ({CAPACITOR_FORM})")
    return ports, tuple(devices), tuple(capacitors)


def _device(path, number, line):
    words = line.split()
    nodes = [word for word in words if "=" not in word]
    params = [word.split("=", 1) for word in words if "=" in word]
    where = f"{path}:{number}"
    if (words[0][0] not in "xX" or len(nodes) != 6 or words[:6] != nodes
            or not MOSFET.fullmatch(nodes[5])):
        raise NetlistError(f"{where}: cannot read {line!r}, expected {DEVICE_FORM}")

    # Check the size and diffusion parameters
    sizes = {}
    geometry = {}
    for key, value in params:
        key = key.lower()
        if key in ("w", "l") and key not in sizes:
            sizes[key] = _size(where, key, value)
        elif key in GEOMETRY and GEOMETRY[key] not in geometry:
            geometry[GEOMETRY[key]] = _diffusion(where, key, value)
        else:
            raise NetlistError(f"{where}: cannot read {key}={value} in {line!r}, expected {DEVICE_FORM}")
    if len(sizes) != 2:
        raise NetlistError(f"{where}: {line!r} needs both w= and l=")
    if geometry and len(geometry) != len(GEOMETRY):
        raise NetlistError(f"{where}: {line!r} needs all of ad= pd= as= ps= or none")

    name, drain, gate, source, bulk, model = nodes
    return Device(name, model, drain, gate, source, bulk, sizes["w"], sizes["l"], **geometry)


def _capacitor(path, number, line):
    words = line.split()
    where = f"{path}:{number}"
    value = _value(words[3]) if len(words) == 4 else None
    if value is None:
        raise NetlistError(f"{where}: cannot read {line!r}, expected {CAPACITOR_FORM}")
    if value < 0:
        raise NetlistError(f"{where}: {line!r} has a negative value")
    name, positive, negative, _ = words
    return Capacitor(name, positive, negative, round(value / 1e-15, 9))


def _size(where, key, value):
    # The sky130 models run with .option scale=1e-6, so w=420000u is 0.42 um.
    size = _value(value)
    if size is None or size <= 0:
        raise NetlistError(f"{where}: {key}={value} is not a positive size")
    return round(size, 6)


def _diffusion(where, key, value):
    # The scale option applies twice to areas, so ad=0.169 is 0.169 um2.
    size = _value(value)
    if size is None or size < 0:
        raise NetlistError(f"{where}: {key}={value} is not a size")
    return round(size, 6)


def _value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SUFFIXES[suffix]
