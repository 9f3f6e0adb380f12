"""Plain netlist tests"""

import hashlib
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from onsetcontour.kit import KitError
from onsetcontour.netlist import (NetlistError, compare_devices, extract_cells, extracted_netlist,
                                  plain_netlist, read_netlist)

CASES = Path(__file__).parent / "cases" / "netlist"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLCLKP = "sky130_fd_sc_hd__dlclkp_2"
INV = "sky130_fd_sc_hd__inv_1"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MAG = "sky130A/libs.ref/sky130_fd_sc_hd/mag"

PLAN_CELLS = {
    "sky130_fd_sc_hd__dfrtp_4": ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
    "sky130_fd_sc_hd__sdfxtp_1": ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"),
    "sky130_fd_sc_hd__edfxtp_1": ("CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"),
    "sky130_fd_sc_hd__dlxtp_1": ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"),
    "sky130_fd_sc_hd__dlclkp_2": ("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
}


def test_dfxtp_1(tmp_path):
    netlist = plain_netlist(DFXTP, tmp_path)
    print(f"{DFXTP}: {len(netlist.devices)} devices in {netlist.path.name}")

    # Check ports and devices
    assert netlist.source == "plain"
    assert netlist.path == tmp_path / "netlists" / "plain" / f"{DFXTP}.sp"
    assert netlist.ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert len(netlist.devices) == 24
    assert {device.model for device in netlist.devices} == {
        "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__special_nfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt",
    }

    # Check the first device and a 1e+06u width
    first = netlist.devices[0]
    assert first.name == "X0"
    assert first.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (first.width_um, first.length_um) == (0.42, 0.15)
    assert (first.drain, first.gate, first.source, first.bulk) == ("a_891_413#", "a_193_47#", "a_975_413#", "VPB")
    wide = {device.name: device for device in netlist.devices}["X9"]
    assert (wide.width_um, wide.length_um) == (1.0, 0.15)

    # Check the inventory
    inventory = netlist.inventory()
    assert inventory == sorted(inventory)
    assert sum(count for *_, count in inventory) == 24
    assert ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, 7) in inventory

    # Check the title names the kit file
    title = netlist.path.read_text().splitlines()[0]
    assert title == f"* {DFXTP} from {KIT_SPICE}"


def test_hash_is_stable(tmp_path):
    first = plain_netlist(DFXTP, tmp_path)
    second = plain_netlist(DFXTP, tmp_path)
    elsewhere = plain_netlist(DFXTP, tmp_path / "other")
    print(f"{DFXTP}: sha256 {first.sha256[:12]}")

    assert first.sha256 == second.sha256 == elsewhere.sha256
    assert first.sha256 == hashlib.sha256(second.path.read_bytes()).hexdigest()
    assert not list(second.path.parent.glob("*.partial"))


def test_written_file_reads_back(tmp_path):
    plain = plain_netlist(DFXTP, tmp_path)
    again = read_netlist(plain.path, DFXTP, "plain")

    assert again == plain


@pytest.mark.parametrize("cell", PLAN_CELLS)
def test_plan_cells(tmp_path, cell):
    netlist = plain_netlist(cell, tmp_path)
    print(f"{cell}: {len(netlist.devices)} devices, {len(netlist.inventory())} sizes")

    assert netlist.ports == PLAN_CELLS[cell]
    assert netlist.devices
    assert all(device.width_um > 0 and device.length_um > 0 for device in netlist.devices)
    assert read_netlist(netlist.path, cell, "plain") == netlist


def test_continuation_lines():
    netlist = read_netlist(CASES / "continued.sp", "sky130_fd_sc_hd__inv_1", "plain")

    assert netlist.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [(device.name, device.width_um, device.length_um) for device in netlist.devices] == [
        ("X0", 0.65, 0.15),
        ("X1", 1.0, 0.15),
    ]


def test_continuation_lines_are_copied(tmp_path):
    netlist = plain_netlist("sky130_fd_sc_hd__inv_1", tmp_path, spice=CASES / "continued.sp")

    lines = netlist.path.read_text().splitlines()
    assert lines[0] == "* sky130_fd_sc_hd__inv_1 from continued.sp"
    assert lines[1:] == (CASES / "continued.sp").read_text().splitlines()[1:]


