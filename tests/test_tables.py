"""Judging of delay table and capacitance sessions, and the results file"""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, kit, tables
from onsetcontour.spice import SpiceError

DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
LOADS = (0.5e-15, 1.3e-15)


class Header(SimpleNamespace):

    def ramp(self, slew, edge="rise"):
        return slew * self.slew_derate / 0.6


def header(derate=1.0, slews=(0.01, 0.1), loads=(0.0005, 0.0013)):
    return Header(slew_derate=derate, input_threshold=(50.0, 50.0), output_threshold=(50.0, 50.0), slew_lower=(20.0, 20.0),
                  slew_upper=(80.0, 80.0), constraint_index_2=(0.01, 0.5, 1.5), delay_template="del_1_7_7",
                  delay_index_1=slews, delay_index_2=loads, time_scale=1e-9, cap_scale=1e-12, time_unit="1ns")


def row_task(cell=DFXTP, related="CLK", state="d", loads=LOADS, derate=1.0):
    netlist = SimpleNamespace(path=None, ports=(), source="case")
    return tables.RowTask(cell, related, state, 0.01, loads, kit.corner("tt_025C_1v80"), header(derate), netlist)


def edge(kind, at, start=None, settled=None, spread=10e-12):
    """Start, settled, threshold crossing and slew crossings of one output edge at 1.8 V."""
    rises = kind == "rise"
    start = (0.01 if rises else 1.79) if start is None else start
    settled = (1.79 if rises else 0.01) if settled is None else settled
    return f"{start} {settled} {at} {at - spread / 2} {at + spread / 2}"


def tab(k, load, *edges):
    return f"@tab {k} {load} " + " ".join(edges)


def flop_line(k, load, rise_at, fall_at, **levels):
    return tab(k, load, edge("rise", rise_at, **levels.get("rise", {})), edge("fall", fall_at, spread=8e-12, **levels.get("fall", {})))


FLOP = [tables.Measure("rise", 5.0e-9, 8e-12, 9e-9), tables.Measure("fall", 9.0e-9, 8e-12, 13e-9)]


# Row sessions

def test_row_measures_from_the_related_crossings():
    print("row: delays from each related threshold crossing, transitions from the slew thresholds")
    text = "\n".join([flop_line(0, 5e-16, 5.2e-9, 9.18e-9), flop_line(1, 1.3e-15, 5.21e-9, 9.19e-9), "@end"])
    row = tables.row_judge(row_task(), text, FLOP)
    assert (row.cell, row.related, row.state) == (DFXTP, "CLK", "d")
    assert row.tables["cell_rise"] == pytest.approx([200e-12, 210e-12])
    assert row.tables["cell_fall"] == pytest.approx([180e-12, 190e-12])
    assert row.tables["rise_transition"] == pytest.approx([10e-12, 10e-12])
    assert row.tables["fall_transition"] == pytest.approx([8e-12, 8e-12])


def test_row_divides_by_the_derate():
    print("row: a slew derate of 0.5 doubles the Liberty transition")
    row = tables.row_judge(row_task(loads=(0.5e-15,), derate=0.5), flop_line(0, 5e-16, 5.2e-9, 9.18e-9) + "\n@end\n", FLOP)
    assert row.tables["rise_transition"] == pytest.approx([20e-12])


def test_clear_row_has_fall_tables_only():
    print("row: RESET_B to Q times one falling output edge")
    measures = [tables.Measure("fall", 30e-9, 8e-12, 40e-9)]
    text = tab(0, 5e-16, edge("fall", 30.21e-9)) + "\n" + tab(1, 1.3e-15, edge("fall", 30.25e-9)) + "\n@end\n"
    row = tables.row_judge(row_task(DFRTP, "RESET_B", "clk-low"), text, measures)
    assert sorted(row.tables) == ["cell_fall", "fall_transition"]
    assert row.tables["cell_fall"] == pytest.approx([210e-12, 250e-12])


