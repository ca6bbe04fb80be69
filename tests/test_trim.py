import numpy as np
import pytest

from sonedge import trim


# vddd plane

def test_plane_through_exact_points():
    points = [(coarse, fine, 0.6 + 0.0075 * coarse + 0.0015 * fine) for coarse, fine in ((0, 0), (0, 15), (31, 15), (8, 4))]
    plane = trim.vddd_plane(points)
    assert plane.offset == pytest.approx(0.6, abs=1e-9)
    assert plane.per_coarse == pytest.approx(0.0075, rel=1e-6)
    assert plane.per_fine == pytest.approx(0.0015, rel=1e-6)
    assert plane(10, 3) == pytest.approx(0.6 + 0.075 + 0.0045, abs=1e-9)


def test_plane_does_not_swap_coarse_and_fine():
    # a coarse step of five fine steps, given in both orders of the points
    points = [(0, 0, 0.70), (4, 0, 0.73), (4, 8, 0.742), (2, 15, 0.7375)]
    for order in (points, points[::-1]):
        plane = trim.vddd_plane(order)
        assert plane.per_coarse / plane.per_fine == pytest.approx(5.0, rel=1e-6)


def test_plane_needs_both_directions():
    with pytest.raises(ValueError, match="plane"):
        trim.vddd_plane([(3, fine, 0.7 + 0.0015 * fine) for fine in range(6)])
    with pytest.raises(ValueError, match="plane"):
        trim.vddd_plane([(0, 0, 0.7), (1, 1, 0.71)])


def test_plane_rejects_a_falling_or_garbled_code():
    with pytest.raises(ValueError, match="rise"):
        trim.vddd_plane([(0, 0, 0.8), (5, 0, 0.75), (5, 10, 0.765)])
    with pytest.raises(ValueError, match="plane"):
        trim.vddd_plane([(0, 0, 0.7), (5, 0, float("nan")), (5, 10, 0.76)])


# fc slope

def test_slope_of_a_line_near_the_target():
    points = [(vddd, 7e9 + 8e9 * (vddd - 0.9)) for vddd in (0.86, 0.88, 0.9, 0.92)]
    # far points are left out, even a wrong one
    points += [(0.6, 1e9), (1.1, 20e9)]
    assert trim.fc_slope(points, 7e9) == pytest.approx(8e9, rel=1e-9)
    assert trim.fc_slope(points[::-1], 7e9) == pytest.approx(8e9, rel=1e-9)


def test_slope_needs_two_points_and_a_rising_fc():
    with pytest.raises(ValueError, match="two different"):
        trim.fc_slope([(0.9, 7e9), (0.9, 7.01e9), (0.5, 3e9)], 7e9)
    with pytest.raises(ValueError, match="rise"):
        trim.fc_slope([(0.88, 7.1e9), (0.92, 6.9e9)], 7e9)
    with pytest.raises(ValueError, match="two different"):
        trim.fc_slope([(0.88, np.nan), (0.92, 0.0)], 7e9)
