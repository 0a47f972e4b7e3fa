import numpy as np

from .corner import AXES
from .surrogate import Faced, Multilinear

FACE_AXES = ("vddio", "temp")


# A unit's grid holds VCCD, VDDIO and temperature lines. With a VCCD coefficient grid it
# also holds "faces", the VDDIO and temperature lines of each VCCD line above the first,
# and its values are one array per face. Without it every face has the grid's own lines
# and its values are one array over all three axes.

def faced(grid):
    return "faces" in grid


def face_lines(grid):
    """The VDDIO and temperature lines of the face on each VCCD line, lowest first."""
    base = {a: [float(x) for x in grid[a]] for a in FACE_AXES}
    if not faced(grid):
        return [base] * len(grid["vccd"])
    if len(grid["faces"]) != len(grid["vccd"]) - 1:
        raise ValueError(f"a grid on {len(grid['vccd'])} VCCD lines needs "
                         f"{len(grid['vccd']) - 1} upper faces, not {len(grid['faces'])}")
    return [base] + [{a: [float(x) for x in face[a]] for a in FACE_AXES}
                     for face in grid["faces"]]


def points(grid):
    """Every grid point, face by face."""
    found = []
    for vccd, face in zip(grid["vccd"], face_lines(grid)):
        found += [(float(vccd), d, t) for d in face["vddio"] for t in face["temp"]]
    return found


def locate(grid, pvt):
    """(face, VDDIO index, temperature index) of a grid point, or None off the grid."""
    vccd, vddio, temp = pvt
    lines = [float(v) for v in grid["vccd"]]
    if vccd not in lines:
        return None
    k = lines.index(vccd)
    face = face_lines(grid)[k]
    if vddio not in face["vddio"] or temp not in face["temp"]:
        return None
    return k, face["vddio"].index(vddio), face["temp"].index(temp)


def on_grid(grid, pvt):
    return locate(grid, pvt) is not None


def face_arrays(grid, values):
    """The values of each face, a list of arrays whatever the grid's kind."""
    if faced(grid):
        return [np.asarray(v, dtype=float) for v in values]
    values = np.asarray(values, dtype=float)
    return [values[k] for k in range(values.shape[0])]


def value_at(grid, values, pvt):
    """The values held at a grid point, with any trailing index axes."""
    where = locate(grid, pvt)
    if where is None:
        raise ValueError(f"{pvt} is not a point of the grid")
    k, i, j = where
    if faced(grid):
        return np.asarray(values[k], dtype=float)[i, j]
    return np.asarray(values, dtype=float)[k, i, j]


def surface(grid, values):
    """The surface through a grid's values: multilinear on a grid without faces, and the
    VCCD coefficient form on one with them."""
    if not faced(grid):
        return Multilinear([grid[a] for a in AXES], values)
    return Faced(grid["vccd"], [[f[a] for a in FACE_AXES] for f in face_lines(grid)],
                 face_arrays(grid, values))


def shape_text(grid):
    """'2 x 3 x 3' for a grid without faces, the lines of each face for one with them."""
    if not faced(grid):
        return " x ".join(str(len(grid[a])) for a in AXES)
    faces = face_lines(grid)
    return ", ".join(f"{len(f['vddio'])} x {len(f['temp'])} at {float(v):g} V"
                     for v, f in zip(grid["vccd"], faces))


def empty(grid, trailing=()):
    """NaN values of a grid's shape, with trailing index axes."""
    if not faced(grid):
        return np.full(tuple(len(grid[a]) for a in AXES) + tuple(trailing), np.nan)
    return [np.full((len(f["vddio"]), len(f["temp"])) + tuple(trailing), np.nan)
            for f in face_lines(grid)]


def put(grid, values, pvt, index, value):
    k, i, j = locate(grid, pvt)
    if faced(grid):
        values[k][(i, j) + tuple(index)] = value
    else:
        values[(k, i, j) + tuple(index)] = value


def missing(grid, values):
    arrays = values if faced(grid) else [values]
    return int(sum(np.isnan(a).sum() for a in arrays))


def common_lines(grids):
    """The lines on each axis that every face of every grid holds, so that every grid holds
    the whole tensor of them."""
    common = {"vccd": sorted(set.intersection(*(set(map(float, g["vccd"])) for g in grids)))}
    for axis in FACE_AXES:
        common[axis] = sorted(set.intersection(*(set(f[axis]) for g in grids
                                                 for f in face_lines(g))))
    return common


def on_lines(grid, values, common):
    """A grid's values on the tensor of lines that it holds, one array over the three
    axes."""
    shape = tuple(len(common[a]) for a in AXES)
    out = None
    for index in np.ndindex(*shape):
        pvt = tuple(common[a][k] for a, k in zip(AXES, index))
        value = value_at(grid, values, pvt)
        if out is None:
            out = np.empty(shape + np.shape(value))
        out[index] = value
    return out


def normal(grid):
    """A grid read from JSON, with float lines."""
    out = {a: [float(x) for x in grid[a]] for a in AXES}
    if faced(grid):
        out["faces"] = [{a: [float(x) for x in f[a]] for a in FACE_AXES} for f in grid["faces"]]
    return out


def apply(grid, values, function):
    """A function of each face's array, kept in the grid's own shape of values."""
    if faced(grid):
        return [function(np.asarray(v, dtype=float)) for v in values]
    return function(np.asarray(values, dtype=float))


def listed(grid, values):
    """Values as JSON lists."""
    if faced(grid):
        return [np.asarray(v).tolist() for v in values]
    return np.asarray(values).tolist()
