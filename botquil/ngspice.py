# ============================================================================
# ngspice.py  Reading ngspice logs and data files
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|failed!|transient op started", re.I)
END_MARK = "botquil_run_complete"


class SimulationError(RuntimeError):
    """A run that cannot give figures: failed, cut short or unreadable."""


def figures(text, names):
    """The named figures printed as 'name = number' in a log that ran to its end mark."""
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported: {bad[0][:160]}")
    if END_MARK not in text:
        raise SimulationError("log has no end mark, the run was cut short")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise SimulationError(f"unreadable figure line: {line.strip()[:120]}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure {match[1]} is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the log: {', '.join(missing)}")
    return found


def table(path, names, t_stop):
    """Columns of a wrdata file (single time scale, vector names on the first line).

    The file must hold every named column and reach t_stop, so that a run cut
    short or a damaged file is refused instead of measured."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path.name} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path.name} lacks columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SimulationError(f"{path.name} line {number} has {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path.name} time does not increase")
    if time[-1] < t_stop * (1 - 1e-6):
        raise SimulationError(f"{path.name} ends at {time[-1]:.6g} s, before {t_stop:.6g} s")
    return {name: data[:, header.index(name)] for name in names} | {"time": time}
