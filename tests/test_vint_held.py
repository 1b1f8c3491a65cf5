import pytest

from benches import column_bench

DECK = "title\nXbias ibias ibuf idac ivint vpix 0 bias\nXvint vint vbe refin ivint vpix 0 vint_generator\nCwire_vint vint 0 0.2p\n"


def test_generator_replaced_by_source():
    text = column_bench.vint_held(DECK, 0.2995)
    assert "Xvint vint_unused vbe refin ivint vpix 0 vint_generator\n" in text
    assert "Vheld vint 0 0.2995\n" in text
    assert "Cwire_vint vint 0 0.2p" in text and "Xbias" in text


def test_column_fixture_has_the_generator():
    text = column_bench.fixture()
    assert "Vheld vint 0 0.3" in column_bench.vint_held(text, 0.3)


def test_no_generator_fails():
    with pytest.raises(column_bench.BenchError, match="no single"):
        column_bench.vint_held(DECK.replace("Xvint", "* Xvint"), 0.3)


def test_two_generators_fail():
    with pytest.raises(column_bench.BenchError, match="no single"):
        column_bench.vint_held(DECK + "Xvint vint vbe refin ivint vpix 0 vint_generator\n", 0.3)


def printed(early, start):
    return f"vpix_v = 5.0\nvint_early = {early}\nvint_start = {start}\n"


def test_settled_vint_passes():
    assert column_bench.check_vint(printed(0.3011, 0.3012)) == pytest.approx(0.3012)


def test_vint_stuck_at_ground_fails():
    with pytest.raises(column_bench.BenchError, match="outside"):
        column_bench.check_vint(printed(0.0001, 0.00012))


@pytest.mark.parametrize("early, start", [(0.290, 0.300), (0.310, 0.300)])
def test_vint_still_moving_fails_either_way(early, start):
    with pytest.raises(column_bench.BenchError, match="still starting"):
        column_bench.check_vint(printed(early, start))


@pytest.mark.parametrize("text", ["vint_early = 0.3\n", "vint_early = 0.3\nvint_start = nan?\n", ""])
def test_vint_missing_or_garbled_fails(text):
    with pytest.raises(column_bench.BenchError, match="VINT before the first line"):
        column_bench.check_vint(text)