def test_row_refuses_sentinels_and_missing_lines():
    print("row: a sentinel, a missing line, a wrong load, a short line and no @end are errors")
    good = flop_line(0, 5e-16, 5.2e-9, 9.18e-9)
    with pytest.raises(SpiceError, match="measure failed"):
        tables.row_judge(row_task(), "\n".join([good, "@tab 1 1.3e-15 " + " ".join(["-999"] * 10), "@end"]), FLOP)
    with pytest.raises(SpiceError, match="1 table lines for 2 loads"):
        tables.row_judge(row_task(), good + "\n@end\n", FLOP)
    with pytest.raises(SpiceError, match="where"):
        tables.row_judge(row_task(), "\n".join([good, flop_line(1, 2e-15, 5.2e-9, 9.18e-9), "@end"]), FLOP)
    with pytest.raises(SpiceError, match="no @end"):
        tables.row_judge(row_task(), good + "\n", FLOP)
    with pytest.raises(SpiceError, match="11 values where 12"):
        tables.row_judge(row_task(loads=(0.5e-15,)), good.rsplit(" ", 1)[0] + "\n@end\n", FLOP)
    with pytest.raises(SpiceError, match="unreadable"):
        tables.row_judge(row_task(loads=(0.5e-15,)), good.replace("5.2e-09", "failed", 1) + "\n@end\n", FLOP)


def test_row_refuses_a_delay_that_is_not_positive():
    print("row: an output crossing at or before the related crossing is an error")
    with pytest.raises(SpiceError, match="not positive"):
        tables.row_judge(row_task(loads=(0.5e-15,)), flop_line(0, 5e-16, 5.0e-9, 9.18e-9) + "\n@end\n", FLOP)
    with pytest.raises(SpiceError, match="not positive"):
        tables.row_judge(row_task(loads=(0.5e-15,)), flop_line(0, 5e-16, 4.9e-9, 9.18e-9) + "\n@end\n", FLOP)


@pytest.mark.parametrize("kind, where, volts, passes", [
    ("rise", "start", 0.17, True), ("rise", "start", 0.19, False),
    ("rise", "settled", 1.63, True), ("rise", "settled", 1.61, False),
    ("fall", "start", 1.63, True), ("fall", "start", 1.61, False),
    ("fall", "settled", 0.17, True), ("fall", "settled", 0.19, False),
])
def test_row_output_must_go_rail_to_rail(kind, where, volts, passes):
    print(f"row: {kind} {where} at {volts} V {'passes' if passes else 'fails'} the 10% rail band")
    text = flop_line(0, 5e-16, 5.2e-9, 9.18e-9, **{kind: {where: volts}}) + "\n@end\n"
    if passes:
        tables.row_judge(row_task(loads=(0.5e-15,)), text, FLOP)
    else:
        with pytest.raises(SpiceError, match="not rail to rail"):
            tables.row_judge(row_task(loads=(0.5e-15,)), text, FLOP)


# Stimulus

def test_every_task_has_its_own_name():
    print("tasks: one session per arc, side state and slew, each with its own name")
    counts = {}
    names = set()
    for cell in tables.ARCS:
        found = tables.row_tasks(cell, kit.corner("tt_025C_1v80"), header(), SimpleNamespace(source="case"))
        counts[cell.split("__")[-1]] = len(found)
        names |= {task.name for task in found}
        assert all(task.loads == pytest.approx(LOADS) for task in found)
    assert counts == {"dfxtp_1": 2, "dfrtp_4": 10, "sdfxtp_1": 8, "edfxtp_1": 2, "dlxtp_1": 4, "dlclkp_2": 2}
    assert len(names) == sum(counts.values())


def levels(signals, pin):
    start, events = signals[pin]
    return start, len(events)


def tried(arc):
    return [(state.key, dict(state.levels), state.mover, state.clock) for state in arc.states]


def test_clock_to_q_of_the_scan_flop_tries_both_levels_of_the_free_data():
    print("states: sdfxtp_1 CLK to Q tries SCD low and high under SCE low, and D low and high under SCE high")
    arc, = tables.arcs(SDFXTP)
    assert tried(arc) == [("sce-low", {"SCE": 0, "SCD": 0}, "D", None),
                          ("sce-low-scd-high", {"SCE": 0, "SCD": 1}, "D", None),
                          ("sce-high", {"SCE": 1, "D": 0}, "SCD", None),
                          ("sce-high-d-high", {"SCE": 1, "D": 1}, "SCD", None)]


