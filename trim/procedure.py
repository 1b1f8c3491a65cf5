import math
from dataclasses import dataclass

CODES = 32


class TrimError(ValueError):
    """Readings that can't give an offset."""


@dataclass(frozen=True)
class Reading:
    vdata: float  # V
    current: float  # A, as read from the pixel


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{what} is not finite: {value!r}")
    return number


def offset(first, second):
    """V0 of the square law through two readings, in either order."""
    if first is None or second is None:
        raise TrimError("two readings are needed")
    points = []
    for reading in (first, second):
        vdata = _number(reading.vdata, "data voltage")
        current = _number(reading.current, "current")
        if current <= 0:
            raise TrimError(f"current at {vdata:g} V is {current:g} A; it must be positive")
        points.append((vdata, math.sqrt(current)))
    (low_v, low_root), (high_v, high_root) = sorted(points)
    if high_v == low_v:
        raise TrimError("both readings are at one data voltage")
    if high_root <= low_root:
        raise TrimError("the current does not rise with the data voltage, so the readings give no offset")
    return (low_v * high_root - high_v * low_root) / (high_root - low_root)


def target_offset(vcode1, vstep, codes=16, ratio=10.0):
    """The offset for which the last code carries ratio times the first code's current."""
    span = (codes - 1) * vstep
    return vcode1 - span / (math.sqrt(ratio) - 1)


def needed_code(first, second, code, step, target):
    """The VREF code that moves the offset onto the target; step is volts per code."""
    step = _number(step, "VREF step")
    if step <= 0:
        raise TrimError("the VREF step must be positive")
    return int(code) + round((target - offset(first, second)) / step)


def in_window(code):
    """A code held to the window's end codes where it lies outside."""
    return min(max(code, 0), CODES - 1)


def pick_code(first, second, code, step, target):
    return in_window(needed_code(first, second, code, step, target))


def refined_code(read, code, step, target, passes=2):
    """The code picked from readings at `code`, then read again at each pick, for at most `passes` reads.

    read(code) gives the two readings at that code. The two-point offset follows VREF by less
    than one for one far from the code it was read at, so a single pick falls short.
    Returns the code in the window and the code last needed.
    """
    if passes < 1:
        raise TrimError("at least one read is needed")
    for _ in range(passes):
        needed = needed_code(*read(code), code, step, target)
        if in_window(needed) == code:
            break
        code = in_window(needed)
    return in_window(needed), needed
