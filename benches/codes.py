import math
import pathlib
import re

TABLE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "data_table.spice"


class LawError(ValueError):
    """Readings that can't be held to the law."""


def law_error(vdata, currents, offset):
    """Worst error of reading, as a fraction, with the scale that makes the worst error least."""
    if len(vdata) != len(currents) or len(vdata) < 2:
        raise LawError(f"{len(vdata)} data levels against {len(currents)} currents")
    ratios = []
    for volts, current in zip(vdata, currents):
        if not (math.isfinite(volts) and math.isfinite(current)) or current <= 0:
            raise LawError(f"current {current!r} at {volts!r} V is not a positive reading")
        if volts <= offset:
            raise LawError(f"data level {volts:g} V is at or below the offset {offset:g} V")
        ratios.append(current / (volts - offset) ** 2)
    high, low = max(ratios), min(ratios)
    # a = 2 / (1/low + 1/high) balances the largest over- and under-reading
    return (high - low) / (high + low)


def data_table(path=TABLE):
    """Black and the sixteen code levels from the deck's .param lines."""
    text = pathlib.Path(path).read_text()
    values = {}
    for name in ("vblack", "vcode1", "vstep"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not found:
            raise LawError(f"{path} has no number for {name}")
        values[name] = float(found[1])
    codes = [values["vcode1"] + index * values["vstep"] for index in range(16)]
    return values["vblack"], codes
