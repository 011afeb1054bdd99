# ============================================================================
# icarus.py  Icarus compile, run and count of a testbench
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

from .ngspice import SimulationError

RUN_ERROR = re.compile(r"^(VVP ERROR|ERROR:|FATAL)", re.M)


class IcarusError(SimulationError):
    """An Icarus testbench that did not compile, run or print a readable count."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise IcarusError(f"not found on PATH: {name}")
    return path


def _run(command, work, limit, step):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{step} ran past the {limit} s limit") from None
    if done.returncode != 0:
        output = done.stdout + done.stderr
        error = RUN_ERROR.search(output)
        detail = output[error.start():].splitlines()[:1] if error else output.strip().splitlines()[-1:]
        raise IcarusError(f"{step} failed ({done.returncode}): {detail[0][:600] if detail else 'no output'}")
    return done


def compile_bench(sources, top, program, limit=120.0):
    """Compile the sources with top as the root into program; the compile log goes beside it."""
    program = Path(program)
    program.parent.mkdir(parents=True, exist_ok=True)
    program.unlink(missing_ok=True)
    done = _run([_tool("iverilog"), "-g2012", "-s", top, "-o", str(program), *map(str, sources)],
                program.parent, limit, "iverilog")
    program.with_suffix(".compile.log").write_text(done.stdout + done.stderr)
    return program


def run_bench(program, log, plusargs=(), limit=600.0):
    """Standard output of one run of a compiled bench, refused on any runtime error."""
    program = Path(program)
    done = _run([_tool("vvp"), "-n", str(program), *plusargs], program.parent, limit, "vvp")
    output = done.stdout + done.stderr
    Path(log).write_text(output)

    # vvp can report a runtime error and still finish with status 0
    error = RUN_ERROR.search(output)
    if error:
        raise IcarusError(f"vvp reported: {output[error.start():].splitlines()[0][:160]}")
    return done.stdout


def count(text, name, end_mark):
    """The count printed once as 'name = N' by a run that reached its end mark."""
    lines = [line.strip() for line in text.splitlines()]
    results = [line for line in lines if line.startswith(name)]
    if not results:
        raise IcarusError(f"no {name} line in the output")
    if len(results) > 1:
        raise IcarusError(f"{len(results)} {name} lines in the output")
    match = re.fullmatch(rf"{name} = (\d+)", results[0])
    if not match:
        raise IcarusError(f"unreadable result line: {results[0][:120]}")
    if end_mark not in lines:
        raise IcarusError("output has no end mark, the run was cut short")
    return int(match[1])
