"""Search deck source corners"""

import math

import pytest

from onsetcontour import cells, kit, slews, spice, windows
from onsetcontour.header import read_header


def rendered(value):
    return float(spice.seconds(value))


def on_grid(time):
    return math.floor(time / windows.TIME_GRID + 0.5) * windows.TIME_GRID


def data_corners(shape, te1, te2):
    """The data source's corner times as decks/flop_search.sp alters them outside a ray."""
    preset_at = shape.first_clock - shape.clock_lead + shape.clock_ramp + windows.PRESET_AFTER
    lead_capture, lead_return, ramp = rendered(shape.lead_capture), rendered(shape.lead_return), rendered(shape.data_ramp)
    a1, a2 = on_grid(te1 - lead_capture), on_grid(te1 - lead_capture + ramp)
    b1, b2 = on_grid(te2 - lead_return), on_grid(te2 - lead_return + ramp)

    # Move a return that starts where the capture ends, as the deck does
    if b1 <= a2:
        b1, b2 = a2 + windows.TIME_GRID, b2 + windows.TIME_GRID
    return [0.0, rendered(windows.snap(preset_at)), rendered(windows.snap(preset_at + windows.PRESET_RAMP)), a1, a2, b1, b2]


def bracket_pulses(shape):
    """Capture and return edge times at the settled point and at every end of both brackets."""
    tc, t_none = rendered(shape.tc), rendered(shape.t_none)
    capture = tc - rendered(shape.h_capture)
    return {"settled": (tc - rendered(shape.s_far), t_none),
            "s_low": (tc - rendered(shape.s_low), t_none),
            "s_far": (tc - rendered(shape.s_far), t_none),
            "h_low": (capture, tc + rendered(shape.h_low)),
            "h_high": (capture, tc + rendered(shape.h_high))}


def rising(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_source_corners_strictly_increase(corner):
    print(f"geometry: data and clock corners strictly increase at every bracket end, {corner}")
    stalled = []
    for name, cell in cells.CELLS.items():
        header = read_header("sky130hd", corner, name)
        indexes = [slews.constraint_index(header, name, source) for source in ("plain", "extracted")]
        index_1, index_2 = (sorted({slew for index in indexes for slew in index[axis]}) for axis in (0, 1))
        for clock in index_1:
            for data in index_2:
                for edge in ("rise", "fall"):
                    shape = windows.geometry(header, clock, data, edge, cell.active)
                    label = f"{name.split('__')[-1]} {edge} data at {clock:g}/{data:g} ns"

                    # Check the clock source as the deck writes it
                    clock_times = [float(spice.seconds(windows.snap(time)))
                                   for time, _ in windows.clock_points(shape, 1.8, cell.active)]
                    if not rising(clock_times):
                        stalled.append(f"{label}: clock")

                    # Check the data source at each bracket end
                    for phase, (te1, te2) in bracket_pulses(shape).items():
                        if not rising(data_corners(shape, te1, te2)):
                            stalled.append(f"{label}: data at {phase}")
    assert not stalled, f"{corner}: {len(stalled)} sources do not strictly increase, first {stalled[:6]}"
