"""Jobs searched by ngspice alone"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from onsetcontour import characterise, records, windows
from test_solver_search import RECORD
from test_windows import task

CELL = "sky130_fd_sc_hd__dfxtp_1"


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
