"""Bilinear table lookup and unseen pairs"""

import math

import pytest

from onsetcontour.interpolate import InterpolationError, bilinear, unseen_pairs

INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.01, 0.5, 1.5]

# Every corner differs, and no plane or saddle fits the whole table
ROWS = [[10.0, 40.0, 70.0],
        [20.0, 55.0, 100.0],
        [35.0, 61.0, 140.0]]


def by_hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    """Interpolate along index_2 on both rows, then along index_1."""
    low = q00 + (q01 - q00) * (y - y0) / (y1 - y0)
    high = q10 + (q11 - q10) * (y - y0) / (y1 - y0)
    return low + (high - low) * (x - x0) / (x1 - x0)


def test_off_grid_in_both_axes_in_the_first_cell():
    print("bilinear: (0.2, 0.3) against a hand calculation on the first cell")
    expected = by_hand(0.01, 0.5, 0.01, 0.5, 10.0, 20.0, 40.0, 55.0, 0.2, 0.3)
    assert bilinear(INDEX_1, INDEX_2, ROWS, 0.2, 0.3) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(10.0 + 10.0 * 0.19 / 0.49 + 30.0 * 0.29 / 0.49 + 5.0 * 0.19 * 0.29 / 0.49 ** 2)


def test_off_grid_in_the_last_interval_of_both_axes():
    print("bilinear: (1.2, 0.9) in the last interval of both axes")
    expected = by_hand(0.5, 1.5, 0.5, 1.5, 55.0, 61.0, 100.0, 140.0, 1.2, 0.9)
    assert bilinear(INDEX_1, INDEX_2, ROWS, 1.2, 0.9) == pytest.approx(expected, abs=1e-12)


def test_mixed_intervals_follow_each_axis():
    print("bilinear: (0.3, 1.0) lies in the first interval of index_1 and the last of index_2")
    expected = by_hand(0.01, 0.5, 0.5, 1.5, 40.0, 55.0, 70.0, 100.0, 0.3, 1.0)
    assert bilinear(INDEX_1, INDEX_2, ROWS, 0.3, 1.0) == pytest.approx(expected, abs=1e-12)


def test_grid_lines_and_points():
    print("bilinear: exact at every grid point, and linear along an inner and the last grid line")
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, ROWS, x, y) == pytest.approx(ROWS[i][j], abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, ROWS, 0.5, 1.0) == pytest.approx(55.0 + 45.0 * 0.5, abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, ROWS, 1.5, 0.25) == pytest.approx(35.0 + 26.0 * 0.24 / 0.49, abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, ROWS, 1.0, 1.5) == pytest.approx(100.0 + 40.0 * 0.5, abs=1e-12)


def test_axes_swapped_read_another_value():
    print("bilinear: the transposed table read at the same point differs, so a swap of the axes shows")
    transposed = [list(column) for column in zip(*ROWS)]
    assert abs(bilinear(INDEX_1, INDEX_2, ROWS, 0.2, 0.9) - bilinear(INDEX_1, INDEX_2, transposed, 0.2, 0.9)) > 1.0


@pytest.mark.parametrize("x, y, axis", [(1.5 + 1e-9, 0.5, "index_1"), (0.01 - 1e-9, 0.5, "index_1"),
                                        (0.5, 1.5 + 1e-9, "index_2"), (0.5, 0.01 - 1e-9, "index_2")])
def test_just_outside_the_grid_is_refused(x, y, axis):
    print(f"bilinear: ({x!r}, {y!r}) lies just outside the grid on {axis} and is refused")
    with pytest.raises(InterpolationError, match=f"{axis} .* outside the grid"):
        bilinear(INDEX_1, INDEX_2, ROWS, x, y, "case")


@pytest.mark.parametrize("index_1, index_2, rows, message", [
    ([0.01, 0.5, 0.5], INDEX_2, ROWS, "does not rise strictly"),
    ([0.5, 0.01, 1.5], INDEX_2, ROWS, "does not rise strictly"),
    ([0.01], INDEX_2, ROWS[:1], "two points or more"),
    (INDEX_1, INDEX_2, ROWS[:2], "not 3 rows of 3"),
    (INDEX_1, INDEX_2, [ROWS[0], ROWS[1][:2], ROWS[2]], "not 3 rows of 3"),
    (INDEX_1, INDEX_2, [ROWS[0], [20.0, math.nan, 100.0], ROWS[2]], "not finite"),
    (INDEX_1, [0.01, math.inf, 1.5], ROWS, "not finite"),
])
def test_garbled_table_is_refused(index_1, index_2, rows, message):
    print(f"bilinear: a garbled table is refused ({message})")
    with pytest.raises(InterpolationError, match=message):
        bilinear(index_1, index_2, rows, 0.5, 0.5, "case")


def test_unseen_pairs_are_geometric_means_of_every_interval():
    print("unseen pairs: one per interval in both axes, the last intervals included")
    pairs = unseen_pairs([0.01, 0.5, 1.5], [0.01, 0.0707, 0.5])
    assert [(i, j) for i, j, _, _ in pairs] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert pairs[3][2:] == pytest.approx((math.sqrt(0.75), math.sqrt(0.0707 * 0.5)))
    assert pairs[0][2:] == pytest.approx((math.sqrt(0.005), math.sqrt(0.000707)))
    with pytest.raises(InterpolationError, match="above zero"):
        unseen_pairs([0.0, 0.5], [0.01, 0.5])
