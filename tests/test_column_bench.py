import re

import pytest

from benches import column_bench, line
from benches.codes import LawError
from trim.procedure import target_offset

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


def test_corner_supply_from_limits():
    assert column_bench.corner_supply("ss_cold") == (4.5, 1.62)
    assert column_bench.corner_supply("sf_hot") == (5.5, 1.98)


def test_corner_without_supply_fails(tmp_path):
    (tmp_path / "one.toml").write_text('[[corner]]\nname = "tt"\ntemp = 25\nvdd = 5.0\n')
    with pytest.raises(column_bench.BenchError, match="no VPIX"):
        column_bench.corner_supply("tt", [tmp_path / "one.toml"])


def test_deck_sets_its_own_supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, _ = column_bench.deck([(0, 1.6)], 9, 4.5, 1.62)
    lines = text.splitlines()
    # after the header, so that these are the values used
    assert lines[1:4] == [".include header.spice", ".param vdd=4.5", ".param vlogic=1.62"]
    assert " 4.5 " in re.search(r"(?m)^Vsel0 .*$", text)[0] and " 5 " not in re.search(r"(?m)^Vsel0 .*$", text)[0]
    assert "meas tran vpix_v find v(vpix_source)" in text


@pytest.mark.parametrize("printed, vdd", [("vpix_v = 4.500000e+00\n", 4.5), ("vpix_v              =  5.5e+00\n", 5.5)])
def test_supply_read_back(printed, vdd):
    assert column_bench.check_supply(printed, vdd) == pytest.approx(vdd)


@pytest.mark.parametrize("printed, vdd, message", [
    ("vpix_v = 5.500000e+00\n", 4.5, "ran at 5.5 V, not 4.5 V"),
    ("vpix_v = 4.500000e+00\n", 5.5, "ran at 4.5 V, not 5.5 V"),
    ("vpix_v = 4.5020e+00\n", 4.5, "not 4.5 V"),
    ("light0 = 1e-11\n", 4.5, "not measured"),
    ("vpix_v = failed\n", 4.5, "not a number"),
    ("vpix_v = nan\n", 4.5, "not 4.5 V"),
])
def test_supply_other_than_asked_fails(printed, vdd, message):
    with pytest.raises(column_bench.BenchError, match=message):
        column_bench.check_supply(printed, vdd)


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


# LAW AGAINST THE TRIM'S TARGET

CODES = [1.628 + 0.0439 * code for code in range(16)]
TARGET = target_offset(CODES[0], CODES[1] - CODES[0])


def on_law(offset, scale=2.5e-7):
    return [scale * (level - offset) ** 2 for level in CODES]


def test_law_on_the_target_offset_has_no_error():
    error, refit_error, shift = column_bench.law_figures(CODES, on_law(TARGET), TARGET)
    assert error == pytest.approx(0, abs=1e-12)
    assert refit_error == pytest.approx(0, abs=1e-12)
    assert shift == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("missed, expected", [(0.02, 0.04691), (-0.02, 0.04302)])
def test_offset_left_by_the_trim_is_judged(missed, expected):
    # Readings on the law 20 mV off the target. The refit finds their own offset and reads no
    # error. Against the target, codes 1 and 16 hold the extreme ratios of (V - offset)^2 / (V - target)^2.
    error, refit_error, shift = column_bench.law_figures(CODES, on_law(TARGET + missed), TARGET)
    assert error == pytest.approx(expected, rel=1e-3)
    assert refit_error == pytest.approx(0, abs=1e-9)
    assert shift == pytest.approx(0.02, rel=1e-6)


def test_target_error_grows_with_the_miss():
    small = column_bench.law_figures(CODES, on_law(TARGET + 0.01), TARGET)[0]
    large = column_bench.law_figures(CODES, on_law(TARGET + 0.02), TARGET)[0]
    assert large == pytest.approx(2 * small, rel=0.1)


def test_first_code_below_the_target_fails():
    with pytest.raises(LawError, match="below the offset"):
        column_bench.law_figures(CODES, on_law(TARGET), CODES[0] + 0.01)


# BLACK WITH THE TRIM AT EACH END OF THE RANGE

@pytest.mark.parametrize("trims, worst", [({0: 9, 70: 31}, 57.5), ({0: 31, 70: 9}, 57.5), ({0: 31, 70: 31}, 18.4)])
def test_black_worst_of_both_trims(trims, worst):
    readings = {9: (57.5e-12, 0.01e-12), 31: (18.4e-12, 0.02e-12)}
    figures = column_bench.black_figures(trims, readings)
    assert figures["current_pa"] == pytest.approx(worst)
    assert figures["current_pa_trim_0c"] == pytest.approx(readings[trims[0]][0] * 1e12)
    assert figures["current_pa_trim_70c"] == pytest.approx(readings[trims[70]][0] * 1e12)
    assert figures["trim_code_0c"] == trims[0]


def test_black_drift_is_of_the_codes_used():
    readings = {9: (57.5e-12, 0.01e-12), 31: (18.4e-12, 0.02e-12), 20: (30e-12, 5e-12)}
    assert column_bench.black_figures({0: 9, 70: 31}, readings)["drift_pa"] == pytest.approx(0.02)


def test_black_unread_code_fails():
    with pytest.raises(column_bench.BenchError, match="code 31"):
        column_bench.black_figures({0: 9, 70: 31}, {9: (57.5e-12, 0.0)})