def test_clear_of_the_reset_flop_tries_both_levels_of_clock_and_data():
    print("states: dfrtp_4 RESET_B to Q tries CLK low and high, each with D high and with D low")
    clock, clear = tables.arcs(DFRTP)
    assert tried(clock) == [("reset_b-high", {"RESET_B": 1}, "D", None)]
    assert tried(clear) == [("clk-low", {"D": 1}, None, 0), ("clk-high", {"D": 1}, None, 1),
                            ("clk-low-d-low", {}, "D", 0), ("clk-high-d-low", {}, "D", 1)]


def test_other_arcs_keep_their_states():
    print("states: the single-state arcs of dfxtp_1, edfxtp_1, dlxtp_1 and dlclkp_2 are unchanged")
    found = {(cell.split("__")[-1], arc.related): [key for key, *_ in tried(arc)]
             for cell in (DFXTP, "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2")
             for arc in tables.arcs(cell)}
    assert found == {("dfxtp_1", "CLK"): ["d"], ("edfxtp_1", "CLK"): ["de-high"], ("dlxtp_1", "D"): ["gate-high"],
                     ("dlxtp_1", "GATE"): ["d"], ("dlclkp_2", "CLK"): ["gate-high"]}


@pytest.mark.parametrize("state", ["sce-low-scd-high", "sce-high-d-high"])
def test_scan_flop_holds_the_free_data_high(state):
    print(f"stimulus: {state} holds the unselected data input high while the selected one moves")
    signals, _, _ = tables.stimulus(row_task(SDFXTP, "CLK", state))
    mover, held = ("D", "SCD") if state.startswith("sce-low") else ("SCD", "D")
    assert levels(signals, mover) == (0, 2)
    assert signals[held] == (1, [])
    assert signals["SCE"] == (int(state.startswith("sce-high")), [])


def test_flop_stimulus_captures_zero_one_zero():
    print("stimulus: the clock rises three times and the mover rises then falls between captures")
    signals, measures, end = tables.stimulus(row_task(SDFXTP, "CLK", "sce-high"))
    assert levels(signals, "CLK") == (0, 5)
    assert levels(signals, "SCD") == (0, 2)
    assert (signals["SCE"], signals["D"]) == ((1, []), (0, []))
    assert [measure.edge for measure in measures] == ["rise", "fall"]
    assert all(measure.reference < measure.settle < end for measure in measures)


@pytest.mark.parametrize("state, clock_edges", [("clk-low", 2), ("clk-high", 1)])
def test_clear_stimulus_leaves_the_clock_at_the_state_level(state, clock_edges):
    print(f"stimulus: {state} leaves CLK after {clock_edges} edges, then RESET_B falls with D high")
    signals, measures, end = tables.stimulus(row_task(DFRTP, "RESET_B", state))
    assert levels(signals, "CLK") == (0, clock_edges)
    assert levels(signals, "RESET_B") == (1, 1)
    assert signals["D"] == (1, [])
    assert [measure.edge for measure in measures] == ["fall"]
    assert measures[0].reference == signals["RESET_B"][1][0][0]


@pytest.mark.parametrize("state, clock_edges", [("clk-low-d-low", 2), ("clk-high-d-low", 1)])
def test_clear_stimulus_drops_d_between_capture_and_clear(state, clock_edges):
    print(f"stimulus: {state} captures D high, drops D once CLK has settled, then RESET_B falls")
    signals, measures, _ = tables.stimulus(row_task(DFRTP, "RESET_B", state))
    assert levels(signals, "CLK") == (0, clock_edges)
    assert levels(signals, "D") == (1, 1)
    (drop, ramp, lead), = signals["D"][1]
    clock_settled = max(time - edge_lead + edge_ramp for time, edge_ramp, edge_lead in signals["CLK"][1])
    (clear, clear_ramp, clear_lead), = signals["RESET_B"][1]
    assert clock_settled < drop - lead
    assert drop - lead + ramp < clear - clear_lead
    assert measures[0].reference == clear


def test_combinational_stimulus_times_the_second_pulse():
    print("stimulus: D pulses twice with GATE high, and its second pulse is timed")
    signals, measures, _ = tables.stimulus(row_task("sky130_fd_sc_hd__dlxtp_1", "D", "gate-high"))
    pulses = [time for time, _, _ in signals["D"][1]]
    assert signals["GATE"] == (1, [])
    assert [measure.reference for measure in measures] == pulses[2:]


