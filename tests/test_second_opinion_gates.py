"""Second opinion on the latch and clock gate"""

import pytest

from onsetcontour.kit import corner as open_corner
from onsetcontour.kit import kit as open_kit
from onsetcontour.netlist import plain_netlist
from test_second_opinion import (CONSTRAINT_LOAD_PF, D_INF_BOUND, DEGRADE_PCT, ROOT, STEP_NS, MissingResult,
                                 committed, measured, printed, pwl, ramp_ns, results_row, simulate, within)

LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
CORNER = "tt_025C_1v80"
SLEW_NS = 0.01
ACTIVE_NS = 3.5
PRESET_NS = (0.3, 0.8)
RUN_AFTER_NS = 1.5
LATCH_WATCH_NS = 1.0
CAPTURE_OFFSET_NS = 1 / 3000
SETTLE_FRACTION = 0.95
RAIL_FRACTION = 0.1
SHORT_PS = 1.0


class ResultMismatch(ValueError):
    pass


# Results rows

def results_path(cell):
    return ROOT / "results" / "plain" / CORNER / f"{cell}.csv"


def constraint_row(path, cell, pin, edge, output):
    """The row at 0.01/0.01 ns, checked for the output it claims and the load it was run at."""
    row = results_row(path, cell=cell, pin=pin, data_edge=edge, clock_slew_ns=SLEW_NS, data_slew_ns=SLEW_NS)
    for column in ("output", "load_pf", "d_inf_ps", "s_inf_ps", "h_inf_ps"):
        if row.get(column) is None:
            raise ResultMismatch(f"{path.name} has no {column} column")
    if row["output"] != output:
        raise ResultMismatch(f"{cell} {pin} {edge} has output {row['output']!r}, expected {output!r}")
    if not within(float(row["load_pf"]), CONSTRAINT_LOAD_PF, 1e-6):
        raise ResultMismatch(f"{cell} {pin} {edge} was run at {row['load_pf']} pF, "
                             f"expected {CONSTRAINT_LOAD_PF} pF")

    # Demand a d_inf exactly when the output switches
    standing = output in ("low", "high")
    if standing and row["d_inf_ps"].strip():
        raise ResultMismatch(f"{cell} {pin} {edge} stands {output} but has d_inf {row['d_inf_ps']} ps")
    if not standing:
        try:
            float(row["d_inf_ps"])
        except ValueError:
            raise ResultMismatch(f"{cell} {pin} {edge} switches but has d_inf {row['d_inf_ps']!r}") from None
    return row


def limit(row, column):
    try:
        return float(row[column])
    except ValueError:
        raise ResultMismatch(f"{column} is {row[column]!r}, not a number") from None


# Judgement of one sample

def switched(values, index, bound_ps, vdd, rises):
    """Why a sample whose output must switch fails, or None when it passes."""
    final = measured(values, ("final", index))
    missing = [name for name in ("delay", "settle", "extreme") if (name, index) not in values]
    assert not missing, f"ngspice printed no {', '.join(missing)} line for sample {index}"
    rail = vdd if rises else 0.0

    # Require the half-supply and 95% crossings
    delay = values[("delay", index)]
    if delay is None:
        return f"the output never crosses half the supply and ends at {final:.3f} V"
    if values[("settle", index)] is None:
        return f"the output never passes {100 * SETTLE_FRACTION:g}% of the swing and ends at {final:.3f} V"

    # Check the rail, then the delay
    extreme = measured(values, ("extreme", index))
    if abs(extreme - rail) > RAIL_FRACTION * vdd:
        return f"the output returns to {extreme:.3f} V after it settles"
    if delay * 1e12 > bound_ps:
        return f"delay {delay * 1e12:.2f} ps is over the {bound_ps:.2f} ps limit"
    return None


def stood(values, index, name, vdd, high):
    """Why a sample whose output must stand fails, or None when it passes."""
    # Require the final value too, because ngspice prints a peak of 0 V over a span that an aborted run never reached.
    measured(values, ("final", index))
    level = measured(values, (name, index))
    rail = vdd if high else 0.0
    if abs(level - rail) > RAIL_FRACTION * vdd:
        return f"the output moves to {level:.3f} V"
    return None


def degraded(d_inf_ps):
    return (1 + DEGRADE_PCT / 100) * d_inf_ps


# Decks

def instance_line(cell, netlist, nodes):
    missing = [port for port in netlist.ports if port not in nodes]
    assert not missing, f"{cell} has ports {missing} that the second opinion does not drive"
    return "xcell " + " ".join(nodes[port] for port in netlist.ports) + f" {cell}"


