"""Plain netlist tests"""

import hashlib
import re
from pathlib import Path

import pytest

from onsetcontour.kit import KitError
from onsetcontour.netlist import NetlistError, plain_netlist, read_netlist

CASES = Path(__file__).parent / "cases" / "netlist"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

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