def test_unknown_state_is_refused():
    print("stimulus: a side state the arc does not list is an error")
    with pytest.raises(ValueError, match="no side state"):
        tables.stimulus(row_task(DFRTP, "RESET_B", "clk-sideways"))
    with pytest.raises(ValueError, match="no delay arc from D"):
        tables.stimulus(row_task(DFXTP, "D", "d"))


def test_badly_described_states_are_refused(monkeypatch):
    print("stimulus: a clock-to-Q state with no mover, or a mover that also holds, is an error")
    arc = tables.ARCS[DFXTP][0]
    monkeypatch.setitem(tables.ARCS, DFXTP, (tables.Arc("CLK", "rising_edge", "non_unate", "edge", (tables.State("d", "D"),)),))
    with pytest.raises(ValueError, match="no input sets up"):
        tables.stimulus(row_task())
    monkeypatch.setitem(tables.ARCS, DFXTP, (tables.Arc("CLK", "rising_edge", "non_unate", "edge", (tables.State("d", "D", (("D", 1),), "D"),)),))
    with pytest.raises(ValueError, match="D both moves and holds"):
        tables.stimulus(row_task())
    monkeypatch.setitem(tables.ARCS, DFXTP, (arc,))
    tables.stimulus(row_task())


def test_deck_sets_every_measure_to_the_sentinel(tmp_path):
    print("deck: each measured value is set to the sentinel before the transient and printed after it")
    from onsetcontour.netlist import plain_netlist
    netlist = plain_netlist(DFRTP, tmp_path / "build")
    task = tables.RowTask(DFRTP, "RESET_B", "clk-high", 0.01, LOADS, kit.corner("tt_025C_1v80"), header(), netlist)
    deck, measures = tables.row_deck(task)
    loop = deck.text.split("while", 1)[1]
    before, after = loop.split("  tran ", 1)
    measured = re.findall(r"meas tran (\w+)", after)
    assert measured == ["fall_start", "fall_settled", "fall_delay", "fall_first", "fall_second"]
    assert re.findall(r"let (\w+) = -999", before) == measured
    assert re.search(r"@tab \$&k \$&c " + " ".join(rf"\$&{name}" for name in measured) + '"', after)
    assert "xdut clk d reset_b 0 0 vpwr vpwr out sky130_fd_sc_hd__dfrtp_4" in deck.text


# Slowest side state

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_larger_delay_in_either_order(order):
    print("slowest: the larger delay wins whichever state comes first, and brings its own transition")
    candidates = dict(list({"low": (200e-12, 30e-12), "high": (201e-12, 10e-12)}.items())[::order])
    assert tables.slowest(candidates) == ("high", 201e-12, 10e-12)
    candidates = dict(list({"low": (201e-12, 30e-12), "high": (200e-12, 10e-12)}.items())[::order])
    assert tables.slowest(candidates) == ("low", 201e-12, 30e-12)


def test_slowest_keeps_the_first_of_equal_delays():
    print("slowest: of two equal delays the first state is kept, with its transition")
    assert tables.slowest({"low": (200e-12, 30e-12), "high": (200e-12, 10e-12)}) == ("low", 200e-12, 30e-12)


def test_slowest_refuses_no_states():
    print("slowest: nothing to choose from is an error")
    with pytest.raises(ValueError, match="no side state"):
        tables.slowest({})


def row(cell, related, state, slew, **values):
    return tables.Row(f"{related}-{state}-{slew:g}", cell, related, state, slew, LOADS, {name: list(pair) for name, pair in values.items()})


