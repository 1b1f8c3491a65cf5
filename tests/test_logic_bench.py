import pytest

from benches import logic_bench

LOG = """lines_started = 73
checked = 7079
failures = 12
benches/sequencer_tb.sv:190: $finish called at 706700000 (1ps)
"""


def test_counts_are_read():
    assert logic_bench.read_counts(LOG, ["checked", "failures"]) == {"checked": 7079, "failures": 12}


def test_missing_count_fails():
    with pytest.raises(logic_bench.BenchError, match="unknown_outputs"):
        logic_bench.read_counts(LOG, ["checked", "unknown_outputs"])


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "", "12 of 40"])
def test_garbled_count_fails(value):
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.read_counts(LOG.replace("failures = 12", f"failures = {value}"), ["failures"])


def test_count_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.read_counts(LOG + "failures = 0\n", ["failures"])


# BENCHES ON THE RTL AND ON CHANGED COPIES

def changed_rtl(folder, old, new):
    text = logic_bench.RTL.read_text()
    assert text.count(old) == 1
    path = folder / "pixel_sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def test_rtl_passes_both_benches(tmp_path):
    sequence = logic_bench.run("sequencer_tb", tmp_path)
    reset = logic_bench.run("sequencer_reset_tb", tmp_path)
    assert sequence["failures"] == 0 and sequence["checked"] > 5000
    assert reset["unknown_outputs"] == 0 and reset["checked"] > 300
    log = (tmp_path / "sequencer_tb.log").read_text()
    assert logic_bench.read_counts(log, ["latch_checks"])["latch_checks"] >= 70


@pytest.mark.parametrize("write_start", [49, 51])
def test_write_moved_one_cycle_fails_once_a_line(tmp_path, write_start):
    rtl = changed_rtl(tmp_path, "WriteStart      = 50", f"WriteStart      = {write_start}")
    counts = logic_bench.run("sequencer_tb", tmp_path, rtl)
    log = (tmp_path / "sequencer_tb.log").read_text()
    written = logic_bench.read_counts(log, ["lines_written"])["lines_written"]
    assert written > 50
    assert counts["failures"] == written
    assert "wr is" in log and "sel is" not in log


def test_start_refused_on_last_cycle_fails(tmp_path):
    rtl = changed_rtl(tmp_path, "(!busy || cycle == 7'(LineCycles - 1))", "!busy")
    assert logic_bench.run("sequencer_tb", tmp_path, rtl)["failures"] > 0


@pytest.mark.parametrize("old, new", [
    ("    end else if (start) begin\n      line_code", "    end else begin\n      line_code"),
    ("(code > LastCode) ? LastCode : code", "code"),
    ("LastCode = 5'd16", "LastCode = 5'd15"),
    ("line_src  <= src;", "line_src  <= !src;"),
    ("    end else if (start) begin\n      line_code", "    end else if (line_start && !busy) begin\n      line_code"),
])
def test_latch_taken_at_the_wrong_time_or_value_fails(tmp_path, old, new):
    rtl = changed_rtl(tmp_path, old, new)
    assert logic_bench.run("sequencer_tb", tmp_path, rtl)["failures"] > 0


def test_code_left_out_of_reset_is_unknown(tmp_path):
    rtl = changed_rtl(tmp_path, "      line_code <= '0;\n", "")
    assert logic_bench.run("sequencer_reset_tb", tmp_path, rtl)["unknown_outputs"] > 0


def test_emission_left_out_of_reset_is_unknown(tmp_path):
    rtl = changed_rtl(tmp_path, "      em       <= 1'b0;\n    end else begin", "    end else begin")
    assert logic_bench.run("sequencer_reset_tb", tmp_path, rtl)["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path):
    rtl = changed_rtl(tmp_path, "endmodule", "")
    with pytest.raises(logic_bench.BenchError, match="iverilog exited"):
        logic_bench.run("sequencer_tb", tmp_path, rtl)


def test_main_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic_bench.BenchError, match="SIGNOFF_DIR"):
        logic_bench.main()
