"""Placement of measured figures in the Liberty model"""

import dataclasses
import math
from types import SimpleNamespace

import pytest

from onsetcontour import cells, characterise
from onsetcontour.characterise import ContourPoint

# Offset of a 30 ps crossing along each axis of the 45 degree ray
STEP = 30.0 * math.cos(math.radians(45))


def header():
    return SimpleNamespace(constraint_template="vio_3_3_1", constraint_index_1=(0.01, 0.5), constraint_index_2=(0.02, 0.6, 1.5),
                           delay_template="del_1_7_7", delay_index_1=(0.01, 0.1), delay_index_2=(0.0005, 0.002),
                           time_scale=1e-9, cap_scale=1e-12)


KIT = ((0.01, 0.5), (0.02, 0.6, 1.5))
KIT_PAIR = SimpleNamespace(constraint_index_1=(0.01, 0.5), constraint_index_2=(0.01, 0.5))


def equal_slack(edge, clock, data, origin_ps, radius_ps, state="alone", pin="D"):
    """A 45 degree crossing radius_ps out from origin_ps."""
    step = radius_ps * math.cos(math.radians(45))
    return ContourPoint(pin, edge, state, clock, data, 45.0, None, (origin_ps[0] * 1e-12, origin_ps[1] * 1e-12), "crossing",
                        radius_ps * 1e-12, (origin_ps[0] + step) * 1e-12, (origin_ps[1] + step) * 1e-12)


def keyed(points):
    """Points keyed as read_contour keys them."""
    return {(point.pin, point.edge, point.clock, point.data, point.state, round(point.angle, 3), None): point for point in points}


def figures():
    """Every figure differs: hundreds digit for the edge, tens for the clock slew, units for the data slew."""
    for edge, base in (("rise", 100), ("fall", 200)):
        for row, clock in enumerate((0.01, 0.5)):
            for column, data in enumerate((0.02, 0.6, 1.5)):
                yield edge, clock, data, base + 10 * row + column


def contour():
    """Crossings 30 ps out at setup = figure and hold = -(figure + 0.5) ps."""
    return keyed(equal_slack(edge, clock, data, (figure - STEP, -(figure + 0.5) - STEP), 30.0) for edge, clock, data, figure in figures())


def flat(table):
    assert len(table.values) == len(table.index_1) and all(len(row) == len(table.index_2) for row in table.values)
    return [value for row in table.values for value in row]


def test_pulse_edges_map_to_constraint_tables():
    print("constraints: a rising pulse gives setup rise_constraint and hold fall_constraint, a falling pulse the other two")
    setup, hold = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dfxtp_1"), "D", contour(), KIT)
    assert (setup.timing_type, hold.timing_type) == ("setup_rising", "hold_rising")
    assert setup.related_pin == hold.related_pin == "CLK"
    assert flat(setup.tables["rise_constraint"]) == pytest.approx([0.100, 0.101, 0.102, 0.110, 0.111, 0.112])
    assert flat(setup.tables["fall_constraint"]) == pytest.approx([0.200, 0.201, 0.202, 0.210, 0.211, 0.212])
    assert flat(hold.tables["fall_constraint"]) == pytest.approx([-0.1005, -0.1015, -0.1025, -0.1105, -0.1115, -0.1125])
    assert flat(hold.tables["rise_constraint"]) == pytest.approx([-0.2005, -0.2015, -0.2025, -0.2105, -0.2115, -0.2125])
    table = setup.tables["rise_constraint"]
    assert (table.index_1, table.index_2) == ([0.01, 0.5], [0.02, 0.6, 1.5])


def test_other_rays_do_not_reach_the_tables():
    print("constraints: rays at other angles and a 45 degree ray at a fixed hold are passed over")
    found = contour()
    for point in list(found.values()):
        for angle, fixed in ((38.5714, None), (51.4286, None), (45.0, -100e-12)):
            other = dataclasses.replace(point, angle=angle, fixed_hold=fixed, setup=1e-9, hold=1e-9)
            found[(point.pin, point.edge, point.clock, point.data, point.state, round(angle, 3),
                   None if fixed is None else round(fixed * 1e12, 3))] = other
    setup, hold = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dfxtp_1"), "D", found, KIT)
    assert flat(setup.tables["rise_constraint"])[0] == pytest.approx(0.100)
    assert flat(hold.tables["rise_constraint"])[-1] == pytest.approx(-0.2125)


