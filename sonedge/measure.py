"""Figures taken from simulated waveforms."""

import math
import warnings
from collections import namedtuple
from dataclasses import dataclass

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

Gap = namedtuple("Gap", "size lower upper")
StepStats = namedtuple("StepStats", "mean min")
PeriodEnergy = namedtuple("PeriodEnergy", "event rest total")
Flow = namedtuple("Flow", "delivered absorbed")
HalfCycles = namedtuple("HalfCycles", "widths below swings")

DIRECTIONS = {"rise": 1, "fall": -1, "both": 0}


# Input checks

def trace(t, v, name="v"):
    """Return t and v as float arrays after checking they form one waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"time needs at least 2 points, got shape {t.shape}")
    if v.shape != t.shape:
        raise ValueError(f"{name} has shape {v.shape}, time has {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds NaN or infinite values")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _finite_values(values, name):
    values = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold NaN or infinite values")
    return values


# Level crossings

def _crossings(t, v, level):
    """Crossing times, directions (+1 rise, -1 fall) and the sample before each.

    level is a number or a waveform on the same time points.
    """
    level = np.asarray(level, dtype=float)
    if level.ndim and level.shape != v.shape:
        raise ValueError(f"level has shape {level.shape}, the waveform has {v.shape}")
    if not np.all(np.isfinite(level)):
        raise ValueError("level holds NaN or infinite values")
    above = v - level
    side = np.sign(above)
    if not np.any(side):
        return np.empty(0), np.empty(0, dtype=int), np.empty(0, dtype=int)

    # A sample exactly at the level keeps the side of the sample before it, so a
    # waveform that only touches the level does not cross it.
    last_set = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), -1))
    last_set[last_set < 0] = np.flatnonzero(side)[0]
    side = side[last_set]

    index = np.flatnonzero(side[1:] != side[:-1])
    times = t[index] - above[index] * (t[index + 1] - t[index]) / (above[index + 1] - above[index])
    directions = side[index + 1].astype(int)
    return times, directions, index


def crossings(t, v, level, direction="both"):
    """Times where v crosses level, linearly interpolated between samples.

    level is a number or a waveform on the same time points, and direction is
    "rise", "fall" or "both". No crossing gives an empty array.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    t, v = trace(t, v)
    times, directions, _ = _crossings(t, v, level)
    if DIRECTIONS[direction]:
        times = times[directions == DIRECTIONS[direction]]
    return times


# Delay chain

def _unit_crossings(t, edges, levels, start):
    edges = list(edges)
    if len(edges) < 2:
        raise ValueError(f"a chain needs at least 2 units, got {len(edges)}")
    if np.ndim(levels) == 0:
        levels = [levels] * len(edges)
    else:
        levels = list(levels)
    if len(levels) != len(edges):
        raise ValueError(f"{len(levels)} levels for {len(edges)} units")
    t, _ = trace(t, edges[0], "unit 0")
    if start >= t[-1]:
        raise ValueError(f"start {start:g} s is at or after the end of the data ({t[-1]:g} s)")

    times = []
    directions = []
    for unit, (edge, level) in enumerate(zip(edges, levels)):
        unit_t, unit_v = trace(t, edge, f"unit {unit}")
        found, found_directions, _ = _crossings(unit_t, unit_v, level)
        later = found >= start
        if not np.any(later):
            raise ValueError(f"unit {unit} does not cross its level after {start:g} s")
        time = found[later][0]
        direction = found_directions[later][0]
        if times and time <= times[-1]:
            raise ValueError(f"unit {unit} crosses at {time:.4g} s, not after unit {unit - 1} at {times[-1]:.4g} s")
        if directions and direction == directions[-1]:
            word = "rise" if direction > 0 else "fall"
            raise ValueError(f"units {unit - 1} and {unit} both {word}, the chain must alternate")
        times.append(time)
        directions.append(direction)
    return np.array(times)


