"""Constraint index of each job"""

from types import SimpleNamespace

import pytest

from onsetcontour import slews

CELL = "sky130_fd_sc_hd__dfxtp_1"


def header(corner="tt_025C_1v80"):
    return SimpleNamespace(corner=corner, constraint_template="constraint_3_0_1_1", constraint_index_1=(0.01, 0.5, 1.5),
                           constraint_index_2=(0.01, 0.5, 1.5))


@pytest.fixture
def added(monkeypatch):
    table = {}
    monkeypatch.setattr(slews, "ADDED", table)
    return table


def test_added_points_join_the_kit_points_in_order(added):
    print("constraint index: added data slews sorted in among the kit's, the clock axis left as the kit's")
    added[(CELL, "tt_025C_1v80", "plain")] = {"index_2": (0.866, 0.0707)}
    assert slews.constraint_index(header(), CELL, "plain") == ((0.01, 0.5, 1.5), (0.01, 0.0707, 0.5, 0.866, 1.5))
    assert slews.constraint_index(header(), CELL, "extracted") == ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    assert slews.constraint_index(header("ss_n40C_1v60"), CELL, "plain") == ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))


@pytest.mark.parametrize("points, message", [
    ({"index_2": (0.5,)}, "already the kit's"),
    ({"index_2": (1.5 + 1e-6,)}, "outside"),
    ({"index_1": (0.01 - 1e-6,)}, "outside"),
    ({"index_2": (0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1)}, "at most 8"),
    ({"index_3": (0.1,)}, "unknown constraint axis"),
])
def test_wrong_added_points_are_refused(added, points, message):
    print(f"constraint index: {points} is refused ({message})")
    added[(CELL, "tt_025C_1v80", "plain")] = points
    with pytest.raises(ValueError, match=message):
        slews.constraint_index(header(), CELL, "plain")


def test_eight_added_points_are_the_most_allowed(added):
    print("constraint index: eight added points on one axis are accepted")
    added[(CELL, "tt_025C_1v80", "plain")] = {"index_2": (0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09)}
    assert len(slews.constraint_index(header(), CELL, "plain")[1]) == 11


def test_kit_pairs_and_templates():
    print("kit pairs: only points of the kit's own index; template: the kit's for its own index, the project's otherwise")
    assert slews.is_kit_pair(header(), 0.5, 1.5)
    assert not slews.is_kit_pair(header(), 0.5, 0.866)
    assert not slews.is_kit_pair(header(), 0.0707, 0.5)
    assert slews.template(header(), (0.01, 0.5, 1.5), (0.01, 0.5, 1.5)) == "constraint_3_0_1_1"
    assert slews.template(header(), (0.01, 0.5, 1.5), (0.01, 0.0707, 0.5, 1.5)) == "onsetcontour_constraint_3x4"


def test_rule_splits_each_missing_data_interval_at_its_geometric_mean():
    print("rule: a miss in data interval 0 gives 0.0707, one in interval 1 gives 0.866, whichever clock interval holds it")
    assert slews.split(0.01, 0.5) == 0.0707
    assert slews.split(0.5, 1.5) == 0.866
    assert slews.next_points((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), [(1, 1), (0, 0), (1, 0)]) == (0.0707, 0.866)
    assert slews.next_points((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), [(0, 1)]) == (0.866,)
    assert slews.next_points((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), []) == ()
    with pytest.raises(ValueError, match="no unseen pair"):
        slews.next_points((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), [(2, 0)])


def test_rule_splits_clock_intervals_on_index_1():
    print("rule: on index_1 the misses split the clock intervals that hold them, whichever data interval holds them")
    clocks, datas = (0.01, 0.5, 1.5), (0.02, 0.08, 0.5)
    misses = [(1, 0), (0, 1), (1, 1)]
    assert slews.next_points(clocks, datas, misses, axis="index_1") == (0.0707, 0.866)
    assert slews.next_points(clocks, datas, misses) == (0.04, 0.2)
    assert slews.next_points(clocks, datas, [(1, 0)], axis="index_1") == (0.866,)
    assert slews.next_points(clocks, datas, [(1, 0)], axis="index_2") == (0.04,)
    assert slews.next_points(clocks, datas, [], axis="index_1") == ()
    with pytest.raises(ValueError, match="no unseen pair"):
        slews.next_points(clocks, datas, [(0, 2)], axis="index_1")


@pytest.mark.parametrize("axis", ["index_3", "clock", "", None])
def test_rule_refuses_an_unknown_axis(axis):
    print(f"rule: axis {axis!r} is refused")
    with pytest.raises(ValueError, match="unknown constraint axis"):
        slews.next_points((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), [(0, 0)], axis=axis)


@pytest.mark.parametrize("setup, hold, axis", [
    (7.60e-12, -5.11e-12, "index_1"), (-5.11e-12, 7.60e-12, "index_1"),
    (2.04e-12, 2.19e-12, "index_2"), (-2.19e-12, -2.04e-12, "index_2"),
    (3.0e-12, 0.0, "index_1"), (0.0, -3.0e-12, "index_1"),
    (3.0e-12, 0.01e-12, "index_2"), (0.01e-12, -3.0e-12, "index_1")])
def test_equal_slack_miss_splits_the_axis_its_error_names(setup, hold, axis):
    print(f"rule: read setup {setup * 1e12:+.2f} ps and hold {hold * 1e12:+.2f} ps off the equal-slack point split {axis}")
    assert slews.split_axis(setup, hold) == axis


@pytest.mark.parametrize("setup, hold", [(float("nan"), 1e-12), (1e-12, float("inf")), (float("-inf"), float("nan"))])
def test_an_error_that_is_not_finite_names_no_axis(setup, hold):
    print(f"rule: errors ({setup}, {hold}) are refused, never an axis")
    with pytest.raises(ValueError, match="no axis"):
        slews.split_axis(setup, hold)
