import numpy as np
import pytest

from pll.wave import read_wrdata, series


def test_reads_columns_by_name(cases):
    data = read_wrdata(cases / "wrdata_good.txt")
    assert list(data) == ["time", "v(out_ip)", "v(out_in)"]
    assert np.allclose(data["time"], [0, 1e-12, 2.5e-12, 4e-12], rtol=1e-12, atol=0)
    assert np.allclose(data["v(out_in)"], [0.9, 0.91, 1.05, 1.2])


def test_reads_ngspice_output(cases):
    data = read_wrdata(cases / "wrdata_ngspice_sine.txt")
    assert set(data) == {"time", "v(a)", "i(v1)"}
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(data["i(v1)"], -data["v(a)"] / 1e3, atol=1e-9)


@pytest.mark.parametrize("name", [
    "missing.txt", "wrdata_empty.txt", "wrdata_no_header.txt", "wrdata_ragged.txt", "wrdata_nan.txt",
    "wrdata_garbled.txt", "wrdata_time_backwards.txt", "wrdata_one_row.txt", "wrdata_time_not_first.txt",
])
def test_bad_file_raises(cases, name):
    with pytest.raises(ValueError):
        read_wrdata(cases / name)


def test_series_checks():
    t, v = series([0, 1, 2], [3, 4, 5])
    assert t.dtype == float and v.tolist() == [3, 4, 5]
    for bad in ([[[0, 1], [1, 2]], [1, 2]], [[0, 1, 2], [1, 2]], [[0, 2, 1], [1, 2, 3]], [[0], [1]],
                [[0, 1, 2], [1, np.nan, 3]], [[0, 1, 2], ["a", "b", "c"]]):
        with pytest.raises(ValueError):
            series(*bad)


def test_repeated_time_keeps_later_row(cases):
    data = read_wrdata(cases / "wrdata_time_repeats.txt")
    assert list(data["time"]) == [0.0, 2e-12]
    assert data["v(out_ip)"][1] == 1.05
