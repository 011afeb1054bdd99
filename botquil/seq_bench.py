# ============================================================================
# seq_bench.py  Sequencer self-checking bench and reset test
# ============================================================================
"""Sequencer bench around the loop model, then the Icarus reset test.

Works in $SIGNOFF_DIR, or build/seq_bench when it is not set.

    python3 -m botquil.seq_bench
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import seq_reset

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq_tb.sv"
RTL = ROOT / "rtl" / "botquil_seq.sv"
MODEL = ROOT / "model" / "botquil_loop_model.sv"
PARAMS = ROOT / "model" / "botquil_loop_typical.txt"
TOP = "seq_tb"
RESULT = re.compile(r"^failures = (\d+)$")
END_MARK = "seq_bench_complete"
RUN_ERROR = re.compile(r"^(VVP ERROR|ERROR:|FATAL)", re.M)
SHOWN_FAILURES = 20


class SeqBenchError(RuntimeError):
    """A sequencer bench that did not run to a readable count."""


def parse(text):
    """The failure count printed by a finished run of the bench."""
    lines = [line.strip() for line in text.splitlines()]
    results = [line for line in lines if line.startswith("failures")]
    if not results:
        raise SeqBenchError("no failures line in the output")
    if len(results) > 1:
        raise SeqBenchError(f"{len(results)} failures lines in the output")
    match = RESULT.match(results[0])
    if not match:
        raise SeqBenchError(f"unreadable result line: {results[0][:120]}")
    if END_MARK not in lines:
        raise SeqBenchError("output has no end mark, the run was cut short")
    return int(match[1])


def _run(command, work, limit, step):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise SeqBenchError(f"{step} ran past the {limit} s limit") from None
    if done.returncode != 0:
        output = done.stdout + done.stderr
        error = RUN_ERROR.search(output)
        detail = output[error.start():].splitlines()[:1] if error else output.strip().splitlines()[-1:]
        raise SeqBenchError(f"{step} failed ({done.returncode}): {detail[0][:160] if detail else 'no output'}")
    return done


def run_bench(rtl, work, params=PARAMS, limit=300.0):
    """Failure count and log of the bench around the given sequencer RTL."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise SeqBenchError(f"not found on PATH: {', '.join(missing)}")
    params = Path(params).resolve()
    if not params.is_file():
        raise SeqBenchError(f"no model parameter file {params}")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    program = work / "seq_tb.vvp"
    program.unlink(missing_ok=True)

    # The bench goes first, because RTL without a timescale inherits the bench's
    sources = [BENCH, Path(rtl).resolve(), MODEL]
    compiled = _run([tools["iverilog"], "-g2012", "-s", TOP, "-o", str(program)] + [str(source) for source in sources],
                    work, limit, "iverilog")
    (work / "seq_tb_compile.log").write_text(compiled.stdout + compiled.stderr)

    ran = _run([tools["vvp"], "-n", str(program), f"+model_params={params}"], work, limit, "vvp")
    log = ran.stdout + ran.stderr
    (work / "seq_tb.log").write_text(log)

    # vvp can report a runtime error and still finish with status 0
    error = RUN_ERROR.search(log)
    if error:
        raise SeqBenchError(f"vvp reported: {log[error.start():].splitlines()[0][:160]}")
    return parse(ran.stdout), ran.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    status = 0

    try:
        failures, log = run_bench(RTL, work)
        print(f"failures = {failures}")
        for line in [line for line in log.splitlines() if line.startswith("FAIL")][:SHOWN_FAILURES]:
            print(line, file=sys.stderr)
    except (SeqBenchError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        status = 1

    try:
        print(f"unknown_outputs = {seq_reset.unknown_outputs([RTL], work)}")
    except (seq_reset.ResetTestError, OSError) as error:
        print(f"seq_bench: reset test: {error}", file=sys.stderr)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
