# ============================================================================
# test_seq_reset.py  Reset test of the sequencer and its refusals
# ============================================================================
from pathlib import Path

import pytest

from botquil import seq_reset
from botquil.seq_reset import ResetTestError

RTL = Path(__file__).resolve().parent.parent / "rtl" / "botquil_seq.sv"


def test_rtl_has_no_unknown_outputs(tmp_path):
    assert seq_reset.unknown_outputs([RTL], tmp_path) == 0


def test_output_without_reset_value_is_counted(tmp_path):
    text = RTL.read_text()
    line = "      HOLD_CLR      <= 1'b1;\n"
    assert text.count(line) == 1
    patched = tmp_path / "botquil_seq.sv"
    patched.write_text(text.replace(line, ""))
    assert seq_reset.unknown_outputs([patched], tmp_path / "work") > 0


def test_garbled_result_line_fails():
    with pytest.raises(ResetTestError, match="unreadable"):
        seq_reset.parse("unknown_outputs = 1O\nreset_test_complete\n")


def test_missing_result_line_fails():
    with pytest.raises(ResetTestError, match="no unknown_outputs line"):
        seq_reset.parse("reset_test_complete\n")


def test_missing_end_mark_fails():
    with pytest.raises(ResetTestError, match="cut short"):
        seq_reset.parse("unknown_outputs = 0\n")


def test_bench_that_prints_no_count_fails(tmp_path):
    text = seq_reset.BENCH.read_text()
    line = '    $display("unknown_outputs = %0d", unknown_outputs);\n'
    assert text.count(line) == 1
    bench = tmp_path / "seq_reset_tb.sv"
    bench.write_text(text.replace(line, ""))
    with pytest.raises(ResetTestError, match="no unknown_outputs line"):
        seq_reset.unknown_outputs([RTL], tmp_path / "work", bench=bench)


def test_refused_settings_fail(tmp_path):
    text = seq_reset.BENCH.read_text()
    line = "    GAP          = 8'd3;\n"
    assert text.count(line) == 1
    bench = tmp_path / "seq_reset_tb.sv"
    bench.write_text(text.replace(line, "    GAP          = 8'd2;\n"))
    with pytest.raises(ResetTestError, match="pulses delivered"):
        seq_reset.unknown_outputs([RTL], tmp_path / "work", bench=bench)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "botquil_seq.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(ResetTestError, match="iverilog failed"):
        seq_reset.unknown_outputs([broken], tmp_path / "work")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetTestError, match="not found"):
        seq_reset.unknown_outputs([RTL], tmp_path / "work")


def test_run_past_limit_fails(tmp_path):
    with pytest.raises(ResetTestError, match="limit"):
        seq_reset.unknown_outputs([RTL], tmp_path, limit=1e-4)
