# ============================================================================
# model.py  Block figures and runs of the loop model
# ============================================================================
"""Loop model bench at one corner and mismatch sample.

Runs the block benches through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes
their figures as the model's parameter file, and runs the sequencer with the
real-number loop model in Icarus.

    python3 -m botquil.model
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, clock, icarus, ngspice

ROOT = bench.ROOT
SOURCES = [ROOT / "rtl/botquil_seq.sv", ROOT / "model/botquil_loop_model.sv", ROOT / "model/botquil_model_tb.sv"]
PAIR_SECONDS = 4e-3
PHASE = 200e-6

BLOCK_FIGURES = ["vmid", "i_dac", "i_fix", "r_dac", "rep_fix", "c1", "c2", "v_reset", "v_int"]
SCINT_FIGURES = ["scint_a", "scint_e_mv", "scint_rho"]
AMP_FIGURES = ["a0", "a0_db", "vos_mv"]
SKEWS = (-1, 0, 1)

# Runs of the model bench, in periods from reset
SETTLE_PERIODS = 40
DRIFT_PERIODS = 1000
STEP_LOW, STEP_HIGH = 10, 63
STEP_PERIOD = 31                 # first period at code 63
STEP_WINDOW = (7, 10)            # periods after the step that are judged
GAP_PERIOD = 31
OPEN_PERIODS = 10


@dataclass
class Record:
    """The start of one period in a model run."""
    period: int
    time: float       # s
    charge: float     # C into the tissue at EB since reset
    state: float      # held correction for the period's second phase, V
    v_cw: float       # V across Cw


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

def correction_table(log):
    """Points of the correction characteristic from the block bench log."""
    count = int(ngspice.figures(log, ["corr_points"])["corr_points"])
    if count < 2:
        raise ngspice.SimulationError("the correction table has fewer than two points")
    names = [f"corr_{kind}_{k}" for k in range(count) for kind in ("v", "i", "rep")]
    found = ngspice.figures(log, names)
    table = {kind: np.array([found[f"corr_{kind}_{k}"] for k in range(count)]) for kind in ("v", "i", "rep")}
    if np.any(np.diff(table["v"]) <= 0):
        raise ngspice.SimulationError("the correction table's v does not rise")
    return table


def slope_at_zero(v, values, half=0.1):
    """Centred difference over v = -half and +half."""
    return float((np.interp(half, v, values) - np.interp(-half, v, values)) / (2 * half))


def block_figures(setting):
    """Every figure of the model's parameter file, from the block benches."""
    log = bench.run_deck(setting, "model_blocks", "model blocks", bench.bench_body(ROOT / "benches/model_blocks.sp"), 10)
    figures = ngspice.figures(log, BLOCK_FIGURES)
    table = correction_table(log)
    figures["g"] = slope_at_zero(table["v"], table["i"])
    rep_slope = slope_at_zero(table["v"], table["rep"])
    if rep_slope == 0:
        raise ngspice.SimulationError("the replica's correction copy does not follow VCTRL")
    figures["r_cor"] = figures["g"] / rep_slope
    figures["i_var0"] = float(np.interp(0.0, table["v"], table["i"]))

    # the SC integrator at the channel's VMID and integrator level, whole periods
    scint = bench.with_params(bench.bench_body(ROOT / "benches/scint_block.sp"),
                              cycles=clock.PERIOD_CYCLES, vmidv=figures["vmid"], vcm=figures["v_int"])
    log = bench.run_deck(setting, "scint_block", "scint block", scint, 15)
    figures |= ngspice.figures(log, SCINT_FIGURES)

    log = bench.run_deck(setting, "erramp_dc", "erramp dc", bench.bench_body(ROOT / "benches/erramp_dc.sp"), 5)
    figures |= ngspice.figures(log, AMP_FIGURES)
    figures["loop_gain"] = loop_gain(figures)
    return figures, table


def loop_gain(figures):
    """L = a g T / (r_cor C2), the share of a state error removed each period."""
    return figures["scint_a"] * figures["g"] * PHASE / (figures["r_cor"] * figures["c2"])


def write_parameters(figures, table, path):
    """The model's parameter file: one figure a line, SI units."""
    values = {"i_dac": figures["i_dac"], "i_fix": figures["i_fix"], "r_dac": figures["r_dac"],
              "rep_fix": figures["rep_fix"], "c1": figures["c1"], "c2": figures["c2"],
              "v_reset": figures["v_reset"], "a": figures["scint_a"], "e": figures["scint_e_mv"] * 1e-3,
              "rho": figures["scint_rho"], "a0": figures["a0"], "vos": figures["vos_mv"] * 1e-3}
    lines = [f"{name} {value:.9e}" for name, value in values.items()]
    lines.append(f"corr_points {len(table['v'])}")
    lines.append("corr_v " + " ".join(f"{value:.9e}" for value in table["v"]))
    lines.append("corr_i " + " ".join(f"{value:.9e}" for value in table["i"]))
    lines.append("corr_rep " + " ".join(f"{value:.9e}" for value in table["rep"]))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

class Model:
    """The sequencer and loop model compiled once in a work folder."""

    def __init__(self, folder, parameters):
        self.folder = Path(folder)
        self.parameters = Path(parameters)
        self.program = icarus.compile_bench(SOURCES, "botquil_model_tb", self.folder / "botquil_model.vvp")

    def run(self, name, **settings):
        """Period records of one run; settings become the testbench's plusargs."""
        arguments = [f"+model_params={self.parameters}"] + [f"+{key}={value}" for key, value in settings.items()]
        output = icarus.run_bench(self.program, self.folder / f"model_{name}.log", arguments)
        return parse_records(output, settings.get("periods", SETTLE_PERIODS))


