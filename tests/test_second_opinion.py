"""Second opinion on dfxtp_1 results"""

import csv
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from onsetcontour.kit import corner as open_corner
from onsetcontour.kit import kit as open_kit
from onsetcontour.netlist import plain_netlist

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
REPOSITORY = Path(__file__).resolve().parent.parent
ROOT = Path(os.environ.get("ONSETCONTOUR_SECOND_ROOT", REPOSITORY))
RESULTS = ROOT / "results" / "plain" / CORNER / f"{CELL}.csv"
LIBERTY = ROOT / "liberty" / "plain" / CORNER / f"{CELL}.lib"
CASES = Path(__file__).parent / "cases" / "second_opinion"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
STEP_NS = 0.001
CONSTRAINT_LOAD_PF = 0.0005
TABLE_SLEW_NS = 0.0531329
TABLE_LOAD_PF = 0.00343455
DELAY_BOUND = 0.02
TRANSITION_BOUND = 0.03
D_INF_BOUND = 0.01
# Near the last capture the delay grows without bound as the skew shrinks, so 0.25 ps of search
# resolution moves it by tens of ps; 25% still catches a factor of 2.
LAST_CAPTURE_BOUND = 0.25
DEGRADE_PCT = 10.0


class MissingResult(LookupError):
    pass


# Comparison helpers

def within(measured, reference, fraction):
    return abs(measured - reference) <= fraction * abs(reference)


def window_tolerance(d_inf_ps):
    return max(0.01 * d_inf_ps, 1.0)


def same(value, wanted):
    if isinstance(wanted, float):
        return math.isclose(float(value), wanted, rel_tol=1e-6, abs_tol=1e-12)
    return value == wanted


def results_row(path, **keys):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines)
            if all(same(row[name], wanted) for name, wanted in keys.items())]
    wanted = ", ".join(f"{name} {value}" for name, value in keys.items())
    if not rows:
        raise MissingResult(f"{path.name} has no row with {wanted}")
    if len(rows) > 1:
        raise MissingResult(f"{path.name} has {len(rows)} rows with {wanted}, expected one")
    return rows[0]


def committed(path):
    # Fail rather than skip, because a missing result is itself a fault.
    if not path.is_file():
        pytest.fail(f"{path} is missing: run onsetcontour characterise and commit what it writes "
                    "(or point ONSETCONTOUR_SECOND_ROOT at the folder that holds results/ and liberty/)")
    return path


def liberty_entry(path, pin, timing_type, kind, slew_ns, load_pf):
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}

    # Find the table
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL]
    assert cells, f"{path.name} has no cell {CELL}"
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == pin]
    assert pins, f"{path.name} has no pin {pin} on {CELL}"
    tables = [timing.get_group(kind) for timing in pins[0].get_groups("timing")
              if str(timing["timing_type"]).strip('"') == timing_type]
    assert tables, f"{path.name} has no {timing_type} timing with {kind} on pin {pin}"
    table = tables[0]

    # Read the indices from the table or its template
    template = templates.get(str(table.args[0]).strip('"'))
    indices = []
    for name in ("index_1", "index_2"):
        source = table if table.get(name) is not None else template
        assert source is not None, f"{kind} on pin {pin} has no {name}"
        indices.append([float(value) for value in source.get_array(name).flatten()])

    # Pick the grid point
    row = [i for i, value in enumerate(indices[0]) if math.isclose(value, slew_ns, rel_tol=1e-6)]
    column = [i for i, value in enumerate(indices[1]) if math.isclose(value, load_pf, rel_tol=1e-6)]
    assert row and column, f"{kind} on pin {pin} has no point at {slew_ns} ns and {load_pf} pF"
    return float(table.get_array("values")[row[0]][column[0]])


# Stimulus

def ramp_ns(slew_ns):
    return slew_ns / 0.6


def pwl(start, edges, vdd):
    # List each straight ramp by its 50% time and full duration
    points = [(0.0, start)]
    level = start
    for middle, ramp, target in edges:
        points.append((middle - ramp / 2, level))
        points.append((middle + ramp / 2, target))
        level = target
    return " ".join(f"{time:.6f}n {volts * vdd:g}" for time, volts in points)


