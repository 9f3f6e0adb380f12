"""Second opinion on device tables"""

import fcntl
from pathlib import Path

import numpy as np
import pytest

from onsetcontour.devices.sweep import DeviceKey, tables_for
from onsetcontour.devices.table import DeviceTable
from onsetcontour.kit import corner as open_corner
from onsetcontour.kit import kit as open_kit
from test_second_opinion import measured, printed, simulate, within

DEVICE = DeviceKey("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
CORNER = "tt_025C_1v80"
BUILD = Path(__file__).resolve().parent.parent / "build"

GATE_VOLTS = 1.5
LOAD_OHMS = 2000.0
# Vgs and Vbs sit on grid lines and only Vds falls between two, 50 mV apart. Linear interpolation
# there errs by at most an eighth of the second difference, which the test prints and holds to a
# tenth of this bound. 2% leaves room for that and ngspice's own tolerances, yet fails a slip of
# one grid step in Vgs (about 8% at this point).
CURRENT_BOUND = 0.02

RAMP_LOW = 0.90
RAMP_HIGH = 0.95
DRAIN_VOLTS = 0.9
LEAD_NS = 0.5
RAMP_NS = 1.0
HOLD_NS = 2.0
SETTLE_NS = 1.5
STEP_NS = 0.001
# The hand figure is the mean of Cgg over 0.90 to 0.95 V, while the table gives its value at
# 0.925 V interpolated on a 0.1 V grid. Cgg rises about 1% over the step, so the two agree far
# better than 3%, which allows for the curvature between grid lines and fails any wrong terminal.
CAPACITANCE_BOUND = 0.03
# Leakage and unsettled charge may add at most this fraction to the charge of a ramp
RESIDUE_BOUND = 1e-3


def device_values(conditions):
    return {"model": DEVICE.model, "width": f"{DEVICE.width_um:g}", "length": f"{DEVICE.length_um:g}",
            "models": open_kit("sky130hd").models, "process": conditions.process, "temp": f"{conditions.temp:g}"}


def interpolation_error(table, vgs, vds, vbs):
    """Largest error of linear interpolation in Vds around a point, from the table's own second differences (A)."""
    axis = table.current_grid.axes[1]
    low = int(np.searchsorted(axis, vds, side="right")) - 1
    lines = axis[max(low - 1, 0):low + 3]
    return float(np.abs(np.diff(table.current(vgs, lines, vbs), 2)).max()) / 8


@pytest.fixture(scope="module")
def table():
    print(f"\nbuilding or reusing the tables of {DEVICE.label} at {CORNER} under {BUILD / 'devices'}")

    # Build under a lock, because xdist workers share build/ and two sweeps of one device would write the same run
    # folder. A worker that waits reuses the tables that the first one wrote.
    BUILD.mkdir(exist_ok=True)
    with open(BUILD / "devices.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        paths = tables_for([DEVICE], open_corner(CORNER), BUILD)
    return DeviceTable(paths[DEVICE])


# Drain current

@pytest.mark.spice
def test_drain_current(tmp_path, table):
    conditions = open_corner(CORNER)
    supply = conditions.vdd
    print(f"simulating the operating point with the gate at {GATE_VOLTS:g} V and the drain fed from "
          f"{supply:g} V through {LOAD_OHMS:g} Ohm")
    values = printed(simulate("device_drain_current.sp", tmp_path / "current", device_values(conditions) | {
        "supply": f"{supply:g}", "gate": f"{GATE_VOLTS:g}", "load": f"{LOAD_OHMS:g}"}), 0)
    drain_voltage = measured(values, ("drain_voltage",))
    assert 0.0 < drain_voltage < supply, f"the drain sits at {drain_voltage:g} V, outside the supply"

    # Compare the hand figure with the table
    by_hand = (supply - drain_voltage) / LOAD_OHMS
    from_table = float(table.current(GATE_VOLTS, drain_voltage, 0.0))
    error = from_table / by_hand - 1
    grid_error = interpolation_error(table, GATE_VOLTS, drain_voltage, 0.0) / by_hand
    print(f"  Vd {drain_voltage:.6f} V, Id by hand {by_hand * 1e6:.4f} uA, from the table {from_table * 1e6:.4f} uA "
          f"({100 * error:+.4f} %)")
    print(f"  interpolation error of the 50 mV grid here at most {100 * grid_error:.4f} %, "
          f"bound {100 * CURRENT_BOUND:g} %")
    assert grid_error <= CURRENT_BOUND / 10, \
        f"the grid alone may err by {100 * grid_error:.3f} %, too close to the {100 * CURRENT_BOUND:g} % bound"
    assert within(from_table, by_hand, CURRENT_BOUND), \
        f"the table gives {from_table * 1e6:.4f} uA, {100 * error:+.3f} % from {by_hand * 1e6:.4f} uA by hand"

    # Read the table with drain and source exchanged. The device is symmetric, so this must give the
    # same current, and a drain-source swap of the table itself cannot show here.
    swapped = -float(table.current(GATE_VOLTS - drain_voltage, -drain_voltage, -drain_voltage))
    print(f"  with drain and source exchanged {swapped * 1e6:.4f} uA ({100 * (swapped / by_hand - 1):+.4f} %)")
    assert within(swapped, by_hand, CURRENT_BOUND), \
        f"the reverse half of the table gives {swapped * 1e6:.4f} uA against {by_hand * 1e6:.4f} uA by hand"

    # Check that the bound fails the usual slips
    slips = {
        "unit slip (x1000)": from_table * 1e3,
        "unit slip (/1000)": from_table / 1e3,
        "current into the source": -swapped,
        "Vgs one grid step low": float(table.current(GATE_VOLTS - 0.05, drain_voltage, 0.0)),
        "Vgs one grid step high": float(table.current(GATE_VOLTS + 0.05, drain_voltage, 0.0)),
        "Vgs and Vds exchanged": float(table.current(drain_voltage, GATE_VOLTS, 0.0)),
    }
    for name, value in slips.items():
        print(f"  {name}: {value * 1e6:.4f} uA ({100 * (value / by_hand - 1):+.2f} %)")
        assert not within(value, by_hand, CURRENT_BOUND), f"the {100 * CURRENT_BOUND:g} % bound passes a {name}"


# Gate capacitance

@pytest.mark.spice
def test_gate_capacitance(tmp_path, table):
    conditions = open_corner(CORNER)
    step = RAMP_HIGH - RAMP_LOW
    rise = LEAD_NS
    fall = rise + RAMP_NS + HOLD_NS
    stop = fall + RAMP_NS + HOLD_NS
    ramp = [(0.0, RAMP_LOW), (rise, RAMP_LOW), (rise + RAMP_NS, RAMP_HIGH),
            (fall, RAMP_HIGH), (fall + RAMP_NS, RAMP_LOW)]
    print(f"simulating the gate ramping {RAMP_LOW:g} to {RAMP_HIGH:g} V in {RAMP_NS:g} ns and back, "
          f"drain at {DRAIN_VOLTS:g} V")
    values = printed(simulate("device_gate_charge.sp", tmp_path / "charge", device_values(conditions) | {
        "ramp": " ".join(f"{time:g}n {volts:g}" for time, volts in ramp), "drain": f"{DRAIN_VOLTS:g}",
        "step": f"{STEP_NS:g}n", "stop": f"{stop:g}n",
        "rise_from": f"{rise - LEAD_NS / 2:g}n", "rise_to": f"{rise + RAMP_NS + SETTLE_NS:g}n",
        "fall_from": f"{fall - LEAD_NS / 2:g}n", "fall_to": f"{fall + RAMP_NS + SETTLE_NS:g}n"}), 0)
    rise_charge = measured(values, ("rise_charge",))
    fall_charge = measured(values, ("fall_charge",))

    # Check the sign of the source current. ngspice gives the current into the + terminal through
    # the source, so the source that charges the gate reads negative.
    print(f"  integral of i(vgate): {rise_charge:.6e} C over the rise, {fall_charge:.6e} C over the fall")
    assert rise_charge < 0, f"the gate source took in {rise_charge:g} C while it raised the gate"
    assert fall_charge > 0, f"the gate source gave out {-fall_charge:g} C while it lowered the gate"
    assert within(-fall_charge, rise_charge, 0.01), "the fall does not return the charge of the rise"

    # Check that leakage and settling add nothing
    for name in ("rise", "fall"):
        residue = measured(values, (f"{name}_residue",)) * (RAMP_NS + SETTLE_NS + LEAD_NS / 2) * 1e-9
        assert abs(residue) <= RESIDUE_BOUND * abs(rise_charge), \
            f"the gate current left after the {name} could carry {residue:g} C over the window"

    # Compare the hand figure with the table
    charge = -rise_charge
    by_hand = charge / step
    middle = (RAMP_LOW + RAMP_HIGH) / 2
    from_table = float(table.capacitances(middle, DRAIN_VOLTS, 0.0)[0])
    ends = [float(table.capacitances(volts, DRAIN_VOLTS, 0.0)[0]) for volts in (RAMP_LOW, RAMP_HIGH)]
    error = from_table / by_hand - 1
    print(f"  dQ {charge * 1e18:.4f} aC over {step * 1e3:g} mV, C by hand {by_hand * 1e15:.5f} fF, "
          f"from the table {from_table * 1e15:.5f} fF ({100 * error:+.4f} %), bound {100 * CAPACITANCE_BOUND:g} %")
    print(f"  table Cgg {ends[0] * 1e15:.5f} fF at {RAMP_LOW:g} V and {ends[1] * 1e15:.5f} fF at {RAMP_HIGH:g} V "
          f"({100 * (ends[1] / ends[0] - 1):+.2f} % over the step)")
    assert within(from_table, by_hand, CAPACITANCE_BOUND), \
        f"the table gives {from_table * 1e15:.5f} fF, {100 * error:+.3f} % from {by_hand * 1e15:.5f} fF by hand"

    # Check that the bound fails the usual slips
    slips = {
        "pF read as fF (x1000)": from_table * 1e3,
        "fF read as pF (/1000)": from_table / 1e3,
        "ngspice's sign kept": rise_charge / step,
        "source column read": float(table.capacitances(middle, DRAIN_VOLTS, 0.0)[2]),
    }
    for name, value in slips.items():
        print(f"  {name}: {value * 1e15:.5f} fF ({100 * (value / by_hand - 1):+.2f} %)")
        assert not within(value, by_hand, CAPACITANCE_BOUND), \
            f"the {100 * CAPACITANCE_BOUND:g} % bound passes a {name}"


# Output parsing

def test_missing_values_fail():
    print("\nchecking that a missing, empty or unparsed value fails")
    values = printed("@drain_voltage 1.55\n@rise_charge\n@fall_charge -1.2e-17x\n@end\n", 0)
    assert measured(values, ("drain_voltage",)) == 1.55
    for name in ("rise_charge", "fall_charge", "rise_residue"):
        with pytest.raises(AssertionError, match="printed no value"):
            measured(values, (name,))
