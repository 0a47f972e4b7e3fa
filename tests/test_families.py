import numpy as np
import pytest

from upvt.families import FAMILIES, avg_err, combine, std_dev, table_one

SHAPE = (2, 3, 2, 3, 2)
MODES = ("dm=110,slow=0", "dm=110,slow=1", "dm=001,slow=0")


def surface(shape=SHAPE, seed=7):
    return 1.0 + np.random.default_rng(seed).uniform(0.0, 1.0, shape)


def planted(constants, shape=SHAPE):
    base = surface(shape)
    return {mode: base + constant for mode, constant in zip(MODES, constants)}


# ERROR STATISTICS

def test_hand_avg_err_and_std_dev():
    errors = [0.1, -0.2, 0.3]
    assert avg_err(errors) == pytest.approx((0.1 + 0.2 + 0.3) / 3 * 100)
    assert std_dev(errors) == pytest.approx(np.sqrt((0.1 ** 2 + 0.0 + 0.1 ** 2) / 2) * 100)
    assert avg_err(errors) == pytest.approx(20.0)
    assert std_dev(errors) == pytest.approx(10.0)


def test_too_few_errors():
    with pytest.raises(ValueError):
        avg_err([])
    with pytest.raises(ValueError):
        std_dev([0.1])


def test_table_one_keeps_row_order():
    rows = [("Char", "lin", [0.1, -0.2, 0.3]), ("Rand", "bb", [0.05, 0.05])]
    table = table_one(rows)
    assert [(r["stream"], r["family"], r["n"]) for r in table] == [("Char", "lin", 3),
                                                                   ("Rand", "bb", 2)]
    assert table[0]["avg_err_pct"] == pytest.approx(20.0)
    assert table[0]["std_dev_pct"] == pytest.approx(10.0)
    assert table[1]["std_dev_pct"] == pytest.approx(0.0)


# FAMILIES

def test_cnd_is_identity():
    values = {mode: surface(seed=k) for k, mode in enumerate(MODES)}
    out = combine("cnd", values, "log")
    for mode in MODES:
        assert np.array_equal(out[mode], values[mode])


def test_bb_is_node_mean():
    first, second = surface(seed=1), surface(seed=2)
    values = {MODES[0]: first, MODES[1]: second}
    plain = combine("bb", values, "plain")
    log = combine("bb", values, "log")
    for mode in values:
        assert np.allclose(plain[mode], (first + second) / 2, rtol=1e-13)
        assert np.allclose(log[mode], np.sqrt(first * second), rtol=1e-13)


@pytest.mark.parametrize("constants", [(0.0, 0.4), (0.4, 0.0), (0.3, -0.2, 0.5),
                                       (0.5, -0.2, 0.3), (-0.2, 0.5, 0.3)])
def test_lin_recovers_planted_constants(constants):
    values = planted(constants)
    out = combine("lin", values, "plain")
    for mode in values:
        assert np.allclose(out[mode], values[mode], rtol=0, atol=1e-10)


def test_lin_recovers_planted_ratios_in_log():
    base = surface()
    values = {MODES[0]: 2.0 * base, MODES[1]: base, MODES[2]: 0.5 * base}
    out = combine("lin", values, "log")
    for mode in values:
        assert np.allclose(out[mode], values[mode], rtol=1e-10, atol=0)


@pytest.mark.parametrize("domain", ["plain", "log"])
def test_lin_is_least_squares_optimum(domain):
    shape = (2, 3, 2)
    values = {mode: surface(shape, seed=k) for k, mode in enumerate(MODES)}
    out = combine("lin", values, domain)

    # design matrix
    data = np.stack([values[mode] for mode in MODES])
    data = np.log(data) if domain == "log" else data
    entries = int(np.prod(shape))
    design = np.zeros((len(MODES) * entries, entries + len(MODES) - 1))
    for m in range(len(MODES)):
        rows = slice(m * entries, (m + 1) * entries)
        design[rows, :entries] = np.eye(entries)
        if m > 0:
            design[rows, entries + m - 1] = 1.0
    solution = np.linalg.lstsq(design, data.ravel(), rcond=None)[0]
    fitted = (design @ solution).reshape(data.shape)

    for m, mode in enumerate(MODES):
        found = np.log(out[mode]) if domain == "log" else out[mode]
        assert np.allclose(found, fitted[m], rtol=0, atol=1e-10)
        shift = found - (np.log(out[MODES[0]]) if domain == "log" else out[MODES[0]])
        assert np.allclose(shift, np.mean(data[m] - data[0]), rtol=0, atol=1e-10)


@pytest.mark.parametrize("family", FAMILIES)
def test_single_mode_keeps_its_values(family):
    values = {MODES[0]: surface()}
    out = combine(family, values, "log")
    assert np.array_equal(out[MODES[0]], values[MODES[0]])


@pytest.mark.parametrize("family", FAMILIES)
def test_one_dimensional_table(family):
    shape = (2, 3, 2, 4)
    values = planted((0.0, 0.25, -0.1), shape)
    out = combine(family, values, "plain")
    for mode in values:
        assert out[mode].shape == shape
    assert np.allclose(out[MODES[1]] - out[MODES[0]], 0.0 if family == "bb" else 0.25)


# REFUSALS

def test_refusals():
    good = {MODES[0]: surface(), MODES[1]: surface(seed=3)}
    with pytest.raises(ValueError, match="family"):
        combine("pcnd", good, "plain")
    with pytest.raises(ValueError, match="no modes"):
        combine("lin", {}, "plain")
    with pytest.raises(ValueError, match="unequal shape"):
        combine("bb", {MODES[0]: surface(), MODES[1]: surface((2, 3, 2, 3))}, "plain")
    broken = surface()
    broken[1, 2, 0, 1, 1] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        combine("cnd", {MODES[0]: surface(), MODES[1]: broken}, "plain")
