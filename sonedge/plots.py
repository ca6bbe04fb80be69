"""Waveform and spectrum plots of one RFOUT pulse."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .mask import EC_GENERIC_UWB, harmonics, mask_margin_db, train_psd_dbm_per_mhz  # noqa: E402
from .measure import gaussian_fit, window  # noqa: E402
from .waves import read_wrdata  # noqa: E402

SIZE = (8.0, 5.0)
# a record holds the settling and sequencer phases too, so the plots take a window round the peak
HALF_SPAN = 2.5e-9
DPI = 100


def plot_waveform(t, v, fit, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(t * 1e9, v, linewidth=0.8, label="RFOUT")
    dense = np.linspace(t[0], t[-1], 2000)
    axes.plot(dense * 1e9, fit(dense), "--", color="tab:red",
              label=f"Gaussian envelope, FWHM {fit.fwhm * 1e12:.0f} ps, error {fit.error_pct:.1f}%")
    axes.plot(dense * 1e9, -fit(dense), "--", color="tab:red")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(f, psd, prr, path):
    margin = mask_margin_db(f, psd)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(f / 1e9, psd, linewidth=0.8, label=f"train at {prr / 1e6:g} MHz")

    edges = [0.0] + [edge for edge, _ in EC_GENERIC_UWB[:-1]] + [12e9]
    limits = [limit for _, limit in EC_GENERIC_UWB]
    axes.stairs(limits, np.array(edges) / 1e9, color="black", baseline=None, label="EC generic UWB limit")

    axes.set_xlim(0.0, 12.0)
    axes.set_ylim(max(np.max(psd[np.isfinite(psd)]) - 80.0, -120.0), max(np.max(psd), -41.3) + 10.0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("mean PSD (dBm/MHz)")
    axes.set_title(f"smallest margin {margin.db:.1f} dB at {margin.f_hz / 1e9:.3f} GHz")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sonedge.plots", description=__doc__)
    parser.add_argument("waves", help="wrdata file")
    parser.add_argument("--node", default="v(rfout)", help="column to plot")
    parser.add_argument("--out", default="build/plots", help="folder for the PNG files")
    parser.add_argument("--prr", type=float, default=4e6, help="pulse repetition rate in Hz")
    parser.add_argument("--load", type=float, default=50.0, help="load resistance in ohms")
    parser.add_argument("--start", type=float, help="start of the pulse window in s (default: 2.5 ns before the peak)")
    parser.add_argument("--stop", type=float, help="end of the pulse window in s (default: 2.5 ns after the peak)")
    arguments = parser.parse_args(argv)

    try:
        waves = read_wrdata(arguments.waves)
        peak = waves.t[np.argmax(np.abs(waves[arguments.node]))]
        start = max(waves.t[0], peak - HALF_SPAN) if arguments.start is None else arguments.start
        stop = min(waves.t[-1], peak + HALF_SPAN) if arguments.stop is None else arguments.stop
        t, v = window(waves.t, waves[arguments.node], start, stop)
        fit = gaussian_fit(t, v)
        f = harmonics(arguments.prr, 12e9)
        psd = train_psd_dbm_per_mhz(t, v, arguments.load, arguments.prr, f)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_waveform(t, v, fit, out / "waveform.png")
        plot_spectrum(f, psd, arguments.prr, out / "spectrum.png")
    except (ValueError, KeyError, OSError) as error:
        print(f"sonedge.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
