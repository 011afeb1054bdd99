# ============================================================================
# seq_reset.py  Icarus reset test of the sequencer
# ============================================================================
from pathlib import Path

from . import icarus

BENCH = Path(__file__).resolve().parent.parent / "benches" / "seq_reset_tb.sv"
TOP = "seq_reset_tb"
END_MARK = "reset_test_complete"

ResetTestError = icarus.IcarusError


def parse(text):
    """The unknown count printed by a finished run of the reset test."""
    return icarus.count(text, "unknown_outputs", END_MARK)


def unknown_outputs(sources, work, limit=60.0, bench=BENCH):
    """Output samples that were X or Z in the reset test of the given design.

    sources is the RTL, or a gate-level netlist of botquil_seq followed by the
    kit's cell models. limit applies to the compilation and to the run."""
    work = Path(work)

    # The bench goes first, because RTL without a timescale inherits the bench's
    sources = [Path(bench).resolve()] + [Path(source).resolve() for source in sources]
    program = icarus.compile_bench(sources, TOP, work / "seq_reset.vvp", limit)
    return parse(icarus.run_bench(program, work / "seq_reset.log", limit=limit))
