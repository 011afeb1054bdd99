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
