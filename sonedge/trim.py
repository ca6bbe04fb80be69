"""Starting point of the code search that the transmitter benches run inside their own session."""

from dataclasses import dataclass

import numpy as np

COARSE, FINE = 32, 16


@dataclass(frozen=True)
class Plane:
    """vddd of one range as offset + per_coarse * coarse + per_fine * fine."""
    offset: float
    per_coarse: float
    per_fine: float

    def __call__(self, coarse, fine):
        return self.offset + self.per_coarse * coarse + self.per_fine * fine


def vddd_plane(points):
    """Least-squares plane through (coarse, fine, vddd) points of one range.

    The points must vary in coarse and in fine, and vddd must rise with both.
    """
    rows = np.array([[1.0, coarse, fine] for coarse, fine, _ in points], dtype=float)
    values = np.array([vddd for _, _, vddd in points], dtype=float)
    if rows.shape[0] < 3 or not np.all(np.isfinite(values)) or np.linalg.matrix_rank(rows) < 3:
        raise ValueError(f"{len(points)} points do not fix a plane in coarse and fine")
    (offset, per_coarse, per_fine), *_ = np.linalg.lstsq(rows, values, rcond=None)
    if per_coarse <= 0 or per_fine <= 0:
        raise ValueError(f"vddd does not rise with the code (per coarse step {per_coarse:.4g} V, per fine step {per_fine:.4g} V)")
    return Plane(float(offset), float(per_coarse), float(per_fine))


def fc_slope(points, target, span=0.08):
    """dfc/dvddd from the (vddd, fc) points within span of the target, by a straight-line fit."""
    near = [(vddd, fc) for vddd, fc in points if np.isfinite(fc) and fc > 0 and abs(fc - target) <= span * target]
    if len({vddd for vddd, _ in near}) < 2:
        raise ValueError(f"{len(near)} points within {span:.0%} of {target:g} Hz, two different vddd are needed")
    vddd, fc = np.array(near).T
    slope = np.polyfit(vddd, fc, 1)[0]
    if not slope > 0:
        raise ValueError(f"fc does not rise with vddd near {target:g} Hz (slope {slope:.4g} Hz/V)")
    return float(slope)
