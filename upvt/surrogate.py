import itertools

import numpy as np


class Multilinear:
    """Multilinear interpolation on a rectilinear grid, written per cell as a first-order
    Taylor form about the cell's lower corner.

    The coefficient of each product of offsets is the difference coefficient of the cell's
    corner values over that subset of axes. The single-axis terms are the gradient, and the
    mixed terms keep the surface continuous across cell faces. Outside the grid the edge
    cell's form is used as it stands, so the lookup extrapolates linearly on every axis."""

    def __init__(self, axes, values):
        self.axes = [np.asarray(a, dtype=float) for a in axes]
        self.values = np.asarray(values, dtype=float)
        for k, axis in enumerate(self.axes):
            if axis.ndim != 1 or len(axis) < 2:
                raise ValueError(f"axis {k} needs at least two grid lines")
            if np.any(np.diff(axis) <= 0):
                raise ValueError(f"axis {k} is not strictly increasing")
            if self.values.shape[k] != len(axis):
                raise ValueError(f"axis {k} has {len(axis)} lines, values have "
                                 f"{self.values.shape[k]}")
        self.subsets = [s for n in range(len(self.axes) + 1)
                        for s in itertools.combinations(range(len(self.axes)), n)]

    def cell(self, point):
        lower, steps, offsets = [], [], []
        for axis, x in zip(self.axes, point):
            i = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))
            lower.append(i)
            steps.append(axis[i + 1] - axis[i])
            offsets.append(x - axis[i])
        return lower, steps, offsets

    def coefficients(self, lower, steps):
        coefficients = {}
        for subset in self.subsets:
            total = 0.0
            for n in range(len(subset) + 1):
                for corner in itertools.combinations(subset, n):
                    index = list(lower)
                    for k in corner:
                        index[k] += 1
                    sign = (-1) ** (len(subset) - n)
                    total = total + sign * self.values[tuple(index)]
            scale = np.prod([steps[k] for k in subset]) if subset else 1.0
            coefficients[subset] = total / scale
        return coefficients

    def __call__(self, point):
        if len(point) != len(self.axes):
            raise ValueError(f"point has {len(point)} coordinates, grid has {len(self.axes)}")
        lower, steps, offsets = self.cell(point)
        result = 0.0
        for subset, coefficient in self.coefficients(lower, steps).items():
            term = np.prod([offsets[k] for k in subset]) if subset else 1.0
            result = result + coefficient * term
        return result


class Faced:
    """A surface on VCCD lines whose faces each have their own VDDIO and temperature lines.

    The lowest face is multilinear on its own lines. Each VCCD interval adds the VCCD offset
    times its coefficient, the difference quotient from the surface on the face below to
    the values on the face above, taken at the upper face's lines and interpolated on them.
    Each face of the surface is therefore the one the interval below reaches, so the surface
    stays continuous across VCCD faces, and across cell faces within a face. Where every
    face has the same lines this is the trilinear form. Outside the lines the edge
    interval and the edge cells extrapolate."""

    def __init__(self, vccd, faces, values):
        self.vccd = np.asarray(vccd, dtype=float)
        if self.vccd.ndim != 1 or len(self.vccd) < 2 or np.any(np.diff(self.vccd) <= 0):
            raise ValueError("the VCCD lines need two or more strictly increasing values")
        if len(faces) != len(self.vccd) or len(values) != len(self.vccd):
            raise ValueError(f"{len(self.vccd)} VCCD lines need as many faces and value "
                             f"arrays, not {len(faces)} and {len(values)}")
        self.base = Multilinear(faces[0], values[0])
        self.coefficients = []
        for k in range(1, len(self.vccd)):
            axes = [np.asarray(a, dtype=float) for a in faces[k]]
            upper = np.asarray(values[k], dtype=float)
            below = np.empty(upper.shape)
            for index in itertools.product(*(range(len(a)) for a in axes)):
                below[index] = self.on_face(k - 1, [a[i] for a, i in zip(axes, index)])
            step = self.vccd[k] - self.vccd[k - 1]
            self.coefficients.append(Multilinear(axes, (upper - below) / step))

    def on_face(self, k, point):
        value = self.base(point)
        for j in range(k):
            value = value + (self.vccd[j + 1] - self.vccd[j]) * self.coefficients[j](point)
        return value

    def __call__(self, point):
        if len(point) != 3:
            raise ValueError(f"point has {len(point)} coordinates, a faced grid has 3")
        vccd, rest = point[0], list(point[1:])
        k = int(np.clip(np.searchsorted(self.vccd, vccd, side="right") - 1, 0,
                        len(self.vccd) - 2))
        return self.on_face(k, rest) + (vccd - self.vccd[k]) * self.coefficients[k](rest)


# DOMAINS

def to_domain(values, domain):
    values = np.asarray(values, dtype=float)
    if domain == "log":
        if np.any(values <= 0):
            raise ValueError("a table with a non-positive value cannot be fitted in logarithms")
        return np.log(values)
    if domain == "plain":
        return values
    raise ValueError(f"unknown domain {domain!r}")


def from_domain(values, domain):
    return np.exp(values) if domain == "log" else np.asarray(values, dtype=float)


def choose_domain(axes, values, axis=1):
    """Plain or logarithm, by the error in predicting the inner grid lines of one axis
    from the outer ones. Any non-positive value forces plain values."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0) or len(axes[axis]) < 3:
        return "plain", {}
    outer = [0, len(axes[axis]) - 1]
    reduced_axes = list(axes)
    reduced_axes[axis] = np.asarray(axes[axis])[outer]
    reduced = np.take(values, outer, axis=axis)
    errors = {}
    for domain in ("plain", "log"):
        model = Multilinear(reduced_axes, to_domain(reduced, domain))
        worst = 0.0
        for index in itertools.product(*[range(len(a)) for a in axes]):
            if index[axis] in outer:
                continue
            point = [axes[k][i] for k, i in enumerate(index)]
            guess = from_domain(model(point), domain)
            actual = values[index]
            worst = max(worst, float(np.max(np.abs(guess / actual - 1.0))))
        errors[domain] = worst
    return min(errors, key=lambda d: (errors[d], d != "plain")), errors
