import numpy as np
import pytest

from measure import MeasureError, read_wrdata


def test_reads_named_vectors(cases):
    waves = read_wrdata(cases / "wrdata_good.txt")

    assert list(waves) == ["time", "v(xin)", "v(xout)"]
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-9, 2e-9, 4e-9])
    assert waves["v(xin)"][3] == -1.01694479e-09
    assert waves["v(xout)"][1] == 6.35590498e-11


def test_picks_columns_in_any_case(cases):
    waves = read_wrdata(cases / "wrdata_good.txt", ["V(XOUT)"])

    assert list(waves) == ["time", "V(XOUT)"]
    assert waves["V(XOUT)"][2] == 2.54236199e-10


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_missing.txt", "no such file"),
        ("wrdata_empty.txt", "empty file"),
        ("wrdata_header_only.txt", "0 points"),
        ("wrdata_short.txt", "2 points"),
        ("wrdata_no_header.txt", "not 'time'"),
        ("wrdata_text_field.txt", "'6.3559O498e-11' is not a number"),
        ("wrdata_nan.txt", "'-nan' is not a finite number"),
        ("wrdata_ragged.txt", ":5: 2 fields"),
        ("wrdata_time_repeats.txt", ":4: time does not increase"),
    ],
)
def test_garbled_file_fails(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name)


def test_missing_column_fails(cases):
    with pytest.raises(MeasureError, match="no vector 'v\\(xtal\\)'"):
        read_wrdata(cases / "wrdata_good.txt", ["v(xin)", "v(xtal)"])


def test_errors_are_value_errors(cases):
    with pytest.raises(ValueError):
        read_wrdata(cases / "wrdata_missing.txt")
