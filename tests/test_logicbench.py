import pytest

from pll.logicbench import BenchError, figures, summary


def read(cases, name):
    return (cases / name).read_text()


def test_summary_counts_and_names(cases):
    found, names = summary(read(cases, "logic_bench_good.log"))
    assert found == {"failures": 1, "cases": 3}
    assert names == ["search_preset3_target7"]


def test_reset_figure(cases):
    assert figures(read(cases, "logic_reset_good.log"), ["reset_unknowns"], "reset test finished") == {"reset_unknowns": 4}


@pytest.mark.parametrize("name", [
    "logic_bench_unfinished.log",
    "logic_bench_unnamed.log",
    "logic_bench_garbled.log",
    "logic_bench_twice.log",
    "logic_bench_no_cases.log",
])
def test_bad_logs_fail(cases, name):
    with pytest.raises(BenchError):
        summary(read(cases, name))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        summary("")
    with pytest.raises(BenchError):
        figures("reset test finished\n", ["reset_unknowns"], "reset test finished")
