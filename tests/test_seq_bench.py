# ============================================================================
# test_seq_bench.py  Sequencer bench, its parser and the polarity fault
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from botquil import seq_bench
from botquil.seq_bench import SeqBenchError

ROOT = Path(__file__).resolve().parent.parent
POLARITY_FAULT = ROOT / "tests" / "cases" / "faults" / "polarity_stuck.patch"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_count_is_read():
    text = "scenario default timing\nFAIL polarity: pulse 3 at 1.00 us\nfailures = 17\nseq_bench_complete\n"
    assert seq_bench.parse(text) == 17


def test_missing_result_line_fails():
    with pytest.raises(SeqBenchError, match="no failures line"):
        seq_bench.parse("scenario default timing\nseq_bench_complete\n")


def test_repeated_result_line_fails():
    with pytest.raises(SeqBenchError, match="2 failures lines"):
        seq_bench.parse("failures = 0\nfailures = 0\nseq_bench_complete\n")


def test_garbled_result_line_fails():
    with pytest.raises(SeqBenchError, match="unreadable"):
        seq_bench.parse("failures = 1O\nseq_bench_complete\n")


def test_missing_end_mark_fails():
    with pytest.raises(SeqBenchError, match="cut short"):
        seq_bench.parse("failures = 0\n")


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

@needs_icarus
def test_polarity_fault_is_caught(tmp_path):
    patched = tmp_path / "rtl" / "botquil_seq.sv"
    patched.parent.mkdir()
    shutil.copy(seq_bench.RTL, patched)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(POLARITY_FAULT)], check=True)
    assert patched.read_text() != seq_bench.RTL.read_text()

    clean, _ = seq_bench.run_bench(seq_bench.RTL, tmp_path / "clean")
    faulty, log = seq_bench.run_bench(patched, tmp_path / "faulty")
    assert clean == 0
    assert faulty > 0
    assert "FAIL polarity" in log


# The sequencer at its default settings, CODE 42, from a reset released
# between two edges: every output change of the first two periods, by the
# period cycle whose starting edge makes it. Period 1 leads cathodic, period
# 2 anodic.
TIMING_BENCH = """
`timescale 1ns / 1ps
module timing_tb;
  logic clk = 1'b0, rst_n = 1'b0;
  wire [5:0] dac_on;
  wire corr_fix, corr_var, hi_a, hi_b, lo_a, lo_b, rep_1, rep_2;
  wire int_rst, sc_sample, sc_step, cf_float, cf_swap, hold_clr, setting_error;
  botquil_seq dut (.CLK(clk), .RST_N(rst_n), .CODE(6'd42), .STIM_EN(1'b1), .LOOP_EN(1'b1), .LEAD(1'b0),
                   .WIDTH(8'd10), .GAP(8'd3), .RESET_CYCLES(8'd1), .CORR_DELAY(8'd2), .PERIOD(8'd100),
                   .DAC_ON(dac_on), .CORR_FIX(corr_fix), .CORR_VAR(corr_var), .HI_A(hi_a), .HI_B(hi_b),
                   .LO_A(lo_a), .LO_B(lo_b), .REP_1(rep_1), .REP_2(rep_2), .INT_RST(int_rst),
                   .SC_SAMPLE(sc_sample), .SC_STEP(sc_step), .CF_FLOAT(cf_float), .CF_SWAP(cf_swap),
                   .HOLD_CLR(hold_clr), .SETTING_ERROR(setting_error));
  wire [20:0] outputs = {dac_on, corr_fix, corr_var, hi_a, hi_b, lo_a, lo_b, rep_1, rep_2, int_rst,
                         sc_sample, sc_step, cf_float, cf_swap, hold_clr, setting_error};
  int edges = 0;
  logic [20:0] was;
  always #10000 clk = !clk;
  initial begin
    #25000 rst_n = 1'b1;
    was = outputs;
    repeat (210) begin
      @(posedge clk);
      #1;
      edges = edges + 1;
      if (outputs !== was) $display("edge %0d %b", edges, outputs);
      was = outputs;
    end
    $finish;
  end
endmodule
"""
OUTPUT_NAMES = ["DAC_ON", "CORR_FIX", "CORR_VAR", "HI_A", "HI_B", "LO_A", "LO_B", "REP_1", "REP_2", "INT_RST",
                "SC_SAMPLE", "SC_STEP", "CF_FLOAT", "CF_SWAP", "HOLD_CLR", "SETTING_ERROR"]