def test_code_bits_low_bit_first():
    assert column_bench.code_bits(5) == [1, 0, 1, 0, 0]
    assert column_bench.code_bits(16) == [0, 0, 0, 0, 1]
    assert column_bench.code_bits(1) == [1, 0, 0, 0, 0]
    assert column_bench.code_bits(0) == [0, 0, 0, 0, 0]


def test_codes_above_sixteen_select_sixteen():
    for code in range(17, 32):
        assert column_bench.code_bits(code) == column_bench.code_bits(16)


@pytest.mark.parametrize("code", [-1, 32, 5.0, "5", None, True])
def test_code_outside_the_range_fails(code):
    with pytest.raises(column_bench.BenchError):
        column_bench.code_bits(code)


def test_coded_deck_selects_each_line_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, rows = column_bench.deck([(0, 16), (1, 5)], 11, 5.0, 1.8, coded=True)
    assert rows == [0, 1]
    second = column_bench.START + line.LINE
    # bit 4 is high for the first line and falls at the second line's start; bit 0 rises there
    bit4 = re.search(r"(?m)^Vcode4 .*$", text)[0]
    bit0 = re.search(r"(?m)^Vcode0 .*$", text)[0]
    assert bit4.startswith("Vcode4 code4_source 0 pwl(0 5 ")
    assert f"{second:.9g} 5 {second + line.EDGE:.9g} 0)" in bit4
    assert bit0.startswith("Vcode0 code0_source 0 pwl(0 0 ")
    assert f"{second:.9g} 0 {second + line.EDGE:.9g} 5)" in bit0
    assert "Vsrc src_source 0 5" in text
    assert re.search(r"(?m)^Xdecoder tap0 .* src buffer_in vpix 0 code_decoder$", text)
    assert "Xbuffer buffer_in data_near ibuf vpix 0 column_buffer" in text
    assert "Vdin" not in text


def test_analog_deck_has_no_decoder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, _ = column_bench.deck([(0, 1.6)], 11, 5.0, 1.8)
    assert "code_decoder" not in text
    assert "Xbuffer din data_near ibuf vpix 0 column_buffer" in text


def test_coded_deck_needs_a_code_for_each_line():
    with pytest.raises(column_bench.BenchError):
        column_bench.code_sources([1e-6, 9e-6], [5], 5.0)


# SPAN OVER TEMPERATURE

SPAN_CURRENTS = {1: [(0, 9.0e-9), (25, 10.0e-9), (70, 11.8e-9)],
                 5: [(0, 24.0e-9), (25, 24.0e-9), (70, 24.0e-9)],
                 16: [(0, 105.0e-9), (25, 100.0e-9), (70, 91.0e-9)]}


def test_span_known_answer():
    figures = column_bench.span_figures({25: 10, 0: 12, 70: 9}, {0: 3.0, 70: 5.5}, SPAN_CURRENTS)
    assert figures["trim_spread_codes"] == 3
    assert figures["law_error_cold_pct"] == 3.0 and figures["law_error_hot_pct"] == 5.5
    assert figures["code1_pct_per_k"] == pytest.approx(0.4, rel=1e-3)
    assert figures["code5_pct_per_k"] == pytest.approx(0.0, abs=1e-12)
    assert figures["code16_pct_per_k"] == pytest.approx(-0.2, rel=1e-3)
    assert figures["tempco_worst_pct_per_k"] == pytest.approx(0.4, rel=1e-3)
    assert figures["tempco_worst_code"] == 1


def test_span_spread_either_order():
    assert column_bench.span_figures({25: 10, 0: 9, 70: 12}, {0: 1.0, 70: 1.0}, SPAN_CURRENTS)["trim_spread_codes"] == 3


def test_span_worst_slope_of_either_sign():
    currents = {1: SPAN_CURRENTS[1], 16: [(0, 130.0e-9), (25, 100.0e-9), (70, 46.0e-9)]}
    figures = column_bench.span_figures({25: 10, 0: 10, 70: 10}, {0: 1.0, 70: 1.0}, currents)
    assert figures["tempco_worst_code"] == 16
    assert figures["tempco_worst_pct_per_k"] == pytest.approx(1.2, rel=1e-3)


def test_span_needs_the_reference_trim():
    with pytest.raises(column_bench.BenchError, match="trim is needed"):
        column_bench.span_figures({0: 10, 70: 11}, {0: 1.0, 70: 1.0}, SPAN_CURRENTS)


def test_span_garbled_current_fails():
    with pytest.raises(column_bench.BenchError):
        column_bench.span_figures({25: 10, 0: 10, 70: 10}, {0: 1.0, 70: 1.0}, {1: [(0, "nan?"), (25, 1e-9), (70, 1e-9)]})


def test_span_needed_spread_beyond_the_window():
    figures = column_bench.span_figures({25: 0, 0: 1, 70: 0}, {0: 1.0, 70: 1.0}, SPAN_CURRENTS, needed={25: 0, 0: 1, 70: -2})
    assert figures["trim_spread_codes"] == 1
    assert figures["trim_spread_needed_codes"] == 3


def test_span_needed_at_other_temperatures_fails():
    with pytest.raises(column_bench.BenchError, match="needed codes"):
        column_bench.span_figures({25: 0, 0: 1, 70: 0}, {0: 1.0, 70: 1.0}, SPAN_CURRENTS, needed={25: 0, 70: -2})
