import pytest

from benches import column_bench

HIGH = "Vtrim{bit} trim{bit}_source 0 {{vlogic}}\nRtrim{bit} trim{bit}_source trim{bit} 1k\n"
LOW = "Rtrim{bit} trim{bit} 0 1k\n"


def deck(code):
    return "".join((HIGH if code >> bit & 1 else LOW).format(bit=bit) for bit in range(5))


@pytest.mark.parametrize("code", [0, 1, 5, 10, 16, 31])
def test_code_read_back(code):
    assert column_bench.typical_trim(deck(code)) == code


def test_committed_include_reads():
    assert 0 <= column_bench.typical_trim() <= 31


def test_bit_both_driven_and_tied_fails():
    text = deck(10) + LOW.format(bit=1)
    with pytest.raises(column_bench.BenchError, match="bit 1"):
        column_bench.typical_trim(text)


def test_bit_missing_fails():
    text = deck(10).replace(LOW.format(bit=4), "")
    with pytest.raises(column_bench.BenchError, match="bit 4"):
        column_bench.typical_trim(text)
