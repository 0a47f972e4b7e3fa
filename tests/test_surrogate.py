import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from upvt.surrogate import Multilinear, choose_domain, from_domain, to_domain

AXES = [np.array([1.62, 1.98]), np.array([2.97, 3.3, 3.63]), np.array([-40.0, 125.0])]


def corner_table():
    # Every grid value differs, and the surface is not multilinear, so a wrong mixed
    # term or a swapped axis shows.
    vccd, vddio, temp = np.meshgrid(*AXES, indexing="ij")
    return 1.0 + 0.7 * vccd ** 2 + 3.1 / vddio + 0.004 * temp + 0.01 * vccd * temp * vddio


def reference(values):
    return RegularGridInterpolator(AXES, values, method="linear", bounds_error=False,
                                   fill_value=None)


POINTS = [
    (1.70, 3.10, 0.0),        # off the grid on every axis
    (1.95, 3.55, 110.0),      # last interval of every axis
    (1.62, 3.30, -40.0),      # on grid points
    (1.98, 3.63, 125.0),      # upper corner
    (1.80, 3.465, 42.5),      # cell centre
]


@pytest.mark.parametrize("point", POINTS)
def test_matches_scipy_inside(point):
    values = corner_table()
    assert len(np.unique(values)) == values.size
    ours = Multilinear(AXES, values)(point)
    assert ours == pytest.approx(float(reference(values)([point])[0]), rel=1e-12)


@pytest.mark.parametrize("point", [(1.50, 3.30, 25.0), (1.80, 3.90, 25.0),
                                   (1.80, 3.30, 150.0), (3.30, 1.80, 25.0)])
def test_extrapolates_from_edge_cell(point):
    values = corner_table()
    ours = Multilinear(AXES, values)(point)
    assert ours == pytest.approx(float(reference(values)([point])[0]), rel=1e-12)


def test_hand_value_at_cell_centre():
    axes = [np.array([0.0, 1.0]), np.array([0.0, 2.0])]
    values = np.array([[1.0, 3.0], [5.0, 11.0]])
    # f = 1 + 4x + y + 2xy, and at (0.5, 1) that is 1 + 2 + 1 + 1
    assert Multilinear(axes, values)((0.5, 1.0)) == pytest.approx(5.0)


def test_trailing_table_dimensions():
    values = np.stack([corner_table(), 2 * corner_table()], axis=-1)
    out = Multilinear(AXES, values)((1.7, 3.1, 0.0))
    assert out.shape == (2,)
    assert out[1] == pytest.approx(2 * out[0])


def test_rejects_bad_grids():
    with pytest.raises(ValueError):
        Multilinear([np.array([1.0])], np.array([1.0]))
    with pytest.raises(ValueError):
        Multilinear([np.array([2.0, 1.0])], np.array([1.0, 2.0]))
    with pytest.raises(ValueError):
        Multilinear([np.array([1.0, 2.0])], np.array([1.0, 2.0, 3.0]))


def test_log_domain_round_trip_and_refusal():
    values = np.array([1.0, 2.0, 4.0])
    assert from_domain(to_domain(values, "log"), "log") == pytest.approx(values)
    with pytest.raises(ValueError):
        to_domain(np.array([1.0, -0.5]), "log")


def test_choose_domain_both_orders():
    axes = [np.array([0.0, 1.0]), np.array([1.0, 2.0, 3.0]), np.array([0.0, 1.0])]
    grid = np.meshgrid(*axes, indexing="ij")
    exponential = np.exp(0.8 * grid[1]) + 0 * grid[0]
    straight = 1.0 + 0.8 * grid[1] + 0 * grid[0]
    assert choose_domain(axes, exponential)[0] == "log"
    assert choose_domain(axes, straight)[0] == "plain"
    signed = straight - 2.0
    assert choose_domain(axes, signed)[0] == "plain"