def instance(name, netlist, nodes):
    missing = [port for port in netlist.ports if port not in nodes]
    assert not missing, f"{CELL} has ports {missing} that the second opinion does not drive"
    return f"x{name} " + " ".join(nodes[port] for port in netlist.ports) + f" {CELL}"


# ngspice session

def simulate(template, folder, values):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # Write the deck and its own settings
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text((CASES / template).read_text().format(**values))

    # Run one session
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran over 120 s on {template}")
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "@end" not in done.stdout.split():
        pytest.fail(f"ngspice stopped early on {template} (exit {done.returncode}), see {folder / 'deck.log'}")

    # Fail on a transient that stopped short, because its measures read a partial waveform
    for line in (done.stdout + done.stderr).splitlines():
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            pytest.fail(f"a transient stopped early on {template}: {line.strip()}, see {folder / 'deck.log'}")
    return done.stdout


def printed(output, keys):
    # Read "@tag key... value" lines, where a failed measure leaves the value out
    values = {}
    for line in output.splitlines():
        words = line.split()
        if not words or not words[0].startswith("@") or words[0] == "@end":
            continue
        name = (words[0][1:], *words[1:1 + keys])
        rest = words[1 + keys:]
        try:
            values[name] = float(rest[0]) if len(rest) == 1 else None
        except ValueError:
            values[name] = None
    return values


def measured(values, name):
    value = values.get(name)
    assert value is not None, f"ngspice printed no value for {' '.join(name)}, so the measure failed"
    return value


# Setup-side samples

def judge(values, index, d_inf_ps, tolerance_ps, arrive, rises):
    """Why a sample is outside the window, or None when it is inside."""
    final = measured(values, ("final", index))
    if (final < arrive) if rises else (final > arrive):
        return f"Q ends at {final:.3f} V"
    delay_ps = measured(values, ("delay", index)) * 1e12
    measured(values, ("settle", index))
    extreme = measured(values, ("extreme", index))
    # Allow 1 mV, because the extreme starts at the interpolated 90% or 10% crossing itself.
    if (extreme < arrive - 0.001) if rises else (extreme > arrive + 0.001):
        return f"Q returns to {extreme:.3f} V after it arrives"
    if abs(delay_ps - d_inf_ps) > tolerance_ps:
        return f"delay {delay_ps:.2f} ps is {delay_ps - d_inf_ps:+.2f} ps from d_inf"
    return None


def captures(values, index, arrive, rises):
    """Whether Q reaches the new level and stays there, whatever its delay."""
    return judge(values, index, math.inf, math.inf, arrive, rises) is None


