# ============================================================================
# seq_reset.py  Icarus reset test of the sequencer
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "benches" / "seq_reset_tb.sv"
TOP = "seq_reset_tb"
RESULT = re.compile(r"^unknown_outputs = (\d+)$")
END_MARK = "reset_test_complete"
RUN_ERROR = re.compile(r"^(VVP ERROR|ERROR:|FATAL)", re.M)


class ResetTestError(RuntimeError):
    """A reset test that did not run to a readable count."""


def parse(text):
    """The unknown count printed by a finished run of the reset test."""
    lines = [line.strip() for line in text.splitlines()]
    results = [line for line in lines if line.startswith("unknown_outputs")]
    if not results:
        raise ResetTestError("no unknown_outputs line in the output")
    if len(results) > 1:
        raise ResetTestError(f"{len(results)} unknown_outputs lines in the output")
    match = RESULT.match(results[0])
    if not match:
        raise ResetTestError(f"unreadable result line: {results[0][:120]}")
    if END_MARK not in lines:
        raise ResetTestError("output has no end mark, the run was cut short")
    return int(match[1])


def _run(command, work, limit, step):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"{step} ran past the {limit} s limit") from None
    if done.returncode != 0:
        detail = (done.stderr or done.stdout).strip().splitlines()
        raise ResetTestError(f"{step} failed ({done.returncode}): {detail[-1][:160] if detail else 'no output'}")
    return done


def unknown_outputs(sources, work, limit=60.0, bench=BENCH):
    """Output samples that were X or Z in the reset test of the given design.

    sources is the RTL, or a gate-level netlist of botquil_seq followed by the
    kit's cell models. limit applies to the compilation and to the run."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise ResetTestError(f"not found on PATH: {', '.join(missing)}")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    program = work / "seq_reset.vvp"
    program.unlink(missing_ok=True)

    # The bench goes first, because RTL without a timescale inherits the bench's
    sources = [Path(bench).resolve()] + [Path(source).resolve() for source in sources]
    compiled = _run([tools["iverilog"], "-g2012", "-s", TOP, "-o", str(program)] + [str(source) for source in sources],
                    work, limit, "iverilog")
    (work / "seq_reset_compile.log").write_text(compiled.stdout + compiled.stderr)

    ran = _run([tools["vvp"], "-n", str(program)], work, limit, "vvp")
    (work / "seq_reset.log").write_text(ran.stdout + ran.stderr)

    # vvp can report a runtime error and still finish with status 0
    error = RUN_ERROR.search(ran.stdout + ran.stderr)
    if error:
        raise ResetTestError(f"vvp reported: {(ran.stdout + ran.stderr)[error.start():].splitlines()[0][:160]}")
    return parse(ran.stdout)