def sdfxtp_rows():
    """Each side state is slower in one entry, with a transition of its own."""
    found = []
    for slew in (0.01, 0.1):
        found.append(row(SDFXTP, "CLK", "sce-low", slew, cell_rise=(200e-12, 300e-12), rise_transition=(11e-12, 12e-12),
                         cell_fall=(150e-12, 250e-12), fall_transition=(21e-12, 22e-12)))
        found.append(row(SDFXTP, "CLK", "sce-low-scd-high", slew, cell_rise=(199e-12, 301e-12), rise_transition=(15e-12, 16e-12),
                         cell_fall=(149e-12, 249e-12), fall_transition=(25e-12, 26e-12)))
        found.append(row(SDFXTP, "CLK", "sce-high", slew, cell_rise=(201e-12, 299e-12), rise_transition=(13e-12, 14e-12),
                         cell_fall=(149e-12, 249e-12), fall_transition=(23e-12, 24e-12)))
        found.append(row(SDFXTP, "CLK", "sce-high-d-high", slew, cell_rise=(198e-12, 298e-12), rise_transition=(17e-12, 18e-12),
                         cell_fall=(151e-12, 248e-12), fall_transition=(27e-12, 28e-12)))
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_timings_take_each_entry_from_the_slowest_state(order):
    print("timings: each entry and its transition come from the slowest of the four side states, whatever the row order")
    found = tables.timings(SDFXTP, header(), sdfxtp_rows()[::order])
    timing, = found["Q"]
    assert (timing.related_pin, timing.timing_type, timing.timing_sense) == ("CLK", "rising_edge", "non_unate")
    assert timing.tables["cell_rise"].values[0] == pytest.approx([0.201, 0.301])
    assert timing.tables["rise_transition"].values[0] == pytest.approx([0.013, 0.016])
    assert timing.tables["cell_fall"].values[1] == pytest.approx([0.151, 0.250])
    assert timing.tables["fall_transition"].values[1] == pytest.approx([0.027, 0.022])
    table = timing.tables["cell_rise"]
    assert (table.template, table.index_1, table.index_2) == ("del_1_7_7", [0.01, 0.1], [0.0005, 0.0013])


def test_timings_of_the_reset_flop():
    print("timings: dfrtp_4 has CLK to Q in four tables and RESET_B to Q as a clear in two")
    rows = []
    for slew in (0.01, 0.1):
        rows.append(row(DFRTP, "CLK", "reset_b-high", slew, cell_rise=(2e-10, 3e-10), rise_transition=(1e-11, 2e-11),
                        cell_fall=(2e-10, 3e-10), fall_transition=(1e-11, 2e-11)))
        rows.append(row(DFRTP, "RESET_B", "clk-low", slew, cell_fall=(2e-10, 4e-10), fall_transition=(3e-11, 4e-11)))
        rows.append(row(DFRTP, "RESET_B", "clk-high", slew, cell_fall=(2.1e-10, 3.9e-10), fall_transition=(5e-11, 6e-11)))
        rows.append(row(DFRTP, "RESET_B", "clk-low-d-low", slew, cell_fall=(2.05e-10, 4.1e-10), fall_transition=(7e-11, 8e-11)))
        rows.append(row(DFRTP, "RESET_B", "clk-high-d-low", slew, cell_fall=(1.9e-10, 3.8e-10), fall_transition=(9e-11, 1e-10)))
    clock, clear = tables.timings(DFRTP, header(), rows)["Q"]
    assert (clear.related_pin, clear.timing_type, clear.timing_sense) == ("RESET_B", "clear", "positive_unate")
    assert sorted(clear.tables) == ["cell_fall", "fall_transition"]
    assert clear.tables["cell_fall"].values[0] == pytest.approx([0.21, 0.41])
    assert clear.tables["fall_transition"].values[0] == pytest.approx([0.05, 0.08])
    reversed_clock, reversed_clear = tables.timings(DFRTP, header(), rows[::-1])["Q"]
    assert reversed_clear.tables["cell_fall"].values[1] == pytest.approx([0.21, 0.41])
    assert reversed_clear.tables["fall_transition"].values[1] == pytest.approx([0.05, 0.08])
    assert sorted(clock.tables) == sorted(tables.DELAY_TABLES)


def test_timings_refuse_missing_and_foreign_rows():
    print("timings: a missing state, a missing slew, a second copy, another cell's row or other loads are errors")
    rows = sdfxtp_rows()
    with pytest.raises(ValueError, match="no row for CLK sce-high-d-high at slew 0.1"):
        tables.timings(SDFXTP, header(), rows[:7])
    with pytest.raises(ValueError, match="no row for CLK sce-low, sce-low-scd-high, sce-high, sce-high-d-high at slew 0.1"):
        tables.timings(SDFXTP, header(), rows[:4])
    with pytest.raises(ValueError, match="two rows"):
        tables.timings(SDFXTP, header(), rows + rows[:1])
    with pytest.raises(ValueError, match="belongs to"):
        tables.timings(DFXTP, header(), rows)
    with pytest.raises(ValueError, match="other loads"):
        tables.timings(SDFXTP, header(loads=(0.0005, 0.0014)), rows)
    with pytest.raises(ValueError, match="no side state"):
        tables.timings(SDFXTP, header(), rows + [row(SDFXTP, "CLK", "sce-sideways", 0.01)])
    short = rows[:7] + [row(SDFXTP, "CLK", "sce-high-d-high", 0.1, cell_rise=(1e-10, 2e-10))]
    with pytest.raises(ValueError, match="lacks"):
        tables.timings(SDFXTP, header(), short)


