"""Supply marks against settled steps"""

import math
import os
import subprocess

import pytest

from onsetcontour import kit, spice, windows
from onsetcontour.header import read_header
from onsetcontour.netlist import plain_netlist
from onsetcontour.solver.circuit import ray_sources
from onsetcontour.spice import SpiceError

PS = 1e-12
GRID = windows.TIME_GRID
STEP = windows.TRAN_MAX_STEP
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
# Limits of the 5 ns data task that the session found before its fifth ray failed
S_INF, H_INF = 1709.75 * PS, -442.5 * PS
# Corners of that ray point in the failed deck (a1 and the start of the return ramp)
A1, B1 = 1.631019e-08, 4.110833e-08


def failing_task(build):
    corner = kit.corner(CORNER)
    head = read_header("sky130hd", corner.name, CELL)
    return windows.Task(CELL, "D", "fall", 5.0, 5.0, corner, head, plain_netlist(CELL, build), False,
                        rays=windows.CONTOUR)


def failing_point(task):
    """The clock and data corners and the end time of the ray point that stopped the session: the fifth of seven rays
    at its first doubling, as decks/flop_search.sp places it."""
    shape = windows.geometry(task.header, task.clock_slew, task.data_slew, task.edge)
    ray = task.rays[4]
    start = windows.ray_start((S_INF, H_INF), ray, shape.data_ramp)
    radius = -math.floor(-(start + windows.RAY_REACH + 2 * shape.data_ramp) / windows.LIMIT_RESOLUTION) \
        * windows.LIMIT_RESOLUTION
    point = (S_INF + radius * math.cos(math.radians(ray.angle)), H_INF + radius * math.sin(math.radians(ray.angle)))
    clock, data, edges = ray_sources(shape, task.corner.vdd, task.edge, [point], "rise")

    # Add the preset corners that every data source of the deck carries
    shared = windows._shared_values(task)
    preset = [float(shared["preset_at"]), float(shared["preset_done"])]
    data_times = [data.times[0][0], *preset, *data.times[0][1:]]
    data_levels = [data.levels[0][0]] * 3 + list(data.levels[0][1:])
    end = max(edges[0] - shape.clock_lead + shape.clock_ramp, *data_times) + windows.TAIL
    return list(zip(clock.times[0], clock.levels[0])), list(zip(data_times, data_levels)), end


def times(pairs):
    return [time for time, _ in pairs]


# Python rule

def test_the_failed_ray_point_gets_one_mark(tmp_path):
    clock, data, end = failing_point(failing_task(tmp_path / "build"))
    print(f"ray point: data corners {', '.join(f'{time * 1e9:.5f}' for time in times(data))} ns, end {end * 1e9:.5f} ns")
    assert times(data)[3] == pytest.approx(A1, abs=1e-20)
    assert times(data)[5] == pytest.approx(B1, abs=1e-20)
    marks = windows.step_marks(times(clock) + times(data), end)
    print(f"marks: {', '.join(f'{mark * 1e9:.5f}' for mark in marks)} ns")
    assert marks == pytest.approx((windows.snap(B1 - STEP / 2),), abs=1e-20)


@pytest.mark.parametrize("shift", [-1, 1])
def test_a_corner_one_grid_step_off_the_steps_gets_no_mark(tmp_path, shift):
    clock, data, end = failing_point(failing_task(tmp_path / "build"))
    moved = times(data)
    moved[5] += shift * GRID
    print(f"return ramp {shift:+d} grid step: no mark")
    assert windows.step_marks(times(clock) + moved, end) == ()


@pytest.mark.parametrize("settled, marked", [(windows.SETTLED_RUN - 1, False), (windows.SETTLED_RUN, True)])
def test_marks_start_at_the_settled_run(settled, marked):
    # After a corner reached at full step the steps are 1, 2, 4 and 8 ps, then whole max steps
    first = 1e-9
    corner = windows.snap(first + 1.5 * STEP + settled * STEP)
    marks = windows.step_marks([first, corner], corner + 1e-9)
    print(f"{settled} settled steps: {len(marks)} mark")
    assert bool(marks) == marked
    if marked:
        assert marks[0] == pytest.approx(corner - STEP / 2, abs=1e-20)


def test_a_mark_moves_the_steps_after_its_corner():
    # Past a marked corner the steps ramp from 0.4 ps, so a later corner 12.4 ps plus whole steps on is marked too
    first = 1e-9
    corner = windows.snap(first + 1.5 * STEP + 300 * STEP)
    later = windows.snap(corner + 1.24 * STEP + 300 * STEP)
    marks = windows.step_marks([first, corner, later], later + 1e-9)
    print(f"chained marks: {', '.join(f'{mark * 1e9:.5f}' for mark in marks)} ns")
    assert len(marks) == 2
    assert windows.step_marks([first, corner, later + GRID], later + 1e-9) == marks[:1]


@pytest.mark.parametrize("corners, end", [([], 1e-8), ([1e-9, math.nan], 1e-8), ([1e-9, -1e-9], 1e-8),
                                          ([1e-9], math.inf)])
def test_garbled_corners_are_an_error(corners, end):
    with pytest.raises(SpiceError, match="finite corner times"):
        windows.step_marks(corners, end)


def test_more_marks_than_the_deck_holds_is_an_error():
    # The first marked corner is reached after 1.5 steps of ramp, each one after it after 1.24
    corners = [1e-9, windows.snap(1e-9 + 1.5 * STEP + 200 * STEP)]
    for _ in range(2):
        corners.append(windows.snap(corners[-1] + 1.24 * STEP + 200 * STEP))
    with pytest.raises(SpiceError, match="3 step marks"):
        windows.step_marks(corners, corners[-1] + 1e-9)


