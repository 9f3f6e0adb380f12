"""Constraint slews of each job"""

import math

from .interpolate import unseen_pairs

AXES = ("index_1", "index_2")
MAX_ADDED = 8
DIGITS = 3

# Slews added to the kit's constraint index where unseen-point playback missed, round by round (doc/method.md,
# Constraint index). Rounds 1 and 2 split the kit's data intervals and then the lower of the new ones, round 3 each
# data interval that still held a miss, and round 4 edfxtp_1's lower clock interval, where a data split had not cured
# the miss. Rounds 5 to 7 split the clock intervals of dfxtp_1 where the read setup and hold slid along the contour
# away from the equal-slack point, and round 8 the first data interval of the plain dfxtp_1.
FIRST = (0.0707, 0.188, 0.307, 0.866)
ADDED = {
    ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "plain"): {"index_1": (0.0707, 0.866, 0.188, 0.307),
                                                            "index_2": FIRST + (1.14, 0.0266)},
    ("sky130_fd_sc_hd__dfrtp_4", "tt_025C_1v80", "plain"): {"index_2": FIRST + (1.14,)},
    ("sky130_fd_sc_hd__edfxtp_1", "tt_025C_1v80", "plain"): {"index_1": (0.0707,), "index_2": FIRST + (0.0266, 0.115, 0.658, 1.14)},
    ("sky130_fd_sc_hd__dlxtp_1", "tt_025C_1v80", "plain"): {"index_2": FIRST + (0.0266,)},
    ("sky130_fd_sc_hd__dlclkp_2", "tt_025C_1v80", "plain"): {"index_2": FIRST},
    ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted"): {"index_1": (0.0707, 0.866, 0.188, 0.658, 1.14, 0.307),
                                                                "index_2": FIRST + (1.14, 0.115)},
}


def constraint_index(header, cell, source):
    """(index_1, index_2) of a job's constraint tables: the kit's points and the points added for the job."""
    added = ADDED.get((cell, header.corner, source), {})
    if unknown := set(added) - set(AXES):
        raise ValueError(f"{cell} {header.corner} {source}: unknown constraint axis {', '.join(sorted(unknown))}")
    kit = {"index_1": tuple(header.constraint_index_1), "index_2": tuple(header.constraint_index_2)}
    found = []
    for axis in AXES:
        extra = tuple(added.get(axis, ()))
        if len(extra) > MAX_ADDED:
            raise ValueError(f"{cell} {header.corner} {source}: {len(extra)} points added to {axis}, at most {MAX_ADDED}")
        if clash := [value for value in extra if any(math.isclose(value, point, rel_tol=1e-9) for point in kit[axis])]:
            raise ValueError(f"{cell} {header.corner} {source}: {axis} point {clash[0]:g} is already the kit's")
        if not all(kit[axis][0] < value < kit[axis][-1] for value in extra):
            raise ValueError(f"{cell} {header.corner} {source}: an added {axis} point lies outside the kit's "
                             f"{kit[axis][0]:g} to {kit[axis][-1]:g}")
        found.append(tuple(sorted(kit[axis] + extra)))
    return tuple(found)


def is_kit_pair(header, clock, data):
    """Whether a slew pair is a point of the kit's own index, where the windows are measured."""
    return (any(math.isclose(clock, point, rel_tol=1e-9) for point in header.constraint_index_1)
            and any(math.isclose(data, point, rel_tol=1e-9) for point in header.constraint_index_2))


def template(header, index_1, index_2):
    """The kit's template where the index is the kit's, else one of the project's own of the same variables."""
    if tuple(index_1) == tuple(header.constraint_index_1) and tuple(index_2) == tuple(header.constraint_index_2):
        return header.constraint_template
    return f"onsetcontour_constraint_{len(index_1)}x{len(index_2)}"


def split(low, high):
    """The point that splits an interval: its geometric mean, to three significant digits."""
    middle = math.sqrt(low * high)
    return float(f"{middle:.{DIGITS}g}")


def split_axis(setup_error, hold_error):
    """The axis that a miss of the equal-slack point splits, from the read setup and hold less the equal-slack point
    at the pair. The part along 45 degrees, (setup + hold) / 2, puts the read point off the contour, as the offset's
    bend with data slew does, and the part across it, (setup - hold) / 2, slides it along the contour, as s_inf and
    h_inf bending with clock slew do. The larger part names the axis, the clock axis on a tie."""
    if not all(math.isfinite(value) for value in (setup_error, hold_error)):
        raise ValueError(f"no axis for the errors ({setup_error!r}, {hold_error!r})")
    return "index_1" if abs(setup_error - hold_error) >= abs(setup_error + hold_error) else "index_2"


def next_points(index_1, index_2, misses, axis="index_2"):
    """The slews that the rule adds on one axis for a round of misses: the geometric mean of every interval of that
    axis that holds a missing unseen pair. misses holds (interval on index_1, interval on index_2) pairs. A miss of
    t* splits constrained_pin_transition (index_2), and a miss of the equal-slack point the axis that split_axis
    names."""
    if axis not in AXES:
        raise ValueError(f"unknown constraint axis {axis}")
    pairs = {(i, j) for i, j, _, _ in unseen_pairs(index_1, index_2)}
    if unknown := set(misses) - pairs:
        raise ValueError(f"no unseen pair in intervals {sorted(unknown)}")
    index, at = (index_1, 0) if axis == "index_1" else (index_2, 1)
    return tuple(split(index[k], index[k + 1]) for k in sorted({miss[at] for miss in misses}))