# Pin capacitance

def capacitance_task(cell=DFXTP):
    netlist = SimpleNamespace(path=None, ports=(), source="case")
    return tables.CapacitanceTask(cell, kit.corner("tt_025C_1v80"), None, netlist)


def test_capacitance_is_charge_over_swing():
    print("capacitance: 1.8 fC drawn over 1.8 V is 1 fF")
    found = tables.capacitance_judge(capacitance_task(), "@cap -1.8e-15 1.9e-15 -2.7e-15 2.7e-15\n@end\n")
    assert found.pins["D"] == pytest.approx((1e-15, 1.9e-15 / 1.8))
    assert found.pins["CLK"] == pytest.approx((1.5e-15, 1.5e-15))


def test_capacitance_of_every_input():
    print("capacitance: dfrtp_4 gives D, RESET_B and CLK, in the order they are pulsed")
    found = tables.capacitance_judge(capacitance_task(DFRTP), "@cap -1.8e-15 1.8e-15 -3.6e-15 3.6e-15 -5.4e-15 5.4e-15\n@end\n")
    assert list(found.pins) == ["CLK", "D", "RESET_B"]
    assert found.pins["D"] == pytest.approx((1e-15, 1e-15))
    assert found.pins["RESET_B"] == pytest.approx((2e-15, 2e-15))
    assert found.pins["CLK"] == pytest.approx((3e-15, 3e-15))


def test_capacitance_refuses_wrong_signs_and_sentinels():
    print("capacitance: a charge of the wrong sign, a sentinel, a garbled value or a missing pin is an error")
    with pytest.raises(SpiceError, match="wrong sign"):
        tables.capacitance_judge(capacitance_task(), "@cap 1.8e-15 1.9e-15 -2.7e-15 2.7e-15\n@end\n")
    with pytest.raises(SpiceError, match="wrong sign"):
        tables.capacitance_judge(capacitance_task(), "@cap -1.8e-15 1.9e-15 -2.7e-15 -2.7e-15\n@end\n")
    with pytest.raises(SpiceError, match="measure failed"):
        tables.capacitance_judge(capacitance_task(), "@cap -999 1.9e-15 -2.7e-15 2.7e-15\n@end\n")
    with pytest.raises(SpiceError, match="unreadable"):
        tables.capacitance_judge(capacitance_task(), "@cap -1.8e-15 1.9e-15 failed 2.7e-15\n@end\n")
    with pytest.raises(SpiceError, match="4 charges for the 3 pins"):
        tables.capacitance_judge(capacitance_task(DFRTP), "@cap -1.8e-15 1.9e-15 -2.7e-15 2.7e-15\n@end\n")


def test_capacitance_pulses_a_resting_high_pin_low_first(tmp_path):
    print("capacitance: RESET_B rests high, so it falls first while every other pin rests")
    from onsetcontour.netlist import plain_netlist
    netlist = plain_netlist(DFRTP, tmp_path / "build")
    task = tables.CapacitanceTask(DFRTP, kit.corner("tt_025C_1v80"), header(), netlist)
    text = tables.capacitance_deck(task).text
    assert re.search(r"^vreset_b reset_b 0 pwl\(0 1\.8 \S+ 1\.8 \S+ 0 \S+ 0 \S+ 1\.8\)$", text, re.M)
    assert re.findall(r"meas tran (\w+)", text) == ["d_rise", "d_fall", "reset_b_fall", "reset_b_rise", "clk_rise", "clk_fall"]
    assert "@cap $&d_rise $&d_fall $&reset_b_rise $&reset_b_fall $&clk_rise $&clk_fall" in text


# Results file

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
    first = rows[("D", "rise", 0.01, 0.01, "alone")]
    assert 100e-12 < first["d_inf_ps"] < 400e-12
    assert first["s_inf_ps"] < first["setup_window_ps"]
