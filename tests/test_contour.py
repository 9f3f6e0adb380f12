"""Contour rays, their judging and the contour files"""

import csv
import dataclasses
import math
import random
import re
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, cells, kit, records, tables, windows
from onsetcontour.characterise import ContourPoint
from onsetcontour.spice import SpiceError
from onsetcontour.windows import Crossing, Ray
from test_windows import header, task

PS = 1e-12
STEP = windows.LIMIT_RESOLUTION
# Data ramp of the synthetic task: 0.5 ns of slew over a 60% span
RAMP = 0.5e-9 / 0.6


# Ray vectors

def vector(text, name):
    """The values of one compose line."""
    found = re.search(rf"^compose {name} values (.*)$", text, re.M)
    assert found, f"no compose line for {name}"
    return found[1].split()


def test_every_fixed_hold_is_set_element_by_element():
    print("ray vectors: a negative fixed hold goes in with let, never through compose")
    text = windows.ray_vectors((Ray(45.0), Ray(0.0, -20e-12), Ray(90.0)))
    for name in ("ray_cos", "ray_sin", "ray_fixed", "ray_hold"):
        assert not any(value.startswith("-") for value in vector(text, name)), name
    assert vector(text, "ray_hold") == ["0"] * 4
    assert vector(text, "ray_fixed") == ["0", "1", "0", "0"]
    assert re.findall(r"^let ray_hold\[(\d+)\] = (\S+)$", text, re.M) == [("1", "-2e-11")]

    print("ray vectors: a positive fixed hold, and a fixed hold of zero, are set the same way")
    text = windows.ray_vectors((Ray(0.0, 15e-12), Ray(0.0, 0.0)))
    assert vector(text, "ray_fixed") == ["1", "1", "0"]
    assert re.findall(r"^let ray_hold\[(\d+)\] = (\S+)$", text, re.M) == [("0", "1.5e-11"), ("1", "0")]


@pytest.mark.parametrize("rays", [(), (Ray(45.0),), windows.CONTOUR])
def test_ray_vectors_carry_one_unused_element(rays):
    print(f"ray vectors: {len(rays)} rays give vectors of {len(rays) + 1} values")
    text = windows.ray_vectors(rays)
    for name in ("ray_cos", "ray_sin", "ray_fixed", "ray_hold"):
        assert len(vector(text, name)) == len(rays) + 1, name

    # Check the directions of the rays that are used
    for at, ray in enumerate(rays):
        assert float(vector(text, "ray_cos")[at]) == pytest.approx(math.cos(math.radians(ray.angle)), abs=1e-14)
        assert float(vector(text, "ray_sin")[at]) == pytest.approx(math.sin(math.radians(ray.angle)), abs=1e-14)


@pytest.mark.parametrize("angle", [-0.5, 90.5, 180.0, math.nan])
def test_ray_angle_outside_the_quadrant_is_an_error(angle):
    print(f"ray vectors: an angle of {angle} degrees is refused")
    with pytest.raises(SpiceError, match="outside 0 to 90 degrees"):
        windows.ray_vectors((Ray(45.0), Ray(angle)))


def test_ray_angles_at_the_axes_are_accepted():
    print("ray vectors: 0 and 90 degrees lie on the quadrant's edges and are kept")
    text = windows.ray_vectors((Ray(0.0), Ray(90.0)))
    assert vector(text, "ray_cos")[0] == "1" and vector(text, "ray_sin")[1] == "1"


def test_least_setup_rays_run_along_the_setup_axis():
    print("rays: least-setup rays lie at 0 degrees with their holds fixed, and name the run by them")
    rays = windows.least_setup_rays((-20e-12, 0.0))
    assert rays == (Ray(0.0, -20e-12), Ray(0.0, 0.0))
    assert [ray.label for ray in rays] == ["0@-20ps", "0@0ps"]
    assert ray_task(rays).name.endswith("-limits-ray0@-20ps-ray0@0ps")
    assert ray_task(windows.CONTOUR, (50 * PS, 0.0)).name.endswith("-limits-contour-common")
    assert ray_task(windows.EQUAL_SLACK_RAY).name.endswith("-limits-ray45")