def unit_delays(t, edges, levels, start=0.0):
    """Delay of each unit: the time between the 50% crossings of E_k and E_k+1."""
    return np.diff(_unit_crossings(t, edges, levels, start))


def chain_fc(t, edges, levels, start=0.0):
    """Mean unit delay and the centre frequency it sets, fc = 1 / (2 delta).

    edges are the unit outputs in chain order and levels their 50% levels: one
    number, or one per unit given as a number or as a waveform (half the unit's
    own supply). Every unit is timed at its first crossing in either
    direction at or after start.
    """
    times = _unit_crossings(t, edges, levels, start)
    delta_mean = (times[-1] - times[0]) / (len(times) - 1)
    return delta_mean, 1.0 / (2.0 * delta_mean)


# Half cycles at RFOUT

def _half_cycles(t, v):
    """Zero crossings and, for every half cycle between two of them, its |v| peak."""
    t, v = trace(t, v)
    times, _, index = _crossings(t, v, 0.0)
    if times.size < 2:
        raise ValueError(f"{times.size} zero crossings, a half cycle needs 2")
    peak_times = np.empty(times.size - 1)
    peaks = np.empty(times.size - 1)
    for cycle, (first, last) in enumerate(zip(index[:-1] + 1, index[1:] + 1)):
        sample = first + np.argmax(np.abs(v[first:last]))
        peak_times[cycle] = t[sample]
        peaks[cycle] = abs(v[sample])
    return times, peak_times, peaks


def envelope(t, v):
    """Half-cycle peak envelope: the time and value of the largest |v| between
    successive zero crossings, one point per half cycle."""
    _, peak_times, peaks = _half_cycles(t, v)
    return peak_times, peaks


def rf_fc(t, v, fraction=0.5):
    """Carrier frequency from the zero crossings where the envelope exceeds
    fraction of its peak: fc = 1 / (2 * mean half period)."""
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"fraction must lie between 0 and 1, not {fraction}")
    times, _, peaks = _half_cycles(t, v)
    strong = peaks > fraction * peaks.max()
    bounding = np.r_[strong, False] | np.r_[False, strong]
    if np.count_nonzero(bounding) < 4:
        raise ValueError(f"{np.count_nonzero(bounding)} zero crossings above {fraction:g} of the peak, at least 4 are needed")
    half_periods = np.diff(times)[strong]
    return 1.0 / (2.0 * half_periods.mean())


def _level_crossings(t, v, start, stop, period):
    """Crossings of v's mean level between start and stop, their directions, and the grid and
    deviation from that level on which they were found."""
    window_t, window_v = window(t, v, start, stop)
    if period is None:
        level = _trapezoid(window_t, window_v) / (window_t[-1] - window_t[0])
        grid, deviation = window_t, window_v - level
    else:
        if not period > 0.0 or 2.0 * period > window_t[-1] - window_t[0]:
            raise ValueError(f"a period of {period:g} s does not fit twice in the window {start:g} to {stop:g} s")
        step = period / 64.0
        grid = np.arange(window_t[0], window_t[-1], step)
        sampled = np.interp(grid, window_t, window_v)
        running = np.convolve(sampled, np.full(64, 1.0 / 64.0), mode="same")
        # the running mean is not whole within half a period of either end
        inner = slice(32, grid.size - 32)
        grid, deviation = grid[inner], sampled[inner] - running[inner]
    times, directions, _ = _crossings(grid, deviation, 0.0)
    if times.size < 2:
        raise ValueError(f"{times.size} crossings of the mean level, a half cycle needs 2")
    return times, directions, grid, deviation


def half_cycle_widths(t, v, start, stop, period=None):
    """Widths of the half cycles of v between start and stop, each from one crossing
    of v's mean level to the next.

    Without a period the level is v's mean over the whole window. With one, it is the
    running mean over one period, which follows a level that drifts during a burst.
    """
    times, _, _, _ = _level_crossings(t, v, start, stop, period)
    return np.diff(times)


