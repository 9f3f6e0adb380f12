"""Cell netlists"""

import hashlib
import os
import re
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


@dataclass(frozen=True)
class Netlist:
    cell: str
    source: str
    path: Path
    sha256: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def inventory(self) -> list[tuple[str, float, float, int]]:
        counts = Counter((device.model, device.width_um, device.length_um) for device in self.devices)
        return sorted((model, width, length, count) for (model, width, length), count in counts.items())


MOSFET = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SUFFIXES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DEVICE_FORM = "Xname drain gate source bulk model w=W l=L"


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
    ports, devices = _parse(spice, lines)

    # Write the cut
    data = (f"* {cell} from {origin}\n" + "".join(line + "\n" for line in raw)).encode()
    path = Path(build) / "netlists" / "plain" / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Parallel jobs can cut the same cell, so the file is swapped in whole to
    # avoid a reader seeing it half written.
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_bytes(data)
    os.replace(partial, path)

    return Netlist(cell, "plain", path, hashlib.sha256(data).hexdigest(), ports, devices)


def read_netlist(path: Path, cell: str, source: str) -> Netlist:
    path = Path(path)
    data = _read(path)
    lines, _ = _cut(path, data.decode(errors="replace"), cell)
    ports, devices = _parse(path, lines)
    return Netlist(cell, source, path, hashlib.sha256(data).hexdigest(), ports, devices)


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

    # Read the devices
    devices = []
    for number, _, line in lines[1:-1]:
        if _comment(line):
            continue
        devices.append(_device(path, number, line))
    return ports, tuple(devices)


def _device(path, number, line):
    words = line.split()
    nodes = [word for word in words if "=" not in word]
    params = [word.split("=", 1) for word in words if "=" in word]
    where = f"{path}:{number}"
    if (words[0][0] not in "xX" or len(nodes) != 6 or words[:6] != nodes
            or not MOSFET.fullmatch(nodes[5])):
        raise NetlistError(f"{where}: cannot read {line!r}, expected {DEVICE_FORM}")

    # Check the size parameters
    sizes = {}
    for key, value in params:
        key = key.lower()
        if key not in ("w", "l") or key in sizes:
            raise NetlistError(f"{where}: cannot read {key}={value} in {line!r}, expected {DEVICE_FORM}")
        sizes[key] = _size(where, key, value)
    if len(sizes) != 2:
        raise NetlistError(f"{where}: {line!r} needs both w= and l=")

    name, drain, gate, source, bulk, model = nodes
    return Device(name, model, drain, gate, source, bulk, sizes["w"], sizes["l"])


def _size(where, key, value):
    # The sky130 models run with .option scale=1e-6, so w=420000u is 0.42 um.
    match = NUMBER.fullmatch(value)
    if not match or float(match.group(1)) <= 0:
        raise NetlistError(f"{where}: {key}={value} is not a positive size")
    suffix = match.group(2).lower() if match.group(2) else None
    return round(float(match.group(1)) * SUFFIXES[suffix], 6)
