#!/usr/bin/env python3
"""Code sweep of a slice loaded by its neighbours: largest fc gap over 6.5 to 7.5 and 6.5 to 8.0 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sonedge import decks, measure  # noqa: E402

LOW, HIGH, HIGH_8G = 6.5e9, 7.5e9, 8.0e9
# coarse codes whose fine span touches this window get every fine code
WINDOW = (6.4e9, 8.1e9)
# the fine span of a coarse code reaches about three coarse steps up
SPAN = 3


def code(range_bit, coarse, fine):
    return (range_bit << 9) | (coarse << 4) | fine


def sweep(codes, name):
    return decks.parse_sweep(decks.run(decks.slice_deck(codes), name), codes)


def main():
    # Every coarse code at fine 0 locates the band; the fine pass then runs every fine code of the
    # coarse codes whose fine span can reach it.
    ends = [code(r, c, 0) for r in (0, 1) for c in range(32)] + [code(r, 31, 15) for r in (0, 1)]
    found = sweep(ends, "sweep_ends")
    inner = []
    for r in (0, 1):
        for c in range(32):
            low = found[code(r, c, 0)][0]
            high = found[code(r, c + SPAN, 0)][0] if c + SPAN < 32 else found[code(r, 31, 15)][0]
            if high >= WINDOW[0] and low <= WINDOW[1]:
                inner += [code(r, c, f) for f in range(1, 16) if code(r, c, f) not in found]
    if inner:
        found |= sweep(inner, "sweep_fine")
    reached = [fc for fc, _ in found.values() if fc > 0]
    with open(Path(decks.environment()["SIGNOFF_DIR"]) / "sweep.txt", "w") as table:
        for key in sorted(found):
            table.write(f"{key} {found[key][0]:.6e} {found[key][1]:.5f}\n")
    gap = measure.largest_gap(reached, LOW, HIGH)
    gap_8g = measure.largest_gap(reached, LOW, HIGH_8G)
    print(f"max_gap_mhz = {gap.size / 1e6:.3f}")
    print(f"max_gap_8g_mhz = {gap_8g.size / 1e6:.3f}")
    print(f"fc_min_ghz = {min(reached) / 1e9:.4f}")
    print(f"fc_max_ghz = {max(reached) / 1e9:.4f}")
    print(f"codes_run = {len(found)}")
    # delay range of the unit: lowest code and top code
    for name, key in (("lowest", code(0, 0, 0)), ("top", code(1, 31, 15))):
        fc, vddd = found[key]
        print(f"vddd_{name}_v = {vddd:.4f}")
        if fc > 0:
            print(f"delta_{name}_ps = {1e12 / (2 * fc):.2f}")
        else:
            print(f"# the edge did not reach the fifth unit at code {key}; delta_{name}_ps is beyond the window")


if __name__ == "__main__":
    main()
