import math

import numpy as np
import pytest

from sonedge import measure

DELTA = 71.4e-12


# Synthetic waveforms

def chain_edges(t, delays, supplies, start=1e-9, rise=8e-12):
    """tanh edges of an inverting chain: unit 0 rises, and unit k switches delays[k - 1] after unit k - 1."""
    times = start + np.r_[0.0, np.cumsum(delays)]
    edges = []
    for unit, (time, supply) in enumerate(zip(times, supplies)):
        sign = 1.0 if unit % 2 == 0 else -1.0
        edges.append(supply / 2.0 * (1.0 + sign * np.tanh((t - time) / rise)))
    return edges


def burst(t, amplitude=0.3, center=3e-9, sigma=150e-12, frequency=7e9):
    return amplitude * np.exp(-((t - center) ** 2) / (2.0 * sigma**2)) * np.sin(2.0 * np.pi * frequency * (t - center))


@pytest.fixture
def fine_time():
    return np.linspace(0.0, 6e-9, 12001)


# Crossings

def test_crossings_of_a_sine(fine_time):
    v = np.sin(2.0 * np.pi * 1e9 * fine_time)
    rises = np.arange(6) * 1e-9 + 1e-9 / 12.0
    falls = np.arange(6) * 1e-9 + 5e-9 / 12.0
    np.testing.assert_allclose(measure.crossings(fine_time, v, 0.5, "rise"), rises, atol=1e-14)
    np.testing.assert_allclose(measure.crossings(fine_time, v, 0.5, "fall"), falls, atol=1e-14)
    np.testing.assert_allclose(measure.crossings(fine_time, v, 0.5), np.sort(np.r_[rises, falls]), atol=1e-14)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, "rise"), [1.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, "fall"), [2.4])


def test_crossings_of_a_moving_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    np.testing.assert_allclose(measure.crossings(t, [0.0, 1.0, 1.0, 1.0], [0.5, 0.5, 1.5, 0.5], "fall"), [1.5])
    np.testing.assert_allclose(measure.crossings(t, [0.0, 1.0, 1.0, 1.0], [0.5, 0.5, 1.5, 0.5]), [0.5, 1.5, 2.5])
    with pytest.raises(ValueError, match="level has shape"):
        measure.crossings(t, [0.0, 1.0, 1.0, 1.0], [0.5, 0.5])
    with pytest.raises(ValueError, match="level holds NaN"):
        measure.crossings(t, [0.0, 1.0, 1.0, 1.0], math.nan)


def test_touching_the_level_is_no_crossing():
    t = np.arange(5.0)
    assert measure.crossings(t, [0.0, 1.0, 0.0, 1.0, 0.0], 1.0).size == 0
    np.testing.assert_allclose(measure.crossings(t, [0.0, 1.0, 1.0, 2.0, 3.0], 1.0), [2.0])
    np.testing.assert_allclose(measure.crossings(t, [2.0, 1.0, 0.0, 0.0, 0.0], 1.0, "fall"), [1.0])


@pytest.mark.parametrize(
    "t, v, direction",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "both"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "both"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "both"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], "both"),
        ([0.0], [0.0], "both"),
        ([], [], "both"),
    ],
)
def test_crossings_reject_bad_input(t, v, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, direction)


# Delay chain

def test_chain_fc_of_equal_units():
    t = np.arange(0.0, 4e-9, 0.5e-12)
    supplies = np.linspace(0.9, 1.1, 32)
    edges = chain_edges(t, [DELTA] * 31, supplies)
    delta, fc = measure.chain_fc(t, edges, supplies / 2.0)
    assert delta == pytest.approx(DELTA, rel=1e-4)
    assert fc == pytest.approx(1.0 / (2.0 * DELTA), rel=1e-4)


def test_unit_delays_follow_each_unit():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    delays = [60e-12, 80e-12, 70e-12, 90e-12]
    edges = chain_edges(t, delays, [1.2] * 5)
    np.testing.assert_allclose(measure.unit_delays(t, edges, 0.6), delays, rtol=1e-3)
    delta, _ = measure.chain_fc(t, edges, 0.6)
    assert delta == pytest.approx(np.mean(delays), rel=1e-4)