def data_waves(edge, side, skews_ps, vdd):
    """One PWL per skew: a setup skew brings the new value, a hold skew takes it away again."""
    start, target = (0, 1) if edge == "rise" else (1, 0)
    ramp = ramp_ns(SLEW_NS)

    # Keep the capture edge a third of a ps off the 2 ns grid. ngspice 45 aborts a transient with "timestep too
    # small" when a PWL corner lies a whole number of 1 ps steps and a half after the corner before it, which
    # a hold skew such as -37.5 ps would otherwise hit.
    capture = ACTIVE_NS - (2.0 + ramp) - CAPTURE_OFFSET_NS
    waves = []
    for skew_ps in skews_ps:
        if side == "setup":
            edges = [(ACTIVE_NS - skew_ps * 1e-3, ramp, target)]
        else:
            edges = [(capture, ramp, target), (ACTIVE_NS + skew_ps * 1e-3, ramp, start)]
        waves.append(pwl(start, edges, vdd))
    return waves


def common_values(cell, build, edge, side, skews_ps):
    conditions = open_corner(CORNER)
    vdd = conditions.vdd
    stop = ACTIVE_NS + RUN_AFTER_NS
    if side == "hold":
        stop += max(0.0, max(skews_ps)) * 1e-3
    waves = data_waves(edge, side, skews_ps, vdd)
    values = {
        "cell": cell, "models": open_kit("sky130hd").models, "process": conditions.process,
        "temp": f"{conditions.temp:g}", "vdd": f"{vdd:g}", "load": f"{CONSTRAINT_LOAD_PF * 1e3:g}f",
        "data": waves[0], "waves": "\n".join(f"compose wave{k} values {wave}" for k, wave in enumerate(waves, 1)),
        "indices": " ".join(str(k) for k in range(1, len(waves) + 1)),
        "step": f"{STEP_NS}n", "stop": f"{stop:.6f}n", "end": f"{stop - 0.01:.6f}n", "half": f"{0.5 * vdd:g}",
    }
    netlist = plain_netlist(cell, build)
    values["netlist"] = netlist.path.resolve()
    return values, netlist, vdd