PULSE_1 = {
    0: {"INT_RST": 1},
    1: {"INT_RST": 0, "LO_A": 1},
    2: {"HI_B": 1, "DAC_ON": 42, "CORR_FIX": 1, "REP_1": 1, "HOLD_CLR": 0},
    12: {"HI_B": 0, "DAC_ON": 0, "CORR_FIX": 0, "REP_1": 0},
    13: {"LO_A": 0},
    14: {"LO_B": 1},
    15: {"HI_A": 1, "DAC_ON": 42, "CORR_VAR": 1, "REP_2": 1},
    25: {"HI_A": 0, "DAC_ON": 0, "CORR_VAR": 0, "REP_2": 0},
    26: {"LO_B": 0, "SC_SAMPLE": 1},
    27: {"SC_SAMPLE": 0},
    28: {"SC_STEP": 1},
    29: {"SC_STEP": 0},
    30: {"CF_FLOAT": 1},
    31: {"CF_SWAP": 1},
    33: {"CF_FLOAT": 0},
}
PULSE_2 = {
    100: {"INT_RST": 1},
    101: {"INT_RST": 0, "LO_B": 1},
    102: {"HI_A": 1, "DAC_ON": 42, "CORR_FIX": 1, "REP_1": 1},
    112: {"HI_A": 0, "DAC_ON": 0, "CORR_FIX": 0, "REP_1": 0},
    113: {"LO_B": 0},
    114: {"LO_A": 1},
    115: {"HI_B": 1, "DAC_ON": 42, "CORR_VAR": 1, "REP_2": 1},
    125: {"HI_B": 0, "DAC_ON": 0, "CORR_VAR": 0, "REP_2": 0},
    126: {"LO_A": 0, "SC_SAMPLE": 1},
    127: {"SC_SAMPLE": 0},
    128: {"SC_STEP": 1},
    129: {"SC_STEP": 0},
    130: {"CF_FLOAT": 1},
    131: {"CF_SWAP": 0},
    133: {"CF_FLOAT": 0},
}


def decode(bits):
    values = {"DAC_ON": int(bits[:6], 2)}
    values.update({name: int(bit) for name, bit in zip(OUTPUT_NAMES[1:], bits[6:])})
    return values


@needs_icarus
def test_default_timing_table(tmp_path):
    bench = tmp_path / "timing_tb.sv"
    bench.write_text(TIMING_BENCH)
    program = tmp_path / "timing.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "timing_tb", "-o", str(program), str(bench), str(seq_bench.RTL)],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout

    # Reset holds every output at its reset value, HOLD_CLR high, until the
    # third edge after RST_N rises starts cycle 0.
    changes, previous = {}, decode("0" * 19 + "10")
    for line in log.splitlines():
        if line.startswith("edge "):
            _, edge, bits = line.split()
            values = decode(bits)
            changes[int(edge) - 3] = {name: value for name, value in values.items() if value != previous[name]}
            previous = values
    assert {cycle: moved for cycle, moved in changes.items() if cycle < 200} == {**PULSE_1, **PULSE_2}


@needs_icarus
@pytest.mark.parametrize("old, new, check", [
    # reset releases HOLD_CLR, the rule before the synchronizer
    ("      HOLD_CLR      <= 1'b1;\n", "      HOLD_CLR      <= 1'b0;\n", "FAIL reset state"),
    # Cf released on LOOP_EN alone, before any pulse
    ("(!LOOP_EN || (HOLD_CLR && !stim_held))", "!LOOP_EN", "FAIL hold clear"),
    # reset keeps Cf's orientation
    ("      CF_SWAP       <= 1'b0;\n", "", "FAIL orientation"),
    # RST_N released straight into the logic
    ("      reset_n    <= reset_meta;", "      reset_n    <= 1'b1;", "FAIL reset latency"),
    # CF_FLOAT rises on the edge that drops SC_STEP
    ("sample_cycle + SUM_BITS'(4);", "sample_cycle + SUM_BITS'(3);", "FAIL same edge"),
])
def test_broken_reset_and_edge_rules_fail(tmp_path, old, new, check):
    text = seq_bench.RTL.read_text()
    assert text.count(old) == 1
    broken = tmp_path / "botquil_seq.sv"
    broken.write_text(text.replace(old, new))
    failures, log = seq_bench.run_bench(broken, tmp_path / "work")
    assert failures > 0
    assert check in log


@needs_icarus
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SeqBenchError, match="no model parameter file"):
        seq_bench.run_bench(seq_bench.RTL, tmp_path, params=tmp_path / "absent.txt")


@needs_icarus
def test_bench_that_cannot_read_its_figures_fails(tmp_path):
    params = tmp_path / "short.txt"
    params.write_text("i_dac 1.26e-4\n")
    with pytest.raises(SeqBenchError, match="vvp failed .*FATAL.*lacks figures"):
        seq_bench.run_bench(seq_bench.RTL, tmp_path / "work", params=params)