def test_chain_uses_each_unit_level():
    # Unit 1 runs on 0.6 V, so timing it at 0.55 V (half of 1.1 V) moves its crossing.
    t = np.arange(0.0, 2e-9, 0.5e-12)
    supplies = [1.1, 0.6, 1.1]
    edges = chain_edges(t, [DELTA, DELTA], supplies)
    np.testing.assert_allclose(measure.unit_delays(t, edges, [0.55, 0.3, 0.55]), [DELTA, DELTA], rtol=1e-3)
    assert measure.unit_delays(t, edges, 0.55)[0] < 0.9 * DELTA


def test_chain_follows_drooping_supplies():
    # Each supply sags 10% while its own edge passes, and the level is half the supply.
    t = np.arange(0.0, 2e-9, 0.5e-12)
    delays = [DELTA, 0.8 * DELTA, 1.2 * DELTA]
    switching = 1e-9 + np.r_[0.0, np.cumsum(delays)]
    supplies = [1.1 - 0.11 / (1.0 + np.exp(-(t - time) / 20e-12)) for time in switching]
    edges = [supply * edge for supply, edge in zip(supplies, chain_edges(t, delays, [1.0] * 4))]
    levels = [supply / 2.0 for supply in supplies]
    np.testing.assert_allclose(measure.unit_delays(t, edges, levels), delays, rtol=1e-3)


def test_chain_starts_at_the_second_firing():
    t = np.arange(0.0, 6e-9, 0.5e-12)
    first = chain_edges(t, [DELTA] * 3, [1.2] * 4, start=1e-9)
    second = chain_edges(t, [2.0 * DELTA] * 3, [1.2] * 4, start=4e-9)
    edges = [a - b if unit % 2 == 0 else a - b + 1.2 for unit, (a, b) in enumerate(zip(first, second))]
    assert measure.chain_fc(t, edges, 0.6)[0] == pytest.approx(DELTA, rel=1e-3)
    assert measure.chain_fc(t, edges, 0.6, start=3e-9)[0] == pytest.approx(2.0 * DELTA, rel=1e-3)


def test_chain_rejects_swapped_units():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    edges = chain_edges(t, [DELTA] * 5, [1.2] * 6)
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(ValueError, match="units 1 and 2 both fall"):
        measure.chain_fc(t, edges, 0.6)


def test_chain_rejects_out_of_order_unit():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    edges = chain_edges(t, [DELTA, -10e-12, DELTA], [1.2] * 4)
    with pytest.raises(ValueError, match="unit 2 crosses .* not after unit 1"):
        measure.unit_delays(t, edges, 0.6)


def test_chain_rejects_inverted_edge():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    edges = chain_edges(t, [DELTA] * 3, [1.2] * 4)
    edges[3] = 1.2 - edges[3]
    with pytest.raises(ValueError, match="units 2 and 3 both rise"):
        measure.chain_fc(t, edges, 0.6)


def test_chain_rejects_bad_input():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    edges = chain_edges(t, [DELTA] * 3, [1.2] * 4)
    with pytest.raises(ValueError, match="unit 2 does not cross"):
        measure.chain_fc(t, edges[:2] + [np.full_like(t, 1.2)] + edges[3:], 0.6)
    with pytest.raises(ValueError, match="3 levels for 4 units"):
        measure.chain_fc(t, edges, [0.6] * 3)
    with pytest.raises(ValueError, match="at least 2 units"):
        measure.chain_fc(t, edges[:1], 0.6)
    with pytest.raises(ValueError, match="after the end"):
        measure.chain_fc(t, edges, 0.6, start=3e-9)
    with pytest.raises(ValueError, match="does not cross"):
        measure.chain_fc(t, edges, 0.6, start=1.15e-9)
    with pytest.raises(ValueError, match="unit 1 has shape"):
        measure.chain_fc(t, [edges[0], edges[1][:-1]], 0.6)
    edges[1][100] = math.nan
    with pytest.raises(ValueError, match="unit 1 holds NaN"):
        measure.chain_fc(t, edges, 0.6)


# Carrier and envelope at RFOUT

def test_envelope_of_a_steady_sine():
    t = np.linspace(0.0, 2e-9, 4001)
    times, peaks = measure.envelope(t, 0.4 * np.sin(2.0 * np.pi * 5e9 * t))
    assert times.size == 18
    np.testing.assert_allclose(peaks, 0.4, rtol=1e-4)
    np.testing.assert_allclose(times, (np.arange(1, 19) + 0.5) * 1e-10, atol=0.5e-12)


