import numpy as np

from .surrogate import from_domain, to_domain

FAMILIES = ("cnd", "bb", "lin")


# MODE FAMILIES

def stacked(values_by_mode):
    if not values_by_mode:
        raise ValueError("no modes to combine")

    arrays = {mode: np.asarray(values, dtype=float) for mode, values in values_by_mode.items()}
    shapes = {mode: array.shape for mode, array in arrays.items()}
    if len(set(shapes.values())) > 1:
        listed = ", ".join(f"{mode} {shape}" for mode, shape in shapes.items())
        raise ValueError(f"modes hold tables of unequal shape: {listed}")

    for mode, array in arrays.items():
        if array.size == 0:
            raise ValueError(f"mode {mode} holds an empty table")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"mode {mode} holds a value that is not finite")
    return arrays


def pooled(domain_values):
    return np.mean(domain_values, axis=0)


def offsets(domain_values):
    """Least-squares constants c for value[m] = S + c[m], with S profiled out in closed form."""
    # lmfit and scipy take seconds to import, and only the lin family needs them.
    import lmfit

    count = len(domain_values)
    parameters = lmfit.Parameters()

    # The surface and the constants can trade any common shift, so we hold the first
    # mode's constant at zero to make the fit unique.
    parameters.add("offset_0", value=0.0, vary=False)
    for index in range(1, count):
        parameters.add(f"offset_{index}", value=0.0)

    def constants(parameters):
        return np.array([parameters[f"offset_{index}"].value for index in range(count)])

    def residual(parameters):
        shift = constants(parameters).reshape((count,) + (1,) * (domain_values.ndim - 1))
        surface = np.mean(domain_values - shift, axis=0)
        return (surface + shift - domain_values).ravel()

    # Give the exact Jacobian, which is constant for this linear model. With the default
    # finite differences the constants stop about 1e-10 short of the optimum.
    entries = domain_values[0].size
    slopes = np.eye(count)[:, 1:] - 1.0 / count
    jacobian = np.repeat(slopes, entries, axis=0)

    result = lmfit.minimize(residual, parameters, method="leastsq",
                            Dfun=lambda parameters: jacobian, xtol=1e-14, ftol=1e-14)
    if not result.success:
        raise ValueError(f"lin fit of the mode constants failed: {result.message}")
    return constants(result.params)


def combine(family, values_by_mode, domain):
    """Grid values per mode under one model family, in plain units.

    cnd keeps each mode's own values, bb gives every mode the node-wise mean over modes,
    and lin gives every mode one shared surface plus its own constant. Means and
    constants are taken in the table's domain, so a log table pools logarithms."""
    if family not in FAMILIES:
        raise ValueError(f"unknown model family {family!r}, upvt knows {', '.join(FAMILIES)}")
    arrays = stacked(values_by_mode)
    modes = list(arrays)
    domain_values = np.stack([to_domain(arrays[mode], domain) for mode in modes])

    if family == "cnd" or len(modes) == 1:
        return {mode: arrays[mode].copy() for mode in modes}

    if family == "bb":
        surface = from_domain(pooled(domain_values), domain)
        return {mode: surface.copy() for mode in modes}

    constants = offsets(domain_values)
    shift = constants.reshape((len(modes),) + (1,) * (domain_values.ndim - 1))
    surface = np.mean(domain_values - shift, axis=0)
    return {mode: from_domain(surface + constant, domain)
            for mode, constant in zip(modes, constants)}


# ERROR STATISTICS

def magnitudes(errors, least):
    errors = np.abs(np.asarray(errors, dtype=float).ravel())
    if len(errors) < least:
        raise ValueError(f"need at least {least} relative errors, got {len(errors)}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a relative error is not finite")
    return errors


def avg_err(errors):
    """Mean absolute relative error in percent, from errors given as predicted/actual - 1."""
    return float(np.mean(magnitudes(errors, 1)) * 100.0)


def std_dev(errors):
    """Sample standard deviation of the absolute relative errors in percent.

    The paper's equation leaves out the 1/(N-1) factor and names the centre StdErr. We take
    the centre to be AvgErr and divide by N-1."""
    return float(np.std(magnitudes(errors, 2), ddof=1) * 100.0)


def table_one(rows):
    """Report rows of AvgErr and StdDev per stream and family, in the order given."""
    table = []
    for stream, family, errors in rows:
        if family not in FAMILIES:
            raise ValueError(f"stream {stream} names unknown model family {family!r}")
        errors = list(errors)
        table.append({"stream": stream, "family": family, "avg_err_pct": avg_err(errors),
                      "std_dev_pct": std_dev(errors), "n": len(errors)})
    return table
