"""Placement of measured figures in the Liberty model"""

from types import SimpleNamespace

import pytest

from onsetcontour import cells, characterise


def header():
    return SimpleNamespace(constraint_template="vio_3_3_1", constraint_index_1=(0.01, 0.5), constraint_index_2=(0.02, 0.6, 1.5),
                           delay_template="del_1_7_7", delay_index_1=(0.01, 0.1), delay_index_2=(0.0005, 0.002),
                           time_scale=1e-9, cap_scale=1e-12)


def search(edge, clock, data, setup_ps, hold_ps, pin="D", state=cells.ALONE[0]):
    task = SimpleNamespace(pin=pin, edge=edge, clock_slew=clock, data_slew=data, state=state)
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
    with pytest.raises(ValueError, match="no rise search at 0.01/0.02"):
        characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dfxtp_1"), "D", searches()[1:])


def two_states(setup_first, hold_first):
    """sdfxtp_1 D searches in both side states, each state larger on one side only."""
    first, second = cells.cell("sky130_fd_sc_hd__sdfxtp_1").constrained_pin("D").states
    found = []
    for base in searches():
        task = base.task
        setup_ps, hold_ps = base.setup.limit * 1e12, base.hold.limit * 1e12
        found.append(search(task.edge, task.clock_slew, task.data_slew, setup_ps + setup_first, hold_ps + hold_first, state=first))
        found.append(search(task.edge, task.clock_slew, task.data_slew, setup_ps, hold_ps, state=second))
    return found


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("setup_first, hold_first", [(3.0, -2.0), (-3.0, 2.0)])
def test_side_states_give_the_larger_setup_and_hold_apart(order, setup_first, hold_first):
    print(f"side states: setup {setup_first:+g} ps and hold {hold_first:+g} ps in the first state, searches in order {order}")
    timings = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__sdfxtp_1"), "D", two_states(setup_first, hold_first)[::order])
    setup, hold = timings
    assert setup.when == hold.when == "!SCE"
    assert flat(setup.tables["rise_constraint"])[0] == pytest.approx((100 + max(setup_first, 0)) / 1000)
    assert flat(hold.tables["fall_constraint"])[0] == pytest.approx((-100.5 + max(hold_first, 0)) / 1000)


def test_a_missing_side_state_is_an_error():
    print("side states: a search missing in one state is an error, not a pick from the other")
    found = [entry for entry in two_states(1.0, 1.0) if not (entry.task.state.label == "SCE low, SCD high" and entry.task.edge == "fall")]
    with pytest.raises(ValueError, match="SCE low, SCD high"):
        characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__sdfxtp_1"), "D", found)


def test_latch_constraints_fall_with_its_enable():
    print("constraints: the latch's groups are setup_falling and hold_falling on GATE")
    setup, hold = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dlxtp_1"), "D", searches())
    assert (setup.timing_type, hold.timing_type) == ("setup_falling", "hold_falling")
    assert setup.related_pin == hold.related_pin == "GATE"
    assert setup.when is None


def standing_search():
    state = cells.cell("sky130_fd_sc_hd__dlclkp_2").constrained_pin("GATE").states[0]
    task = SimpleNamespace(cell="sky130_fd_sc_hd__dlclkp_2", pin="GATE", edge="fall", state=state, outcome="low", standing=True,
                           clock_slew=0.01, data_slew=0.01, load=0.5e-15)
    side = lambda limit_ps, edge_ps, excursion: SimpleNamespace(limit=limit_ps * 1e-12, edge=edge_ps * 1e-12, delay_min=0.007,
                                                                delay_max=excursion, last_capture=(limit_ps - 0.5) * 1e-12,
                                                                last_capture_delay=0.5)
    return SimpleNamespace(task=task, d_inf=0.00726, setup=side(111.5, 111.75, 0.0082), hold=side(-37.25, -37.0, 0.0175),
                           transients=65)


def test_standing_results_hold_excursions_not_delays(tmp_path):
    print("results: a standing output writes blank delays and its excursions in mV, and reads them back in volts")
    path = characterise.write_results(tmp_path / "gate.csv", [standing_search()], "a test")
    row = characterise.read_results(path)[("GATE", "fall", 0.01, 0.01, "alone")]
    assert row["d_inf_ps"] is None and row["setup_dmax_ps"] is None and row["hold_last_capture_delay_ps"] is None
    assert row["excursion_inf_mv"] == pytest.approx(0.00726)
    assert row["hold_excursion_max_mv"] == pytest.approx(0.0175)
    assert row["s_inf_ps"] == pytest.approx(111.5e-12)

    print("results: a delay written into a standing row, or a garbled number, is refused")
    text = path.read_text()
    lines = text.splitlines()
    fields = lines[-1].split(",")
    fields[8] = "80.00"
    path.write_text("\n".join(lines[:-1] + [",".join(fields)]) + "\n")
    with pytest.raises(ValueError, match="must be blank"):
        characterise.read_results(path)
    fields[8] = ""
    fields[9] = "fast"
    path.write_text("\n".join(lines[:-1] + [",".join(fields)]) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        characterise.read_results(path)
