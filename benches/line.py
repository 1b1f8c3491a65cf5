CYCLE = 100e-9
EDGE = 10e-9
LINE = 77 * CYCLE

# (line, first cycle, last cycle + 1) for each row line within one line
STEPS = {
    "sel": (2, 71),
    "pre": (2, 7),
    "ref": (2, 48),
    "cmp": (8, 48),
    "wr": (50, 70),
}
EMISSION_START = 73


def pulses(starts):
    """High intervals (seconds) of each row line for lines starting at the given times."""
    intervals = {name: [] for name in STEPS}
    for start in starts:
        for name, (first, last) in STEPS.items():
            intervals[name].append((start + first * CYCLE, start + last * CYCLE))
    return intervals


def pwl(intervals, high):
    """PWL text of a line that is low but for the given high intervals."""
    points = [(0.0, 0.0)]
    for start, end in intervals:
        points += [(start, 0.0), (start + EDGE, high), (end, high), (end + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def em_pwl(starts, high):
    """EM is high before the first line, low through each line and high from its emission start."""
    points = [(0.0, high)]
    for start in starts:
        points += [(start, high), (start + EDGE, 0.0), (start + EMISSION_START * CYCLE, 0.0),
                   (start + EMISSION_START * CYCLE + EDGE, high)]
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"