@pytest.mark.parametrize("name, cell, message", [
    ("no_ends.sp", "sky130_fd_sc_hd__inv_1", "no_ends.sp: sky130_fd_sc_hd__inv_1 has no .ends"),
    ("bad_line.sp", "sky130_fd_sc_hd__inv_1", "bad_line.sp:4: cannot read 'X1 VPWR A Y sky130_fd_pr__pfet_01v8_hvt"),
    ("bad_size.sp", "sky130_fd_sc_hd__inv_1", "bad_size.sp:3: w=wide is not a positive size"),
    ("missing_cell.sp", DFXTP, f"{DFXTP} is not defined in"),
])
def test_garbled_input_fails(tmp_path, name, cell, message):
    print(f"{name}: expecting {message!r}")

    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(CASES / name, cell, "plain")

    # Check nothing is written
    with pytest.raises(NetlistError, match=re.escape(message)):
        plain_netlist(cell, tmp_path, spice=CASES / name)
    assert not (tmp_path / "netlists").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing.sp is missing"):
        read_netlist(tmp_path / "missing.sp", DFXTP, "plain")
    with pytest.raises(NetlistError, match="missing.sp is missing"):
        plain_netlist(DFXTP, tmp_path, spice=tmp_path / "missing.sp")


def test_kit_resistor_is_not_a_device(tmp_path):
    with pytest.raises(NetlistError, match=re.escape("cannot read 'XR0 VGND LO sky130_fd_pr__res_generic_po")):
        plain_netlist("sky130_fd_sc_hd__conb_1", tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        plain_netlist(DFXTP, tmp_path, kit_name="nokit")


# Extracted netlists

def _capacitor_sum(path):
    # Add up the C lines with a table of its own, to catch f read as p
    femtofarads = {"f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
    total = 0.0
    count = 0
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"C\S+ \S+ \S+ ([0-9.e+-]+)([a-z]?)", line.strip(), re.IGNORECASE)
        if match:
            total += float(match.group(1)) * femtofarads[match.group(2).lower()]
            count += 1
    return total, count


def _kit_state():
    # List every .ext under the PDK and the layout folder's own entries
    root = Path(os.environ["PDK_ROOT"])
    extractions = sorted(str(path) for path in root.rglob("*.ext"))
    layouts = root / KIT_MAG
    entries = sorted((entry.name, entry.stat().st_mtime_ns) for entry in os.scandir(layouts))
    return extractions, layouts.stat().st_mtime_ns, entries


def _fake_magic(folder, body):
    # Stand in for Magic with a shell script that answers --version
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f'#!/bin/sh\nif [ "$1" = --version ]; then echo 8.3.0; exit 0; fi\n{body}\n')
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("cell", [DFXTP, DLCLKP])
def test_extraction(tmp_path, cell):
    netlist = extracted_netlist(cell, tmp_path)
    plain = plain_netlist(cell, tmp_path)
    print(f"{cell}: {len(netlist.devices)} devices, {len(netlist.capacitors)} capacitors, "
          f"{netlist.total_capacitance_ff:.3f} fF")

    # Check the written file
    assert netlist.source == "extracted"
    assert netlist.path == tmp_path / "netlists" / "extracted" / f"{cell}.sp"
    title = netlist.path.read_text().splitlines()[0]
    assert re.fullmatch(rf"\* {cell} from {KIT_MAG}/{cell}\.mag by Magic \d+(\.\d+)+, C only", title)
    assert netlist.sha256 == hashlib.sha256(netlist.path.read_bytes()).hexdigest()
    assert read_netlist(netlist.path, cell, "extracted") == netlist
    assert not list(netlist.path.parent.glob("*.partial"))

    # Check devices against the kit's netlist
    assert netlist.ports == plain.ports
    assert netlist.inventory() == plain.inventory()
    if cell == DFXTP:
        assert len(netlist.devices) == 24
    assert all(device.drain_area_um2 is not None and device.source_perimeter_um is not None
               for device in netlist.devices)
    assert all(device.drain_area_um2 is None for device in plain.devices)

    # Add up the C lines of the file separately
    total, count = _capacitor_sum(netlist.path)
    print(f"{cell}: C lines add up to {total:.3f} fF")
    assert count == len(netlist.capacitors) > 0
    assert netlist.total_capacitance_ff == pytest.approx(total, rel=1e-9)
    assert 1 < netlist.total_capacitance_ff < 100
    assert any("VNB" in (capacitor.positive, capacitor.negative) for capacitor in netlist.capacitors)

    # Check Magic ran in its own folder
    folder = tmp_path / "magic" / cell
    assert (folder / f"{cell}.ext").is_file()
    assert (folder / "magic.log").is_file()