def latch_deck(build, edge, side, skews_ps):
    """Template values for latch.sp, one transient per skew. GATE is high from the start and falls at ACTIVE_NS."""
    rises = edge == "rise"
    if side == "hold":
        earliest = ACTIVE_NS + min(skews_ps) * 1e-3 - ramp_ns(SLEW_NS) / 2
        assert earliest > ACTIVE_NS - LATCH_WATCH_NS, f"a hold skew of {min(skews_ps)} ps starts before Q is watched"
    values, netlist, vdd = common_values(LATCH, build, edge, side, skews_ps)
    nodes = {"D": "data", "GATE": "gate", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
    values.update({
        "instance": instance_line(LATCH, netlist, nodes), "sense": edge,
        "gate": pwl(1, [(ACTIVE_NS, ramp_ns(SLEW_NS), 0)], vdd),
        "arrive": f"{(SETTLE_FRACTION if rises else 1 - SETTLE_FRACTION) * vdd:g}",
        "extreme": "min" if rises else "max", "watch": f"{ACTIVE_NS - LATCH_WATCH_NS:.6f}n",
    })
    return values, vdd


def clock_gate_deck(build, edge, side, skews_ps):
    """Template values for clock_gate.sp, one transient per skew.

    CLK presets, falls, and rises at ACTIVE_NS for good.
    """
    values, netlist, vdd = common_values(CLOCK_GATE, build, edge, side, skews_ps)
    ramp = ramp_ns(SLEW_NS)
    nodes = {"CLK": "clk", "GATE": "gate", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "GCLK": "gclk"}
    values.update({
        "instance": instance_line(CLOCK_GATE, netlist, nodes), "sense": edge,
        "clock": pwl(0, [(PRESET_NS[0], ramp, 1), (PRESET_NS[1], ramp, 0), (ACTIVE_NS, ramp, 1)], vdd),
        "arrive": f"{SETTLE_FRACTION * vdd:g}", "watch": f"{ACTIVE_NS - ramp / 2:.6f}n",
    })
    return values, vdd


def run_samples(template, folder, values, count):
    print(f"simulating {count} samples of {values['cell']} in one ngspice session, one transient each")
    return printed(simulate(template, folder, values), 1)


def reference_ps():
    return 2000.0 + ramp_ns(SLEW_NS) * 1e3


def settled_delay(values, their_d_inf_ps):
    d_inf_ps = measured(values, ("delay", "1")) * 1e12
    print(f"second opinion: d_inf {d_inf_ps:.2f} ps against {their_d_inf_ps:.2f} ps "
          f"({100 * (d_inf_ps / their_d_inf_ps - 1):+.2f} %)")
    assert within(d_inf_ps, their_d_inf_ps, D_INF_BOUND), \
        f"d_inf {d_inf_ps:.2f} ps differs from the results ({their_d_inf_ps:.2f} ps) by more than 1 %"
    return d_inf_ps


def limit_failures(reasons, name, skews_ps):
    """The passing limit and the sample 1 ps short of it, as failure messages."""
    failures = []
    if reasons["limit"] is not None:
        failures.append(f"{name} {skews_ps['limit']:.2f} ps fails: {reasons['limit']}")
    if reasons["short"] is None:
        failures.append(f"{name} - 1 ps ({skews_ps['short']:.2f} ps) still passes, "
                        f"so the limit lies earlier than the results say")
    return failures


def show(values, index, name, skew_ps, reason):
    delay = values.get(("delay", index))
    shown = f"{delay * 1e12:.2f} ps" if delay is not None else "none"
    print(f"  {skew_ps:8.2f} ps ({name}): delay {shown}, {reason or 'passes'}")


# Setup limits of a switching output

def check_setup_limit(tmp_path, cell, pin, make_deck, template):
    path = results_path(cell)
    print(f"\nreading the rising {pin} setup limit from {path.name}")
    row = constraint_row(committed(path), cell, pin, "rise", "rise")
    s_inf_ps, their_d_inf_ps = limit(row, "s_inf_ps"), limit(row, "d_inf_ps")
    print(f"results: s_inf {s_inf_ps:.2f} ps, d_inf {their_d_inf_ps:.2f} ps")
    skews = {"reference": reference_ps(), "limit": s_inf_ps, "short": s_inf_ps - SHORT_PS}
    values, vdd = make_deck(tmp_path / "build", "rise", "setup", list(skews.values()))
    printed_values = run_samples(template, tmp_path / template.removesuffix(".sp"), values, len(skews))

    # Judge against the results' own d_inf once it agrees within 1%, because near the clock gate's s_inf
    # the delay grows only about 0.6 ps a ps, so a d_inf 0.5% off would move the limit by more than 1 ps
    settled_delay(printed_values, their_d_inf_ps)
    bound_ps = degraded(their_d_inf_ps)

    # Judge the limit and 1 ps short of it
    reasons = {}
    for index, (name, skew_ps) in enumerate(skews.items(), 1):
        reasons[name] = switched(printed_values, str(index), bound_ps, vdd, True)
        show(printed_values, str(index), name, skew_ps, reasons[name])
    assert reasons["reference"] is None, f"the reference sample fails: {reasons['reference']}"
    failures = limit_failures(reasons, "s_inf", skews)
    assert not failures, "; ".join(failures)


@pytest.mark.spice
def test_latch_setup_limit(tmp_path):
    check_setup_limit(tmp_path, LATCH, "D", latch_deck, "latch.sp")


@pytest.mark.spice
def test_clock_gate_setup_limit(tmp_path):
    check_setup_limit(tmp_path, CLOCK_GATE, "GATE", clock_gate_deck, "clock_gate.sp")


@pytest.mark.spice
def test_clock_gate_standing_hold(tmp_path):
    path = results_path(CLOCK_GATE)
    print(f"\nreading the falling GATE hold limit from {path.name}")
    row = constraint_row(committed(path), CLOCK_GATE, "GATE", "fall", "low")
    h_inf_ps = limit(row, "h_inf_ps")
    print(f"results: h_inf {h_inf_ps:.2f} ps with GCLK standing low")
    skews = {"limit": h_inf_ps, "short": h_inf_ps - SHORT_PS}
    values, vdd = clock_gate_deck(tmp_path / "build", "fall", "hold", list(skews.values()))
    printed_values = run_samples("clock_gate.sp", tmp_path / "clock_gate_hold", values, len(skews))

    # Judge GCLK from the start of the active clock ramp
    reasons = {}
    for index, (name, skew_ps) in enumerate(skews.items(), 1):
        reasons[name] = stood(printed_values, str(index), "peak", vdd, False)
        print(f"  {skew_ps:8.2f} ps ({name}): GCLK peaks at {measured(printed_values, ('peak', str(index))):.3f} V, "
              f"{reasons[name] or 'passes'}")
    failures = limit_failures(reasons, "h_inf", skews)
    assert not failures, "; ".join(failures)


@pytest.mark.spice
def test_half_picosecond_hold_skews(tmp_path):
    print("\nrunning hold skews that fall half a ps off the 1 ps step grid")
    skews = [-37.5, -36.5]
    values, vdd = clock_gate_deck(tmp_path / "build", "rise", "hold", skews)
    printed_values = run_samples("clock_gate.sp", tmp_path / "half_picosecond", values, len(skews))

    # Require a whole run for each, since an aborted one prints no final value
    for index, skew_ps in enumerate(skews, 1):
        final = measured(printed_values, ("final", str(index)))
        print(f"  {skew_ps:8.2f} ps: GCLK ends at {final:.3f} V")
        assert switched(printed_values, str(index), float("inf"), vdd, True) is None, \
            f"GATE rising with the return edge at {skew_ps} ps does not keep GCLK high"


# Helper checks

def sample_csv(folder, rows):
    header = ("cell,pin,data_edge,state,output,clock_slew_ns,data_slew_ns,load_pf,"
              "d_inf_ps,s_inf_ps,h_inf_ps,setup_window_ps")
    path = folder / "sample.csv"
    path.write_text("# sample rows\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def test_switching_judgement():
    print("\nchecking a delay just inside and just past 10% push-out")
    bound_ps = degraded(200.0)
    assert bound_ps == pytest.approx(220.0)
    values = {("final", "2"): 1.8, ("delay", "2"): 219.99e-12, ("settle", "2"): 3.7e-9, ("extreme", "2"): 1.79}
    assert switched(values, "2", bound_ps, 1.8, True) is None
    values[("delay", "2")] = 220.01e-12
    assert "over the" in switched(values, "2", bound_ps, 1.8, True)

    print("checking a rising output that sags just past 10% and one just inside")
    values[("delay", "2")] = 210e-12
    values[("extreme", "2")] = 1.619
    assert "returns" in switched(values, "2", bound_ps, 1.8, True)
    values[("extreme", "2")] = 1.621
    assert switched(values, "2", bound_ps, 1.8, True) is None

    print("checking a falling output against the low rail")
    values = {("final", "3"): 0.01, ("delay", "3"): 150e-12, ("settle", "3"): 3.7e-9, ("extreme", "3"): 0.179}
    assert switched(values, "3", 165.0, 1.8, False) is None
    values[("extreme", "3")] = 0.181
    assert "returns" in switched(values, "3", 165.0, 1.8, False)

    print("checking outputs that never cross half the supply or never settle")
    values = printed("@delay 4\n@settle 4\n@extreme 4\n@final 4 0.02\n@end\n", 1)
    assert "never crosses" in switched(values, "4", bound_ps, 1.8, True)
    values = printed("@delay 5 3.0e-10\n@settle 5\n@extreme 5\n@final 5 1.6\n@end\n", 1)
    assert "never passes" in switched(values, "5", bound_ps, 1.8, True)

    print("checking that a missing line or a failed final measure is an error")
    with pytest.raises(AssertionError, match="no settle, extreme line"):
        switched(printed("@delay 6 2e-10\n@final 6 1.8\n@end\n", 1), "6", bound_ps, 1.8, True)
    with pytest.raises(AssertionError, match="measure failed"):
        switched(printed("@delay 7 2e-10\n@settle 7 3e-9\n@extreme 7 1.8\n@final 7\n", 1), "7", bound_ps, 1.8, True)
    with pytest.raises(AssertionError, match="measure failed"):
        switched(printed("@delay 8 2e-10\n@settle 8 3e-9\n@extreme 8 garbled\n@final 8 1.8\n", 1),
                 "8", bound_ps, 1.8, True)


def test_standing_judgement():
    print("\nchecking a low output just inside and just past 10% of the supply")
    assert stood({("peak", "1"): 0.179, ("final", "1"): 0.0}, "1", "peak", 1.8, False) is None
    assert "moves" in stood({("peak", "1"): 0.181, ("final", "1"): 0.0}, "1", "peak", 1.8, False)
    print("checking a high output just inside and just past 10% of the supply")
    assert stood({("standing", "1"): 1.621, ("final", "1"): 1.8}, "1", "standing", 1.8, True) is None
    assert "moves" in stood({("standing", "1"): 1.619, ("final", "1"): 1.8}, "1", "standing", 1.8, True)
    print("checking that a failed peak measure or an aborted run is an error")
    with pytest.raises(AssertionError, match="peak 2, so the measure failed"):
        stood(printed("@peak 2\n@final 2 0.0\n@end\n", 1), "2", "peak", 1.8, False)
    with pytest.raises(AssertionError, match="final 3, so the measure failed"):
        stood(printed("@peak 3 0\n@final 3\n@end\n", 1), "3", "peak", 1.8, False)


def test_limit_failures():
    print("\nchecking each way the limit and its short sample can disagree")
    skews = {"limit": 40.0, "short": 39.0}
    assert limit_failures({"limit": None, "short": "late"}, "s_inf", skews) == []
    assert "fails" in limit_failures({"limit": "late", "short": "late"}, "s_inf", skews)[0]
    assert "still passes" in limit_failures({"limit": None, "short": None}, "s_inf", skews)[0]
    assert len(limit_failures({"limit": "late", "short": None}, "s_inf", skews)) == 2


def test_constraint_rows(tmp_path):
    print("\nlooking up a switching and a standing row")
    path = sample_csv(tmp_path, [
        f"{LATCH},D,rise,,rise,0.01,0.01,0.0005,230.5,52.25,-20.0,70.0",
        f"{CLOCK_GATE},GATE,fall,,low,0.01,0.01,0.0005,,30.0,-25.5,",
        f"{CLOCK_GATE},GATE,rise,,rise,0.01,0.01,0.0005,,30.0,-25.5,",
        f"{LATCH},D,fall,,high,0.01,0.01,0.0005,,30.0,-25.5,",
        f"{CLOCK_GATE},GATE,rise,,rise,0.01,0.5,0.001,200.0,30.0,-25.5,",
        f"{LATCH},D,rise,,rise,0.5,0.01,0.0005,230.5,bad,-20.0,70.0",
    ])
    assert limit(constraint_row(path, LATCH, "D", "rise", "rise"), "s_inf_ps") == 52.25
    assert limit(constraint_row(path, CLOCK_GATE, "GATE", "fall", "low"), "h_inf_ps") == -25.5

    print("checking a swapped sense, a missing d_inf and a stray d_inf")
    with pytest.raises(ResultMismatch, match="output 'low', expected 'rise'"):
        constraint_row(path, CLOCK_GATE, "GATE", "fall", "rise")
    with pytest.raises(ResultMismatch, match="switches but has d_inf ''"):
        constraint_row(path, CLOCK_GATE, "GATE", "rise", "rise")
    with pytest.raises(ResultMismatch, match="output 'high', expected 'fall'"):
        constraint_row(path, LATCH, "D", "fall", "fall")

    print("checking a missing row, a garbled limit and a wrong load")
    with pytest.raises(MissingResult, match="no row"):
        constraint_row(path, LATCH, "GATE", "rise", "rise")
    with pytest.raises(ResultMismatch, match="not a number"):
        limit(results_row(path, cell=LATCH, pin="D", data_edge="rise", clock_slew_ns=0.5, data_slew_ns=0.01),
              "s_inf_ps")
    wrong_load = sample_csv(tmp_path, [f"{LATCH},D,rise,,rise,0.01,0.01,0.001,230.5,52.25,-20.0,70.0"])
    with pytest.raises(ResultMismatch, match="0.001 pF"):
        constraint_row(wrong_load, LATCH, "D", "rise", "rise")

    print("checking a results file without an output column")
    old = tmp_path / "old.csv"
    old.write_text("cell,pin,data_edge,clock_slew_ns,data_slew_ns,load_pf,d_inf_ps,s_inf_ps,h_inf_ps\n"
                   f"{LATCH},D,rise,0.01,0.01,0.0005,230.5,52.25,-20.0\n")
    with pytest.raises(ResultMismatch, match="no output column"):
        constraint_row(old, LATCH, "D", "rise", "rise")


def test_waves_and_hold_guard(tmp_path):
    print("\nchecking the setup and hold waveforms at their 50% times")
    ramp = ramp_ns(SLEW_NS)
    setup = data_waves("rise", "setup", [40.0], 1.8)[0].split()
    assert float(setup[2].rstrip("n")) == pytest.approx(ACTIVE_NS - 0.040 - ramp / 2, abs=1e-6)
    assert setup[-1] == "1.8"
    hold = data_waves("fall", "hold", [-30.0], 1.8)[0].split()
    assert float(hold[-2].rstrip("n")) == pytest.approx(ACTIVE_NS - 0.030 + ramp / 2, abs=1e-6)
    assert (hold[1], hold[5], hold[-1]) == ("1.8", "0", "1.8")

    print("checking that a hold skew before the watched span is refused")
    with pytest.raises(AssertionError, match="starts before Q is watched"):
        latch_deck(tmp_path / "build", "rise", "hold", [-1200.0])