def test_rf_fc_of_a_burst(fine_time):
    assert measure.rf_fc(fine_time, burst(fine_time, frequency=6.8e9)) == pytest.approx(6.8e9, rel=1e-3)
    assert measure.rf_fc(fine_time, burst(fine_time, frequency=7.3e9)) == pytest.approx(7.3e9, rel=1e-3)


def test_rf_fc_ignores_weak_half_cycles():
    t = np.linspace(0.0, 3e-9, 6001)
    weak = 0.1 * np.sin(2.0 * np.pi * 5e9 * t) * (t <= 1e-9)
    strong = np.sin(2.0 * np.pi * 7e9 * (t - 1e-9)) * ((t > 1e-9) & (t <= 2e-9))
    assert measure.rf_fc(t, weak + strong) == pytest.approx(7e9, rel=1e-3)
    assert measure.rf_fc(t, 10.0 * weak + strong, fraction=0.05) == pytest.approx(6e9, rel=0.02)
    reverse = (weak + strong)[::-1]
    assert measure.rf_fc(t, reverse) == pytest.approx(7e9, rel=1e-3)


def test_rf_fc_rejects_too_few_crossings():
    t = np.linspace(0.0, 1e-9, 2001)
    two_half_cycles = np.sin(2.0 * np.pi * 7e9 * t) * (t < 1.5 / 7e9)
    with pytest.raises(ValueError, match="at least 4"):
        measure.rf_fc(t, two_half_cycles + 1e-9)
    with pytest.raises(ValueError, match="0 zero crossings"):
        measure.rf_fc(t, np.zeros_like(t))
    with pytest.raises(ValueError, match="fraction"):
        measure.rf_fc(t, np.sin(2.0 * np.pi * 7e9 * t), fraction=1.5)


# Gaussian fit

def test_gaussian_fit_of_a_burst(fine_time):
    fit = measure.gaussian_fit(fine_time, burst(fine_time))
    assert fit.A == pytest.approx(0.3, rel=0.01)
    assert fit.t0 == pytest.approx(3e-9, abs=2e-12)
    assert fit.sigma == pytest.approx(150e-12, rel=0.02)
    assert fit.fwhm == pytest.approx(2.0 * math.sqrt(2.0 * math.log(2.0)) * fit.sigma)
    assert fit.error_pct < 1.0
    assert fit(fit.t0) == pytest.approx(fit.A)


def test_gaussian_fit_error_follows_its_definition(fine_time):
    v = burst(fine_time) + burst(fine_time, amplitude=0.1, center=3.4e-9, sigma=80e-12)
    fit = measure.gaussian_fit(fine_time, v)
    times, peaks = measure.envelope(fine_time, v)
    model = fit(times)
    used = (peaks > 0.1 * fit.A) | (model > 0.1 * fit.A)
    expected = 100.0 * np.sqrt(np.mean((peaks[used] - model[used]) ** 2)) / fit.A
    assert fit.error_pct == pytest.approx(expected)
    assert 2.0 < fit.error_pct < 20.0


def test_gaussian_fit_error_counts_half_cycles_missing_from_the_envelope(fine_time):
    # One half cycle at 1.5 sigma is cut to 1%, below the 10% line while the fit is above it.
    notch = np.where(np.abs(fine_time - (3e-9 + 6.5 / 14e9)) < 0.49 / 14e9, 0.01, 1.0)
    v = burst(fine_time, sigma=300e-12) * notch
    fit = measure.gaussian_fit(fine_time, v)
    times, peaks = measure.envelope(fine_time, v)
    model = fit(times)
    either = (peaks > 0.1 * fit.A) | (model > 0.1 * fit.A)
    envelope_only = peaks > 0.1 * fit.A
    assert np.count_nonzero(either) > np.count_nonzero(envelope_only)
    residual = peaks - model
    assert fit.error_pct == pytest.approx(100.0 * np.sqrt(np.mean(residual[either] ** 2)) / fit.A)
    assert fit.error_pct > 2.0 * 100.0 * np.sqrt(np.mean(residual[envelope_only] ** 2)) / fit.A


def test_gaussian_fit_of_a_flat_burst_is_poor(fine_time):
    carrier = np.sin(2.0 * np.pi * 7e9 * fine_time)
    flat = 0.3 * carrier * ((fine_time > 2e-9) & (fine_time < 4e-9))
    assert measure.gaussian_fit(fine_time, flat + 1e-3 * carrier).error_pct > 10.0
    with pytest.raises(ValueError, match="wider than the record"):
        measure.gaussian_fit(fine_time, flat)