def test_missing_slew_pair_is_an_error():
    print("constraints: a slew pair with no 45 degree ray is an error")
    found = contour()
    del found[("D", "rise", 0.01, 0.02, "alone", 45.0, None)]
    with pytest.raises(ValueError, match="no rise 45 degree ray at 0.01/0.02 for alone"):
        characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dfxtp_1"), "D", found, KIT)


def two_states(first_radius, second_radius):
    """sdfxtp_1 D in both side states from one common origin per slew pair, each state crossing at its own radius."""
    first, second = cells.cell("sky130_fd_sc_hd__sdfxtp_1").constrained_pin("D").states
    found = {}
    for edge, clock, data, figure in figures():
        origin = (figure - 20.0, -(figure + 0.5) - 20.0)
        for state, radius in ((first, first_radius), (second, second_radius)):
            found |= keyed([equal_slack(edge, clock, data, origin, radius, state.label)])
    return found


@pytest.mark.parametrize("first_radius, second_radius", [(34.0, 30.0), (30.0, 34.0)])
def test_side_states_give_the_outermost_crossing(first_radius, second_radius):
    print(f"side states: radii {first_radius:g} and {second_radius:g} ps from a common origin give the larger")
    found = two_states(first_radius, second_radius)
    setup, hold = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__sdfxtp_1"), "D", found, KIT)
    assert setup.when == hold.when == "!SCE"
    step = max(first_radius, second_radius) * math.cos(math.radians(45))
    assert flat(setup.tables["rise_constraint"]) == pytest.approx([(figure - 20 + step) / 1000 for figure in (100, 101, 102, 110, 111, 112)])
    assert flat(hold.tables["fall_constraint"]) == pytest.approx([(-figure - 20.5 + step) / 1000 for figure in (100, 101, 102, 110, 111, 112)])
    assert flat(setup.tables["fall_constraint"])[0] == pytest.approx((200 - 20 + step) / 1000)
    assert flat(hold.tables["rise_constraint"])[0] == pytest.approx((-200 - 20.5 + step) / 1000)


def test_a_missing_side_state_is_an_error():
    print("side states: a 45 degree ray missing in one state is an error, not a pick from the other")
    found = {key: point for key, point in two_states(30.0, 34.0).items() if not (key[4] == "SCE low, SCD high" and key[1] == "fall")}
    with pytest.raises(ValueError, match="no fall 45 degree ray at 0.01/0.02 for SCE low, SCD high"):
        characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__sdfxtp_1"), "D", found, KIT)


def test_a_side_state_without_a_crossing_is_an_error():
    print("side states: a 45 degree ray with no crossing in one state is an error naming the entry")
    found = two_states(30.0, 34.0)
    key = ("D", "rise", 0.5, 0.6, "SCE low, SCD low", 45.0, None)
    found[key] = dataclasses.replace(found[key], status="none", radius=None, setup=None, hold=None)
    with pytest.raises(ValueError, match="rise at 0.5/0.6: no crossing in SCE low, SCD low"):
        characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__sdfxtp_1"), "D", found, KIT)


def test_latch_constraints_fall_with_its_enable():
    print("constraints: the latch's groups are setup_falling and hold_falling on GATE")
    setup, hold = characterise.constraints(header(), cells.cell("sky130_fd_sc_hd__dlxtp_1"), "D", contour(), KIT)
    assert (setup.timing_type, hold.timing_type) == ("setup_falling", "hold_falling")
    assert setup.related_pin == hold.related_pin == "GATE"
    assert setup.when is None
    assert flat(setup.tables["rise_constraint"])[0] == pytest.approx(0.100)
    assert flat(hold.tables["fall_constraint"])[0] == pytest.approx(-0.1005)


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


# Common origins of pins with several side states

EDFXTP = "sky130_fd_sc_hd__edfxtp_1"


