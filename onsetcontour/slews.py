"""Constraint slews of each job"""

import math

from .interpolate import unseen_pairs

AXES = ("index_1", "index_2")
MAX_ADDED = 8
DIGITS = 3

# Slews added to the kit's constraint index where unseen-point playback missed, round by round (README, Constraint
# index). Rounds 1 and 2 split the kit's data intervals and then the lower of the new ones, round 3 each data interval
# that still held a miss, and round 4 edfxtp_1's lower clock interval, where a data split had not cured the miss.
FIRST = (0.0707, 0.188, 0.307, 0.866)
ADDED = {
    ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "plain"): {"index_2": FIRST + (1.14,)},
    ("sky130_fd_sc_hd__dfrtp_4", "tt_025C_1v80", "plain"): {"index_2": FIRST + (1.14,)},
    ("sky130_fd_sc_hd__edfxtp_1", "tt_025C_1v80", "plain"): {"index_1": (0.0707,), "index_2": FIRST + (0.0266, 0.115, 0.658, 1.14)},
    ("sky130_fd_sc_hd__dlxtp_1", "tt_025C_1v80", "plain"): {"index_2": FIRST + (0.0266,)},
    ("sky130_fd_sc_hd__dlclkp_2", "tt_025C_1v80", "plain"): {"index_2": FIRST},
    ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted"): {"index_2": FIRST + (1.14, 0.115)},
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


def next_points(index_1, index_2, misses):
    """The data slews that the rule adds for a round of misses: the geometric mean of every constrained_pin_transition
    interval that holds a missing unseen pair. misses holds (interval on index_1, interval on index_2) pairs."""
    pairs = {(i, j) for i, j, _, _ in unseen_pairs(index_1, index_2)}
    if unknown := set(misses) - pairs:
        raise ValueError(f"no unseen pair in intervals {sorted(unknown)}")
    return tuple(split(index_2[j], index_2[j + 1]) for j in sorted({j for _, j in misses}))