def test_gaussian_fit_rejects_no_signal(fine_time):
    with pytest.raises(ValueError, match="zero crossings"):
        measure.gaussian_fit(fine_time, np.zeros_like(fine_time))
    single = np.sin(2.0 * np.pi * 7e9 * fine_time) * ((fine_time > 1e-9) & (fine_time < 1e-9 + 3.0 / 14e9))
    with pytest.raises(ValueError, match="fit needs 3"):
        measure.gaussian_fit(fine_time, single + 1e-6)
    with pytest.raises(ValueError, match="noise floor"):
        measure.gaussian_fit(fine_time, burst(fine_time), floor=0.5)
    v = burst(fine_time)
    v[50] = math.inf
    with pytest.raises(ValueError, match="NaN or infinite"):
        measure.gaussian_fit(fine_time, v)


# Energy

def test_energy_into_a_resistance():
    t = np.linspace(0.0, 10e-9, 20001)
    v = 0.5 * np.sin(2.0 * np.pi * 1e9 * t)
    assert measure.energy_into(t, v, 50.0) == pytest.approx(0.25 / 2.0 / 50.0 * 10e-9, rel=1e-6)
    assert measure.energy_into(t, v, 50.0, 2e-9, 5e-9) == pytest.approx(0.25 / 2.0 / 50.0 * 3e-9, rel=1e-6)


def test_energy_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.energy_into(t, np.full(4, 2.0), 4.0, 0.25, 2.5) == pytest.approx(2.25)
    assert measure.energy_into(t, [0.0, 2.0, 2.0, 0.0], 1.0, 1.0, 2.0) == pytest.approx(4.0)


def test_energy_of_a_burst_matches_closed_form(fine_time):
    sigma, frequency = 150e-12, 7e9
    expected = 0.09 / 50.0 * sigma * math.sqrt(math.pi) / 2.0 * (1.0 - math.exp(-((2.0 * math.pi * frequency * sigma) ** 2)))
    assert measure.energy_into(fine_time, burst(fine_time), 50.0) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 4.0), (2.0, 2.0), (2.5, 1.0)])
