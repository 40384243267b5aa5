from pathlib import Path

import numpy as np
import pytest

from pointsense.wrdata import read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "wrdata"

# rc_lowpass.sp: 1 kohm and 1 nF
TAU = 1e-6
F_CORNER = 1 / (2 * np.pi * TAU)


def test_ac_file_pairs_complex_columns():
    data = read_wrdata(CASES / "rc_lowpass_ac.txt")
    assert set(data) == {"frequency", "h", "v(in)"}
    assert data["frequency"].dtype == float
    assert np.iscomplexobj(data["h"])
    assert len(data["h"]) == 11

    expected = 1 / (1 + 1j * data["frequency"] / F_CORNER)
    assert np.allclose(data["h"], expected, rtol=1e-6, atol=0)
    assert np.all(data["h"].imag < 0)
    assert np.allclose(data["v(in)"], 1 + 0j)


def test_tran_file_reads_real_columns():
    data = read_wrdata(CASES / "rc_lowpass_tran.txt")
    assert set(data) == {"time", "v(in)", "v(out)"}
    assert not np.iscomplexobj(data["v(out)"])
    assert np.all(np.diff(data["time"]) > 0)

    # 1 ns input edge, so the exponential starts half an edge late
    late = data["time"] >= 1e-6
    expected = 1 - np.exp(-(data["time"][late] - 0.5e-9) / TAU)
    assert np.allclose(data["v(out)"][late], expected, atol=1e-3)


def test_blank_lines_are_skipped():
    data = read_wrdata(CASES / "trailing_blank.txt")
    assert len(data["frequency"]) == 2
    assert data["h"][1] == pytest.approx(0.99960537 - 0.019861336j)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "empty.txt",
    "blank.txt",
    "header_only.txt",
    "no_header.txt",
    "short_line.txt",
    "long_line.txt",
    "non_numeric.txt",
    "nan.txt",
    "inf.txt",
    "split_duplicate.txt",
    "triple_name.txt",
    "repeated_scale.txt",
    "underscore.txt",
])
def test_bad_input_raises(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)

