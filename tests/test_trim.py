import math

import pytest

from trim.procedure import Reading, TrimError, needed_code, offset, pick_code, refined_code, target_offset

SCALE = 250e-9  # A/V^2
V0 = 1.42


def law(vdata, v0=V0, scale=SCALE):
    return Reading(vdata, scale * (vdata - v0) ** 2)


def test_offset_of_square_law():
    assert offset(law(1.615), law(2.245)) == pytest.approx(V0, abs=1e-9)


def test_offset_in_either_order():
    assert offset(law(2.245), law(1.615)) == pytest.approx(V0, abs=1e-9)


def test_offset_does_not_depend_on_scale():
    assert offset(law(1.7, scale=1e-6), law(2.0, scale=1e-6)) == pytest.approx(V0, abs=1e-9)


def test_target_gives_ratio_ten():
    target = target_offset(1.615, 0.042)
    first, last = 1.615 - target, 1.615 + 15 * 0.042 - target
    assert (last / first) ** 2 == pytest.approx(10.0)


@pytest.mark.parametrize("v0, code, expected", [
    (1.42, 16, 16),
    (1.42 - 0.0400, 16, 21),  # offset 40 mV low: five 8 mV codes up
    (1.42 + 0.0240, 16, 13),  # offset 24 mV high: three codes down
])
def test_pick_code_moves_toward_target(v0, code, expected):
    readings = (law(1.615, v0), law(2.245, v0))
    assert pick_code(*readings, code=code, step=0.008, target=1.42) == expected
    assert pick_code(*reversed(readings), code=code, step=0.008, target=1.42) == expected


@pytest.mark.parametrize("v0, needed, picked", [(1.0, 16 + 53, 31), (1.8, 16 - 48, 0)])
def test_pick_code_holds_to_window_ends(v0, needed, picked):
    readings = (law(2.245, v0), law(1.615, v0)) if v0 < 1.615 else (law(2.6, v0), law(2.4, v0))
    assert needed_code(*readings, code=16, step=0.008, target=1.42) == needed
    assert pick_code(*readings, code=16, step=0.008, target=1.42) == picked


@pytest.mark.parametrize("first, second, message", [
    (None, law(2.245), "two readings"),
    (Reading(1.615, "ten"), law(2.245), "not a number"),
    (Reading(1.615, -10e-9), law(2.245), "positive"),
    (Reading(1.615, 0.0), law(2.245), "positive"),
    (Reading(1.615, 50e-9), Reading(2.245, 50e-9), "does not rise"),
    (Reading(1.615, 90e-9), Reading(2.245, 10e-9), "does not rise"),
    (law(1.615), law(1.615), "one data voltage"),
    (Reading(1.615, math.nan), law(2.245), "not finite"),
    (Reading("x", 10e-9), law(2.245), "not a number"),
])
def test_garbled_readings_fail(first, second, message):
    with pytest.raises(TrimError, match=message):
        offset(first, second)


def test_bad_step_fails():
    with pytest.raises(TrimError, match="step"):
        pick_code(law(1.615), law(2.245), code=16, step=0.0, target=1.42)


def follower(share, v0_middle=1.42, middle=16, step=0.008):
    """A pixel whose offset follows VREF by `share` of a step per code."""
    return lambda code: (law(1.615, v0_middle + share * step * (code - middle)),
                         law(2.245, v0_middle + share * step * (code - middle)))


def test_refined_code_reaches_the_target_where_one_pick_falls_short():
    # offset 48 mV high at the middle code, following VREF by 0.75: the target is 8 codes down
    read = follower(0.75, v0_middle=1.42 + 0.048)
    single = pick_code(*read(16), code=16, step=0.008, target=1.42)
    assert single == 10
    assert refined_code(read, 16, 0.008, 1.42, passes=2) == (9, 9)
    assert refined_code(read, 16, 0.008, 1.42, passes=3) == (8, 8)


def test_refined_code_stops_at_a_code_that_holds():
    calls = []

    def read(code):
        calls.append(code)
        return law(1.615), law(2.245)

    assert refined_code(read, 16, 0.008, 1.42, passes=3) == (16, 16)
    assert calls == [16]


def test_refined_code_reports_a_code_outside_the_window():
    read = follower(0.75, v0_middle=1.42 + 0.160)
    code, needed = refined_code(read, 16, 0.008, 1.42)
    assert code == 0 and needed < 0


def test_refined_code_needs_a_read():
    with pytest.raises(TrimError):
        refined_code(follower(1.0), 16, 0.008, 1.42, passes=0)