def test_energy_window_outside_the_data(start, stop):
    with pytest.raises(ValueError, match="window"):
        measure.energy_into([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 50.0, start, stop)


def test_energy_into_rejects_bad_resistance():
    with pytest.raises(ValueError, match="resistance"):
        measure.energy_into([0.0, 1.0], [1.0, 1.0], 0.0)


def test_energy_drawn_sign_convention():
    t = np.linspace(0.0, 1e-9, 101)
    delivering = np.full_like(t, -10e-3)
    assert measure.energy_drawn(t, 1.2, delivering, 0.0, 1e-9) == pytest.approx(1.2e-11)
    assert measure.energy_drawn(t, np.full_like(t, 1.2), delivering, 0.25e-9, 0.75e-9) == pytest.approx(0.6e-11)
    assert measure.energy_drawn(t, 1.2, -delivering, 0.0, 1e-9) == 0.0


def test_energy_drawn_counts_only_the_instants_that_deliver():
    # 10 mA out for the first half, 4 mA back in for the second: what flows back is no credit
    t = np.linspace(0.0, 1e-9, 1001)
    amps = np.where(t < 0.5e-9, -10e-3, 4e-3)
    assert measure.energy_drawn(t, 1.0, amps, 0.0, 1e-9) == pytest.approx(10e-3 * 0.5e-9, rel=2e-3)
    assert measure.energy_drawn(t, 1.0, amps, 0.6e-9, 1e-9) == 0.0


def test_energy_flow_of_a_source_that_delivers_and_absorbs():
    # a 0.6 V source carrying one period of a 2 mA sine: 1/pi of 1.2 mW ns each way, nothing net
    t = np.linspace(0.0, 1e-9, 2001)
    amps = -2e-3 * np.sin(2 * np.pi * t / 1e-9)
    flow = measure.energy_flow(t, 0.6, amps, 0.0, 1e-9)
    expected = 0.6 * 2e-3 * 1e-9 / np.pi
    assert flow.delivered == pytest.approx(expected, rel=1e-4)
    assert flow.absorbed == pytest.approx(expected, rel=1e-4)
    # three quarters of the period: one full lobe out, half a lobe back
    flow = measure.energy_flow(t, 0.6, amps, 0.0, 0.75e-9)
    assert flow.delivered == pytest.approx(expected, rel=1e-4)
    assert flow.absorbed == pytest.approx(expected / 2, rel=1e-3)
    # swapping the current's sign swaps the two
    swapped = measure.energy_flow(t, 0.6, -amps, 0.0, 0.75e-9)
    assert swapped.delivered == pytest.approx(flow.absorbed) and swapped.absorbed == pytest.approx(flow.delivered)


def test_energy_flow_splits_a_segment_at_its_zero():
    # two samples, power from +1 W to -3 W over 4 s: a quarter of the segment delivers
    flow = measure.energy_flow([0.0, 4.0], 1.0, [-1.0, 3.0], 0.0, 4.0)
    assert flow.delivered == pytest.approx(0.5)
    assert flow.absorbed == pytest.approx(4.5)


def test_energy_drawn_total():
    t = np.linspace(0.0, 1e-9, 11)
    sources = {"vdd": (1.2, np.full_like(t, -10e-3)), "vrefl": (0.6, np.full_like(t, 5e-3)), "vrefh": (1.1, np.full_like(t, -1e-3))}
    total, drawn = measure.energy_drawn_total(t, sources, 0.0, 1e-9)
    assert drawn == {"vdd": pytest.approx(1.2e-11), "vrefl": 0.0, "vrefh": pytest.approx(1.1e-12)}
    assert total == pytest.approx(1.31e-11)


def test_energy_drawn_rejects_bad_input():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError, match="no sources"):
        measure.energy_drawn_total(t, {}, 0.0, 1e-9)
    with pytest.raises(ValueError, match="voltage has shape"):
        measure.energy_drawn(t, np.ones(5), np.ones(11), 0.0, 1e-9)
    with pytest.raises(ValueError, match="window"):
        measure.energy_drawn(t, 1.0, np.ones(11), 0.0, 2e-9)


# Tuning range and steps

def test_largest_gap_inside_the_band():
    gap = measure.largest_gap([6.6, 6.9, 7.3], 6.5, 7.5)
    assert gap == pytest.approx((0.4, 6.9, 7.3))
    assert measure.largest_gap([7.3, 6.9, 6.6], 6.5, 7.5) == gap
    assert measure.largest_gap([6.55, 6.9, 7.0, 7.3], 6.5, 7.5) == pytest.approx((0.35, 6.55, 6.9))
    assert measure.largest_gap([7.3, 7.0, 6.9, 6.55], 6.5, 7.5) == pytest.approx((0.35, 6.55, 6.9))
    assert measure.largest_gap([6.7, 6.8, 7.2, 7.45], 6.5, 7.5) == pytest.approx((0.4, 6.8, 7.2))


def test_largest_gap_at_the_band_edges():
    assert measure.largest_gap([6.7, 6.8], 6.5, 7.5) == pytest.approx((0.7, 6.8, 7.5))
    assert measure.largest_gap([7.3, 7.2], 6.5, 7.5) == pytest.approx((0.7, 6.5, 7.2))
    assert measure.largest_gap([6.0, 8.0, 7100.0 / 1000.0], 6.5, 7.5) == pytest.approx((0.6, 6.5, 7.1))
    assert measure.largest_gap([6.5, 7.5, 7.0], 6.5, 7.5) == pytest.approx((0.5, 6.5, 7.0))


def test_largest_gap_ignores_values_outside_the_band():
    assert measure.largest_gap([5.0, 6.6, 7.0, 7.3], 6.5, 7.5) == pytest.approx((0.4, 6.6, 7.0))
    assert measure.largest_gap([6.6, 7.0, 7.3, 9.0], 6.5, 7.5) == pytest.approx((0.4, 6.6, 7.0))


def test_largest_gap_without_values_is_the_band():
    assert measure.largest_gap([], 6500.0, 7500.0) == (1000.0, 6500.0, 7500.0)
    assert measure.largest_gap([6000.0, 8000.0], 6500.0, 7500.0) == (1000.0, 6500.0, 7500.0)


