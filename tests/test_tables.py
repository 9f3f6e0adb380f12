"""Judging of delay table and capacitance sessions, and the results file"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, kit, tables
from onsetcontour.spice import SpiceError


def header(derate=1.0):
    return SimpleNamespace(slew_derate=derate)


def row_task(loads=(0.5e-15, 1.3e-15)):
    netlist = SimpleNamespace(path=None, ports=(), source="case")
    return tables.RowTask("sky130_fd_sc_hd__dfxtp_1", 0.01, loads, kit.corner("tt_025C_1v80"), header(), netlist)


def tab(k, load, rise_at, fall_at):
    # rise crosses 20% and 80% 10 ps apart, fall crosses 80% then 20% 8 ps apart
    return f"@tab {k} {load} {rise_at} {rise_at - 5e-12} {rise_at + 5e-12} {fall_at} {fall_at - 4e-12} {fall_at + 4e-12}"


def test_row_measures_from_the_clock_crossings():
    print("row: delays from each clock's threshold crossing, transitions from the slew thresholds")
    text = "\n".join([tab(0, 5e-16, 5.2e-9, 9.18e-9), tab(1, 1.3e-15, 5.21e-9, 9.19e-9), "@end"])
    row = tables.row_judge(row_task(), text, [5.0e-9, 9.0e-9])
    assert row.cell_rise == pytest.approx([200e-12, 210e-12])
    assert row.cell_fall == pytest.approx([180e-12, 190e-12])
    assert row.rise_transition == pytest.approx([10e-12, 10e-12])
    assert row.fall_transition == pytest.approx([8e-12, 8e-12])


def test_row_divides_by_the_derate():
    print("row: a slew derate of 0.5 doubles the Liberty transition")
    task = row_task((0.5e-15,))
    task = tables.RowTask(task.cell, task.clock_slew, task.loads, task.corner, header(0.5), task.netlist)
    row = tables.row_judge(task, tab(0, 5e-16, 5.2e-9, 9.18e-9) + "\n@end\n", [5.0e-9, 9.0e-9])
    assert row.rise_transition == pytest.approx([20e-12])


def test_row_refuses_sentinels_and_missing_lines():
    print("row: a sentinel, a missing line, a wrong load and no @end are errors")
    with pytest.raises(SpiceError, match="measure failed"):
        tables.row_judge(row_task(), "\n".join([tab(0, 5e-16, 5.2e-9, 9.18e-9), "@tab 1 1.3e-15 -999 -999 -999 -999 -999 -999", "@end"]), [5e-9, 9e-9])
    with pytest.raises(SpiceError, match="1 table lines for 2 loads"):
        tables.row_judge(row_task(), tab(0, 5e-16, 5.2e-9, 9.18e-9) + "\n@end\n", [5e-9, 9e-9])
    with pytest.raises(SpiceError, match="where"):
        tables.row_judge(row_task(), "\n".join([tab(0, 5e-16, 5.2e-9, 9.18e-9), tab(1, 2e-15, 5.2e-9, 9.18e-9), "@end"]), [5e-9, 9e-9])
    with pytest.raises(SpiceError, match="no @end"):
        tables.row_judge(row_task(), tab(0, 5e-16, 5.2e-9, 9.18e-9) + "\n", [5e-9, 9e-9])


def capacitance_task():
    netlist = SimpleNamespace(path=None, ports=(), source="case")
    return tables.CapacitanceTask("sky130_fd_sc_hd__dfxtp_1", kit.corner("tt_025C_1v80"), None, netlist)


def test_capacitance_is_charge_over_swing():
    print("capacitance: 1.8 fC drawn over 1.8 V is 1 fF")
    found = tables.capacitance_judge(capacitance_task(), "@cap -1.8e-15 1.9e-15 -2.7e-15 2.7e-15\n@end\n")
    assert found.pins["D"] == pytest.approx((1e-15, 1.9e-15 / 1.8))
    assert found.pins["CLK"] == pytest.approx((1.5e-15, 1.5e-15))


def test_capacitance_refuses_wrong_signs_and_sentinels():
    print("capacitance: a charge of the wrong sign or a sentinel is an error")
    with pytest.raises(SpiceError, match="wrong sign"):
        tables.capacitance_judge(capacitance_task(), "@cap 1.8e-15 1.9e-15 -2.7e-15 2.7e-15\n@end\n")
    with pytest.raises(SpiceError, match="measure failed"):
        tables.capacitance_judge(capacitance_task(), "@cap -999 1.9e-15 -2.7e-15 2.7e-15\n@end\n")


def test_results_file_refuses_other_columns(tmp_path):
    print("results: a file with other columns is refused")
    path = tmp_path / "cell.csv"
    path.write_text("# made elsewhere\ncell,pin,data_edge\nx,D,rise\n")
    with pytest.raises(ValueError, match="columns"):
        characterise.read_results(path)


def test_results_file_reads_back(tmp_path):
    print("results: a committed results file reads back in seconds")
    committed = Path(__file__).parent.parent / "results" / "plain" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.csv"
    if not committed.exists():
        pytest.fail(f"{committed} is missing")
    rows = characterise.read_results(committed)
    assert len(rows) == 18
    first = rows[("D", "rise", 0.01, 0.01)]
    assert 100e-12 < first["d_inf_ps"] < 400e-12
    assert first["s_inf_ps"] < first["setup_window_ps"]
