import tomllib

import pytest

from sweeps import crossed

RUN = """$ signoff sim sweeps/crossed.toml black --corner ss_hot -j 1 --out build/crossed/runs/black/ss_hot
black ss_hot temp=70: trim_needed=46, trim_code=31, current_pa=18.129, drift_pa=0.0079
row black_current, met on the schematic: 18.1292 pA (at most 50) at ss_hot temp=70
exit 0
"""


def test_figures_and_rows_of_a_run():
    figures, rows = crossed.parse(RUN, "black", "ss_hot")
    assert figures == [("temp=70", {"trim_needed": "46", "trim_code": "31", "current_pa": "18.129", "drift_pa": "0.0079"})]
    assert rows == [("black_current", "met", "schematic", "18.1292 pA (at most 50) at ss_hot temp=70")]


def test_each_sweep_point_is_kept():
    text = ("levelshift ff_cold vdd=4.5 vlogic=1.62: delay_ns=3.3761\n"
            "levelshift ff_cold vdd=5.5 vlogic=1.98: delay_ns=2.9\nexit 0\n")
    figures, _ = crossed.parse(text, "levelshift", "ff_cold")
    assert [where for where, _ in figures] == ["vdd=4.5 vlogic=1.62", "vdd=5.5 vlogic=1.98"]


def test_other_corner_is_not_read():
    with pytest.raises(crossed.CrossedError, match="no figures"):
        crossed.parse(RUN, "black", "ss_hot_low")


def test_unfinished_run_fails():
    with pytest.raises(crossed.CrossedError, match="did not finish"):
        crossed.parse(RUN.replace("exit 0\n", ""), "black", "ss_hot")


def test_crossings_are_not_locked_corners():
    names = crossed.crossings()
    assert "ss_hot" in names and "ff_cold" in names
    assert "tt" not in names and "ss_cold" not in names


def test_slow_hot_crossings_at_high_supply():
    corners = {name: corner for name, corner in crossed_corners().items() if name in ("ss_hot_high", "fs_hot_high")}
    assert {name: (corner["process"], corner["vdd"], corner["temp"]) for name, corner in corners.items()} == {
        "ss_hot_high": ("ss", 5.5, 70), "fs_hot_high": ("fs", 5.5, 70)}


def crossed_corners():
    return {corner["name"]: corner for corner in tomllib.loads((crossed.ROOT / crossed.CONFIGURATION).read_text())["corner"]}


def test_typical_rows_are_known():
    rows = crossed.typical_rows()
    assert {"code_first", "code_last", "column_midgray_typical"} <= rows
    assert "code_law" not in rows


def test_table_lists_missed_rows_only(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "codes-ff_cold.log").write_text(
        "codes ff_cold: law_error_pct=6.4264, first_na=6.6745\n"
        "row code_law, missed on the schematic: 6.4264 % (at most 6) at ff_cold\n"
        "row code_first, missed on the schematic: 6.6745 nA (at least 9, at most 11) at ff_cold\n"
        "row uncompensated_sigma, measured on the schematic: 0.11 sigma/mean (no limit) at ff_cold\nexit 1\n")
    text, missed = crossed.table(["codes", "mismatch"], ["ff_cold"])
    assert missed == 2
    assert "code_law 6.4264 %" in text and "code_first" not in text and "uncompensated_sigma" not in text
    assert "| mismatch | ff_cold | | void:" in text
