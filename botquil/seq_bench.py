# ============================================================================
# seq_bench.py  Sequencer self-checking bench and reset test
# ============================================================================
"""Sequencer bench around the loop model, then the Icarus reset test.

Works in $SIGNOFF_DIR, or build/seq_bench when it is not set.

    python3 -m botquil.seq_bench
"""
import os
import sys
from pathlib import Path

from . import icarus, seq_reset

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq_tb.sv"
RTL = ROOT / "rtl" / "botquil_seq.sv"
MODEL = ROOT / "model" / "botquil_loop_model.sv"
PARAMS = ROOT / "model" / "botquil_loop_typical.txt"
TOP = "seq_tb"
END_MARK = "seq_bench_complete"
SHOWN_FAILURES = 20

SeqBenchError = icarus.IcarusError


def parse(text):
    """The failure count printed by a finished run of the bench."""
    return icarus.count(text, "failures", END_MARK)


def run_bench(rtl, work, params=PARAMS, limit=300.0):
    """Failure count and log of the bench around the given sequencer RTL."""
    params = Path(params).resolve()
    if not params.is_file():
        raise SeqBenchError(f"no model parameter file {params}")
    work = Path(work)

    # The bench goes first, because RTL without a timescale inherits the bench's
    program = icarus.compile_bench([BENCH, Path(rtl).resolve(), MODEL], TOP, work / "seq_tb.vvp", limit)
    log = icarus.run_bench(program, work / "seq_tb.log", [f"+model_params={params}"], limit)
    return parse(log), log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    status = 0

    try:
        failures, log = run_bench(RTL, work)
        print(f"failures = {failures}")
        for line in [line for line in log.splitlines() if line.startswith("FAIL")][:SHOWN_FAILURES]:
            print(line, file=sys.stderr)
    except (icarus.IcarusError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        status = 1

    try:
        print(f"unknown_outputs = {seq_reset.unknown_outputs([RTL], work)}")
    except (icarus.IcarusError, OSError) as error:
        print(f"seq_bench: reset test: {error}", file=sys.stderr)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
