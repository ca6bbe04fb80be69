import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sonedge import mask, plots
from sonedge.measure import energy_into

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def burst(t, amplitude=0.05, center=2e-9, sigma=150e-12, frequency=7e9):
    return amplitude * np.exp(-((t - center) ** 2) / (2.0 * sigma**2)) * np.sin(2.0 * np.pi * frequency * (t - center))


def burst_transform(f, amplitude=0.05, center=2e-9, sigma=150e-12, frequency=7e9):
    scale = amplitude * sigma * math.sqrt(2.0 * math.pi) / 2j
    lobes = np.exp(-2.0 * (math.pi * sigma * (f - frequency)) ** 2) - np.exp(-2.0 * (math.pi * sigma * (f + frequency)) ** 2)
    return scale * lobes * np.exp(-2j * np.pi * f * center)


@pytest.fixture
def pulse():
    t = np.linspace(0.0, 4e-9, 8001)
    return t, burst(t)


# Limit

@pytest.mark.parametrize(
    "f, limit",
    [
        (0.0, -90.0),
        (1.0e9, -90.0),
        (1.6e9, -90.0),
        (1.61e9, -85.0),
        (2.7e9, -85.0),
        (3.0e9, -70.0),
        (3.5e9, -80.0),
        (3.8e9, -80.0),
        (4.5e9, -70.0),
        (6.0e9, -70.0),
        (6.01e9, -41.3),
        (7.0e9, -41.3),
        (8.5e9, -41.3),
        (9.0e9, -65.0),
        (10.6e9, -65.0),
        (11.0e9, -85.0),
        (60e9, -85.0),
    ],
)
def test_ec_limit(f, limit):
    assert mask.ec_mask_dbm_per_mhz(f) == limit


def test_ec_limit_of_an_array():
    np.testing.assert_array_equal(mask.ec_mask_dbm_per_mhz([7e9, 3.5e9, 11e9]), [-41.3, -80.0, -85.0])


def test_ec_limit_rejects_bad_frequency():
    with pytest.raises(ValueError):
        mask.ec_mask_dbm_per_mhz(-1e9)
    with pytest.raises(ValueError):
        mask.ec_mask_dbm_per_mhz([7e9, math.nan])


def test_harmonics():
    lines = mask.harmonics(4e6, 12e9)
    assert lines.size == 3000
    assert lines[0] == 4e6 and lines[-1] == pytest.approx(12e9)
    with pytest.raises(ValueError):
        mask.harmonics(4e6, 1e6)


# Fourier transform

def test_transform_of_a_trapezoid_is_exact():
    # A trapezoid is a rectangle of width T convolved with a box of width rise.
    amplitude, width, rise, delay = 0.8, 1e-9, 50e-12, 3e-9
    t = delay + np.array([0.0, rise, width, width + rise])
    v = np.array([0.0, amplitude, amplitude, 0.0])
    f = np.linspace(10e6, 20e9, 301)
    expected = amplitude * width * np.sinc(f * width) * np.sinc(f * rise) * np.exp(-1j * np.pi * f * (2.0 * delay + width + rise))
    np.testing.assert_allclose(mask.fourier_transform(t, v, f), expected, rtol=1e-8, atol=1e-9 * amplitude * width)


def test_transform_of_a_burst(pulse):
    t, v = pulse
    f = np.linspace(5e9, 9e9, 41)
    np.testing.assert_allclose(mask.fourier_transform(t, v, f), burst_transform(f), rtol=1e-3, atol=1e-15)


def test_transform_rejects_zero_frequency(pulse):
    with pytest.raises(ValueError, match="positive"):
        mask.fourier_transform(*pulse, [0.0, 7e9])


# Pulse train PSD

def test_psd_of_a_rectangular_pulse():
    # 1 V for 1 ns into 50 ohms at 10 MHz: V(10 MHz) = 1 ns, c_1 = 10 mV, P_1 = 2 (10 mV)^2 / 50 ohm = 4 uW.
    t = np.array([0.0, 1e-15, 1e-9, 1e-9 + 1e-15])
    psd = mask.train_psd_dbm_per_mhz(t, [0.0, 1.0, 1.0, 0.0], 50.0, 10e6, [10e6])
    assert psd[0] == pytest.approx(10.0 * math.log10(4e-6 / 1e-3), abs=0.01)
    assert psd[0] == pytest.approx(-23.98, abs=0.01)