@pytest.mark.parametrize("active, levels", [("rise", ("0", "1.8")), ("fall", ("1.8", "0"))])
def test_clock_alter_moves_only_the_active_edge(active, levels):
    print(f"clock: a ray point moves the {active} active edge to c1 and c2 and keeps the rest of the task's clock")
    shape = windows.geometry(header(), 0.01, 0.5, "rise", active)
    corners = windows.clock_pwl(shape, 1.8, active).split()
    task_clock = windows.clock_alter(shape, 1.8, active)
    ray_clock = windows.clock_alter(shape, 1.8, active, ray=True)
    words = ["0", corners[1]] + [word for k in range(1, len(corners) // 2) for word in (f"$&clock_{k}", corners[2 * k + 1])]
    assert task_clock == f"alter @vclk[pwl] = [ {' '.join(words)} ]"
    assert ray_clock == f"alter @vclk[pwl] = [ {' '.join(words[:-4])} $&c1 {levels[0]} $&c2 {levels[1]} ]"


# Lower end of a ray

def test_ray_starts_at_the_origin_while_the_pulse_is_there():
    print("ray start: s0 + h0 + ramp above zero starts the ray at the origin")
    assert windows.ray_start((40 * PS, -20 * PS), Ray(45.0), RAMP) == 0.0
    assert windows.ray_start((-300 * PS, -400 * PS), Ray(10.0), RAMP) == 0.0


def test_ray_starts_where_the_pulse_vanishes():
    print("ray start: s0 + h0 + ramp below zero moves the start out to the vanished pulse")
    # 40 - 900 + 833.33 ps leaves 26.67 ps to cover along the diagonal
    r0 = windows.ray_start((40 * PS, -900 * PS), Ray(45.0), RAMP)
    assert r0 == pytest.approx((900 - 40 - 833.333333) * PS / math.sqrt(2), rel=1e-6)

    # Check the start lies on S + H = -ramp
    setup, hold = 40 * PS + r0 * math.cos(math.radians(45)), -900 * PS + r0 * math.sin(math.radians(45))
    assert setup + hold == pytest.approx(-RAMP, abs=1e-18)

    print("ray start: at 30 degrees the slope is cos + sin")
    r0 = windows.ray_start((-500 * PS, -500 * PS), Ray(30.0), RAMP)
    assert r0 == pytest.approx((1000 - 833.333333) * PS / (math.cos(math.radians(30)) + math.sin(math.radians(30))), rel=1e-6)


def test_fixed_hold_replaces_the_origin_hold():
    print("ray start: a fixed hold of -900 ps replaces the origin's +500 ps")
    assert windows.ray_start((40 * PS, 500 * PS), Ray(0.0), RAMP) == 0.0
    r0 = windows.ray_start((40 * PS, 500 * PS), Ray(0.0, -900 * PS), RAMP)
    assert r0 == pytest.approx((900 - 40 - 833.333333) * PS, rel=1e-6)

    print("ray start: a fixed hold of zero replaces the origin's -900 ps too")
    assert windows.ray_start((40 * PS, -900 * PS), Ray(0.0), RAMP) > 0
    assert windows.ray_start((40 * PS, -900 * PS), Ray(0.0, 0.0), RAMP) == 0.0


def test_ray_start_either_side_of_zero():
    print("ray start: s0 + h0 + ramp at +1 fs starts at zero, at -1 fs just past it")
    hold = -RAMP - 100 * PS
    assert windows.ray_start((100 * PS + 1e-15, hold), Ray(45.0), RAMP) == 0.0
    r0 = windows.ray_start((100 * PS - 1e-15, hold), Ray(45.0), RAMP)
    assert r0 == pytest.approx(1e-15 / math.sqrt(2), rel=1e-3)
    assert windows.ray_start((100 * PS - 1e-15, hold), Ray(90.0), RAMP) == pytest.approx(1e-15, rel=1e-3)


# Judging printed rays

SETTLED = "1.7e-10 1e-09 1.75 1 1 1"
LOST = "-999 -999 -999 0 0 0"
S_INF, H_INF = 40 * PS, -20 * PS


def pt(phase, skew, passes):
    return f"@pt {phase} {skew!r} {SETTLED if passes else LOST}"


def limit_lines(s_inf=S_INF, h_inf=H_INF):
    """The settled point and both limit searches, each closed to one limit step."""
    return ["@pt 0 0 " + SETTLED,
            pt(1, s_inf - STEP, False), pt(1, s_inf, True), f"@side 0 1.7e-10 {s_inf!r} 0 0",
            pt(6, h_inf - STEP, False), pt(6, h_inf, True), f"@side 5 1.7e-10 {h_inf!r} 0 0"]


def grid_up(value, resolution=STEP):
    return -math.floor(-value / resolution) * resolution


def ray_lines(index, r0, radius, span=1e-9, resolution=STEP):
    """One ray as the deck runs it: the failing lower end, the passing upper end on the grid, then bisection on the
    grid."""
    phase = 11 + index
    low, high = r0, grid_up(r0 + span, resolution)
    lines = [pt(phase, low, low >= radius), pt(phase, high, True)]
    below, above = math.floor(low / resolution + 0.001), round(high / resolution)
    while above - below > 1:
        middle = (below + above) // 2
        passes = middle * resolution >= radius
        lines.append(pt(phase, middle * resolution, passes))
        if passes:
            above, high = middle, middle * resolution
        else:
            below, low = middle, middle * resolution
    return lines + [f"@ray {index} 1 {r0!r} {low!r} {high!r}"]


def none_lines(index, r0, span=1e-9):
    """A ray that fails at the lower end and at every doubling of its upper end."""
    phase = 11 + index
    ends = [r0] + [grid_up(r0 + span * 2 ** doubling) for doubling in range(windows.RAY_DOUBLINGS + 1)]
    return [pt(phase, end, False) for end in ends] + [f"@ray {index} 0 {r0!r} {ends[-1]!r} {ends[-1]!r}"]


def ray_task(rays, origin=None):
    return dataclasses.replace(task(False), rays=tuple(rays), origin=origin)


def lower_end(rays, origin=(S_INF, H_INF)):
    return [windows.ray_start(origin, ray, RAMP) for ray in rays]


def judged(rays, lines, origin=None):
    return windows.judge(ray_task(rays, origin), "\n".join(limit_lines() + lines + ["@end"]))


def test_task_ramp_is_the_one_the_rays_use():
    print("judge: the synthetic task's data ramp is 0.5 ns over 60%")
    assert windows.geometry(header(), 0.01, 0.5, "rise").data_ramp == pytest.approx(RAMP)


def test_a_ray_from_the_limits_is_accepted():
    print("judge: one 45 degree ray from (40, -20) ps crossing at 31.3 ps")
    rays = [Ray(45.0)]
    lines = ray_lines(0, 0.0, 31.3 * PS)
    found = judged(rays, lines)
    equal = found.rays[0]
    assert equal.status == "crossing" and equal.r0 == 0.0
    assert equal.origin == (S_INF, H_INF)
    assert equal.radius - 31.3 * PS < STEP and equal.radius >= 31.3 * PS
    assert equal.radius - equal.fail <= STEP * (1 + 1e-6)
    assert equal.transients == len(lines) - 1
    assert equal.setup == pytest.approx(S_INF + equal.radius / math.sqrt(2), abs=1e-18)
    assert equal.hold == pytest.approx(H_INF + equal.radius / math.sqrt(2), abs=1e-18)
    assert found.transients == 5 + len(lines) - 1
    assert "equal slack" in found.summary()


def test_two_rays_with_a_fixed_hold_are_accepted():
    print("judge: a 45 degree ray and a setup ray at a fixed -900 ps hold, which starts past the origin")
    rays = [Ray(45.0), Ray(0.0, -900 * PS)]
    starts = lower_end(rays)
    assert starts[0] == 0.0 and starts[1] == pytest.approx(26.6667 * PS, rel=1e-5)
    found = judged(rays, ray_lines(0, starts[0], 31.3 * PS) + ray_lines(1, starts[1], 140 * PS))
    level, axis = found.rays
    assert level.origin == (S_INF, H_INF) and axis.origin == (S_INF, -900 * PS)
    assert axis.r0 == pytest.approx(starts[1])
    assert axis.setup == pytest.approx(S_INF + axis.radius, abs=1e-18)
    assert axis.hold == pytest.approx(-900 * PS, abs=1e-18)
    assert 140 * PS <= axis.radius < 140 * PS + STEP


def test_none_ray_is_accepted_without_a_radius():
    print("judge: a ray that fails at every doubling is reported as none")
    found = judged([Ray(45.0)], none_lines(0, 0.0))
    assert found.rays[0].status == "none" and math.isnan(found.rays[0].radius)
    assert found.rays[0].transients == 2 + windows.RAY_DOUBLINGS


def test_origin_that_passes_is_the_point():
    print("judge: an origin that passes is the ray's point, from the limits and from a given origin")
    for origin in (None, (60 * PS, 0.0)):
        found = judged([Ray(45.0)], [pt(11, 0.0, True), "@ray 0 3 0 0 0"], origin).rays[0]
        start = origin or (S_INF, H_INF)
        assert found.status == "origin" and found.radius == 0.0
        assert found.setup == pytest.approx(start[0]) and found.hold == pytest.approx(start[1])


def test_below_a_vanished_pulse_is_accepted_from_a_given_origin():
    print("judge: from a given origin far below, a lower end at the vanished pulse that passes is below")
    origin = (-500 * PS, -450 * PS)
    r0 = windows.ray_start(origin, Ray(45.0), RAMP)
    assert r0 > 0
    lines = limit_lines(-500 * PS, -500 * PS) + [pt(11, r0, True), f"@ray 0 2 {r0!r} {r0!r} {r0!r}", "@end"]
    found = windows.judge(ray_task([Ray(45.0)], origin), "\n".join(lines))
    assert found.rays[0].status == "below"


def test_origin_status_that_the_points_do_not_show_is_an_error():
    print("judge: status origin with a failing origin, or with a second point, is an error")
    with pytest.raises(SpiceError, match="points disagree"):
        judged([Ray(45.0)], [pt(11, 0.0, False), "@ray 0 3 0 0 0"])
    with pytest.raises(SpiceError, match="points disagree"):
        judged([Ray(45.0)], [pt(11, 0.0, True), pt(11, 1e-12, True), "@ray 0 3 0 0 0"])


def test_lower_end_passing_from_the_limits_is_an_error():
    print("judge: a crossing whose lower end passes, with no origin given, is an error")
    with pytest.raises(SpiceError, match="lower end passes"):
        judged([Ray(45.0)], ray_lines(0, 0.0, 0.0))


def test_below_without_an_origin_is_an_error():
    print("judge: status below with no origin given is an error")
    with pytest.raises(SpiceError, match="lower end passes"):
        judged([Ray(45.0)], [pt(11, 0.0, True), "@ray 0 2 0 0 0"])


def test_non_monotone_ray_is_an_error():
    print("judge: a fail 1 ps above the crossing is an error")
    lines = ray_lines(0, 0.0, 31.3 * PS)
    high = float(lines[-1].split()[-1])
    lines.insert(-1, pt(11, high + 1 * PS, False))
    with pytest.raises(SpiceError, match="not monotone"):
        judged([Ray(45.0)], lines)


def test_wide_ray_bracket_is_an_error():
    print("judge: a ray bisection stopped at 0.5 ps is an error")
    lines = ray_lines(0, 0.0, 31.3 * PS, resolution=0.5 * PS)
    with pytest.raises(SpiceError, match="stopped 0.500 ps wide"):
        judged([Ray(45.0)], lines)


@pytest.mark.parametrize("place, offset", [(4, STEP), (3, -STEP)])
def test_printed_ends_must_match_the_points(place, offset):
    print(f"judge: a closing {'pass' if place == 4 else 'fail'} radius {offset / PS:+g} ps off the points is an error")
    lines = ray_lines(0, 0.0, 31.3 * PS)
    words = lines[-1].split()
    words[place + 1] = repr(float(words[place + 1]) + offset)
    lines[-1] = " ".join(words)
    with pytest.raises(SpiceError, match="ngspice closed the ray"):
        judged([Ray(45.0)], lines)


def test_missing_ray_line_is_an_error():
    print("judge: two rays asked for and one reported is an error")
    with pytest.raises(SpiceError, match="1 rays were reported, 2 were asked for"):
        judged([Ray(45.0), Ray(90.0)], ray_lines(0, 0.0, 31.3 * PS) + ray_lines(1, 0.0, 50 * PS)[:-1])


def test_unknown_ray_status_is_an_error():
    print("judge: ray status 4 is an error")
    lines = ray_lines(0, 0.0, 31.3 * PS)
    lines[-1] = lines[-1].replace("@ray 0 1 ", "@ray 0 4 ")
    with pytest.raises(SpiceError, match="unknown ray status"):
        judged([Ray(45.0)], lines)


def test_none_ray_with_a_pass_is_an_error():
    print("judge: a ray reported as none whose last upper end passes is an error")
    lines = none_lines(0, 0.0)
    lines[-2] = lines[-2].replace(LOST, SETTLED)
    with pytest.raises(SpiceError, match="points disagree"):
        judged([Ray(45.0)], lines)


def test_rays_out_of_order_are_an_error():
    print("judge: ray 1 reported in place of ray 0 is an error")
    lines = ray_lines(0, 0.0, 31.3 * PS)
    lines[-1] = lines[-1].replace("@ray 0 ", "@ray 1 ")
    with pytest.raises(SpiceError, match="was reported in its place"):
        judged([Ray(45.0)], lines)


def test_lower_end_off_r0_is_an_error():
    print("judge: a lower end 1 ps off r0 is an error")
    with pytest.raises(SpiceError, match="lower end is not at r0"):
        judged([Ray(45.0)], ray_lines(0, 1 * PS, 31.3 * PS))


@pytest.mark.parametrize("origin", [(30 * PS, 0.0), (60 * PS, -30 * PS)])
def test_given_origin_inside_the_limits_is_an_error(origin):
    print(f"judge: a given origin ({origin[0] / PS:g}, {origin[1] / PS:g}) ps inside limits (40, -20) ps is an error")
    r0 = windows.ray_start(origin, Ray(45.0), RAMP)
    with pytest.raises(SpiceError, match="lies inside this state's own limits"):
        judged([Ray(45.0)], ray_lines(0, r0, r0 + 31.3 * PS), origin)


# Outermost crossing over side states

ORIGIN = (150 * PS, -80 * PS)


def contour_point(state, status="crossing", radius_ps=30.0, origin=ORIGIN, angle=45.0):
    if status != "crossing":
        return ContourPoint("D", "rise", state, 0.01, 0.5, angle, None, origin, status, None, None, None)
    radius = radius_ps * PS
    return ContourPoint("D", "rise", state, 0.01, 0.5, angle, None, origin, status, radius,
                        origin[0] + radius * math.cos(math.radians(angle)), origin[1] + radius * math.sin(math.radians(angle)))


@pytest.mark.parametrize("order", [1, -1])
def test_outermost_takes_the_larger_radius(order):
    print(f"outermost: radii 30 and 34 ps, listed in order {order}")
    points = [contour_point("SCE low, SCD low", radius_ps=30.0), contour_point("SCE low, SCD high", radius_ps=34.0)][::order]
    assert characterise.outermost(points).state == "SCE low, SCD high"
    points = [contour_point("SCE low, SCD low", radius_ps=34.0), contour_point("SCE low, SCD high", radius_ps=30.0)][::order]
    assert characterise.outermost(points).state == "SCE low, SCD low"


@pytest.mark.parametrize("order", [1, -1])
def test_outermost_passes_over_a_state_below(order):
    print(f"outermost: a state below and a state crossing give the crossing, order {order}")
    points = [contour_point("SCE low, SCD low", "below"), contour_point("SCE low, SCD high", radius_ps=12.0)][::order]
    found = characterise.outermost(points)
    assert found.state == "SCE low, SCD high" and found.radius == pytest.approx(12 * PS)


def test_outermost_refuses_different_origins():
    print("outermost: states whose rays start 1 ps apart are an error")
    shifted = (ORIGIN[0] + 1 * PS, ORIGIN[1])
    with pytest.raises(ValueError, match="different origins"):
        characterise.outermost([contour_point("SCE low, SCD low"), contour_point("SCE low, SCD high", origin=shifted)])


def test_outermost_refuses_a_state_without_a_crossing():
    print("outermost: a state with status none is an error, whatever the other state found")
    with pytest.raises(ValueError, match="no crossing in SCE low, SCD high"):
        characterise.outermost([contour_point("SCE low, SCD low", radius_ps=50.0), contour_point("SCE low, SCD high", "none")])


def test_outermost_refuses_every_state_below():
    print("outermost: every state below is an error")
    with pytest.raises(ValueError, match="every side state passes at the lower end"):
        characterise.outermost([contour_point("SCE low, SCD low", "below"), contour_point("SCE low, SCD high", "below")])
    with pytest.raises(ValueError, match="no side state"):
        characterise.outermost([])


# Contour file

def search_result(pin, state, edge, clock, data, crossings, outcome="rise"):
    job = SimpleNamespace(cell="sky130_fd_sc_hd__sdfxtp_1", pin=pin, edge=edge, state=cells.State(state), outcome=outcome,
                          clock_slew=clock, data_slew=data)
    return SimpleNamespace(task=job, rays=crossings)


def crossing(angle, origin, radius, status="crossing", hold=None, r0=0.0, fail=None):
    fail = radius - STEP if fail is None else fail
    return Crossing(Ray(angle, hold), origin if hold is None else (origin[0], hold), r0, fail, radius, status, 15)


def contour_results():
    """Two side states from a common origin: every status, fixed holds, axis rays and a contour angle."""
    origin = (146.3116963 * PS, -449.764506 * PS)
    angle = windows.RAY_ANGLES[0]
    first = [crossing(45.0, origin, 296.630859375 * PS), crossing(0.0, origin, 40.5 * PS), crossing(90.0, origin, 120.25 * PS),
             crossing(angle, origin, 464.556884766 * PS), crossing(0.0, origin, 73.25 * PS, hold=-300 * PS),
             crossing(0.0, origin, 60.5 * PS, hold=0.0)]
    second = [crossing(45.0, origin, 0.0, "below", fail=0.0), crossing(0.0, origin, math.nan, "none", fail=16.4e-9),
              crossing(90.0, origin, 7.5 * PS), crossing(angle, origin, 500 * PS),
              crossing(0.0, origin, math.nan, "none", hold=-300 * PS, r0=4 * PS, fail=16.404e-9)]
    return [search_result("D", "SCE low, SCD low", "rise", 0.01, 1.5, first),
            search_result("D", "SCE low, SCD high", "rise", 0.01, 1.5, second)]


def contour_file(tmp_path):
    return characterise.write_contour(tmp_path / "cell.contour.csv", contour_results(), "onsetcontour test")


def rows_of(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def write_rows(path, first, rows, columns=characterise.CONTOUR_COLUMNS):
    with open(path, "w", newline="") as handle:
        handle.write(first + "\n")
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)


def edited(path, at, **changes):
    """The file again with one row's fields changed: row at, or the first row of status at."""
    first, rows = rows_of(path)
    if isinstance(at, str):
        at = next(index for index, row in enumerate(rows) if row["status"] == at)
    rows[at] |= changes
    write_rows(path, first, rows)
    return path


def test_contour_round_trip(tmp_path):
    print("contour file: every status, fixed holds and a contour angle come back from the file")
    path = contour_file(tmp_path)
    assert records.read_generator(path) == "onsetcontour test"
    found = characterise.read_contour(path)
    assert len(found) == 11
    assert found[("D", "rise", 0.01, 1.5, "SCE low, SCD low", 0.0, 0.0)].hold == pytest.approx(0.0, abs=0.5e-15)

    # Compare each ray with the crossing it was written from
    for result in contour_results():
        job = result.task
        for ray in result.rays:
            key = ("D", "rise", 0.01, 1.5, job.state.label, round(ray.ray.angle, 3),
                   None if ray.ray.hold is None else round(ray.ray.hold / PS, 3))
            point = found[key]
            assert point.status == ray.status
            assert point.origin == pytest.approx(ray.origin, abs=0.5e-15)
            assert point.fixed_hold == (None if ray.ray.hold is None else pytest.approx(ray.ray.hold, abs=0.5e-15))
            if ray.status == "crossing":
                assert point.radius == pytest.approx(ray.radius, abs=0.5e-15)
                assert point.setup == pytest.approx(ray.setup, abs=0.5e-15)
                assert point.hold == pytest.approx(ray.hold, abs=0.5e-15)
            else:
                assert point.radius is point.setup is point.hold is None

    print("contour file: the 45 degree key is the one constraints looks up")
    assert ("D", "rise", 0.01, 1.5, "SCE low, SCD low", windows.EQUAL_SLACK, None) in found


def test_rounding_in_the_file_stays_within_the_tolerance(tmp_path):
    print("contour file: 300 contour rays out to 1 ns from scattered origins read back within 2 fs")
    generator = random.Random(7)
    results = []
    for at in range(300):
        origin = (generator.uniform(-2e-9, 2e-9), generator.uniform(-2e-9, 2e-9))
        hold = generator.choice([None, generator.uniform(-1e-9, 1e-9)])
        ray = crossing(generator.choice(windows.RAY_ANGLES), origin, generator.uniform(0, 1e-9), hold=hold)
        results.append(search_result("D", f"state {at}", "rise", 0.01, 0.5, [ray]))
    path = characterise.write_contour(tmp_path / "scattered.contour.csv", results, "onsetcontour test")
    assert len(characterise.read_contour(path)) == 300


def test_long_contour_ray_reads_back(tmp_path):
    print("contour file: a 57.857 degree crossing 1895.5 ps from (146.312, -449.765) ps reads back")
    ray = crossing(windows.RAY_ANGLES[4], (146.3116963 * PS, -449.764506 * PS), 1895.5 * PS)
    path = characterise.write_contour(tmp_path / "long.contour.csv", [search_result("D", "alone", "rise", 1.5, 1.5, [ray])],
                                      "onsetcontour test")
    point = next(iter(characterise.read_contour(path).values()))
    assert point.setup == pytest.approx(ray.setup, abs=0.5e-15)


def test_missing_contour_file_is_an_error(tmp_path):
    print("contour file: a missing file is an error")
    with pytest.raises(ValueError, match="is missing"):
        characterise.read_contour(tmp_path / "absent.contour.csv")


def test_contour_file_without_its_generator_is_an_error(tmp_path):
    print("contour file: no generator line is an error for read_generator")
    path = contour_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="does not say what generated it"):
        records.read_generator(path)
    path.write_text("")
    with pytest.raises(ValueError, match="does not say what generated it"):
        records.read_generator(path)


def test_unknown_contour_status_is_an_error(tmp_path):
    print("contour file: status crossed is an error")
    with pytest.raises(ValueError, match="unknown status 'crossed'"):
        characterise.read_contour(edited(contour_file(tmp_path), 0, status="crossed"))


def axis_rows(tmp_path):
    """Rays along both axes from (100, -50) ps with a 10 ps radius, so that setup and hold are exact in the file."""
    results = [search_result("D", "alone", "rise", 0.01, 0.5, [crossing(0.0, (100 * PS, -50 * PS), 10 * PS),
                                                                crossing(90.0, (100 * PS, -50 * PS), 10 * PS)])]
    path = characterise.write_contour(tmp_path / "axis.contour.csv", results, "onsetcontour test")
    _, rows = rows_of(path)
    assert [(row["setup_ps"], row["hold_ps"]) for row in rows] == [("110.000", "-50.000"), ("100.000", "-40.000")]
    return path


@pytest.mark.parametrize("at, column, inside, outside", [(0, "setup_ps", "110.0019", "110.0021"),
                                                         (1, "hold_ps", "-39.9981", "-39.9979"),
                                                         (0, "hold_ps", "-50.0019", "-50.0021")])
def test_point_must_lie_on_its_ray(tmp_path, at, column, inside, outside):
    print(f"contour file: {column} 1.9 fs off the ray is read, 2.1 fs off is an error")
    path = axis_rows(tmp_path)
    found = characterise.read_contour(edited(path, at, **{column: inside}))
    assert len(found) == 2
    with pytest.raises(ValueError, match="do not lie on the ray"):
        characterise.read_contour(edited(path, at, **{column: outside}))


def test_radius_must_place_the_point(tmp_path):
    print("contour file: a radius 3 fs off its setup and hold is an error")
    with pytest.raises(ValueError, match="do not lie on the ray"):
        characterise.read_contour(edited(axis_rows(tmp_path), 0, radius_ps="10.003"))


def test_duplicate_contour_row_is_an_error(tmp_path):
    print("contour file: the same ray twice is an error")
    path = contour_file(tmp_path)
    first, rows = rows_of(path)
    write_rows(path, first, rows + [rows[3]])
    with pytest.raises(ValueError, match="more than one row"):
        characterise.read_contour(path)


def test_crossing_without_a_radius_is_an_error(tmp_path):
    print("contour file: a crossing row with a blank radius is an error")
    with pytest.raises(ValueError, match="radius_ps is not a number"):
        characterise.read_contour(edited(contour_file(tmp_path), "crossing", radius_ps=""))


@pytest.mark.parametrize("column", ["radius_ps", "setup_ps", "hold_ps"])
def test_none_row_with_a_point_is_an_error(tmp_path, column):
    print(f"contour file: a none row carrying {column} is an error")
    with pytest.raises(ValueError, match="status none has a point"):
        characterise.read_contour(edited(contour_file(tmp_path), "none", **{column: "12.000"}))


def test_wrong_contour_columns_are_an_error(tmp_path):
    print("contour file: a renamed column and a dropped column are errors")
    path = contour_file(tmp_path)
    first, rows = rows_of(path)
    renamed = ["radius" if column == "radius_ps" else column for column in characterise.CONTOUR_COLUMNS]
    write_rows(path, first, [{("radius" if key == "radius_ps" else key): value for key, value in row.items()} for row in rows], renamed)
    with pytest.raises(ValueError, match="columns"):
        characterise.read_contour(path)
    dropped = [column for column in characterise.CONTOUR_COLUMNS if column != "transients"]
    write_rows(path, first, [{key: value for key, value in row.items() if key != "transients"} for row in rows], dropped)
    with pytest.raises(ValueError, match="columns"):
        characterise.read_contour(path)


# Delay tables and capacitances

LOADS_PF = (0.0005, 0.00131045)


def table_header():
    return SimpleNamespace(delay_index_2=LOADS_PF, cap_scale=1e-12)


def table_rows():
    loads = tables.loads(table_header())
    return [tables.Row("rise", "sky130_fd_sc_hd__dfxtp_1", "CLK", "d", slew, loads,
                       {"cell_rise": [(300 + 10 * at) * PS, (320.1234 + 10 * at) * PS], "rise_transition": [21.5 * PS, 40.25 * PS],
                        "cell_fall": [(280 + 10 * at) * PS, (301 + 10 * at) * PS], "fall_transition": [18 * PS, 33.75 * PS]})
            for at, slew in enumerate((0.01, 0.0230506))]


def test_tables_round_trip(tmp_path):
    print("tables file: two slews of four tables at two loads come back from the file")
    path = characterise.write_tables(tmp_path / "cell.tables.csv", table_header(), table_rows(), "onsetcontour test")
    found = sorted(characterise.read_tables(path, "sky130_fd_sc_hd__dfxtp_1", table_header()), key=lambda row: row.slew)
    assert len(found) == 2
    for row, written in zip(found, table_rows()):
        assert (row.cell, row.related, row.state, row.slew) == (written.cell, written.related, written.state, written.slew)
        assert row.loads == pytest.approx(written.loads, rel=1e-12)
        assert set(row.tables) == set(written.tables)
        for name, values in written.tables.items():
            assert row.tables[name] == pytest.approx(values, abs=0.05e-15), name


def test_tables_file_with_a_missing_load_is_an_error(tmp_path):
    print("tables file: a table with one of its two loads is an error")
    path = characterise.write_tables(tmp_path / "cell.tables.csv", table_header(), table_rows(), "onsetcontour test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(ValueError, match="has 1 loads, not 2"):
        characterise.read_tables(path, "sky130_fd_sc_hd__dfxtp_1", table_header())

    print("tables file: a value at a load the header does not have is an error")
    path.write_text("\n".join(lines[:3] + [lines[3].replace(",0.00131045,", ",0.0013,")] + lines[4:]) + "\n")
    with pytest.raises(ValueError, match="no value at 0.00131045 pF"):
        characterise.read_tables(path, "sky130_fd_sc_hd__dfxtp_1", table_header())


def test_tables_file_with_a_garbled_number_is_an_error(tmp_path):
    print("tables file: a value that is not a number is an error")
    path = characterise.write_tables(tmp_path / "cell.tables.csv", table_header(), table_rows(), "onsetcontour test")
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[-1] = "slow"
    path.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(ValueError, match="value_ps is not a number"):
        characterise.read_tables(path, "sky130_fd_sc_hd__dfxtp_1", table_header())


def capacitances():
    return tables.Capacitances("cell", {"D": (1.712345e-15, 1.8e-15), "CLK": (1.75e-15, 1.69e-15)})


def test_capacitances_round_trip(tmp_path):
    print("capacitance file: each pin's rise and fall come back from the file")
    path = characterise.write_capacitances(tmp_path / "cell.capacitance.csv", capacitances(), "onsetcontour test")
    found = characterise.read_capacitances(path)
    assert list(found.pins) == ["D", "CLK"]
    for pin, pair in capacitances().pins.items():
        assert found.pins[pin] == pytest.approx(pair, abs=1e-21)


@pytest.mark.parametrize("rise, message", [("lots", "rise_ff is not a number"), ("", "rise_ff is not a number"),
                                           ("nan", "rise_ff is not finite")])
def test_capacitance_file_with_a_garbled_row_is_an_error(tmp_path, rise, message):
    print(f"capacitance file: a rise capacitance of {rise!r} is an error")
    path = characterise.write_capacitances(tmp_path / "cell.capacitance.csv", capacitances(), "onsetcontour test")
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[1] = rise
    path.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(ValueError, match=message):
        characterise.read_capacitances(path)


def test_capacitance_file_with_a_pin_twice_is_an_error(tmp_path):
    print("capacitance file: two rows for D are an error")
    path = characterise.write_capacitances(tmp_path / "cell.capacitance.csv", capacitances(), "onsetcontour test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(ValueError, match="two rows for D"):
        characterise.read_capacitances(path)


# Overlapping ramps in ngspice

MEASURE = """  if ray_point = 1
    let dext = -999
    meas tran dext max v(data)
    echo "@data $&phase $&skew $&s_pt $&h_pt $&tcp $&tsave $&tstop $&dext"
  end
"""


def expected_peak(setup, hold, ramp, old, new):
    """The data pulse's extreme with 50% thresholds, where the ramps span b2 - a1 = S + H + ramp."""
    span = setup + hold + ramp
    if span < 4 * windows.TIME_GRID:
        return "vanished", old
    if span <= 2 * ramp:
        return "overlapping", old + (new - old) * span / (2 * ramp)
    return "full", new


@pytest.mark.spice
def test_overlapping_ramps_peak_where_they_meet(tmp_path):
    from onsetcontour import spice
    from onsetcontour.header import read_header
    from onsetcontour.netlist import plain_netlist

    # Rays from an origin with S + H = -1.5 ns against a 2.5 ns ramp: the 45 degree ray starts on an overlapping pulse,
    # and the one with a -1.5 ns hold starts where the pulse vanishes, both centred near the clock edge
    name = "sky130_fd_sc_hd__dfxtp_1"
    corner = kit.corner("tt_025C_1v80")
    head = read_header("sky130hd", corner.name, name)
    assert head.input_threshold == (50.0, 50.0)
    origin = (-1.5e-9, 0.0)
    rays = (Ray(45.0), Ray(45.0, -1.5e-9))
    job = windows.Task(name, "D", "rise", 0.01, 1.5, corner, head, plain_netlist(name, tmp_path / "build"), False,
                       rays=rays, origin=origin)
    ramp = windows.geometry(head, 0.01, 1.5, "rise").data_ramp
    assert ramp == pytest.approx(2.5e-9)
    assert -ramp < origin[0] + origin[1] < 0

    # Print the data node's extreme after each ray transient, in this test's copy of the deck only
    deck = windows.deck(job)
    text, count = re.subn(r"(\n  tran 1p \$&tstop \$&tsave \S+\n)", lambda match: match[1] + MEASURE, deck.text)
    assert count == 1
    print(f"ngspice: running {deck.name} with the data extreme measured at every ray point")
    printed, _ = spice.run(spice.Deck(deck.name, text, deck.includes), tmp_path / "run", tmp_path / "cache")

    # Place each ray point again in Python and compare the extreme with the ramps' meeting level
    points = [line.split()[1:] for line in printed.splitlines() if line.startswith("@data")]
    kinds = {}
    for phase, radius, setup, hold, clock, save, stop, extreme in (map(float, point) for point in points):
        ray = rays[int(phase) - 11]
        start = (origin[0], origin[1] if ray.hold is None else ray.hold)
        assert setup == pytest.approx(start[0] + radius * math.cos(math.radians(ray.angle)), abs=1e-15)
        assert hold == pytest.approx(start[1] + radius * math.sin(math.radians(ray.angle)), abs=1e-15)
        assert save + 10 * PS < clock + (hold - setup) / 2 < stop - 10 * PS, "the pulse's middle lies outside the saved span"
        kind, level = expected_peak(setup, hold, ramp, 0.0, corner.vdd)
        print(f"ray {ray.label} r {radius / PS:9.3f} ps: S + H {(setup + hold) / PS:9.3f} ps, {kind:11} "
              f"extreme {extreme:.4f} V, expected {level:.4f} V")
        assert extreme == pytest.approx(level, abs=1e-3)
        kinds.setdefault((int(phase), kind), []).append(radius)

    # Check both lower ends, at the radii Python gives them
    firsts = {}
    for phase, radius, *_ in (map(float, point) for point in points):
        firsts.setdefault(int(phase), radius)
    assert firsts[11] == 0.0 == windows.ray_start(origin, rays[0], ramp)
    assert firsts[12] == pytest.approx(windows.ray_start(origin, rays[1], ramp), rel=1e-9)
    assert firsts[11] in kinds[(11, "overlapping")]
    assert kinds[(12, "vanished")] == [firsts[12]]
    assert len(kinds.get((11, "overlapping"), [])) + len(kinds.get((12, "overlapping"), [])) >= 4
    closed = [line.split()[1:3] for line in printed.splitlines() if line.startswith("@ray")]
    assert [index for index, _ in closed] == ["0", "1"]
    print(f"ngspice: rays closed with status {', '.join(status for _, status in closed)}")
    print(f"ngspice: {len(points)} ray points, " + ", ".join(f"{len(found)} {kind} on ray {phase - 11}"
                                                            for (phase, kind), found in sorted(kinds.items())))
