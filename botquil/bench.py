# ============================================================================
# bench.py  Work folder, corner and deck runs of a command bench
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent

# 15 digits, so that two steps a few femtoseconds apart near an edge keep
# distinct times in the data file. A failed operating point must end the run,
# so ngspice's fallback to a transient operating point is switched off.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
optran 1 1 1 0 1u 0
""" + "".join(f"osdi {path}\n" for path in sorted(
    Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")))


class Setting:
    """Corner and paths from the environment that signoff sets."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
        except KeyError as missing:
            raise ngspice.SimulationError(f"environment lacks {missing}") from None
        self.skew = int(round(float(os.environ.get("SIGNOFF_SKEW", "0"))))
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def run_deck(setting, name, title, body, minutes):
    """Run one deck in the work folder and return its log."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    includes = [f".include {setting.header}", f".include {setting.netlist}"]
    deck.write_text("\n".join([f"* {title}", *includes, body, ".end", ""]))
    (setting.folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=setting.folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ngspice.SimulationError(f"{name} ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"{name}: ngspice exited with {done.returncode}")
    return done.stdout + done.stderr


def bench_body(path):
    """A signoff deck without its title line and .end."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def with_params(body, **values):
    """The deck with its own .param lines for the given names set anew."""
    for name, value in values.items():
        body, count = re.subn(rf"(?m)^\.param\s+{name}\s*=.*$", f".param {name} = {value:.6g}", body)
        if count != 1:
            raise ngspice.SimulationError(f"deck has no single .param {name}")
    return body