def test_largest_gap_rejects_bad_input():
    with pytest.raises(ValueError, match="NaN"):
        measure.largest_gap([6.6, math.nan], 6.5, 7.5)
    with pytest.raises(ValueError, match="empty"):
        measure.largest_gap([6.6], 7.5, 6.5)


def test_largest_gap_of_unequal_values_in_either_order():
    values = [6.52, 6.61, 6.63, 7.01, 7.05, 7.4]
    assert measure.largest_gap(values, 6.5, 7.5) == pytest.approx((0.38, 6.63, 7.01))
    assert measure.largest_gap(values[::-1], 6.5, 7.5) == pytest.approx((0.38, 6.63, 7.01))


def test_largest_gap_rejects_garbled_values():
    with pytest.raises(ValueError):
        measure.largest_gap([6.6, "7.0 GHz"], 6.5, 7.5)
    with pytest.raises(ValueError, match="infinite"):
        measure.largest_gap([6.6, math.inf], 6.5, 7.5)


def _fc(key):
    return 5.0 + 1.0 * (key >> 9) + 0.2 * (key >> 4 & 31) + 0.05 * (key & 15)


def test_unsettled_is_empty_once_every_code_near_the_band_is_run():
    every = {key: _fc(key) for key in range(1024)}
    inside = {key: fc for key, fc in every.items() if 6.5 <= fc <= 8.0}
    assert measure.unsettled(inside, 6.5, 8.0) != []
    near = {key: fc for key, fc in every.items() if 6.0 <= fc <= 8.5}
    assert measure.unsettled(near, 6.5, 8.0) == []


def test_unsettled_follows_the_bits_and_not_the_code_value():
    # code 15 is above code 16 in value terms but holds none of its bits
    found = {16: 6.4, 1023: 8.1}
    left = measure.unsettled(found, 6.5, 8.0)
    assert 15 in left and 0 not in left and 16 not in left
    assert measure.unsettled({0: 6.4, 1023: 6.45}, 6.5, 8.0) == []
    assert measure.unsettled({0: 8.2}, 6.5, 8.0) == []


def test_unsettled_names_the_missing_code():
    every = {key: _fc(key) for key in range(1024)}
    del every[650]
    assert measure.unsettled(every, 6.5, 8.0) == [650]
    assert measure.unsettled(every, 9.9, 10.0) == []


def test_unsettled_rejects_a_code_without_fc():
    with pytest.raises(ValueError, match="no fc"):
        measure.unsettled({52: 0.0}, 6.5, 8.0)
    with pytest.raises(ValueError, match="no fc"):
        measure.unsettled({52: math.nan}, 6.5, 8.0)


def test_steps_of_a_fine_sweep():
    values = 7000.0 + 20.0 * np.arange(16)
    assert measure.steps(values).size == 15
    assert measure.step_stats(values) == pytest.approx((20.0, 20.0))


def test_step_stats_finds_the_smallest_step():
    values = np.cumsum([7000.0, 20.0, 30.0, 10.0, 25.0])
    assert measure.step_stats(values) == pytest.approx((21.25, 10.0))
    assert measure.step_stats(np.cumsum([7000.0, 25.0, 10.0, 30.0, 20.0])) == pytest.approx((21.25, 10.0))
    assert measure.step_stats([7000.0, 7020.0, 7010.0]) == pytest.approx((5.0, -10.0))


def test_steps_reject_bad_input():
    with pytest.raises(ValueError, match="no step"):
        measure.steps([7000.0])
    with pytest.raises(ValueError, match="NaN"):
        measure.step_stats([7000.0, math.inf])


# Drain half cycles

def square_wave(highs, lows, step=1e-12):
    """Alternating levels 1 and 0 held for the given times, high first."""
    levels = []
    for high, low in zip(highs, lows):
        levels += [1.0] * round(high / step) + [0.0] * round(low / step)
    v = np.array(levels)
    return np.arange(v.size) * step, v


def test_half_cycle_widths_of_an_uneven_square_wave():
    t, v = square_wave([60e-12, 60e-12, 60e-12], [80e-12, 80e-12, 80e-12])
    widths = measure.half_cycle_widths(t, v, 0.0, t[-1])
    assert widths[0] == pytest.approx(80e-12, abs=2e-12)
    assert widths[1] == pytest.approx(60e-12, abs=2e-12)
    assert widths.size == 4


