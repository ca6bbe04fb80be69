#!/usr/bin/env python3
"""Fine steps of a slice loaded by its neighbours at a mid-range coarse code, one mismatch sample per run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sonedge import decks, measure  # noqa: E402

# range 1, coarse code near 7 GHz at typical
RANGE, COARSE = 1, 8


def main():
    codes = [(RANGE << 9) | (COARSE << 4) | fine for fine in range(16)]
    found = decks.parse_sweep(decks.run(decks.slice_deck(codes), "fine"), codes)
    values = [found[code][0] for code in codes]
    if min(values) <= 0:
        raise SystemExit("a fine code did not fire the slice")
    stats = measure.step_stats(values)
    print(f"step_mean_mhz = {stats.mean / 1e6:.3f}")
    print(f"step_min_mhz = {stats.min / 1e6:.3f}")
    print(f"fc_mid_ghz = {values[8] / 1e9:.4f}")


if __name__ == "__main__":
    main()