def limits_result(state, setup_ps, hold_ps, origin=None):
    task = SimpleNamespace(pin="DE", edge="rise", clock_slew=0.01, data_slew=0.01, several_states=True, origin=origin,
                           name=f"edfxtp_1-DE-{state.label}", state=state)
    return SimpleNamespace(task=task, setup=SimpleNamespace(limit=setup_ps * 1e-12), hold=SimpleNamespace(limit=hold_ps * 1e-12))


def de_states():
    return cells.cell(EDFXTP).constrained_pin("DE").states


@pytest.mark.parametrize("order", [1, -1])
def test_common_origin_takes_the_larger_limits_apart(order):
    print("common origin: the larger s_inf from one state and the larger h_inf from the other, in both orders")
    first, second = de_states()
    group = [limits_result(first, 104.0, -70.0), limits_result(second, 96.0, -60.0)][::order]
    for result in group:
        result.task = dataclasses.replace(characterise.windows.Task(EDFXTP, "DE", "rise", 0.01, 0.01, None, KIT_PAIR, None, False,
                                                                    state=result.task.state),
                                          netlist=SimpleNamespace(source="case"))
    groups = characterise.common_rays(group, characterise.windows.CONTOUR)
    assert len(groups) == 2
    tasks = [task for members in groups for task in members]
    assert {task.origin for task in tasks} == {(104.0e-12, -60.0e-12)}
    assert {task.rays for task in tasks} == {characterise.windows.CONTOUR}


def test_added_pair_runs_the_equal_slack_ray_alone():
    print("rays: all seven at a pair of the kit's index, the 45 degree ray alone at an added pair, on either axis")
    contour, equal = characterise.windows.CONTOUR, characterise.windows.EQUAL_SLACK_RAY
    assert characterise.rays_at(KIT_PAIR, 0.01, 0.01, contour) == contour
    assert characterise.rays_at(KIT_PAIR, 0.01, 0.0707, contour) == equal
    assert characterise.rays_at(KIT_PAIR, 0.0707, 0.01, contour) == equal
    assert characterise.rays_at(KIT_PAIR, 0.0707, 0.0707, equal) == equal


def test_seeded_origin_that_matches_needs_no_second_session():
    print("common origin: a seeded origin equal to the larger limits runs no second session")
    first, second = de_states()
    origin = (104.0e-12, -60.0e-12)
    group = [limits_result(first, 104.0, -70.0, origin), limits_result(second, 96.0, -60.0, origin)]
    assert characterise.common_rays(group, characterise.windows.CONTOUR) == []


@pytest.mark.parametrize("shift", [(2e-16, 0.0), (0.0, -2e-16)])
def test_seeded_origin_just_off_the_larger_limits_is_an_error(shift):
    print(f"common origin: a seeded origin {shift} s off the larger limits is an error")
    first, second = de_states()
    origin = (104.0e-12 + shift[0], -60.0e-12 + shift[1])
    group = [limits_result(first, 104.0, -70.0, origin), limits_result(second, 96.0, -60.0, origin)]
    with pytest.raises(ValueError, match="run without --origins"):
        characterise.common_rays(group, characterise.windows.CONTOUR)


def test_seeded_origins_come_from_the_contour_file(tmp_path):
    print("common origin: seeds are read per pulse from the job's contour file, and a missing file seeds nothing")
    job = characterise.Job(EDFXTP, "tt_025C_1v80", "plain")
    assert characterise.seeded_origins(job, tmp_path) == {}
    assert characterise.seeded_origins(job, None) == {}
    folder = tmp_path / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    lines = ["# generated by a test", ",".join(characterise.CONTOUR_COLUMNS)]
    for angle, origin in ((45, "104.000000,-60.000000"), (6.42857142857, "104.000000,-60.000000")):
        lines.append(f"{EDFXTP},DE,rise,\"D high, Q low\",rise,0.01,0.01,{angle},,{origin},none,0.000,1.000,,,,6")
    (folder / f"{EDFXTP}.contour.csv").write_text("\n".join(lines) + "\n")
    assert characterise.seeded_origins(job, tmp_path) == {("DE", "rise", 0.01, 0.01): (104.0e-12, -60.0e-12)}

    # Two origins for one pulse
    lines[-1] = lines[-1].replace("104.000000,-60.000000", "104.000000,-61.000000")
    (folder / f"{EDFXTP}.contour.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="more than one origin"):
        characterise.seeded_origins(job, tmp_path)
