from pathlib import Path

import numpy as np
import pytest

from sonedge.measure import crossings, energy_drawn, energy_into
from sonedge.waves import read_wrdata

CASES = Path(__file__).parent / "cases"


# ngspice output

def test_divider_columns():
    # divider.txt was written by ngspice 45 from divider.cir
    waves = read_wrdata(CASES / "divider.txt")
    assert waves.names == ["time", "v(a)", "v(b)", "i(v1)", "i(vx)"]
    assert len(waves) == 71
    assert waves.t[0] == 0.0
    assert waves.t[-1] == pytest.approx(4e-9)
    assert np.all(np.diff(waves.t) > 0)
    assert "V(B)" in waves and "v(c)" not in waves
    np.testing.assert_array_equal(waves["V(A)"], waves["v(a)"])


def test_divider_values():
    waves = read_wrdata(CASES / "divider.txt")
    divider = 1e3 * 1e6 / (1e3 + 1e6)
    np.testing.assert_allclose(waves["v(b)"], waves["v(a)"] * divider / (1e3 + divider), atol=1e-9)
    np.testing.assert_allclose(crossings(waves.t, waves["v(a)"], 0.5, "rise"), [1.05e-9], rtol=1e-9)
    np.testing.assert_allclose(crossings(waves.t, waves["v(a)"], 0.5, "fall"), [3.15e-9], rtol=1e-9)


def test_divider_source_current_is_negative_when_delivering():
    waves = read_wrdata(CASES / "divider.txt")
    load = 1e3 + 1e3 * 1e6 / (1e3 + 1e6)
    plateau = (waves.t > 1.2e-9) & (waves.t < 3.0e-9)
    assert np.all(waves["i(v1)"][plateau] == pytest.approx(-1.0 / load))
    drawn = energy_drawn(waves.t, waves["v(a)"], waves["i(v1)"], 1.5e-9, 3.0e-9)
    assert drawn == pytest.approx(1.5e-9 / load, rel=1e-6)
    assert energy_into(waves.t, waves["v(a)"], load, 1.5e-9, 3.0e-9) == pytest.approx(drawn, rel=1e-6)


def test_missing_column_names_the_header():
    waves = read_wrdata(CASES / "divider.txt")
    with pytest.raises(KeyError, match="v\\(rfout\\).*i\\(vx\\)"):
        waves["v(rfout)"]


# Bad files

@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty file"),
        ("header_only.txt", "0 data rows"),
        ("no_header.txt", "line 1: header starts with '0.00000000e\\+00'"),
        ("no_time.txt", "line 1: header starts with 'v\\(a\\)'"),
        ("no_singlescale.txt", "line 1: column 'time' appears twice"),
        ("short_row.txt", "line 4: 3 fields, the header has 4"),
        ("long_row.txt", "line 6: 5 fields, the header has 4"),
        ("bad_number.txt", "line 4: not a number"),
        ("nan.txt", "line 4: NaN or infinite"),
        ("ind.txt", "line 4: not a number"),
        ("inf.txt", "line 4: NaN or infinite"),
        ("backwards.txt", "line 4: time 1e-09 does not increase"),
        ("repeated_time.txt", "line 4: time 1e-09 does not increase"),
    ],
)
def test_bad_file_raises(name, message):
    with pytest.raises(ValueError, match=message) as error:
        read_wrdata(CASES / name)
    assert name in str(error.value)
