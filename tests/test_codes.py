import pytest

from benches.codes import LawError, data_table, law_error

OFFSET = 1.42
LEVELS = [1.615 + 0.042 * code for code in range(16)]


def square(levels, scale=2.5e-7):
    return [scale * (level - OFFSET) ** 2 for level in levels]


def test_exact_law_has_no_error():
    assert law_error(LEVELS, square(LEVELS), OFFSET) == pytest.approx(0, abs=1e-12)


def test_scale_is_fitted():
    assert law_error(LEVELS, square(LEVELS, scale=9e-7), OFFSET) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("index", [0, 7, 15])
def test_one_code_high(index):
    currents = square(LEVELS)
    currents[index] *= 1.10
    # ratios 1 and 1.1: the best scale leaves 0.1 / 2.1 each way
    assert law_error(LEVELS, currents, OFFSET) == pytest.approx(0.1 / 2.1, rel=1e-9)


def test_high_and_low_codes_in_both_orders():
    currents = square(LEVELS)
    currents[2] *= 1.06
    currents[12] *= 0.94
    forward = law_error(LEVELS, currents, OFFSET)
    backward = law_error(LEVELS[::-1], currents[::-1], OFFSET)
    assert forward == pytest.approx(0.12 / 2.0, rel=1e-9)
    assert backward == forward


def test_wrong_offset_shows_as_error():
    assert law_error(LEVELS, square(LEVELS), OFFSET - 0.03) > 0.05


@pytest.mark.parametrize("levels, currents, message", [
    (LEVELS, square(LEVELS)[:15], "against"),
    (LEVELS[:1], square(LEVELS)[:1], "against"),
    (LEVELS, [-1e-9] + square(LEVELS)[1:], "positive"),
    (LEVELS, [float("nan")] + square(LEVELS)[1:], "positive"),
    ([1.0] + LEVELS[1:], square(LEVELS), "below the offset"),
])
def test_garbled_readings_fail(levels, currents, message):
    with pytest.raises(LawError, match=message):
        law_error(levels, currents, OFFSET)


def test_table_reads_sixteen_levels():
    black, codes = data_table()
    assert len(codes) == 16 and black < codes[0] < codes[-1] <= 2.3


def test_table_without_step_fails(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(".param vblack=0.5\n.param vcode1=1.6\n")
    with pytest.raises(LawError, match="vstep"):
        data_table(path)


def test_offset_other_than_the_readings_known_answer():
    # readings on the law with offset 1 V held to an offset of 0 V: ratios 1/4 and 4/9 give 7/25
    assert law_error([2.0, 3.0], [1.0, 4.0], 0.0) == pytest.approx(0.28, rel=1e-9)
    assert law_error([3.0, 2.0], [4.0, 1.0], 0.0) == pytest.approx(0.28, rel=1e-9)