def test_extraction_is_repeatable(tmp_path):
    print(f"{DFXTP}: two extractions give the same bytes, with the capacitors in node order")
    first = extracted_netlist(DFXTP, tmp_path / "first")
    second = extracted_netlist(DFXTP, tmp_path / "second")
    assert first.path.read_bytes() == second.path.read_bytes()
    assert first.sha256 == second.sha256
    pairs = [(capacitor.positive, capacitor.negative) for capacitor in first.capacitors]
    assert pairs == sorted(pairs) and all(positive <= negative for positive, negative in pairs)
    assert [capacitor.name for capacitor in first.capacitors] == [f"C{index}" for index in range(len(pairs))]


def test_kit_is_untouched(tmp_path):
    before = _kit_state()
    extracted_netlist(DFXTP, tmp_path)
    after = _kit_state()
    print(f"{len(after[2])} entries in {KIT_MAG}, {len(after[0])} .ext files under PDK_ROOT")

    assert after == before
    assert not after[0]


def test_folder_is_fresh(tmp_path):
    stale = tmp_path / "magic" / DFXTP / "stale.ext"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")

    extracted_netlist(DFXTP, tmp_path)
    assert not stale.exists()


def test_extract_cells(tmp_path, capsys):
    netlists = extract_cells([DFXTP, DLCLKP], tmp_path)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))

    assert [netlist.cell for netlist in netlists] == [DFXTP, DLCLKP]
    assert len(lines) == 2
    for line, netlist in zip(lines, netlists):
        assert line.startswith(f"{netlist.cell}: {len(netlist.devices)} devices, "
                               f"{netlist.total_capacitance_ff:.3f} fF")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(NetlistError, match=re.escape("sky130_fd_sc_hd__nocell_1 has no layout in the kit")):
        extracted_netlist("sky130_fd_sc_hd__nocell_1", tmp_path)
    assert not (tmp_path / "netlists").exists()
    assert not (tmp_path / "magic").exists()


