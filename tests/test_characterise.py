"""Placement of measured figures in the Liberty model"""

from types import SimpleNamespace

import pytest

from onsetcontour import cells, characterise


def header():
    return SimpleNamespace(constraint_template="vio_3_3_1", constraint_index_1=(0.01, 0.5), constraint_index_2=(0.02, 0.6, 1.5),
                           delay_template="del_1_7_7", delay_index_1=(0.01, 0.1), delay_index_2=(0.0005, 0.002),
                           time_scale=1e-9, cap_scale=1e-12)


def search(edge, clock, data, setup_ps, hold_ps):
    task = SimpleNamespace(pin="D", edge=edge, clock_slew=clock, data_slew=data)
    return SimpleNamespace(task=task, setup=SimpleNamespace(limit=setup_ps * 1e-12), hold=SimpleNamespace(limit=hold_ps * 1e-12))


def searches():
    """Every figure differs: hundreds digit for the edge, tens for the clock slew, units for the data slew."""
    found = []
    for edge, base in (("rise", 100), ("fall", 200)):
        for row, clock in enumerate((0.01, 0.5)):
            for column, data in enumerate((0.02, 0.6, 1.5)):
                found.append(search(edge, clock, data, base + 10 * row + column, -(base + 10 * row + column + 0.5)))
    return found


def flat(table):
    assert len(table.values) == len(table.index_1) and all(len(row) == len(table.index_2) for row in table.values)
    return [value for row in table.values for value in row]


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_edges_map_to_constraint_tables(order):
    print("constraints: a rising pulse gives setup rise_constraint and hold fall_constraint")
    timings = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dfxtp_1"), "D", searches()[::order])
    setup, hold = timings
    assert (setup.timing_type, hold.timing_type) == ("setup_rising", "hold_rising")
    assert setup.related_pin == hold.related_pin == "CLK"
    assert flat(setup.tables["rise_constraint"]) == pytest.approx([0.100, 0.101, 0.102, 0.110, 0.111, 0.112])
    assert flat(setup.tables["fall_constraint"]) == pytest.approx([0.200, 0.201, 0.202, 0.210, 0.211, 0.212])
    assert flat(hold.tables["fall_constraint"]) == pytest.approx([-0.1005, -0.1015, -0.1025, -0.1105, -0.1115, -0.1125])
    assert flat(hold.tables["rise_constraint"]) == pytest.approx([-0.2005, -0.2015, -0.2025, -0.2105, -0.2115, -0.2125])
    table = setup.tables["rise_constraint"]
    assert (table.index_1, table.index_2) == ([0.01, 0.5], [0.02, 0.6, 1.5])


def test_missing_slew_pair_is_an_error():
    print("constraints: a slew pair with no search is an error")
    with pytest.raises(KeyError):
        characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dfxtp_1"), "D", searches()[1:])
