import pytest

from benches import column_bench

DECK = "title\nXbias ibias ibuf idac ivint vpix 0 bias\nXvint vint refin ivint vpix 0 vint_generator\nCwire_vint vint 0 0.2p\n"


def test_generator_replaced_by_source():
    text = column_bench.vint_held(DECK, 0.2995)
    assert "vint_generator" not in text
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
        column_bench.vint_held(DECK + "Xvint vint refin ivint vpix 0 vint_generator\n", 0.3)
