import pytest

from benches import model_bench
from benches.column_bench import BenchError


def test_numbers_reads_each_name():
    text = "vgs_comp_0          =  1.142748e+00\nk = 0.65\n"
    assert model_bench.numbers(text, ["vgs_comp_0", "k"], "run") == {"vgs_comp_0": 1.142748, "k": 0.65}


@pytest.mark.parametrize("text", ["k = 0.65\n", "k = 0.65\nvgs = failed\n", "k = 0.65\nvgs = nan\n"])
def test_numbers_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(BenchError):
        model_bench.numbers(text, ["k", "vgs"], "run")


def test_table_skips_the_names_and_the_scale(tmp_path):
    path = tmp_path / "oled.txt"
    path.write_text(" v-sweep va ia\n 2.0 2.0 1e-12\n 2.02 2.02 2e-12\n")
    assert model_bench.table_with_names(path, 2, "run") == [[2.0, 1e-12], [2.02, 2e-12]]
    assert model_bench.table_with_names(path, 2, "run", scale=True)[1] == [2.02, 2.02, 2e-12]


@pytest.mark.parametrize("body", ["", " v-sweep va ia\n", " v-sweep va ia\n 2.0 2.0\n", " v-sweep va ia\n 2.0 x 1e-12\n"])
def test_table_refuses_an_empty_short_or_garbled_file(tmp_path, body):
    path = tmp_path / "oled.txt"
    path.write_text(body)
    with pytest.raises(BenchError):
        model_bench.table_with_names(path, 2, "run")


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.table_with_names(tmp_path / "none.txt", 2, "run")


@pytest.mark.parametrize("netlist, expected", [
    (".subckt pixel_array DATA\nX0 ANODE0 xrow0_g xrow0_drv3 VSS nfet\n.ends\n", "xarray.xrow0_g"),
    (".subckt pixel_array DATA\nXROW0 DATA VREF pixel\n.ends\n", "xarray.xrow0.g"),
])
def test_gate_net_in_either_netlist(tmp_path, monkeypatch, netlist, expected):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert model_bench.node("g") == expected


def test_gate_net_missing_fails(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pixel_array DATA\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(BenchError):
        model_bench.node("g")


def test_interpolate_between_and_beyond_the_codes_run():
    values = {0: 1.0, 4: 3.0, 15: -2.0}
    assert model_bench.interpolate(2, values) == pytest.approx(2.0)
    assert model_bench.interpolate(15, values) == pytest.approx(-2.0)
    assert model_bench.interpolate(20, values) == pytest.approx(-2.0)


def test_oled_is_taken_out_of_row_zero_only():
    text = model_bench.without_oled()
    assert "Xoled0 " not in text and "Xoled1 anode1 cathode1 oled" in text


# PER-CODE AGREEMENT

def test_code_errors_are_signed_and_relative_to_the_transistors():
    errors, worst = model_bench.code_errors([11.0, 9.5, 20.0], [10.0, 10.0, 20.0])
    assert errors == pytest.approx([0.1, -0.05, 0.0], abs=1e-12)
    assert worst == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("model, measured, expected", [
    ([10.2, 9.0], [10.0, 10.0], 0.1),
    ([9.0, 10.2], [10.0, 10.0], 0.1),
    ([10.3, 9.9], [10.0, 10.0], 0.03),
    ([9.9, 10.3], [10.0, 10.0], 0.03),
])
def test_code_errors_pick_the_largest_magnitude_in_either_order(model, measured, expected):
    assert model_bench.code_errors(model, measured)[1] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("model, measured", [
    ([10.0, 10.0], [10.0]),
    ([], []),
    ([10.0, float("nan")], [10.0, 10.0]),
    ([10.0, 10.0], [10.0, 0.0]),
    ([10.0, -10.0], [10.0, 10.0]),
    ([10.0, "10.0"], [10.0, 10.0]),
    ([10.0, None], [10.0, 10.0]),
])
def test_code_errors_refuse_a_missing_or_garbled_current(model, measured):
    with pytest.raises(BenchError):
        model_bench.code_errors(model, measured)


# GATE-STEP RUN

def test_cathode_steps_replace_the_fixed_cathode():
    deck = "title\n.include /somewhere/benches/array_fixture.spice\n.end\n"
    text = model_bench.with_cathode(deck, [(10e-6, -0.2), (12e-6, 0.1)])
    assert "\nVcat cat 0 -2.1\n" not in text and ".include /somewhere" not in text
    assert "Vcat cat 0 pwl(0 -2.1 1e-05 -2.1 1.01e-05 -2.3 1.2e-05 -2.3 1.21e-05 -2)" in text
    assert "Xoled0 anode0 cathode0 oled" in text


def test_cathode_steps_need_the_array_fixture():
    with pytest.raises(BenchError):
        model_bench.with_cathode("title\n.include fixture.spice\n.end\n", [(10e-6, -0.2)])


def test_phase_marks_fall_inside_their_phases():
    start = 1e-6
    marks, steps, emits = model_bench.phase_marks(start)
    cycle = model_bench.line.CYCLE
    edges = {name: (start + first * cycle, start + last * cycle) for name, (first, last) in model_bench.line.STEPS.items()}
    assert edges["cmp"][1] < marks["comp"] < edges["wr"][0]
    assert edges["wr"][1] < marks["write"] < edges["sel"][1]
    assert edges["cmp"][0] < marks["vint_comp"] < edges["cmp"][1]
    assert marks["vint_write"] == marks["write"]
    assert edges["wr"][0] < marks["data"] < edges["wr"][1]
    assert steps[0][0] > start + model_bench.line.EMISSION_START * cycle
    assert len(steps) == len(emits) == len(model_bench.CATHODE_STEPS)
    for (at, _), mark in zip(steps, emits):
        assert at < mark < at + model_bench.STEP_HOLD
