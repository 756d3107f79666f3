"""File reader tests."""

import numpy as np
import pytest

from fukuro.records import MeasurementError, complex_column, read_params, read_table, real_column, require


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_params_read_ngspice_numbers(tmp_path):
    path = write(tmp_path, "params.txt", "f_if 2e6\n\nt_period 8.27833E+08\nn_bits 4\n")
    assert read_params(path) == {"f_if": 2e6, "t_period": 8.27833e8, "n_bits": 4.0}


@pytest.mark.parametrize(
    "text, reason",
    [
        ("f_if 2e6 extra\n", "expected 'name value'"),
        ("f_if\n", "expected 'name value'"),
        ("f_if 2meg\n", "not a number"),
        ("f_if nan\n", "value is nan"),
        ("f_if 2e6\nf_if 2e6\n", "given twice"),
        ("\n\n", "holds no values"),
    ],
)
def test_garbled_params_fail(tmp_path, text, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_params(write(tmp_path, "params.txt", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing file"):
        read_params(tmp_path / "params.txt")


def test_missing_param_is_named():
    with pytest.raises(MeasurementError, match="lacks t_start, vs_peak"):
        require({"f_if": 2e6}, ["f_if", "t_start", "vs_peak"], "params.txt")


AC_TEXT = (
    " frequency       v1              v1              i1              i1             \n"
    " 1.00000000e+06  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06 \n"
    " 3.16227766e+06  9.99605372e-01 -1.98613356e-02 -3.94628383e-07 -1.98613356e-05 \n"
)


def test_adjacent_repeated_names_are_complex(tmp_path):
    table = read_table(write(tmp_path, "port1.dat", AC_TEXT))
    assert real_column(table, "frequency", "port1.dat") == pytest.approx([1e6, 3.16227766e6])
    assert complex_column(table, "v1", "port1.dat")[1] == pytest.approx(9.99605372e-01 - 1.98613356e-02j)
    assert complex_column(table, "i1", "port1.dat")[0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


def test_real_columns_stay_real(tmp_path):
    table = read_table(write(tmp_path, "decode.dat", " time data\n 0 0\n 1e-9 1.8\n"))
    assert np.array_equal(real_column(table, "data", "decode.dat"), [0.0, 1.8])
    with pytest.raises(MeasurementError, match="real where a complex one"):
        complex_column(table, "data", "decode.dat")


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "is empty"),
        (" time data\n", "no data"),
        (" 0 0\n 1e-9 1.8\n", "no header"),
        (" time data\n 0 0\n 1e-9\n", "1 fields for 2 columns"),
        (" time data\n 0 0\n 1e-9 1.8 0\n", "3 fields for 2 columns"),
        (" time data\n 0 0\n 1e-9 -nan\n", "value is -nan"),
        (" time data\n 0 0\n 1e-9 1,8\n", "not a number"),
        (" time data time\n 0 0 0\n", "repeats time"),
    ],
)
def test_garbled_tables_fail(tmp_path, text, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_table(write(tmp_path, "decode.dat", text))


def test_missing_column_is_named(tmp_path):
    table = read_table(write(tmp_path, "frontend.dat", " time v(out)\n 0 0\n 1e-9 1\n"))
    with pytest.raises(MeasurementError, match="no column vout"):
        real_column(table, "vout", "frontend.dat")
