"""ngspice runner, sentinels and the cache"""

import dataclasses
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import kit, spice, windows
from onsetcontour.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "decks"


def header():
    return SimpleNamespace(time_scale=1e-9, cap_scale=1e-12, input_threshold=(50.0, 50.0), output_threshold=(50.0, 50.0),
                           degrade_pct=10.0, delay_index_2=(0.0005,), time_unit="1ns", ramp=lambda slew, edge="rise": slew / 0.6)


def task(netlist_path, edge="rise"):
    netlist = SimpleNamespace(path=netlist_path, ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), source="case")
    return windows.Task("sky130_fd_sc_hd__dfxtp_1", "D", edge, 0.01, 0.01, kit.corner("tt_025C_1v80"), header(), netlist)


def printed(lines):
    return "\n".join(lines + ["@end"]) + "\n"


# Rendering

def test_render_refuses_missing_and_unused_values():
    print("render: a missing value and an unused value are both errors")
    with pytest.raises(SpiceError, match="no value for b"):
        spice.render("x {{a}} {{b}}\n", {"a": 1})
    with pytest.raises(SpiceError, match="c is not in the template"):
        spice.render("x {{a}}\n", {"a": 1, "c": 2})
    assert spice.render("x {{a}}\n", {"a": 1}) == "x 1\n"


# Cache

def test_cache_key_holds_included_files(tmp_path):
    print("cache: the key follows the contents of an included file")
    included = tmp_path / "cell.sp"
    included.write_text("* one\n")
    deck = spice.Deck("case", "title\n.include cell.sp\n.end\n", [included])
    first = spice.cache_key(deck)
    included.write_text("* two\n")
    assert spice.cache_key(deck) != first
    assert spice.cache_key(dataclasses.replace(deck, text=deck.text + "* more\n")) != spice.cache_key(deck)


def test_cache_key_refuses_missing_include(tmp_path):
    print("cache: a missing included file is an error")
    with pytest.raises(SpiceError, match="missing"):
        spice.cache_key(spice.Deck("case", "title\n", [tmp_path / "absent.sp"]))


def test_cache_entry_is_swapped_in_whole(tmp_path, monkeypatch):
    print("cache: a new entry is written under a name of the process's own and then swapped in, leaving no partial file")
    deck = spice.Deck("case", "title\n")
    entry = spice.stored_path(deck, tmp_path / "cache")
    writes, write_text = [], Path.write_text

    # Note each file written and whether the entry stood at that moment
    def noted(path, *arguments, **options):
        writes.append((path.name, entry.exists()))
        return write_text(path, *arguments, **options)

    monkeypatch.setattr(spice, "simulate", lambda deck, folder: "@pt 0 1 2\n@end\n")
    monkeypatch.setattr(Path, "write_text", noted)
    text, cached = spice.run(deck, tmp_path / "run", tmp_path / "cache")
    assert not cached and text == "@pt 0 1 2\n@end\n"
    assert writes == [(f"{entry.name}.{os.getpid()}.partial", False)]
    assert [path.name for path in entry.parent.iterdir()] == [entry.name]
    assert entry.read_text() == text
    assert spice.run(deck, tmp_path / "run", tmp_path / "cache") == (text, True)


def test_damaged_cache_entry_is_an_error(tmp_path):
    print("cache: an entry without @end is an error, never a rerun")
    included = tmp_path / "cell.sp"
    included.write_text("* one\n")
    deck = spice.Deck("case", "title\n", [included])
    key = spice.cache_key(deck)
    (tmp_path / "cache" / key[:2]).mkdir(parents=True)
    (tmp_path / "cache" / key[:2] / f"{key}.out").write_text("@pt 0 1 2\n")
    with pytest.raises(SpiceError, match="damaged"):
        spice.run(deck, tmp_path / "run", tmp_path / "cache")


def test_parse_refuses_unknown_record():
    print("parse: an unknown @ record is an error")
    with pytest.raises(SpiceError, match="unknown ngspice record"):
        spice.parse("@what 1\n", {"@pt"})


# Judging printed lines

def test_sentinel_point_fails():
    print("judge: a point whose measures kept the sentinel is a fail")
    settled = dict(band=1.62, rises=True, d_inf=170e-12, limit=187e-12, tolerance=1.7e-12)
    assert windows.verdicts(1, -999, -999, -999, **settled) == (False, False, False)
    assert windows.verdicts(1, 175e-12, -999, 1.75, **settled) == (False, False, False)
    assert windows.verdicts(1, 175e-12, 3e-9, -999, **settled) == (False, False, False)
    assert windows.verdicts(1, 175e-12, 3e-9, 1.75, **settled) == (True, True, False)


