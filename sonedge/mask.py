"""Spectrum of a pulse train against the EC generic UWB limit."""

from collections import namedtuple

import numpy as np

from .measure import trace

Margin = namedtuple("Margin", "db f_hz")

# Maximum mean e.i.r.p. density in dBm/MHz for generic UWB use without mitigation
# techniques, from the Annex of Commission Implementing Decision (EU) 2019/785 on the
# harmonisation of radio spectrum for equipment using ultra-wideband technology in
# the Union. Each row gives the upper edge of a band in Hz, edge included.
EC_GENERIC_UWB = (
    (1.6e9, -90.0),
    (2.7e9, -85.0),
    (3.4e9, -70.0),
    (3.8e9, -80.0),
    (6.0e9, -70.0),
    (8.5e9, -41.3),
    (10.6e9, -65.0),
    (np.inf, -85.0),
)


def ec_mask_dbm_per_mhz(f_hz):
    """Limit in dBm/MHz at each frequency in Hz."""
    f = np.asarray(f_hz, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0.0):
        raise ValueError("frequencies must be finite and not negative")
    edges = np.array([edge for edge, _ in EC_GENERIC_UWB[:-1]])
    limits = np.array([limit for _, limit in EC_GENERIC_UWB])
    mask = limits[np.searchsorted(edges, f, side="left")]
    return float(mask) if mask.ndim == 0 else mask


def harmonics(prr, f_max):
    """Line frequencies n * prr of a train, from the first harmonic up to f_max."""
    if not prr > 0.0:
        raise ValueError(f"prr must be positive, not {prr}")
    count = int(np.floor(f_max / prr * (1.0 + 1e-12)))
    if count < 1:
        raise ValueError(f"no harmonic of {prr:g} Hz at or below {f_max:g} Hz")
    return prr * np.arange(1, count + 1)


def fourier_transform(t, v, f):
    """V(f), the integral of v(t) exp(-j 2 pi f t) dt, for frequencies f > 0.

    v is taken as linear between samples and zero outside the record, so the
    result is exact for that waveform at any f and needs no resampling.
    """
    t, v = trace(t, v)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if not np.all(np.isfinite(f)) or np.any(f <= 0.0):
        raise ValueError("frequencies must be finite and positive")
    slopes = np.diff(v) / np.diff(t)

    # Integrating by parts over each linear segment leaves the two end values and
    # one term per segment slope. Time is counted from the first sample to keep
    # the phases small, and the delay is put back at the end.
    elapsed = t - t[0]
    spectrum = np.empty(f.size, dtype=complex)
    chunk = max(1, 2_000_000 // t.size)
    for first in range(0, f.size, chunk):
        omega = 2.0 * np.pi * f[first:first + chunk, None]
        phasors = np.exp(-1j * omega * elapsed)
        ends = (v[0] * phasors[:, 0] - v[-1] * phasors[:, -1]) / (1j * omega[:, 0])
        slope_terms = (np.diff(phasors, axis=1) @ slopes) / omega[:, 0] ** 2
        spectrum[first:first + chunk] = ends + slope_terms
    return spectrum * np.exp(-2j * np.pi * f * t[0])


def train_psd_dbm_per_mhz(t, v, resistance, prr, f):
    """Mean PSD in dBm/MHz of a train of this pulse at prr, delivered into resistance.

    The line at n * prr carries P_n = 2 |V(n prr) prr|^2 / R (one-sided). With
    prr of 1 MHz or more, a 1 MHz band holds at most one line, so P_n in dBm is
    the PSD in dBm/MHz at that line. At frequencies between the harmonics the
    same formula gives the envelope of the lines. The antenna gain is taken as
    0 dBi, and every period must hold one isolated pulse, so the record must not
    be longer than 1 / prr.
    """
    if not resistance > 0.0:
        raise ValueError(f"resistance must be positive, not {resistance}")
    if not prr >= 1e6:
        raise ValueError(f"prr {prr:g} Hz puts more than one line in a 1 MHz band")
    t, v = trace(t, v)
    if t[-1] - t[0] > 1.0 / prr:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is longer than the period {1.0 / prr:g} s")
    power = 2.0 * np.abs(fourier_transform(t, v, f) * prr) ** 2 / resistance
    if not np.any(power > 0.0):
        raise ValueError("pulse has no spectrum at these frequencies")
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power / 1e-3)


def mask_margin_db(f, psd):
    """Smallest margin (mask - psd) in dB and the frequency where it occurs."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    psd = np.atleast_1d(np.asarray(psd, dtype=float))
    if f.size == 0 or f.shape != psd.shape:
        raise ValueError(f"{f.size} frequencies and {psd.size} PSD values")
    if np.any(np.isnan(psd)) or np.any(psd == np.inf):
        raise ValueError("PSD holds NaN or infinite values")
    margins = ec_mask_dbm_per_mhz(f) - psd
    worst = int(np.argmin(margins))
    if not np.isfinite(margins[worst]):
        raise ValueError("PSD has no finite value")
    return Margin(float(margins[worst]), float(f[worst]))
