# ============================================================================
# seq_flow.py  Stock ORFS flow and routed timing of the sequencer
# ============================================================================
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import seq_reset

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "botquil_seq"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
RUN_FILES = ("config.mk", "botquil_seq.sdc", "make_tracks.tcl", "fastroute.tcl")
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECKS = {"max": "setup", "min": "hold"}
THREADS = 1

# OpenSTA reports a slack of 1e30 when nothing is timed
UNTIMED_NS = 1e9


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def parse_slacks(text):
    """Worst slack of each check and corner, {("setup", "slow"): ns, ...}.

    Each corner's report starts with a line 'corner NAME' and holds OpenSTA's
    'worst slack max X' and 'worst slack min X' once each."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        header = re.fullmatch(r"corner\s+(\w+)", line)
        if header:
            corner = header.group(1)
            if any(key[1] == corner for key in slacks):
                raise FlowError(f"corner {corner} is reported twice")
            continue
        figure = re.fullmatch(r"worst slack\s+(max|min)\s+(\S+)", line)
        if not figure:
            continue
        if corner is None:
            raise FlowError(f"slack before any corner: {line}")
        try:
            value = float(figure.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack: {line}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowError(f"no timed path at corner {corner}: {line}")
        key = (CHECKS[figure.group(1)], corner)
        if key in slacks:
            raise FlowError(f"{key[0]} slack at corner {corner} is reported twice")
        slacks[key] = value
    corners = {key[1] for key in slacks}
    if not corners:
        raise FlowError("no slack in the timing report")
    missing = [f"{check} at {name}" for name in sorted(corners) for check in CHECKS.values()
               if (check, name) not in slacks]
    if missing:
        raise FlowError("slack missing: " + ", ".join(missing))
    return slacks


def worst_slacks(slacks, corners):
    """Worst setup and hold slack over the given corners, every one required."""
    worst = {}
    for check in CHECKS.values():
        missing = [corner for corner in corners if (check, corner) not in slacks]
        if missing:
            raise FlowError(f"no {check} slack at " + ", ".join(missing))
        worst[check] = min(slacks[(check, corner)] for corner in corners)
    return worst["setup"], worst["hold"]


def count_violations(report, log):
    """Router violations: entries of the DRC report, checked against the log.

    The detailed router writes its report even when it is empty, and logs
    'Number of violations = N' after each iteration. The last count in the
    log must equal the entries of the report."""
    if report is None:
        raise FlowError("the detailed-route report is missing")
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    stray = [line for line in report.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|comment:|bbox\s*=)", line)]
    if stray:
        raise FlowError(f"unreadable line in the detailed-route report: {stray[0].strip()}")
    boxes = len(re.findall(r"^\s*bbox\s*=", report, re.MULTILINE))
    if boxes != entries:
        raise FlowError(f"the detailed-route report has {entries} violations but {boxes} boxes")
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log or "")
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the detailed-route log counts {counts[-1]} violations, its report {entries}")
    return entries


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}:\n"
                        + "\n".join(tail))


def required(path, what):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} is missing: {path}")
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_flow(work):
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")

    # Fresh work folder with run-time copies
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    for name in RUN_FILES:
        shutil.copy(ROOT / "flow" / name, work / name)

    # Stock flow, through the final report
    # make runs in the work folder, so that nothing is written under FLOW_HOME.
    env = dict(os.environ, BOTQUIL_ROOT=str(ROOT), NUM_CORES=str(THREADS))
    run(["make", "-f", str(flow_home / "Makefile"),
         f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={work / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "finish"],
        work / "flow.log", env, work)

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    netlist = required(results / "6_final.v", "the final netlist")
    spef = required(results / "6_final.spef", "the extracted parasitics")

    # Router violations
    drc = reports / "5_route_drc.rpt"
    route_log = required(logs / "5_2_route.log", "the detailed-route log")
    violations = count_violations(drc.read_text() if drc.is_file() else None, route_log.read_text())

    # Routed timing, one corner a session
    liberty_dir = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    text = ""
    for corner, liberty in LIBERTY.items():
        sta_env = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=str(required(liberty_dir / liberty, "Liberty")),
                       STA_NETLIST=str(netlist), STA_SDC=str(work / "botquil_seq.sdc"), STA_SPEF=str(spef))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(STA_SCRIPT)],
            log, sta_env, work)
        text += log.read_text()
    slacks = parse_slacks(text)
    setup, hold = worst_slacks(slacks, list(LIBERTY))
    return {"slacks": slacks, "setup": setup, "hold": hold, "violations": violations, "netlist": netlist}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        figures = run_flow(work)
        cells = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
        models = [required(cells / name, "standard-cell model") for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
        gate_unknown = seq_reset.unknown_outputs([figures["netlist"], *models], work / "gate_reset", limit=300.0)
    except (FlowError, seq_reset.ResetTestError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    slacks = figures["slacks"]
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {figures['violations']}")
    for check in CHECKS.values():
        for corner in LIBERTY:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"gate_unknown_outputs = {gate_unknown}")
    print(f"gate-level netlist: {figures['netlist']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