def test_limits_just_past_each_bound():
    print("judge: delay and band just past their limits")
    rising = dict(band=1.62, rises=True, d_inf=170e-12, limit=187e-12, tolerance=1.7e-12)
    assert windows.verdicts(1, 187e-12, 3e-9, 1.75, **rising)[1]
    assert not windows.verdicts(1, 187.001e-12, 3e-9, 1.75, **rising)[1]
    assert windows.verdicts(1, 171.69e-12, 3e-9, 1.62, **rising)[2]
    assert not windows.verdicts(1, 171.71e-12, 3e-9, 1.62, **rising)[2]
    assert not windows.verdicts(1, 171e-12, 3e-9, 1.6199, **rising)[0]
    falling = dict(rising, band=0.18, rises=False)
    assert windows.verdicts(1, 171e-12, 3e-9, 0.18, **falling)[0]
    assert not windows.verdicts(1, 171e-12, 3e-9, 0.1801, **falling)[0]


def test_loop_decisions_checked():
    print("judge: ngspice saying pass where the values fail is an error")
    case = task(Path("unused.sp"))
    lines = ["@pt 0 0 1.7e-10 3e-09 1.75 1 1 1", "@pt 1 -1e-09 -999 -999 -999 1 1 0"]
    with pytest.raises(SpiceError, match="ngspice judged"):
        windows.judge(case, printed(lines))
    late = ["@pt 0 0 1.7e-10 3e-09 1.75 1 1 1", "@pt 1 3e-11 1.9e-10 3e-09 1.75 1 1 0"]
    with pytest.raises(SpiceError, match="ngspice judged"):
        windows.judge(case, printed(late))


def test_output_that_returns_fails():
    print("judge: an output that leaves its rail after arriving fails")
    case = task(Path("unused.sp"))
    lines = ["@pt 0 0 1.7e-10 3e-09 1.75 1 1 1", "@pt 1 5e-11 1.72e-10 3e-09 1.5 1 1 1"]
    with pytest.raises(SpiceError, match="ngspice judged"):
        windows.judge(case, printed(lines))


def test_abort_and_missing_end_are_errors():
    print("judge: an @abort line and a missing @end are errors")
    case = task(Path("unused.sp"))
    with pytest.raises(SpiceError, match="lower end passes"):
        windows.judge(case, printed(["@pt 0 0 1.7e-10 3e-09 1.75 1 1 1", "@abort the lower end passes"]))
    with pytest.raises(SpiceError, match="no @end"):
        windows.judge(case, "@pt 0 0 1.7e-10 3e-09 1.75 1 1 1\n")


# Real ngspice sessions

@pytest.mark.spice
def test_output_that_never_switches_fails(tmp_path):
    print("ngspice: a cell whose output never switches is judged failing at every point")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    stuck = task(CASES / "stuck_flop.sp")
    with pytest.raises(SpiceError, match="settled point does not capture"):
        windows.run_task(stuck, tmp_path)
    log = next((tmp_path / "runs").glob("*/*.log")).read_text()
    points = [line for line in log.splitlines() if line.startswith("@pt")]
    assert points and all(line.split()[6] == "0" for line in points)


def test_pool_counts_the_cores_it_may_use():
    import subprocess
    import sys
    one = subprocess.run(["taskset", "-c", "0", sys.executable, "-c",
                          "from onsetcontour import spice; print(spice.cores())"],
                         capture_output=True, text=True, check=True)
    assert one.stdout.strip() == "1"


def test_aborted_transient_is_an_error():
    print("spice: a transient that stops with a time step too small is found in the log")
    log = "\n".join(["@pt 0 0 1.7e-10 1e-9 1.79 1 1 1",
                     'doAnalyses: TRAN:  Timestep too small; time = 4.86667e-09, timestep = 6.25e-24: trouble with node "vdata#branch"',
                     "tran simulation(s) aborted", "@end"])
    assert "Timestep too small" in spice.aborted_transients(log)
    assert "aborted" in spice.aborted_transients("tran simulation(s) aborted\n")
    assert spice.aborted_transients("@pt 0 0 1.7e-10 1e-9 1.79 1 1 1\n@end\n") == ""


def test_source_whose_corners_do_not_rise_is_found():
    print("stalled sources: ngspice's warning of a PWL source whose corners do not rise is found, a clean log is not")
    warned = "Warning : voltage source vdata has non-increasing PWL time points.\n@end\n"
    assert "non-increasing" in spice.stalled_sources(warned)
    assert spice.stalled_sources("@pt 0 0 1.7e-10 1e-9 1.79 1 1 1\n@end\n") == ""


@pytest.mark.spice
def test_session_with_a_stalled_source_fails(tmp_path):
    print("run: a session whose PWL source repeats a corner time is an error, though it reaches @end")
    text = ("* stalled source\nv1 a 0 pwl(0 0 1n 1.8 1n 0 2n 1.8)\nr1 a 0 1k\n.control\ntran 1p 3n\n"
            "echo \"@end\"\nquit\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="corners do not rise"):
        spice.run(spice.Deck("stalled", text), tmp_path / "run", tmp_path / "cache")
    assert not list((tmp_path / "cache").rglob("*.out"))
