import math

import numpy as np

import pytest

from upvt import sweep


def square(x):
    return 1.0 + x * x


def test_halfway_error_by_hand():
    # 1 + c^2 on the load index 0, 2: the line gives 3 at c = 1, the value is 2, so 50%.
    # Along the transition the table is flat, so its error is zero.
    table = {(t, c): square(c) for t in (0.0, 1.0) for c in (0.0, 1.0, 2.0)}
    errors = sweep.halfway_errors(table, [0.0, 1.0], [0.0, 2.0])
    assert errors[("load", 0.0, 2.0)] == pytest.approx(0.5)
    assert errors[("transition", 0.0, 1.0)] == 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_halfway_error_takes_the_worst_point_in_either_order(order):
    # At c = 0.5 the line reads 2.0 against 1.25 (60%); at c = 1.5 it reads 4.0 against
    # 3.25 (about 23%).
    items = [((0.0, c), square(c)) for c in (0.0, 0.5, 1.5, 2.0)]
    if order:
        items.reverse()
    errors = sweep.halfway_errors(dict(items), [0.0], [0.0, 2.0])
    assert errors[("load", 0.0, 2.0)] == pytest.approx(0.6)


def test_surface_error_in_both_domains():
    lines = [[0.0, 2.0]]
    dense = [[0.0, 1.0, 2.0]]
    exponential = {(x,): math.exp(x) for x in (0.0, 1.0, 2.0)}
    assert sweep.surface_error(exponential, lines, dense, "log")[0] == \
        pytest.approx(0.0, abs=1e-12)
    plain = {(x,): square(x) for x in (0.0, 1.0, 2.0)}
    error, at = sweep.surface_error(plain, lines, dense, "plain")
    assert error == pytest.approx(0.5) and at == (1.0,)


def test_surface_error_off_the_grid_in_both_axes_and_the_last_interval():
    # f = (1 + v)(1 + t^2) on lines v 0, 1 and t 0, 1, 2; at v 0.5, t 1.5 the surface
    # reads 1.5 * (2 + 0.5 * 3) = 5.25 against 1.5 * 3.25 = 4.875, 7.69% high.
    def f(v, t):
        return (1.0 + v) * square(t)
    table = {(v, t): f(v, t) for v in (0.0, 0.5, 1.0) for t in (0.0, 1.0, 1.5, 2.0)}
    error, at = sweep.surface_error(table, [[0.0, 1.0], [0.0, 1.0, 2.0]],
                                    [[0.5], [1.5]], "plain")
    assert error == pytest.approx(5.25 / 4.875 - 1.0) and at == (0.5, 1.5)


def test_a_missing_swept_value_fails():
    with pytest.raises(sweep.SweepError, match="grid point"):
        sweep.surface_error({(0.0,): 1.0}, [[0.0, 2.0]], [[0.0, 1.0, 2.0]])
    with pytest.raises(sweep.SweepError, match="no swept value"):
        sweep.surface_error({(0.0,): 1.0, (2.0,): 5.0}, [[0.0, 2.0]], [[0.0, 1.0, 2.0]])
    with pytest.raises(KeyError):
        sweep.halfway_errors({(0.0, 1.0): 2.0}, [0.0], [0.0, 2.0])


def test_table_error_is_zero_on_a_bilinear_table():
    table = {(t, c): 1.0 + t + 2.0 * c + t * c for t in (0.0, 0.5, 1.0) for c in (0.0, 1.0, 2.0)}
    assert sweep.table_error(table, [0.0, 1.0], [0.0, 2.0], [0.0, 0.5, 1.0],
                             [0.0, 1.0, 2.0]) == pytest.approx(0.0, abs=1e-12)


def test_requests_cover_the_sweeps():
    assert len(sweep.grid_requests()) == (9 * 5 + 8) * 3
    assert len(sweep.index_requests()) == 3 * 5 * 11


@pytest.mark.parametrize("error, added", [(0.0201, True), (0.0199, False)])
def test_bisection_just_either_side_of_the_share(error, added):
    worst = {("load", 1.0, 3.5): (error, "s_rise", None),
             ("transition", 0.05, 1.5): (0.001, "d_rise", None)}
    transitions, loads = sweep.bisected([0.05, 1.5], [1.0, 3.5], worst)
    assert transitions == [0.05, 1.5]
    assert (2.25 in loads) is added


def test_kit_median_by_hand():
    # Kit table over total load 2 and 4 pF, flat in transition; PAD adds 1 pF. At 1 and
    # 3 pF outside it reads 10 and 20; ours 9 and 15 are 10% and 25% low; median of
    # 10, 25 and (at 2 pF outside: kit 15, ours 15) 0% is 10%.
    kit_tables = {"cell_rise": ([0.0, 1.0], [2.0, 4.0], np.array([[10.0, 20.0], [10.0, 20.0]]))}
    ours = {1.0: 9.0, 2.0: 15.0, 3.0: 15.0}
    median = sweep.kit_median(lambda q, t, c: ours[c], kit_tables, 1.0,
                              [("cell_rise", 0.5, c) for c in (1.0, 2.0, 3.0)])
    assert median == pytest.approx(0.10)
    with pytest.raises(sweep.SweepError):
        sweep.kit_median(lambda q, t, c: 1.0, kit_tables, 1.0, [])