def test_unknown_kit_fails_extraction(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        extracted_netlist(DFXTP, tmp_path, kit_name="nokit")


@pytest.mark.parametrize("body, message", [
    (None, "magic is not on PATH"),
    ("exit 3", "Magic failed on sky130_fd_sc_hd__dfxtp_1 with exit code 3, see"),
    ("exit 0", "Magic wrote no netlist for sky130_fd_sc_hd__dfxtp_1, see"),
    (f"echo '* empty' > {DFXTP}.sp", f"{DFXTP} is not defined in"),
    (f"printf '.subckt {DFXTP} CLK D VGND VNB VPB VPWR Q\\n.ends\\n' > {DFXTP}.sp",
     f"Magic extracted no devices from {DFXTP}"),
])
def test_failed_magic_run_fails(tmp_path, monkeypatch, body, message):
    # Leave an earlier extraction in place, which must not survive
    earlier = tmp_path / "netlists" / "extracted" / f"{DFXTP}.sp"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("* earlier\n")
    bin_folder = tmp_path / "bin"
    if body is None:
        bin_folder.mkdir()
    else:
        _fake_magic(bin_folder, body)
    monkeypatch.setenv("PATH", str(bin_folder))
    print(f"magic stand-in {body!r}: expecting {message!r}")

    with pytest.raises(NetlistError, match=re.escape(message)):
        extracted_netlist(DFXTP, tmp_path)
    assert not earlier.exists()


def test_equal_inventories_pass(tmp_path):
    plain = plain_netlist(DFXTP, tmp_path)
    shuffled = tuple(replace(device, name=f"Y{index}", drain_area_um2=0.1, drain_perimeter_um=1.0,
                             source_area_um2=0.1, source_perimeter_um=1.0)
                     for index, device in enumerate(reversed(plain.devices)))

    compare_devices(plain, replace(plain, source="extracted", devices=shuffled))


def test_unequal_inventories_fail(tmp_path):
    plain = plain_netlist(DFXTP, tmp_path)
    first = plain.devices[0]
    wider = replace(first, width_um=0.84)
    kind = f"{first.model} W=0.42 L=0.15"
    cases = {
        "only in plain": (plain.devices[1:], f"only in plain: 1 x {kind}\n  only in extracted: none"),
        "only in extracted": (plain.devices + (replace(first, name="X24"),),
                              f"only in plain: none\n  only in extracted: 1 x {kind}"),
        "W differs": ((wider,) + plain.devices[1:],
                      f"only in plain: 1 x {kind}\n  only in extracted: 1 x {first.model} W=0.84 L=0.15"),
    }

    for name, (devices, message) in cases.items():
        print(f"{name}: expecting {message!r}")
        extracted = replace(plain, source="extracted", devices=devices)
        with pytest.raises(NetlistError, match=re.escape(message)):
            compare_devices(plain, extracted)
        with pytest.raises(NetlistError):
            compare_devices(extracted, plain)


def test_counts_are_listed(tmp_path):
    plain = plain_netlist(DFXTP, tmp_path)
    hvt = [device for device in plain.devices if device.model == "sky130_fd_pr__pfet_01v8_hvt"
           and device.width_um == 0.42]
    extracted = replace(plain, devices=tuple(device for device in plain.devices if device not in hvt[:3]))

    with pytest.raises(NetlistError, match=re.escape("only in plain: 3 x sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15")):
        compare_devices(plain, extracted)


def test_port_order_fails(tmp_path):
    plain = plain_netlist(DFXTP, tmp_path)
    swapped = ("D", "CLK") + plain.ports[2:]

    with pytest.raises(NetlistError, match="ports of .* differ"):
        compare_devices(plain, replace(plain, source="extracted", ports=swapped))


@pytest.mark.parametrize("name, femtofarads", [
    ("C0", 0.31086),
    ("C1", 1500.0),
    ("C2", 2000.0),
    ("C3", 3.0),
    ("C4", 0.0),
    ("C5", 4.0),
    ("C6", 0.25),
])
def test_capacitor_suffixes(name, femtofarads):
    netlist = read_netlist(CASES / "extracted.sp", INV, "extracted")
    capacitors = {capacitor.name: capacitor for capacitor in netlist.capacitors}
    print(f"{name}: {capacitors[name].capacitance_ff} fF")

    assert capacitors[name].capacitance_ff == pytest.approx(femtofarads, rel=1e-12)


def test_extracted_case_reads():
    netlist = read_netlist(CASES / "extracted.sp", INV, "extracted")
    pull_down, pull_up = netlist.devices

    assert (pull_down.width_um, pull_down.length_um) == (0.65, 0.15)
    assert (pull_down.drain_area_um2, pull_down.drain_perimeter_um) == (0.169, 1.82)
    assert (pull_up.source_area_um2, pull_up.source_perimeter_um) == (0.0, 0.0)
    assert netlist.total_capacitance_ff == pytest.approx(0.31086 + 1500 + 2000 + 3 + 0 + 4 + 0.25)


@pytest.mark.parametrize("name, message", [
    ("bad_capacitor.sp", "bad_capacitor.sp:6: cannot read 'C1 A 0.2f', expected Cname node node value"),
    ("resistor.sp", "resistor.sp:5: cannot read 'R0 A a_27_47# 12.5'"),
    ("bad_diffusion.sp", "bad_diffusion.sp:3: 'X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 w=0.65 l=0.15'"
                         " needs all of ad= pd= as= ps= or none"),
    ("negative_capacitor.sp", "negative_capacitor.sp:5: 'C0 A Y -0.31086f' has a negative value"),
])
def test_garbled_extraction_fails(name, message):
    print(f"{name}: expecting {message!r}")

    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(CASES / name, INV, "extracted")
