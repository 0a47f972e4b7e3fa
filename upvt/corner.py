import math
import re
from dataclasses import dataclass

AXES = ("vccd", "vddio", "temp")
NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    vccd: float
    vddio: float
    temp: float
    text: str

    def point(self):
        return (self.vccd, self.vddio, self.temp)

    def tag(self):
        """File-name tag made from the corner text as given."""
        return "_".join(re.sub(r"[^0-9A-Za-z._+-]", "", part.replace("=", "_"))
                        for part in self.text.split(","))


def parse(text, box=None):
    """'vccd=1.62,vddio=2.97,temp=-40' -> Corner, tested against the box when one is given."""
    values = {}
    for part in text.split(","):
        key, sep, value = part.strip().partition("=")
        key = key.strip().lower()
        value = value.strip()
        if not sep or key not in AXES:
            raise CornerError(f"corner item {part.strip()!r} is not vccd=, vddio= or temp=")
        if key in values:
            raise CornerError(f"corner names {key} twice")
        if not NUMBER.match(value):
            raise CornerError(f"{key}={value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise CornerError(f"{key}={value!r} is not finite")
        values[key] = number
    missing = [a for a in AXES if a not in values]
    if missing:
        raise CornerError(f"corner {text!r} lacks {', '.join(missing)}")
    if box is not None:
        inside(values, box)
    return Corner(values["vccd"], values["vddio"], values["temp"], text.strip())


def inside(values, box):
    for axis in AXES:
        low, high = box[axis]
        if not low <= values[axis] <= high:
            raise CornerError(f"{axis}={values[axis]:g} lies outside the fitted box "
                              f"[{low:g}, {high:g}]")
    return values


def text_of(point):
    vccd, vddio, temp = point
    return f"vccd={vccd:.6g},vddio={vddio:.6g},temp={temp:.6g}"