def test_psd_of_a_burst_matches_closed_form(pulse):
    t, v = pulse
    lines = mask.harmonics(4e6, 12e9)[1250::25]
    psd = mask.train_psd_dbm_per_mhz(t, v, 50.0, 4e6, lines)
    expected = 10.0 * np.log10(2.0 * np.abs(burst_transform(lines) * 4e6) ** 2 / 50.0 / 1e-3)
    strong = expected > expected.max() - 30.0
    np.testing.assert_allclose(psd[strong], expected[strong], atol=0.01)
    peak = 0.05 * 150e-12 * math.sqrt(2.0 * math.pi) / 2.0 * 4e6
    assert psd.max() == pytest.approx(10.0 * math.log10(2.0 * peak**2 / 50.0 / 1e-3), abs=0.01)
    assert lines[np.argmax(psd)] == pytest.approx(7e9, abs=50e6)


def test_line_powers_add_up_to_the_train_power(pulse):
    t, v = pulse
    lines = mask.harmonics(4e6, 14e9)
    power = 1e-3 * 10.0 ** (mask.train_psd_dbm_per_mhz(t, v, 50.0, 4e6, lines) / 10.0)
    assert power.sum() == pytest.approx(energy_into(t, v, 50.0) * 4e6, rel=2e-3)


def test_psd_rejects_bad_input(pulse):
    t, v = pulse
    with pytest.raises(ValueError, match="1 MHz band"):
        mask.train_psd_dbm_per_mhz(t, v, 50.0, 0.5e6, [7e9])
    with pytest.raises(ValueError, match="longer than the period"):
        mask.train_psd_dbm_per_mhz(t, v, 50.0, 500e6, [7e9])
    with pytest.raises(ValueError, match="no spectrum"):
        mask.train_psd_dbm_per_mhz(t, np.zeros_like(t), 50.0, 4e6, [7e9])
    with pytest.raises(ValueError, match="resistance"):
        mask.train_psd_dbm_per_mhz(t, v, -50.0, 4e6, [7e9])
    with pytest.raises(ValueError, match="NaN"):
        mask.train_psd_dbm_per_mhz(t, np.where(t > 1e-9, math.nan, v), 50.0, 4e6, [7e9])


# Margin

def test_margin_picks_the_worst_line():
    f = np.array([5e9, 7e9])
    assert mask.mask_margin_db(f, [-75.0, -45.0]) == pytest.approx((3.7, 7e9))
    assert mask.mask_margin_db(f, [-74.0, -50.0]) == pytest.approx((4.0, 5e9))
    assert mask.mask_margin_db(f[::-1], [-45.0, -75.0]) == pytest.approx((3.7, 7e9))
    assert mask.mask_margin_db([7e9, 9e9], [-40.0, -70.0]) == pytest.approx((-1.3, 7e9))


def test_margin_of_a_burst(pulse):
    t, v = pulse
    lines = mask.harmonics(4e6, 12e9)[::10]
    psd = mask.train_psd_dbm_per_mhz(t, v, 50.0, 4e6, lines)
    margin = mask.mask_margin_db(lines, psd)
    assert margin.db == pytest.approx(np.min(mask.ec_mask_dbm_per_mhz(lines) - psd))
    assert margin.f_hz in (6.0e9, 8.5e9) or 5.5e9 < margin.f_hz < 6.0e9


def test_margin_rejects_bad_input():
    with pytest.raises(ValueError):
        mask.mask_margin_db([7e9, 8e9], [-50.0])
    with pytest.raises(ValueError):
        mask.mask_margin_db([], [])
    with pytest.raises(ValueError, match="NaN"):
        mask.mask_margin_db([7e9], [math.nan])
    with pytest.raises(ValueError, match="no finite"):
        mask.mask_margin_db([7e9], [-math.inf])


# Plots

def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def write_burst(path):
    t = np.linspace(0.0, 4e-9, 2001)
    rows = "\n".join(f" {time:.8e}  {value:.8e}" for time, value in zip(t, burst(t)))
    path.write_text(" time            v(rfout)\n" + rows + "\n")


def test_plots_write_both_figures(tmp_path):
    write_burst(tmp_path / "pulse.txt")
    assert plots.main([str(tmp_path / "pulse.txt"), "--out", str(tmp_path / "plots")]) == 0
    for name in ("waveform.png", "spectrum.png"):
        assert png_size(tmp_path / "plots" / name) == (800, 500)


@pytest.mark.parametrize("arguments", [["missing.txt"], ["divider.txt"], ["nan.txt", "--node", "v(a)"], ["divider.txt", "--node", "v(a)"]])
def test_plots_fail_on_bad_input(tmp_path, capsys, arguments):
    arguments = [str(CASES / arguments[0])] + arguments[1:] + ["--out", str(tmp_path)]
    assert plots.main(arguments) != 0
    assert "sonedge.plots" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_plots_command_exit_code(tmp_path):
    command = [sys.executable, "-m", "sonedge.plots", str(CASES / "empty.txt"), "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "empty file" in result.stderr