def half_cycles(t, v, start, stop, period=None):
    """The half cycles of v about its mean level, as HalfCycles(widths, below, swings).

    below is true for a half cycle under the level (a pull-down at the PA drain), and swings
    holds each half cycle's largest distance from the level.
    """
    times, directions, grid, deviation = _level_crossings(t, v, start, stop, period)
    swings = np.array([np.max(np.abs(deviation[(grid >= first) & (grid <= last)]), initial=0.0)
                       for first, last in zip(times[:-1], times[1:])])
    return HalfCycles(np.diff(times), directions[:-1] < 0, swings)


def width_spread(cycles, fraction=0.5):
    """Mean and standard deviation of the pull-down and the release widths, over the half cycles
    whose swing exceeds fraction of the largest, as a dict of four numbers."""
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"fraction must lie between 0 and 1, not {fraction}")
    strong = cycles.swings > fraction * cycles.swings.max()
    figures = {}
    for name, side in (("pulldown", cycles.below), ("release", ~cycles.below)):
        widths = cycles.widths[strong & side]
        if widths.size < 2:
            raise ValueError(f"{widths.size} strong {name} half cycles, at least 2 are needed")
        figures[f"{name}_mean"] = float(widths.mean())
        figures[f"{name}_std"] = float(widths.std(ddof=1))
    return figures


def pulse_widths(t, v, level, high=True):
    """Widths of the pulses of v through level: high pulses from each rising crossing to the next
    falling one, or low pulses the other way round."""
    t, v = trace(t, v)
    first, last = ("rise", "fall") if high else ("fall", "rise")
    starts = crossings(t, v, level, first)
    ends = crossings(t, v, level, last)
    widths = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not widths:
        raise ValueError(f"no {'high' if high else 'low'} pulse through {level:g}")
    return np.array(widths)


def edge_times(t, v, low, high, direction):
    """Time of every rising (or falling) edge of v from low to high (or high to low): from the
    last crossing of the start level before each crossing of the end level."""
    if not low < high:
        raise ValueError(f"edge levels {low:g} and {high:g} are not in order")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    t, v = trace(t, v)
    begin, end = (low, high) if direction == "rise" else (high, low)
    starts = crossings(t, v, begin, direction)
    stops = crossings(t, v, end, direction)
    times = [stop - starts[starts < stop][-1] for stop in stops if np.any(starts < stop)]
    if not times:
        raise ValueError(f"no {direction} edge between {low:g} and {high:g}")
    return np.array(times)


# Gaussian envelope

@dataclass(frozen=True)
class GaussianFit:
    A: float
    t0: float
    sigma: float
    fwhm: float
    error_pct: float

    def __call__(self, t):
        return gaussian(np.asarray(t, dtype=float), self.A, self.t0, self.sigma)


def gaussian(t, amplitude, center, sigma):
    return amplitude * np.exp(-((t - center) ** 2) / (2.0 * sigma**2))


