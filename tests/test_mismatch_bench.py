import math

import pytest

from benches import mismatch_bench
from benches.mismatch_bench import BenchError, read_figures
from benches.open_line import Levels, OpenLineError

LOG = """midgray_na = 2.432700e+01
uncompensated_na = 2.604400e+01
vint_v = 1.999800e-01
"""


def test_figures_in_order():
    assert read_figures(LOG) == (pytest.approx(24.327), pytest.approx(26.044), pytest.approx(0.19998))


@pytest.mark.parametrize("text, message", [
    (LOG.replace("uncompensated_na", "open"), "uncompensated_na was not measured"),
    (LOG.replace("2.432700e+01", "nan"), "midgray_na is not a number"),
    (LOG.replace("2.604400e+01", "-2.6e+01"), "not a positive"),
    (LOG.replace("2.604400e+01", "2.6.0"), "not a number"),
    (LOG.replace("vint_v", "vint"), "vint_v was not measured"),
    (LOG.replace("1.999800e-01", "nan"), "vint_v is not a number"),
    (LOG.replace("1.999800e-01", "failed"), "vint_v is not a number"),
])
def test_garbled_figures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        read_figures(text)


def test_deck_sets_the_levels(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = mismatch_bench.deck(Levels("fs", 4.5, 0.0, 0.2, 3.5432, 0.82))
    lines = text.splitlines()
    assert lines[0].startswith("mid-gray spread")
    assert lines[1:5] == [".include header.spice", ".include cells.spice",
                          ".param vpre_open=3.5432", ".param vdata_open=0.82"]
    assert "{vdata_open}" in text and "{vpre_open}" in text
    assert ".include fixture.spice" not in text
    assert "meas tran vint_v find v(vint) at=6.8u" in text


def test_nominal_header():
    assert mismatch_bench.nominal(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert not mismatch_bench.nominal(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not mismatch_bench.nominal("")


def test_missing_corner_fails(monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "nokit_hot", "SIGNOFF_PROCESS": "ss",
                        "SIGNOFF_VDD": "4.5", "SIGNOFF_TEMP": "70"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(OpenLineError, match="nokit_hot"):
        mismatch_bench.measure()


def test_unset_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        mismatch_bench.conditions()


def fake_run(compensated_na, solution_at):
    """A column whose open line follows exp(6 (PRE - solution)) times the compensated current,
    with the solution set by DIN."""
    calls = []

    def run(name, levels):
        calls.append((levels.vdata_open, levels.vpre_open))
        solution = solution_at[levels.vdata_open]
        return compensated_na, compensated_na * math.exp(6.0 * (levels.vpre_open - solution)), 0.3

    return run, calls


def test_search_lands_at_the_first_din():
    run, calls = fake_run(20.0, {0.82: 3.2, 0.6: 3.6})
    found, count = mismatch_bench.find_levels(run, "tt", 5.0, 25.0)
    assert found.vdata_open == 0.82
    assert found.vpre_open == pytest.approx(3.2, abs=0.01)
    assert found.vint == 0.3 and count == len(calls)


def test_search_steps_din_down_when_pre_runs_out():
    run, calls = fake_run(20.0, {0.82: 2.3, 0.6: 2.8})
    found, _ = mismatch_bench.find_levels(run, "sf", 5.5, 70.0)
    assert found.vdata_open == 0.6
    assert found.vpre_open == pytest.approx(2.8, abs=0.01)
    assert any(din == 0.82 and pre == 2.5 for din, pre in calls)


def test_search_fails_when_every_din_runs_out():
    run, _ = fake_run(20.0, {0.82: 2.0, 0.6: 2.2})
    with pytest.raises(mismatch_bench.BenchError, match="every DIN"):
        mismatch_bench.find_levels(run, "sf", 5.5, 70.0)


def test_search_does_not_step_din_when_pre_runs_out_high():
    run, calls = fake_run(20.0, {0.82: 6.5, 0.6: 7.0})
    with pytest.raises((OpenLineError, BenchError)):
        mismatch_bench.find_levels(run, "ss", 4.5, 0.0)
    assert all(din == 0.82 for din, _ in calls)
