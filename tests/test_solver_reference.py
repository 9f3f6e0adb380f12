"""Jobs searched by ngspice alone, and the agreement's reference at a corner without results"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, cli, records, windows
from onsetcontour.solver import agreement
from test_solver_search import RECORD
from test_windows import task

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12


def write_record(folder, job, error="0.25", verdict="pass"):
    path = records.record_path(Path(folder) / job.source / job.corner, job.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = RECORD.format(error=error).replace("plain tt_025C_1v80", f"{job.source} {job.corner}")
    path.write_text(text.replace("9.01,pass", f"9.01,{verdict}"))
    return path


# ngspice alone where a job has no passing record

def test_jobs_without_a_passing_record_are_searched_alone_and_the_summary_names_them(tmp_path, monkeypatch):
    print("solver brackets: a job with no record and one whose record misses run by ngspice alone, and the closing "
          "summary names both with their reasons")
    passing = characterise.Job(CELL, "tt_025C_1v80", "plain")
    missing = characterise.Job(CELL, "ss_n40C_1v60", "plain")
    missed = characterise.Job(CELL, "tt_025C_1v80", "extracted")
    write_record(tmp_path, passing)
    write_record(tmp_path, missed, verdict="miss: outside the bound")
    asked = []

    def pool(jobs, workers=None, label="task"):
        asked.append([arguments[0].name for _, arguments in jobs])
        return [SimpleNamespace(name=arguments[0].name, prediction=None, members=7, cpu=2.0, problems=[])
                for _, arguments in jobs]

    monkeypatch.setattr(characterise.device_sweep, "device_tables", lambda *arguments: None)
    monkeypatch.setattr(characterise.spice, "pool", pool)
    sessions = [(windows.run_group, ((task(False),), tmp_path))]
    planned = [(None, None, sessions) for _ in range(3)]
    chosen, forecasts, alone = characterise.solver_brackets([passing, missing, missed], planned, tmp_path, tmp_path)

    assert len(asked) == 1 and len(forecasts) == 1
    assert [job for job, _ in alone] == [missing, missed]
    assert alone[0][1].startswith("no solver agreement record at ") and "plain/ss_n40C_1v60" in alone[0][1]
    assert alone[1][1].startswith("its solver agreement misses (rise setup 39.375 ps miss")
    assert chosen[1][2] is sessions and chosen[2][2] is sessions and chosen[1][3] == chosen[2][3] == []

    summary = characterise.forecast_summary(forecasts, alone)
    print(f"characterise: {summary}")
    assert summary.startswith("the solver predicted 0 of 1 tasks")
    assert f"; {CELL} (plain, ss_n40C_1v60) was searched by ngspice alone: no solver agreement record at " in summary
    assert f"; {CELL} (extracted, tt_025C_1v80) was searched by ngspice alone: its solver agreement misses" in summary


def test_a_summary_with_every_job_predicted_names_none_alone():
    print("solver brackets: a run where every job took solver brackets names no job as searched alone")
    forecasts = [SimpleNamespace(name="task", prediction=None, members=7, cpu=2.0, problems=[])]
    assert "ngspice alone" not in characterise.forecast_summary(forecasts, [])


def test_a_record_of_another_corner_stops_the_run(tmp_path, monkeypatch):
    print("solver brackets: the tt record copied into the ss folder is refused, naming the file, before any forecast")
    job = characterise.Job(CELL, "ss_n40C_1v60", "plain")
    path = write_record(tmp_path, job)
    path.write_text(path.read_text().replace("plain ss_n40C_1v60", "plain tt_025C_1v80"))
    monkeypatch.setattr(characterise.spice, "pool", lambda *arguments, **options: pytest.fail("a forecast ran"))
    with pytest.raises(ValueError, match=f"{path} is the record of {CELL} plain tt_025C_1v80"):
        characterise.solver_brackets([job], [(None, None, [])], tmp_path, tmp_path)


# The agreement's reference limits and window edges

def side(limit_ps, edge_ps):
    return windows.Side(limit_ps * PS, limit_ps * PS, 170 * PS, edge_ps * PS, 168 * PS, 180 * PS, transients=9)


REFERENCE = {"rise": ((41.25, 80.5), (-33.0, -2.0)), "fall": ((88.75, 104.0), (-24.5, -13.0))}


def fake_check(monkeypatch):
    """Replace every ngspice and solver run of the agreement, keeping what each was asked for."""
    given = {"sessions": [], "rows": {}}

    def run_sessions(sessions, build, workers, label):
        given["sessions"] += sessions
        found = []
        for function, (group, _) in sessions:
            assert function is windows.run_group
            results = [windows.SearchResult(member.name, member, 170 * PS, side(*REFERENCE[member.edge][0]),
                                            side(*REFERENCE[member.edge][1]), 40) for member in group]
            found.append(windows.Session(windows.session_name(group), results))
        return found

    def pool(jobs, workers=None, label="task"):
        edges = []
        for function, (member, row, _) in jobs:
            assert function is agreement.run_edge
            given["rows"][member.edge] = row
            points = [agreement.Point(member.edge, "setup", row["s_inf_ps"] + 0.125 * PS, ngspice=180 * PS, solver=181 * PS)]
            crossings = [agreement.Crossing(member.edge, "setup", row["s_inf_ps"], row["s_inf_ps"] + 0.5 * PS)]
            edges.append(agreement.Edge(member.name, member.edge, points, crossings, 12, 1.0, 300))
        return edges

    inverter = [agreement.Point("inverter", "input rise", 1.1e-10, ngspice=16.33e-12, solver=16.37e-12)]
    monkeypatch.setattr(agreement.characterise, "run_name", lambda command: f"onsetcontour {command} at test")
    monkeypatch.setattr(agreement.characterise, "run_sessions", run_sessions)
    monkeypatch.setattr(agreement.device_sweep, "device_tables", lambda *arguments: None)
    monkeypatch.setattr(agreement.spice, "pool", pool)
    monkeypatch.setattr(agreement, "inverter_points", lambda corner, build: inverter)
    return given


def test_a_corner_without_results_takes_its_reference_from_a_windows_search(tmp_path, monkeypatch):
    print("solver agreement: at ss_n40C_1v60, with no results file, the pair's tasks are searched with windows from the "
          "wide bracket and their limits and window edges are the reference")
    given = fake_check(monkeypatch)
    corner = "ss_n40C_1v60"
    results = tmp_path / "results" / "plain" / corner / f"{CELL}.csv"
    report = tmp_path / "reports" / "plain" / corner / "solver_agreement.md"
    status = agreement.solver_agreement("plain", results, report=report, build=tmp_path / "build", corner=corner)
    assert status == 0

    tasks = [member for _, (group, _) in given["sessions"] for member in group]
    print(f"solver agreement: the session runner was asked for {', '.join(member.name for member in tasks)}")
    assert sorted(member.edge for member in tasks) == ["fall", "rise"]
    for member in tasks:
        assert (member.cell, member.pin, member.corner.name, member.netlist.source) == (CELL, "D", corner, "plain")
        assert (member.clock_slew, member.data_slew) == agreement.PAIR
        assert member.windows and member.predicted is None and member.rays == ()
    for edge, ((setup, setup_edge), (hold, hold_edge)) in REFERENCE.items():
        row = given["rows"][edge]
        assert (row["s_inf_ps"], row["setup_window_ps"]) == pytest.approx((setup * PS, setup_edge * PS), abs=1e-18)
        assert (row["h_inf_ps"], row["hold_window_ps"]) == pytest.approx((hold * PS, hold_edge * PS), abs=1e-18)

    text = report.read_text()
    assert "an ngspice windows search of this run found from the wide bracket" in text
    assert f"no results are committed at {corner}" in text and "less ngspice's limit from the windows search" in text
    assert not results.exists()
    path = records.record_path(results.parent, CELL)
    assert path.read_text().splitlines()[1] == f"# job {CELL} plain {corner}"
    assert records.read_record(path, characterise.Job(CELL, corner, "plain")).passed
    with pytest.raises(ValueError, match="corner differs"):
        records.read_record(path, characterise.Job(CELL, "tt_025C_1v80", "plain"))


def test_committed_results_give_the_reference_without_a_search(tmp_path, monkeypatch):
    print("solver agreement: at tt_025C_1v80 the committed results give the reference, and no windows search runs")
    given = fake_check(monkeypatch)
    monkeypatch.setattr(agreement.characterise, "run_sessions",
                        lambda *arguments: pytest.fail("a windows search ran beside committed results"))
    results = ROOT / "results" / "plain" / "tt_025C_1v80" / f"{CELL}.csv"
    assert agreement.solver_agreement("plain", results, report=None, build=tmp_path / "build") == 0
    committed = characterise.read_results(results)
    for edge in ("rise", "fall"):
        row = next(values for key, values in committed.items() if key[:4] == ("D", edge, *agreement.PAIR))
        assert given["rows"][edge] == row
    assert not list(tmp_path.rglob("*.solver.csv"))


def test_a_pair_without_windows_gives_no_reference(tmp_path):
    print("solver agreement: a task that runs without windows cannot give a window edge, so the search is refused")
    with pytest.raises(ValueError, match="runs without windows at this pair"):
        agreement.searched_rows([task(False)], tmp_path)


def test_a_search_that_returns_no_result_for_a_task_fails(tmp_path, monkeypatch):
    print("solver agreement: a windows search that drops a task is an error, never a reference of nothing")
    monkeypatch.setattr(agreement.characterise, "run_sessions", lambda *arguments: [windows.Session("empty", [])])
    with pytest.raises(agreement.SpiceError, match="no result for"):
        agreement.searched_rows([task(True)], tmp_path)


# Command line

def test_check_solver_takes_a_corner(monkeypatch):
    print("cli: check solver --corner ss_n40C_1v60 hands the corner on, with the results, report and record under it")
    taken = {}

    def keep(source, results_path, **options):
        taken.update(options, source=source, results_path=results_path)
        return 0

    monkeypatch.setattr(cli.solver_agreement, "solver_agreement", keep)
    assert cli.main(["check", "solver", "--corner", "ss_n40C_1v60"]) == 0
    assert taken["corner"] == "ss_n40C_1v60" and taken["source"] == "plain"
    assert taken["results_path"] == ROOT / "results" / "plain" / "ss_n40C_1v60" / f"{CELL}.csv"
    assert taken["report"] == ROOT / "reports" / "plain" / "ss_n40C_1v60" / "solver_agreement.md"
    assert cli.main(["check", "solver"]) == 0
    assert taken["corner"] == "tt_025C_1v80" and math.isclose(taken["pair"][0], 0.01)


@pytest.mark.parametrize("words, message", [
    (["--cell", "dfxtp_1"], "takes no --cell"),
    (["--corner", "tt_000C_0v00"], "unknown corner 'tt_000C_0v00'"),
    (["--pair", "0.01", "0.01", "--pair", "0.5", "0.5"], "one --pair at most"),
])
def test_check_solver_refuses_a_cell_an_unknown_corner_and_two_pairs(monkeypatch, capsys, words, message):
    print(f"cli: check solver {' '.join(words)} exits 1")
    monkeypatch.setattr(cli.solver_agreement, "solver_agreement", lambda *arguments, **options: pytest.fail("the check ran"))
    capsys.readouterr()
    assert cli.main(["check", "solver", *words]) == 1
    assert message in capsys.readouterr().err
