import re

import pytest

from benches import column_bench, line

LOG = """light0              =  -1.027651e-08 from=  2.640000e-05 to=  2.840000e-05
light1              =  -1.016837e-07 from=  2.640000e-05 to=  2.840000e-05
early0              =  -1.027000e-08 from=  2.440000e-05 to=  2.641836e-05
early1              =  -1.016900e-07 from=  2.440000e-05 to=  2.641836e-05
"""


def test_currents_are_magnitudes_of_each_row():
    currents, drift = column_bench.read_currents(LOG, [0, 1])
    assert currents == {0: pytest.approx(10.27651e-9), 1: pytest.approx(101.6837e-9)}
    assert drift[0] == pytest.approx(0.00651e-9, rel=1e-3)


def test_missing_row_fails():
    with pytest.raises(column_bench.BenchError, match="row 2"):
        column_bench.read_currents(LOG, [0, 2])


def test_garbled_current_fails():
    with pytest.raises(column_bench.BenchError, match="not a number"):
        column_bench.read_currents(LOG.replace("-1.027651e-08", "nan(ind)x"), [0])


def test_trim_bits_follow_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, rows = column_bench.deck([(0, 1.6)], 17, 5.0, 1.8)
    levels = dict(re.findall(r"(?m)^Vtrim(\d) \S+ 0 (\S+)$", text))
    assert levels == {"0": "1.8", "1": "0", "2": "0", "3": "0", "4": "1.8"}
    assert rows == [0]


def test_written_rows_follow_the_line_and_others_emit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, rows = column_bench.deck([(3, 1.6), (0, 2.0)], 16, 5.0, 1.8)
    assert rows == [0, 3]
    assert "Rhold_em1 em1 vpix 2k" in text and "Rhold_em3" not in text
    # row 3 is written first, so its write pulse comes one line before row 0's
    start = column_bench.START
    assert f"{start + 50 * line.CYCLE:.9g} 0" in re.search(r"(?m)^Vwr3 .*$", text)[0]
    assert f"{start + line.LINE + 50 * line.CYCLE:.9g} 0" in re.search(r"(?m)^Vwr0 .*$", text)[0]


def test_corner_temperature_from_limits():
    assert column_bench.corner_temperature("ss_cold") == 0
    assert column_bench.corner_temperature("sf_hot") == 70


def test_corner_temperature_of_crossings():
    assert column_bench.corner_temperature("ss_hot") == 70
    assert column_bench.corner_temperature("ff_cold") == 0


def test_included_corners_are_found(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "slow"\ntemp = 0\n')
    (tmp_path / "sweep.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                         '[[corner]]\nname = "cross"\ntemp = 70\n')
    found = [tmp_path / "sweep.toml"]
    assert column_bench.corner_temperature("slow", found) == 0
    assert column_bench.corner_temperature("cross", found) == 70


def test_first_configuration_wins(tmp_path):
    (tmp_path / "one.toml").write_text('[[corner]]\nname = "tt"\ntemp = 25\n')
    (tmp_path / "two.toml").write_text('[[corner]]\nname = "tt"\ntemp = 70\n')
    assert column_bench.corner_temperature("tt", [tmp_path / "one.toml", tmp_path / "two.toml"]) == 25
    assert column_bench.corner_temperature("tt", [tmp_path / "two.toml", tmp_path / "one.toml"]) == 70


def test_unknown_corner_fails():
    with pytest.raises(column_bench.BenchError, match="nokit_hot"):
        column_bench.corner_temperature("nokit_hot")


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[corner]\nname = ")
    with pytest.raises(column_bench.BenchError, match="can't read"):
        column_bench.corner_temperature("tt", [tmp_path / "bad.toml"])


def test_tempco_known_answer():
    # 20 nA at 25 C rising 0.1 nA/K is 0.5 %/K
    points = [(0, 17.5e-9), (25, 20e-9), (70, 24.5e-9)]
    assert column_bench.tempco(points) == pytest.approx(0.005)
    assert column_bench.slope([(0, 1.6), (70, 1.46)]) == pytest.approx(-0.002)


def test_tempco_in_either_order():
    points = [(0, 17.5e-9), (25, 20e-9), (70, 26e-9)]
    forward = column_bench.tempco(points)
    assert column_bench.tempco(points[::-1]) == pytest.approx(forward)
    assert forward > 0
    assert column_bench.tempco([(0, 26e-9), (25, 20e-9), (70, 17.5e-9)]) < 0


@pytest.mark.parametrize("points", [
    [(0, 17.5e-9), (70, 24.5e-9)],
    [(0, 17.5e-9), (25, "n/a"), (70, 24.5e-9)],
    [(0, 17.5e-9), (25, float("nan")), (70, 24.5e-9)],
    [(25, 20e-9), (25, 21e-9)],
    [(0, 17.5e-9), (25, 0.0), (70, 24.5e-9)],
])
def test_tempco_garbled_fails(points):
    with pytest.raises(column_bench.BenchError):
        column_bench.tempco(points)