def gaussian_fit(t, v, floor=0.0):
    """Least-squares fit of A exp(-(t - t0)^2 / (2 sigma^2)) to the half-cycle envelope.

    error_pct is 100 RMS(envelope - fit) / A over the half cycles where the
    envelope or the fit exceeds 0.1 A. Half cycles whose peak is at most floor
    count as noise.
    """
    t, v = trace(t, v)
    times, peaks = envelope(t, v)
    if peaks.max() <= floor:
        raise ValueError(f"no half cycle above the noise floor of {floor:g}")
    strong = peaks > max(0.1 * peaks.max(), floor)
    if np.count_nonzero(strong) < 3:
        raise ValueError(f"{np.count_nonzero(strong)} half cycles above 10% of the peak, the fit needs 3")

    # Start from the envelope moments and fit in units of the start width, to
    # keep the three parameters of similar size for the solver.
    weights = peaks[strong] / peaks[strong].sum()
    center = np.sum(weights * times[strong])
    spread = math.sqrt(np.sum(weights * (times[strong] - center) ** 2))
    if spread <= 0.0:
        raise ValueError("envelope has no width")
    x = (times - center) / spread
    try:
        with warnings.catch_warnings():
            # The covariance is not used, so its warning is only noise.
            warnings.simplefilter("ignore", OptimizeWarning)
            (amplitude, x0, width), _ = curve_fit(gaussian, x, peaks, p0=(peaks.max(), 0.0, 1.0), maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"Gaussian fit failed: {error}") from None
    width = abs(width)
    if not (np.isfinite([amplitude, x0, width]).all() and amplitude > 0.0 and width > 0.0):
        raise ValueError(f"Gaussian fit failed: A = {amplitude:g}, sigma = {width * spread:g} s")

    t0 = center + x0 * spread
    sigma = width * spread
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"fitted centre {t0:g} s lies outside the data")
    fwhm = 2.0 * math.sqrt(2.0 * math.log(2.0)) * sigma
    if fwhm > t[-1] - t[0]:
        raise ValueError(f"fitted FWHM {fwhm:g} s is wider than the record, the envelope does not fall off")
    fit = gaussian(times, amplitude, t0, sigma)
    used = (peaks > 0.1 * amplitude) | (fit > 0.1 * amplitude)
    error_pct = 100.0 * math.sqrt(np.mean((peaks[used] - fit[used]) ** 2)) / amplitude
    return GaussianFit(float(amplitude), float(t0), float(sigma), float(fwhm), float(error_pct))


# Energy

def window(t, v, start=None, stop=None):
    """Part of a waveform between start and stop, with both ends interpolated."""
    t, v = trace(t, v)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    window_t = np.r_[start, t[inside], stop]
    window_v = np.r_[np.interp(start, t, v), v[inside], np.interp(stop, t, v)]
    return window_t, window_v


def _trapezoid(t, y):
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2.0))


def energy_into(t, v, resistance, start=None, stop=None):
    """Energy dissipated in a resistance: integral of v^2 / R over the window."""
    if not resistance > 0.0:
        raise ValueError(f"resistance must be positive, not {resistance}")
    t, v = trace(t, v)
    return _trapezoid(*window(t, v**2 / resistance, start, stop))


