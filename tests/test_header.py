"""Shipped Liberty header tests"""

from pathlib import Path

import pytest

from onsetcontour.header import HeaderError, read_header
from onsetcontour.kit import KitError

CASES = Path(__file__).parent / "cases" / "header"
DELAY_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
DELAY_LOADS = (0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058)


def test_typical_corner():
    print("\nreading tt_025C_1v80 header and dfxtp_1 tables")
    header = read_header("sky130hd", "tt_025C_1v80")
    assert header.corner == "tt_025C_1v80"
    assert header.borrowed_from is None
    assert header.source.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"

    print("checking units")
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.time_scale == pytest.approx(1e-9)
    assert header.cap_scale == pytest.approx(1e-12)

    print("checking thresholds and derate")
    assert header.input_threshold == (50.0, 50.0)
    assert header.output_threshold == (50.0, 50.0)
    assert header.slew_lower == (20.0, 20.0)
    assert header.slew_upper == (80.0, 80.0)
    assert header.slew_derate == 1.0

    print("checking operating conditions")
    assert (header.voltage, header.temperature, header.process) == (1.8, 25.0, 1.0)
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)

    print("checking driver waveform")
    assert header.driver_waveform_name == "ramp"
    assert header.driver_model == "ramp"
    assert header.driver_shares == (0.0, 0.5, 1.0)
    assert len(header.driver_times) == len(header.driver_slews)
    assert header.driver_times[0][-1] == pytest.approx(header.ramp(header.driver_slews[0]), abs=1e-8)

    print("checking constraint and delay indices")
    assert header.constraint_index_1 == (0.01, 0.5, 1.5)
    assert header.constraint_index_2 == (0.01, 0.5, 1.5)
    assert header.delay_index_1 == DELAY_SLEWS
    assert header.delay_index_2 == DELAY_LOADS
    assert header.degrade_pct == 10.0

    print("checking ramp of a 10 ps slew")
    assert abs(header.ramp(0.01) - 0.01 / 0.6) < 1e-12
    assert abs(header.ramp(0.01, "fall") - 0.01 / 0.6) < 1e-12


def test_borrowed_corner():
    print("\nreading ss_125C_1v60, which borrows ss_100C_1v60")
    header = read_header("sky130hd", "ss_125C_1v60")
    assert header.corner == "ss_125C_1v60"
    assert header.borrowed_from == "ss_100C_1v60"
    assert header.source.name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert header.library == "sky130_fd_sc_hd__ss_100C_1v60"
    assert header.temperature == 100.0
    assert header.voltage == 1.6
    assert header.degrade_pct == 10.0


def test_small_library():
    print("\nreading tests/cases/header/good.lib")
    header = read_header("sky130hd", "tt_025C_1v80", path=CASES / "good.lib")
    assert header.library == "casework_tt"
    assert header.time_scale == pytest.approx(1e-12)
    assert header.cap_scale == pytest.approx(1e-15)
    assert header.input_threshold == (55.0, 45.0)
    assert header.output_threshold == (52.0, 48.0)
    assert header.temperature == 30.0
    assert header.constraint_template == "setup_2x2"
    assert header.constraint_index_2 == (25.0, 650.0)
    assert header.delay_template == "delay_2x3"
    assert header.delay_index_2 == (0.4, 9.0, 140.0)
    assert header.driver_times == ((0.0, 20.0, 40.0), (0.0, 400.0, 800.0))
    assert header.degrade_pct == 12.5

    print("checking ramp with unequal rise and fall thresholds")
    assert header.ramp(100.0) == pytest.approx(100.0 * 0.5 / 0.8)
    assert header.ramp(100.0, "fall") == pytest.approx(100.0 * 0.5 / 0.5)
    with pytest.raises(ValueError):
        header.ramp(100.0, "both")


def test_unknown_kit():
    print("\nunknown kit nokit")
    with pytest.raises(KitError, match="nokit"):
        read_header("nokit", "tt_025C_1v80")


def test_unknown_corner():
    print("\nunknown corner tt_000C_0v00")
    with pytest.raises(HeaderError, match="unknown corner 'tt_000C_0v00'"):
        read_header("sky130hd", "tt_000C_0v00")


@pytest.mark.parametrize("name, cell, message", [
    ("absent.lib", None, "Liberty file is missing"),
    ("garbled.lib", None, "library header does not parse"),
    ("no_slew_derate.lib", None, "attribute slew_derate_from_library is missing"),
    ("good.lib", "sky130_fd_sc_hd__dfrtp_1", "cell sky130_fd_sc_hd__dfrtp_1 is not in the file"),
    ("flat_slew.lib", None, "slew thresholds for fall must satisfy 0 <= lower < upper <= 100, found 25 and 25"),
    ("open_cell.lib", None, "has no closing brace"),
    ("degrade_split.lib", None, "violation_delay_degrade_pct disagrees"),
])
def test_bad_input(name, cell, message):
    print(f"\n{name}: expecting '{message}'")
    options = {"cell": cell} if cell else {}
    with pytest.raises(HeaderError) as caught:
        read_header("sky130hd", "tt_025C_1v80", path=CASES / name, **options)
    assert message in str(caught.value)
    assert name in str(caught.value)