def test_half_cycle_widths_keep_their_order():
    t, v = square_wave([50e-12, 100e-12], [100e-12, 50e-12])
    widths = measure.half_cycle_widths(t, v, 0.0, t[-1])
    assert list(np.round(widths * 1e12)) == [100, 100]
    t, v = square_wave([50e-12, 50e-12, 50e-12], [100e-12, 30e-12, 100e-12])
    widths = measure.half_cycle_widths(t, v, 0.0, t[-1])
    assert widths[0] == pytest.approx(100e-12, abs=2e-12)
    assert widths[2] == pytest.approx(30e-12, abs=2e-12)


def test_half_cycle_widths_follow_a_drifting_level():
    t = np.linspace(0.0, 3e-9, 30001)
    period = 140e-12
    # 60 ps high and 80 ps low, on a level that climbs by 0.5 V over the burst
    phase = np.mod(t, period)
    v = np.where(phase < 60e-12, 0.3, -0.3) + 0.5 * t / t[-1]
    running = measure.half_cycle_widths(t, v, 0.5e-9, 2.5e-9, period=period)
    assert np.all(np.abs(running[0::2] - running[0]) < 1e-12)
    assert sorted([running[0], running[1]]) == pytest.approx([60e-12, 80e-12], abs=1e-12)
    with pytest.raises(ValueError, match="period"):
        measure.half_cycle_widths(t, v, 0.5e-9, 2.5e-9, period=1.5e-9)
    with pytest.raises(ValueError, match="period"):
        measure.half_cycle_widths(t, v, 0.5e-9, 2.5e-9, period=-1e-12)


