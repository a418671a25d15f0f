# ============================================================================
# test_wrdata.py
# Reader of ngspice wrdata files
# ============================================================================

import os

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from ankaline_meas import MeasurementError, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_named_columns(tmp_path):
    path = write(tmp_path / "data.txt",
                 " time            v(a)            i(vdd)\n"
                 " 0.00000000e+00  1.00000000e-01 -2.50000000e-03\n"
                 " 1.00000000e-11  2.00000000e-01 -3.50000000e-03\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert np.allclose(data["i(vdd)"], [-2.5e-3, -3.5e-3])

    picked = read_wrdata(path, ["v(a)"])
    assert list(picked) == ["v(a)"]
    assert np.allclose(picked["v(a)"], [0.1, 0.2])


def test_missing_column(tmp_path):
    path = write(tmp_path / "data.txt", " time v(a)\n 0 1\n")
    with pytest.raises(MeasurementError, match=r"missing column v\(b\)"):
        read_wrdata(path, ["time", "v(b)"])


def test_header_without_names(tmp_path):
    path = write(tmp_path / "data.txt", " 0 1\n 1 2\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path)


def test_repeated_scale(tmp_path):
    path = write(tmp_path / "data.txt", " time v(a) time v(b)\n 0 1 0 2\n")
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        read_wrdata(path)


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n", "no data"),
    ("", "empty file"),
    (" time v(a)\n 0 1\n 1 --\n", "line 3 is not numeric"),
    (" time v(a)\n 0 1\n 1\n", "line 3 has 1 fields"),
    (" time v(a)\n 0 inf\n", "line 2 holds NaN"),
])
def test_bad_files(tmp_path, text, message):
    path = write(tmp_path / "data.txt", text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