def parse_records(text, periods):
    """Period lines of a model run that reached its end, periods + 1 of them."""
    if "model_run_complete" not in text:
        raise ngspice.SimulationError("model run has no end mark")
    records = []
    for line in text.splitlines():
        if not line.startswith("period "):
            continue
        words = line.split()
        if len(words) != 6:
            raise ngspice.SimulationError(f"unreadable period line: {line[:120]}")
        try:
            record = Record(int(words[1]), *(float(word) for word in words[2:]))
        except ValueError:
            raise ngspice.SimulationError(f"unreadable period line: {line[:120]}") from None
        if not all(np.isfinite([record.time, record.charge, record.state, record.v_cw])):
            raise ngspice.SimulationError(f"period {record.period} holds a value that is not finite")
        records.append(record)
    if [record.period for record in records] != list(range(1, periods + 2)):
        raise ngspice.SimulationError(f"model run holds {len(records)} period lines, not {periods + 1}")
    return records


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def pair_residuals(records):
    """Signed residual of each pair (k, k+1), A, keyed by k; cathodic positive."""
    return {records[k].period: (records[k + 2].charge - records[k].charge) / PAIR_SECONDS
            for k in range(len(records) - 2)}


def worst(values):
    return max(values, key=abs)


def settled_residual(records, pairs=4):
    """Worst signed residual over the last pairs of a run."""
    residuals = pair_residuals(records)
    return worst([residuals[k] for k in sorted(residuals)[-pairs:]])


def window_residual(records, first, last):
    """Worst signed residual over the pairs inside periods first to last."""
    residuals = pair_residuals(records)
    return worst([residuals[k] for k in range(first, last)])


def settled_pair(records):
    """(A, B): the state of the last cathodic-first (odd) period and of the one after it."""
    last_odd = max(record.period for record in records[:-1] if record.period % 2 == 1)
    states = {record.period: record.state for record in records}
    return states[last_odd], states[last_odd + 1]


def drift(records, last=2):
    """Largest Cw voltage at the start of the last periods, V."""
    return max(abs(record.v_cw) for record in records[-last:])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def prepare(setting):
    """Block figures, parameter file and compiled model in the work folder."""
    figures, table = block_figures(setting)
    parameters = setting.folder / "model_params.txt"
    write_parameters(figures, table, parameters)
    return figures, table, Model(setting.folder, parameters)


def bench_figures(model):
    """Every figure of the model bench."""
    result, states = {}, {}
    residual, drifts = {}, {}
    for skew in SKEWS:
        records = model.run(f"drift_{skew:+d}", periods=DRIFT_PERIODS, skew=skew)
        residual[skew] = settled_residual(records)
        drifts[skew] = drift(records)
        states[skew] = settled_pair(records)
    key = max(SKEWS, key=lambda skew: abs(residual[skew]))
    result["residual_na"] = abs(residual[key]) * 1e9
    result["residual_signed_na"] = residual[key] * 1e9
    for skew in SKEWS:
        result[f"residual_skew{skew:+d}_na".replace("+", "p").replace("-", "m")] = residual[skew] * 1e9
    result["drift_mv"] = max(drifts.values()) * 1e3

    steps = []
    for skew in SKEWS:
        records = model.run(f"step_{skew:+d}", periods=STEP_PERIOD + STEP_WINDOW[1], code=STEP_LOW,
                            step_period=STEP_PERIOD, step_code=STEP_HIGH, skew=skew)
        first, last = (STEP_PERIOD - 1 + number for number in STEP_WINDOW)
        steps.append(window_residual(records, first, last))
    result["step_residual_na"] = abs(worst(steps)) * 1e9

    opens = [settled_residual(model.run(f"open_{skew:+d}", periods=OPEN_PERIODS, skew=skew, loop_en=0))
             for skew in SKEWS]
    result["open_residual_na"] = abs(worst(opens)) * 1e9

    gaps = []
    for skew in (-1, 1):
        records = model.run(f"gap_{skew:+d}", periods=GAP_PERIOD + 3, skew=skew, gap_period=GAP_PERIOD)
        gaps.append(pair_residuals(records)[GAP_PERIOD + 1])
    result["gap_residual_na"] = abs(worst(gaps)) * 1e9

    result["state_a_mv"], result["state_b_mv"] = (value * 1e3 for value in states[key])
    return result, states


def main():
    try:
        setting = bench.Setting()
        figures, table, model = prepare(setting)
        result, states = bench_figures(model)
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # parameters, then the settled correction of the worst skew
    state_a, state_b = (value * 1e-3 for value in (result["state_a_mv"], result["state_b_mv"]))
    parameters = {
        "i_dac_ua": figures["i_dac"] * 1e6, "i_fix_ua": figures["i_fix"] * 1e6, "g_ua_per_v": figures["g"] * 1e6,
        "corr_low_ua": table["i"][0] * 1e6, "corr_high_ua": table["i"][-1] * 1e6,
        "r_dac": figures["r_dac"], "r_cor": figures["r_cor"],
        "copy_offset_na": (figures["rep_fix"] - float(np.interp(0.0, table["v"], table["rep"]))) * 1e9,
        "c1_pf": figures["c1"] * 1e12,
        "c2_pf": figures["c2"] * 1e12, "c_mismatch_pct": (figures["c2"] / figures["c1"] - 1) * 100,
        "a": figures["scint_a"], "e_mv": figures["scint_e_mv"], "rho": figures["scint_rho"],
        "a0_db": figures["a0_db"], "vos_mv": figures["vos_mv"], "loop_gain": figures["loop_gain"],
        "corr_a_ua": float(np.interp(state_a, table["v"], table["i"])) * 1e6,
        "corr_b_ua": float(np.interp(state_b, table["v"], table["i"])) * 1e6,
    }
    for name, value in {**parameters, **result}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