def test_half_cycle_widths_need_two_crossings():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.half_cycle_widths(t, t, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.half_cycle_widths(t, np.full_like(t, np.nan), 0.0, 1e-9)


# Settling and energy per period

def test_residual_against_a_final_value():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.residual(t, [0.0, 1.0, 1.2], 1.1, 1.5) == pytest.approx(0.0)
    assert measure.residual(t, [0.0, 1.0, 1.2], 1.1, 2.0) == pytest.approx(0.1)
    with pytest.raises(ValueError, match="outside the data"):
        measure.residual(t, [0.0, 1.0, 1.2], 1.1, 3.0)
    with pytest.raises(ValueError, match="final value"):
        measure.residual(t, [0.0, 1.0, 1.2], math.nan, 1.0)


def test_quiet_power_of_a_steady_load():
    t = np.linspace(0.0, 40e-9, 401)
    # 1.2 V source delivering 1 uA, and a reference absorbing, which counts as zero
    sources = {"vdd": (1.2, np.full_like(t, -1e-6)), "vrefl": (0.6, np.full_like(t, 2e-6))}
    assert measure.quiet_power(t, sources, 0.0, 40e-9) == pytest.approx(1.2e-6)


def test_quiet_power_refuses_a_window_still_settling():
    t = np.linspace(0.0, 40e-9, 401)
    sources = {"vdd": (1.2, -1e-6 * (1.0 + 10.0 * np.exp(-t / 5e-9)))}
    with pytest.raises(ValueError, match="not settled"):
        measure.quiet_power(t, sources, 0.0, 40e-9)
    assert measure.quiet_power(t, sources, 20e-9, 40e-9, tolerance=0.2) > 1.2e-6


def test_period_energy_adds_the_quiet_rest():
    energy = measure.period_energy(10e-12, 50e-9, 2e-6, 250e-9)
    assert energy.event == pytest.approx(10e-12)
    assert energy.rest == pytest.approx(0.4e-12)
    assert energy.total == pytest.approx(10.4e-12)


@pytest.mark.parametrize("event, length, quiet, period", [
    (10e-12, 300e-9, 2e-6, 250e-9),
    (10e-12, 0.0, 2e-6, 250e-9),
    (-1e-12, 50e-9, 2e-6, 250e-9),
    (10e-12, 50e-9, math.nan, 250e-9),
])
def test_period_energy_refuses_a_garbled_period(event, length, quiet, period):
    with pytest.raises(ValueError):
        measure.period_energy(event, length, quiet, period)


def test_clock_steps_counts_from_the_opening_edge():
    rises = np.arange(10) * 10e-9 + 5e-9
    start, end = measure.clock_steps(rises, 35.3e-9, 5)
    assert start == pytest.approx(35e-9)
    assert end == pytest.approx(85e-9)


@pytest.mark.parametrize("rises, opened, cycles, message", [
    ([5e-9, 15e-9, 25e-9], 2e-9, 1, "no clock edge"),
    ([5e-9, 15e-9, 25e-9], 16e-9, 5, "are needed"),
    ([5e-9, 25e-9, 15e-9], 16e-9, 1, "do not increase"),
    ([5e-9, math.nan], 16e-9, 1, "NaN"),
])
def test_clock_steps_refuses_garbled_edges(rises, opened, cycles, message):
    with pytest.raises(ValueError, match=message):
        measure.clock_steps(rises, opened, cycles)


# Drain half cycles

def test_half_cycles_tell_pull_downs_from_releases():
    # 60 ps under a 0.6 V level and 80 ps over it, with the middle cycles twice as deep; the
    # running mean's grid of a 64th of a period puts each crossing within about 2 ps
    t = np.linspace(0.0, 2.8e-9, 28001)
    period = 140e-12
    phase = np.mod(t, period)
    depth = np.where((t > 0.9e-9) & (t < 1.9e-9), 0.4, 0.2)
    v = 0.6 + np.where(phase < 60e-12, -depth, depth * 60 / 80)
    cycles = measure.half_cycles(t, v, 0.2e-9, 2.6e-9, period=period)
    assert np.all(np.abs(cycles.widths[cycles.below] - 60e-12) < 3e-12)
    assert np.all(np.abs(cycles.widths[~cycles.below] - 80e-12) < 3e-12)
    assert cycles.swings.max() == pytest.approx(0.4, rel=0.2)
    spread = measure.width_spread(cycles)
    assert spread["pulldown_mean"] == pytest.approx(60e-12, abs=3e-12)
    assert spread["release_mean"] == pytest.approx(80e-12, abs=3e-12)
    assert spread["pulldown_std"] < 1e-12


def test_width_spread_reads_only_the_strong_half_cycles():
    widths = np.array([90e-12, 70e-12, 60e-12, 80e-12, 64e-12, 76e-12, 40e-12, 100e-12])
    below = np.array([True, False] * 4)
    swings = np.array([0.1, 0.1, 1.0, 1.0, 0.9, 0.9, 0.1, 0.1])
    spread = measure.width_spread(measure.HalfCycles(widths, below, swings))
    assert spread["pulldown_mean"] == pytest.approx(62e-12)
    assert spread["release_mean"] == pytest.approx(78e-12)
    assert spread["pulldown_std"] == pytest.approx(np.std([60e-12, 64e-12], ddof=1))
    with pytest.raises(ValueError, match="strong"):
        measure.width_spread(measure.HalfCycles(widths, below, np.array([1.0] + [0.1] * 7)))
    with pytest.raises(ValueError, match="fraction"):
        measure.width_spread(measure.HalfCycles(widths, below, swings), fraction=1.5)


# Windows and edges at the stack gates

def trapezoids(rise, width, fall, count=3, period=400e-12, high=1.2):
    t = np.linspace(0.0, count * period, 40001)
    phase = np.mod(t, period)
    v = np.clip(np.minimum(phase / rise, (rise + width + fall - phase) / fall), 0.0, 1.0) * high
    return t, v


def test_pulse_widths_of_high_and_low_pulses():
    # 20 ps edges round a 200 ps top: 220 ps wide at half height, and 180 ps low between them
    t, v = trapezoids(20e-12, 200e-12, 20e-12)
    assert measure.pulse_widths(t, v, 0.6) == pytest.approx([220e-12] * 3, abs=0.2e-12)
    assert measure.pulse_widths(t, v, 0.6, high=False) == pytest.approx([180e-12] * 2, abs=0.2e-12)
    with pytest.raises(ValueError, match="pulse"):
        measure.pulse_widths(t, v, 1.5)


def test_edge_times_tell_rise_from_fall():
    t, v = trapezoids(30e-12, 200e-12, 50e-12)
    assert measure.edge_times(t, v, 0.24, 0.96, "rise") == pytest.approx([18e-12] * 3, abs=0.2e-12)
    assert measure.edge_times(t, v, 0.24, 0.96, "fall") == pytest.approx([30e-12] * 3, abs=0.2e-12)
    with pytest.raises(ValueError, match="order"):
        measure.edge_times(t, v, 0.96, 0.24, "rise")
    with pytest.raises(ValueError, match="direction"):
        measure.edge_times(t, v, 0.24, 0.96, "both")