def _positive_part(t, y):
    """Integral of max(y, 0), with y linear between samples."""
    y0, y1 = y[:-1], y[1:]
    dt = np.diff(t)
    both = np.where((y0 >= 0.0) & (y1 >= 0.0), dt * (y0 + y1) / 2.0, 0.0)
    # a segment that changes sign keeps the triangle on its positive side
    mixed = (y0 > 0.0) != (y1 > 0.0)
    high = np.maximum(y0, y1)
    span = np.abs(y1 - y0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(mixed & (span > 0.0), dt * high * high / (2.0 * span), 0.0)
    return float(np.sum(both) + np.sum(np.where(mixed & (high > 0.0), part, 0.0)))


def energy_flow(t, volts, amps, start, stop):
    """Energy that a source delivers and absorbs over a window, each counted only at the instants
    at which it flows that way, as Flow(delivered, absorbed), both zero or positive.

    amps is the ngspice branch current i(Vname), which flows into the positive terminal, so a
    delivering source has negative current.
    """
    t, amps = trace(t, amps, "current")
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full_like(t, float(volts))
    _, volts = trace(t, volts, "voltage")
    window_t, power = window(t, -volts * amps, start, stop)
    return Flow(_positive_part(window_t, power), _positive_part(window_t, -power))


def energy_drawn(t, volts, amps, start, stop):
    """Energy delivered by a source over a window; what it absorbs is never a credit."""
    return energy_flow(t, volts, amps, start, stop).delivered


def energy_drawn_total(t, sources, start, stop):
    """Total energy drawn from several sources, given as name -> (volts, amps), and each one's share."""
    if not sources:
        raise ValueError("no sources")
    drawn = {name: energy_drawn(t, volts, amps, start, stop) for name, (volts, amps) in sources.items()}
    return sum(drawn.values()), drawn


def residual(t, v, final, at):
    """How far v is from its final value at time at."""
    t, v = trace(t, v)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{at:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    final = _finite_values([final], "final value")[0]
    return float(abs(np.interp(at, t, v) - final))


def quiet_power(t, sources, start, stop, tolerance=0.05, floor=0.0):
    """Mean power drawn from several sources over a window whose two halves agree.

    The halves must differ by at most tolerance of the larger one plus floor
    (in W), or the window is not settled and a ValueError is raised. A window
    over a clocked circuit should hold a whole number of clock periods in each half.
    """
    middle = 0.5 * (start + stop)
    first, _ = energy_drawn_total(t, sources, start, middle)
    second, _ = energy_drawn_total(t, sources, middle, stop)
    first_power = first / (middle - start)
    second_power = second / (stop - middle)
    if abs(first_power - second_power) > tolerance * max(first_power, second_power) + floor:
        raise ValueError(f"power moves from {first_power:.4g} W to {second_power:.4g} W over the window "
                         f"{start:g} to {stop:g} s, which is not settled")
    return (first + second) / (stop - start)


def period_energy(event, event_length, quiet, period):
    """Energy of one period: an event of event_length, then quiet power for the rest."""
    event, event_length, quiet, period = _finite_values([event, event_length, quiet, period],
                                                        "event energy, length, quiet power and period")
    if event < 0.0 or quiet < 0.0:
        raise ValueError(f"negative energy {event:g} J or power {quiet:g} W")
    if not 0.0 < event_length < period:
        raise ValueError(f"event of {event_length:g} s does not fit in a period of {period:g} s")
    rest = quiet * (period - event_length)
    return PeriodEnergy(float(event), float(rest), float(event + rest))


# Clocked steps

def clock_steps(rises, opened, cycles):
    """The clock edge that started a step seen at opened, and the edge cycles periods later.

    rises are the clock's rising edges in order. The step's own edge is the last
    one at or before opened.
    """
    rises = _finite_values(rises, "clock edges")
    if rises.size and np.any(np.diff(rises) <= 0):
        raise ValueError("clock edges do not increase")
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    before = np.flatnonzero(rises <= opened)
    if before.size == 0:
        raise ValueError(f"no clock edge at or before {opened:g} s")
    first = before[-1]
    if first + cycles >= rises.size:
        raise ValueError(f"{rises.size - first - 1} clock edges after {rises[first]:g} s, {cycles} are needed")
    return float(rises[first]), float(rises[first + cycles])


# Tuning range and steps

def largest_gap(values, low, high):
    """Largest gap between the values inside [low, high], band edges included."""
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} is empty")
    values = _finite_values(values, "values")
    points = np.r_[low, np.sort(values[(values >= low) & (values <= high)]), high]
    gaps = np.diff(points)
    widest = int(np.argmax(gaps))
    return Gap(float(gaps[widest]), float(points[widest]), float(points[widest + 1]))


def unsettled(found, low, high, bits=10):
    """The codes whose fc may lie in [low, high] and that were not simulated.

    found maps simulated codes to fc. Setting any bit of a code raises fc, so a code whose bits
    are all set in a simulated code under the band is under it too, and a code that holds every
    bit of a simulated code over the band is over it. fc need not rise with the code as a number
    (a coarse carry can lower it).
    """
    under, over = [], []
    for key, fc in found.items():
        if not math.isfinite(fc) or fc <= 0:
            raise ValueError(f"code {key} has no fc ({fc})")
        if fc < low:
            under.append(key)
        elif fc > high:
            over.append(key)
    return [key for key in range(1 << bits) if key not in found
            and not any(key & ~other == 0 for other in under)
            and not any(other & ~key == 0 for other in over)]


def steps(values):
    """Differences between successive values, in the order given."""
    values = _finite_values(values, "values")
    if values.size < 2:
        raise ValueError(f"{values.size} values give no step")
    return np.diff(values)


def step_stats(values):
    """Mean and smallest of the steps between successive values."""
    differences = steps(values)
    return StepStats(float(differences.mean()), float(differences.min()))
