#!/usr/bin/env python3
"""Code sweep of a slice loaded by its neighbours: largest fc gap over 6.5 to 7.5 and 6.5 to 8.0 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sonedge import decks, measure  # noqa: E402

LOW, HIGH, HIGH_8G = 6.5e9, 7.5e9, 8.0e9
COARSE, FINE = 32, 16

# The code decks set the lines with alter, share for 3 ns and stop 1 ns after the fire edge. Against
# the full deck (4 ns share, reset for every code), fc moved by under 0.01 % and the steps between
# neighbouring fine codes by under 0.1 MHz at tt and at ss_hot.
QUICK = {"share_ns": 3.0, "tail_ns": 1.0, "reload": False}
# code 0 takes over 750 ps a unit at ss_cold, and e4 is five units on
ENDS = {"tail_ns": 6.0, "reload": False}
PASSES = 12


def code(range_bit, coarse, fine):
    return (range_bit << 9) | (coarse << 4) | fine


class Sweep:
    def __init__(self):
        self.found = {}
        self.decks = 0

    def run(self, codes, options, must_fire=True):
        codes = sorted(set(codes) - set(self.found))
        if not codes:
            return
        name = f"sweep{self.decks}"
        self.decks += 1
        found = decks.parse_sweep(decks.run(decks.slice_deck(codes, **options), name), codes)
        silent = [key for key in codes if found[key][0] <= 0]
        if must_fire and silent:
            raise SystemExit(f"codes {silent[:8]} near the band did not fire the slice within {options['tail_ns']} ns")
        self.found |= found

    def fc(self, range_bit, coarse, fine):
        return self.found[code(range_bit, coarse, fine)][0]

    def simulated(self):
        # a code that did not fire in the ends deck is far below the band and settles nothing
        return {key: fc for key, (fc, _) in self.found.items() if fc > 0}


def vddd_model(sweep, range_bit):
    """vddd is linear in the coarse and fine codes: solved from three corners of the range."""
    corners = [(0, 0), (0, FINE - 1), (COARSE - 1, FINE - 1)]
    rows = [[1, coarse, fine] for coarse, fine in corners]
    vddd = [sweep.found[code(range_bit, coarse, fine)][1] for coarse, fine in corners]
    offset, per_coarse, per_fine = np.linalg.solve(rows, vddd)
    return lambda coarse, fine: offset + per_coarse * coarse + per_fine * fine


def band_edges(sweep):
    """vddd at LOW and at HIGH_8G, interpolated in log fc over every code run so far."""
    points = sorted((np.log(fc), vddd) for fc, vddd in sweep.found.values() if fc > 0)
    log_fc, vddd = np.array(points).T
    return np.interp(np.log([LOW, HIGH_8G]), log_fc, vddd)


def select(model, edges):
    """Codes predicted inside the band with one code beyond it on each side, for every coarse code,
    and the nearest fine end of the coarse codes next to the band."""
    low, high = edges
    codes, under, over = [], [], []
    for coarse in range(COARSE):
        predicted = [model(coarse, fine) for fine in range(FINE)]
        inside = [fine for fine in range(FINE) if low <= predicted[fine] <= high]
        if inside:
            codes += [(coarse, fine) for fine in range(max(inside[0] - 1, 0), min(inside[-1] + 2, FINE))]
        elif predicted[-1] < low:
            under.append(coarse)
        else:
            over.append(coarse)
    if under:
        codes.append((max(under), FINE - 1))
    if over:
        codes.append((min(over), 0))
    return codes


def frontier(left, models, edges):
    """Open codes that settle the most if they turn out outside the band: those predicted under it
    whose bits no other such code holds, and those predicted over it that hold no other's bits."""
    middle = sum(edges) / 2
    # a range without a model lies wholly outside the band, so none of its codes is open
    under = [key for key in left if models[key >> 9](key >> 4 & 31, key & 15) < middle]
    over = [key for key in left if key not in under]
    picked = [key for key in under if not any(other != key and key & ~other == 0 for other in under)]
    picked += [key for key in over if not any(other != key and other & ~key == 0 for other in over)]
    return picked


def main():
    sweep = Sweep()

    # both ends of both ranges, and the vddd slope of the fine bits
    ends = [code(r, coarse, fine) for r in (0, 1) for coarse, fine in ((0, 0), (0, FINE - 1), (COARSE - 1, FINE - 1))]
    sweep.run(ends, ENDS, must_fire=False)
    ranges = [r for r in (0, 1) if sweep.fc(r, COARSE - 1, FINE - 1) >= LOW and not sweep.fc(r, 0, 0) > HIGH_8G]
    models = {r: vddd_model(sweep, r) for r in ranges}

    # band edges in vddd, from codes picked nearer the edges each round
    for _ in range(2):
        edges = band_edges(sweep)
        picks = []
        for r in ranges:
            for edge in edges:
                coarse, fine = min(((c, f) for c in range(COARSE) for f in range(FINE)), key=lambda cf: abs(models[r](*cf) - edge))
                picks.append(code(r, coarse, fine))
        sweep.run(picks, QUICK)

    # every code predicted in the band, then whatever is still open next to the band
    edges = band_edges(sweep)
    sweep.run([code(r, c, f) for r in ranges for c, f in select(models[r], edges)], QUICK)
    for _ in range(PASSES):
        left = measure.unsettled(sweep.simulated(), LOW, HIGH_8G)
        if not left:
            break
        sweep.run(frontier(left, models, edges), QUICK)
    else:
        raise SystemExit(f"{len(left)} codes near the band are still open after {PASSES} passes, such as {left[:8]}")

    reached = list(sweep.simulated().values())
    inside = [value for value in reached if LOW <= value <= HIGH_8G]
    with open(Path(decks.environment()["SIGNOFF_DIR"]) / "sweep.txt", "w") as table:
        for key in sorted(sweep.found):
            table.write(f"{key} {sweep.found[key][0]:.6e} {sweep.found[key][1]:.5f}\n")

    gap = measure.largest_gap(reached, LOW, HIGH)
    gap_8g = measure.largest_gap(reached, LOW, HIGH_8G)
    print(f"# every code with fc in 6.5 to 8.0 GHz was simulated ({len(inside)} codes); "
          f"every other code holds only bits of a code under the band, or every bit of a code over it")
    print(f"max_gap_mhz = {gap.size / 1e6:.3f}")
    print(f"max_gap_8g_mhz = {gap_8g.size / 1e6:.3f}")
    print(f"fc_min_ghz = {min(reached) / 1e9:.4f}")
    print(f"fc_max_ghz = {max(reached) / 1e9:.4f}")
    print(f"codes_run = {len(sweep.found)}")

    # delay range of the unit: lowest code and top code
    for name, key in (("lowest", code(0, 0, 0)), ("top", code(1, COARSE - 1, FINE - 1))):
        value, vddd = sweep.found[key]
        if value <= 0:
            raise SystemExit(f"the edge did not reach the fifth unit at code {key}, so delta_{name}_ps cannot be measured")
        print(f"vddd_{name}_v = {vddd:.4f}")
        print(f"delta_{name}_ps = {1e12 / (2 * value):.2f}")


if __name__ == "__main__":
    main()