def simulate_samples(tmp_path, edge, samples):
    """Each sample's setup skew in ps on its own flop, all in one transient; returns the printed values."""
    rises = edge == "rise"
    conditions = open_corner(CORNER)
    vdd = conditions.vdd
    clock_ramp = ramp_ns(0.01)
    data_ramp = ramp_ns(0.01)
    clock = 3.5
    stop = clock + 1.0

    # Build one flop per sample; the clock edge at 0.3 ns stores the old data value
    start, target = (0, 1) if rises else (1, 0)
    netlist = plain_netlist(CELL, tmp_path / "build")
    lines = []
    for index, skew_ps in enumerate(samples.values(), 1):
        middle = clock - skew_ps * 1e-3
        nodes = {"CLK": "clk", "D": f"d{index}", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": f"q{index}"}
        lines.append(f"vd{index} d{index} 0 pwl({pwl(start, [(middle, data_ramp, target)], vdd)})")
        lines.append(instance(index, netlist, nodes))
        lines.append(f"cq{index} q{index} 0 {CONSTRAINT_LOAD_PF}p")

    # Run every sample in one transient
    print(f"simulating {len(samples)} samples with data {edge} in one ngspice session")
    output = simulate("window.sp", tmp_path / f"window_{edge}", {
        "cell": CELL, "models": open_kit("sky130hd").models, "process": conditions.process,
        "netlist": netlist.path.resolve(), "temp": f"{conditions.temp:g}", "vdd": f"{vdd:g}",
        "clock": pwl(0, [(0.3, clock_ramp, 1), (0.8, clock_ramp, 0), (clock, clock_ramp, 1)], vdd),
        "samples": "\n".join(lines), "indices": " ".join(str(i) for i in range(1, len(samples) + 1)),
        "step": f"{STEP_NS}n", "stop": f"{stop}n", "end": f"{stop - 0.01:.6f}n", "watch": f"{clock - clock_ramp:.6f}n",
        "half": f"{0.5 * vdd:g}", "arrive": f"{(0.9 if rises else 0.1) * vdd:g}", "sense": edge,
        "extreme": "min" if rises else "max",
    })
    return printed(output, 1), (0.9 if rises else 0.1) * vdd


@pytest.mark.spice
def test_setup_window_edge(tmp_path):
    print(f"\nreading the rising D window edge from {RESULTS.name}")
    row = results_row(committed(RESULTS), cell=CELL, pin="D", data_edge="rise",
                      clock_slew_ns=0.01, data_slew_ns=0.01)
    edge_ps = float(row["setup_window_ps"])
    their_d_inf_ps = float(row["d_inf_ps"])
    print(f"results: setup window edge {edge_ps:.2f} ps, d_inf {their_d_inf_ps:.2f} ps")
    samples = {
        "reference": 2000.0 + ramp_ns(0.01) * 1e3,
        "edge - 1 ps": edge_ps - 1.0,
        "edge": edge_ps,
        "edge + 2 ps": edge_ps + 2.0,
        "edge + 10 ps": edge_ps + 10.0,
        "edge + 50 ps": edge_ps + 50.0,
    }
    values, arrive = simulate_samples(tmp_path, "rise", samples)

    # Check our own settled delay
    d_inf_ps = measured(values, ("delay", "1")) * 1e12
    tolerance_ps = window_tolerance(d_inf_ps)
    print(f"second opinion: d_inf {d_inf_ps:.2f} ps against {their_d_inf_ps:.2f} ps "
          f"({100 * (d_inf_ps / their_d_inf_ps - 1):+.2f} %), window tolerance {tolerance_ps:.2f} ps")
    assert within(d_inf_ps, their_d_inf_ps, D_INF_BOUND), \
        f"d_inf {d_inf_ps:.2f} ps differs from the results ({their_d_inf_ps:.2f} ps) by more than 1 %"

    # Judge each sample
    failures = []
    for index, (name, skew_ps) in enumerate(samples.items(), 1):
        if index == 1:
            continue
        reason = judge(values, str(index), d_inf_ps, tolerance_ps, arrive, True)
        delay = values.get(("delay", str(index)))
        shown = f"{delay * 1e12:.2f} ps" if delay is not None else "none"
        print(f"  S = {skew_ps:8.2f} ps ({name}): delay {shown}, {reason or 'inside'}")
        if name == "edge - 1 ps" and reason is None:
            failures.append(f"{name} is inside the window, so the edge lies earlier than {edge_ps:.2f} ps")
        if name != "edge - 1 ps" and reason is not None:
            failures.append(f"{name} is outside the window: {reason}")
    assert not failures, "; ".join(failures)


@pytest.mark.spice
def test_setup_limit_and_last_capture(tmp_path):
    print(f"\nreading the falling D setup limit, dmax and last capture from {RESULTS.name}")
    row = results_row(committed(RESULTS), cell=CELL, pin="D", data_edge="fall",
                      clock_slew_ns=0.01, data_slew_ns=0.01)
    limit_ps, dmax_ps = float(row["s_inf_ps"]), float(row["setup_dmax_ps"])
    last_ps, last_delay_ps = float(row["setup_last_capture_ps"]), float(row["setup_last_capture_delay_ps"])
    their_d_inf_ps = float(row["d_inf_ps"])
    print(f"results: s_inf {limit_ps:.2f} ps with dmax {dmax_ps:.2f} ps, last capture {last_ps:.2f} ps "
          f"with delay {last_delay_ps:.2f} ps, d_inf {their_d_inf_ps:.2f} ps")
    samples = {
        "reference": 2000.0 + ramp_ns(0.01) * 1e3,
        "s_inf": limit_ps,
        "s_inf - 1 ps": limit_ps - 1.0,
        "last capture": last_ps,
        "last capture - 1 ps": last_ps - 1.0,
    }
    values, arrive = simulate_samples(tmp_path, "fall", samples)
    delay = {name: values.get(("delay", str(index))) for index, name in enumerate(samples, 1)}
    for index, (name, skew_ps) in enumerate(samples.items(), 1):
        shown = f"{delay[name] * 1e12:.2f} ps" if delay[name] is not None else "none"
        state = "captures" if captures(values, str(index), arrive, False) else "does not capture"
        print(f"  S = {skew_ps:8.2f} ps ({name}): delay {shown}, {state}")

    # The settled delay and the 10% push-out limit
    d_inf_ps = measured(values, ("delay", "1")) * 1e12
    bound_ps = (1 + DEGRADE_PCT / 100) * d_inf_ps
    assert within(d_inf_ps, their_d_inf_ps, D_INF_BOUND), \
        f"d_inf {d_inf_ps:.2f} ps differs from the results ({their_d_inf_ps:.2f} ps) by more than 1 %"
    failures = []
    at_limit_ps = measured(values, ("delay", "2")) * 1e12
    if not captures(values, "2", arrive, False) or at_limit_ps > bound_ps:
        failures.append(f"at s_inf the delay is {at_limit_ps:.2f} ps, over the {bound_ps:.2f} ps limit")
    if not within(at_limit_ps, dmax_ps, D_INF_BOUND):
        failures.append(f"dmax {dmax_ps:.2f} ps differs from the delay at s_inf ({at_limit_ps:.2f} ps) by more than 1 %")
    short = values.get(("delay", "3"))
    if captures(values, "3", arrive, False) and short * 1e12 <= bound_ps:
        failures.append(f"1 ps short of s_inf the delay {short * 1e12:.2f} ps is still within the limit")

    # The last capture and its delay
    if not captures(values, "4", arrive, False):
        failures.append(f"the last capturing skew {last_ps:.2f} ps does not capture")
    elif not within(measured(values, ("delay", "4")) * 1e12, last_delay_ps, LAST_CAPTURE_BOUND):
        failures.append(f"the delay at the last capture differs from {last_delay_ps:.2f} ps "
                        f"by more than {100 * LAST_CAPTURE_BOUND:g} %")
    if captures(values, "5", arrive, False):
        failures.append(f"1 ps short of the last capture, Q still falls")
    assert not failures, "; ".join(failures)


# Delay table entry

@pytest.mark.spice
def test_delay_table_entry(tmp_path):
    print(f"\nreading {CELL} tables at {TABLE_SLEW_NS} ns and {TABLE_LOAD_PF} pF from {LIBERTY.name}")
    path = committed(LIBERTY)
    kinds = {"cell_rise": DELAY_BOUND, "cell_fall": DELAY_BOUND,
             "rise_transition": TRANSITION_BOUND, "fall_transition": TRANSITION_BOUND}
    theirs = {kind: liberty_entry(path, "Q", "rising_edge", kind, TABLE_SLEW_NS, TABLE_LOAD_PF) for kind in kinds}

    # Capture 0, then 1, then 0
    conditions = open_corner(CORNER)
    vdd = conditions.vdd
    clock_ramp = ramp_ns(TABLE_SLEW_NS)
    data_ramp = ramp_ns(TABLE_SLEW_NS)
    edges = (0.5, 3.5, 6.5)
    clock = [(0.5, clock_ramp, 1), (2.0, clock_ramp, 0), (3.5, clock_ramp, 1),
             (5.0, clock_ramp, 0), (6.5, clock_ramp, 1)]
    data = [(2.25, data_ramp, 1), (5.25, data_ramp, 0)]

    # Run the table deck
    netlist = plain_netlist(CELL, tmp_path / "build")
    nodes = {"CLK": "clk", "D": "data", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
    print("simulating one flop through three clock edges")
    output = simulate("table.sp", tmp_path / "table", {
        "cell": CELL, "models": open_kit("sky130hd").models, "process": conditions.process,
        "netlist": netlist.path.resolve(), "temp": f"{conditions.temp:g}", "vdd": f"{vdd:g}",
        "clock": pwl(0, clock, vdd), "data": pwl(0, data, vdd), "instance": instance("flop", netlist, nodes),
        "load": f"{TABLE_LOAD_PF * 1e3:g}f", "step": f"{STEP_NS}n", "stop": "7.5n",
        "watch_rise": f"{edges[1] - clock_ramp:.6f}n", "watch_fall": f"{edges[2] - clock_ramp:.6f}n",
        "half": f"{0.5 * vdd:g}", "low": f"{0.2 * vdd:g}", "high": f"{0.8 * vdd:g}",
    })
    values = printed(output, 0)

    # Compare each entry
    failures = []
    for kind, bound in kinds.items():
        ours = measured(values, (kind,)) * 1e9
        error = ours / theirs[kind] - 1
        print(f"  {kind:16s} ours {ours * 1e3:8.2f} ps, Liberty {theirs[kind] * 1e3:8.2f} ps ({100 * error:+.2f} %)")
        if not within(ours, theirs[kind], bound):
            failures.append(f"{kind} is {100 * error:+.2f} % from the Liberty value, over {100 * bound:g} %")
    assert not failures, "; ".join(failures)


# Helper checks

def test_comparison_helpers():
    print("\nchecking the bounds just inside and just outside")
    for bound in (DELAY_BOUND, TRANSITION_BOUND, D_INF_BOUND):
        assert within(100.0 * (1 + bound - 0.0001), 100.0, bound)
        assert within(100.0 * (1 - bound + 0.0001), 100.0, bound)
        assert not within(100.0 * (1 + bound + 0.0001), 100.0, bound)
        assert not within(100.0 * (1 - bound - 0.0001), 100.0, bound)
    assert within(101.99, 100.0, DELAY_BOUND)
    assert not within(102.01, 100.0, DELAY_BOUND)

    print("checking the window tolerance and its 1 ps floor")
    assert window_tolerance(168.0) == pytest.approx(1.68)
    assert window_tolerance(50.0) == 1.0

    print("checking a sample just past the window tolerance")
    values = {("final", "2"): 1.8, ("delay", "2"): 169.69e-12, ("settle", "2"): 3.7e-9, ("extreme", "2"): 1.79}
    assert judge(values, "2", 168.0, 1.68, 1.62, True) is not None
    values[("delay", "2")] = 169.67e-12
    assert judge(values, "2", 168.0, 1.68, 1.62, True) is None
    values[("extreme", "2")] = 1.5
    assert "returns" in judge(values, "2", 168.0, 1.68, 1.62, True)

    print("checking a falling sample that returns past 10% and one that ends high")
    values = {("final", "3"): 0.02, ("delay", "3"): 150.0e-12, ("settle", "3"): 3.7e-9, ("extreme", "3"): 0.179}
    assert judge(values, "3", 150.0, 1.5, 0.18, False) is None
    values[("extreme", "3")] = 0.182
    assert "returns" in judge(values, "3", 150.0, 1.5, 0.18, False)
    values[("final", "3")] = 0.19
    assert not captures(values, "3", 0.18, False)
    assert captures({("final", "4"): 1.79, ("delay", "4"): 400e-12, ("settle", "4"): 3.9e-9,
                     ("extreme", "4"): 1.7}, "4", 1.62, True)

    print("checking that a failed measure is an error")
    with pytest.raises(AssertionError, match="measure failed"):
        judge(printed("@final 2 1.8\n@delay 2\n@end\n", 1), "2", 168.0, 1.68, 1.62, True)

    print("looking up a present and a missing results row")
    sample = CASES / "results_sample.csv"
    row = results_row(sample, cell=CELL, pin="D", data_edge="rise", clock_slew_ns=0.01, data_slew_ns=0.01)
    assert float(row["setup_window_ps"]) == 40.0
    with pytest.raises(MissingResult, match="no row with .*data_edge fall"):
        results_row(sample, cell=CELL, pin="D", data_edge="fall", clock_slew_ns=0.01, data_slew_ns=0.01)