def test_the_deck_walks_the_same_settled_run():
    text = (spice.DECKS / "flop_search.sp").read_text()
    assert f"  let settled_run = {windows.SETTLED_RUN}\n" in text


# ngspice

def deck_block():
    """The search deck's own lines that walk the settled steps and place the supply marks."""
    text = (spice.DECKS / "flop_search.sp").read_text()
    start = text.index("  * Walk ngspice's settled steps")
    stop = text.index("\n", text.index("  alter @vpwr[pwl]")) + 1
    return text[start:stop]


def control(clock, data, end, settled_run=None):
    block = deck_block()
    if settled_run is not None:
        block = block.replace(f"let settled_run = {windows.SETTLED_RUN}", f"let settled_run = {settled_run}")
    return "\n".join([
        "let vdd = 1.6", f"let grid = {GRID:g}", "let phase = 15", "let skew = 0", "let done = 0",
        f"let tstop = {spice.seconds(end)}",
        f"alter @vclk[pwl] = [ {' '.join(f'{spice.seconds(time)} {level:g}' for time, level in clock)} ]",
        f"alter @vdata[pwl] = [ {' '.join(f'{spice.seconds(time)} {level:g}' for time, level in data)} ]",
        block.replace("{{max_step}}", spice.seconds(STEP)),
        "let supply = @vpwr[coeffs]", 'echo "@marks $&marks $&supply"'])


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.stdout + done.stderr


def printed_marks(output):
    words = next(line.strip('"').split() for line in output.splitlines() if line.strip('"').startswith("@marks"))
    supply = [float(word) for word in words[2:]]
    return int(float(words[1])), tuple(time for time in supply[2::2] if time < 1)


@pytest.mark.spice
def test_deck_and_python_place_the_same_marks(tmp_path):
    first = 1e-10
    corner = windows.snap(first + 1.5 * STEP + 300 * STEP)
    later = windows.snap(corner + 1.24 * STEP + 300 * STEP)
    cases = {"none": ([first, 2e-9], [5e-9, 7.5e-9]),
             "one": ([first, 2e-9], [windows.snap(2e-9 + 1.5 * STEP + 300 * STEP), 7.5e-9]),
             "chained": ([first], [corner, later]),
             "past the run": ([first], [windows.snap(first + 1.5 * STEP + (windows.SETTLED_RUN - 1) * STEP)]),
             "three": ([first], [corner, later, windows.snap(later + 1.24 * STEP + 300 * STEP)])}
    for label, (clock, data) in cases.items():
        end = max(clock + data) + windows.TAIL
        lines = ["* step mark check", "vpwr vpwr 0 1.6", "vclk clk 0 pwl(0 0 1 0)", "vdata data 0 pwl(0 0 1 0)",
                 "rclk clk 0 1k", "rdata data 0 1k", "rpwr vpwr 0 1k", ".control",
                 control([(0, 0)] + [(time, 0) for time in clock], [(0, 0)] + [(time, 0) for time in data], end),
                 "quit", ".endc", ".end", ""]
        output = ngspice(tmp_path, "marks.sp", "\n".join(lines))
        count, marks = printed_marks(output)
        print(f"{label}: ngspice placed {count} marks {', '.join(f'{mark * 1e9:.5f}' for mark in marks)}")
        if label == "three":
            assert count == 3 and "@abort" in output
            with pytest.raises(SpiceError):
                windows.step_marks(clock + data, end)
            continue
        assert count == len(marks)
        assert marks == pytest.approx(windows.step_marks(clock + data, end), abs=1e-20)


@pytest.mark.spice
def test_the_failed_ray_point_runs_with_its_mark(tmp_path):
    task = failing_task(tmp_path / "build")
    clock, data, end = failing_point(task)
    shared = windows._shared_values(task)
    circuit = [f"* {CELL} D fall, ray {task.rays[4].label} at its first doubling, {CORNER}", shared["models"],
               f".include {shared['netlist']}", f".temp {shared['temp']}", f".option {shared['options']}",
               f"vpwr vpwr 0 {shared['vdd']}", shared["instance"], "vclk clk 0 pwl(0 0 1 0)",
               "vdata data 0 pwl(0 1.6 1 1.6)", f"cload out 0 {shared['load']}", ".control"]
    closing = [f"tran 1p {spice.seconds(end)} {spice.seconds(2.7e-8)} {spice.seconds(STEP)}",
               "let last = time[length(time) - 1]", 'echo "@last $&last"', "quit", ".endc", ".end", ""]

    # With the deck's marks, then with none
    for label, settled_run in (("marked", None), ("unmarked", 10 ** 9)):
        text = "\n".join(circuit + [control(clock, data, end, settled_run)] + closing)
        print(f"ngspice: the failed ray point, {label}")
        output = ngspice(tmp_path / label, "point.sp", text)
        count, marks = printed_marks(output)
        stopped = spice.aborted_transients(output)
        last = float(next(line.strip('"').split()[1] for line in output.splitlines()
                          if line.strip('"').startswith("@last")))
        print(f"{label}: {count} marks, last time {last * 1e9:.5f} ns of {end * 1e9:.5f} ns, {stopped or 'no abort'}")
        if settled_run is None:
            assert marks == pytest.approx(windows.step_marks(times(clock) + times(data), end), abs=1e-20)
            assert stopped == "" and last == pytest.approx(end, abs=1e-15)
        else:
            assert count == 0
            assert stopped and "Timestep too small" in output and last == pytest.approx(B1, abs=1e-18)
