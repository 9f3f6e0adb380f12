"""Benchmark readers"""

import pytest

from onsetcontour import benchmark
from onsetcontour.spice import SpiceError

RUSAGE = """Total elapsed time (seconds) = 21.073
Netlist loading time = 3.79457881
Total iterations = 345260
Transient iterations = 344252
Accepted timepoints = 119520
Rejected timepoints = 13088
Total analysis time (seconds) = 16.811631131
Matrix load time = 12.203549363
Matrix factor time = 2.14452193501
Matrix solve time = 0.717519275035
"""


def test_rusage_reads_every_figure():
    print("profile: every figure of a rusage printout is read by its label")
    found = benchmark.rusage(RUSAGE)
    assert found["load"] == pytest.approx(3.79457881)
    assert found["analysis"] == pytest.approx(16.811631131) and found["elapsed"] == pytest.approx(21.073)
    assert (found["iterations"], found["transient_iterations"]) == (345260, 344252)
    assert (found["accepted"], found["rejected"]) == (119520, 13088)


@pytest.mark.parametrize("label", list(benchmark.RUSAGE.values()))
def test_rusage_without_a_figure_is_refused(label):
    print(f"profile: a printout with no '{label}' line is incomplete")
    text = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith(label))
    with pytest.raises(SpiceError, match="incomplete"):
        benchmark.rusage(text)


def test_rusage_with_a_garbled_figure_is_refused():
    print("profile: a figure that is not a number is incomplete")
    with pytest.raises(SpiceError, match="Accepted timepoints"):
        benchmark.rusage(RUSAGE.replace("Accepted timepoints = 119520", "Accepted timepoints = many"))


def test_runs_split_where_time_starts_again():
    print("profile: time points of three runs, the second shorter than the first, split into three runs")
    points = [1e-9, 2e-9, 5e-9, 1e-9, 3e-9, 0.5e-9, 0.6e-9, 7e-9]
    assert benchmark.runs_of(points) == [[1e-9, 2e-9, 5e-9], [1e-9, 3e-9], [0.5e-9, 0.6e-9, 7e-9]]
    assert benchmark.runs_of([]) == []


def test_earlier_deck_of_no_such_commit_is_refused():
    print("decks: a commit that git does not know gives no template")
    with pytest.raises(SpiceError, match="git cannot show"):
        benchmark.earlier_template("0000000000000000000000000000000000000000")


def test_earlier_deck_is_the_search_template():
    print("decks: the deck of d4a31c2 is a search deck that ends its runs at the task's far end")
    text = benchmark.earlier_template(benchmark.EARLIER_DECK[0])
    assert "{{max_step}}" in text and "$t_end_text" in text
