#!/usr/bin/env python3
"""Mask margins of the 4 MHz train of the pa bench's burst, below and above the UWB band."""

import os
import sys
from pathlib import Path

# one thread, as the simulations beside it share the machine
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonedge.mask import harmonics, mask_margin_db, train_psd_dbm_per_mhz  # noqa: E402
from sonedge.waves import read_wrdata  # noqa: E402

PRR = 4e6
LOAD_OHM = 50.0
# The limit's band edges belong to the band below them, so the line at 6.0 GHz is held to the
# 3.8 to 6.0 GHz limit and counts as out of band, while 8.5 GHz is in band.
BAND_LOW = 6.0e9
BAND_HIGH = 8.5e9
# lines up to 20 GHz; the limit is flat above 10.6 GHz and the burst's edges fall off well before
TOP = 20e9


def margins(path):
    waves = read_wrdata(path)
    f = harmonics(PRR, TOP)
    psd = train_psd_dbm_per_mhz(waves.t, waves["v(rfout)"], LOAD_OHM, PRR, f)
    low = f <= BAND_LOW
    high = f > BAND_HIGH
    return mask_margin_db(f[low], psd[low]), mask_margin_db(f[high], psd[high])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pa_spectrum: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        low, high = margins(Path(folder) / "waves.txt")
    except (OSError, KeyError, ValueError) as error:
        print(f"pa_spectrum: {error}", file=sys.stderr)
        return 1
    print(f"margin_low_db = {low.db:.2f}")
    print(f"margin_low_ghz = {low.f_hz / 1e9:.3f}")
    print(f"margin_high_db = {high.db:.2f}")
    print(f"margin_high_ghz = {high.f_hz / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
