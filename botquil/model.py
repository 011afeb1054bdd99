# ============================================================================
# model.py  Block figures and runs of the loop model
# ============================================================================
"""Loop model bench at one corner and mismatch sample.

Runs the channel's analog blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
in two decks that place them first and in the channel's own order (model_dc
and model_sc), so that every block figure of a seed comes from one chip,
writes the figures as the model's parameter file, and runs the sequencer with
the real-number loop model in Icarus.

The block figures are kept under build/model_cache, keyed by the text of the
header, the netlist, both decks and the bench's own code, so that the loop
benches at one corner and seed take them from the first bench that ran the
decks instead of running them again.

    python3 -m botquil.model
"""
import fcntl
import hashlib
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, icarus, ngspice

ROOT = bench.ROOT
CACHE = ROOT / "build/model_cache"
SOURCES = [ROOT / "rtl/botquil_seq.sv", ROOT / "model/botquil_loop_model.sv", ROOT / "model/botquil_model_tb.sv"]
PAIR_SECONDS = 4e-3
PHASE = 200e-6

SKEWS = (-1, 0, 1)
BITS = range(6)

# Runs of the model bench, in periods from reset
SETTLE_PERIODS = 40
DRIFT_PERIODS = 1000
STEP_LOW, STEP_HIGH, STEP_DOWN = 10, 63, 1
STEP_PERIOD = 31                 # first period at the new code
STEP_WINDOW = (7, 10)            # periods after the step that are judged
GAP_PERIOD = 31
OPEN_PERIODS = 10

# model_dc: probe ramp, VSET sweep and states of its transient, each read at its end
RAMP_BEFORE, RAMP_MIDDLE, RAMP_SLOPE = 39.9e-6, 55e-6, 50e-3 / 20e-6
SWEEP_READS = [140e-6 + 5e-6 * k - 0.1e-6 for k in range(25)]     # VSET from 1.2 down to -1.2 V
SWEEP_CENTRE = 12
STATES_START = 270e-6
STATE_TIME = 20e-6
STATE_CODES = [63, 63, 31, 15, 7, 3, 1, 0, 2, 10, 63]
CHECK_CODE = 10

# model_sc: cycle, reading times and the times Cf is in the loop around each step.
# The high reads follow the first period and a short period, the low reads a
# low period and a short period after the hold.
CYCLE = 20e-6
SC_FIRST, SC_SHORT, SC_HOLD = 34 * CYCLE, 9 * CYCLE, 300e-6
SC_LOW = SC_FIRST + SC_SHORT + SC_HOLD
SC_HIGH_READS = [25.5 * CYCLE] + [SC_FIRST + k * SC_SHORT + 0.5 * CYCLE for k in range(2)]
SC_LOW_READS = [SC_LOW + 5.5 * CYCLE, SC_LOW + 14.5 * CYCLE, SC_LOW + 23.5 * CYCLE]
SC_BEFORE_FLOAT = 4.5 * CYCLE    # read to FLOAT
SC_AFTER_FLOAT = 1.5 * CYCLE     # end of FLOAT to the next read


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

def check_log(log, name):
    """Refuse a run that fell back to a transient operating point."""
    ngspice.figures(log, [])
    if "Transient op started" in log or "stepping failed" in log:
        raise ngspice.SimulationError(f"{name}: the operating point failed")


def deck_body(name, **values):
    """A deck of benches/ for a command bench: no title line, $ROOT filled in."""
    body = bench.bench_body(ROOT / f"benches/{name}.sp").replace("$ROOT", str(ROOT))
    return bench.with_params(body, **values) if values else body


DC_COLUMNS = ["v(vmid)", "v(vrst)", "v(vctrl)", "v(sum)", "i(VEA)", "i(VP1)", "i(VP2)"]


def read_dc(path):
    """The model_dc transient, read at the ends of its states."""
    stop = STATES_START + len(STATE_CODES) * STATE_TIME
    data = ngspice.table(path, DC_COLUMNS, stop)

    def at(times):
        return {name: np.interp(times, data["time"], data[name]) for name in DC_COLUMNS}

    # Capacitance on C1 and C2 from the probe current while the probes rise.
    # The probe pushes the charging current out of its positive terminal.
    before, middle = at([RAMP_BEFORE]), at([RAMP_MIDDLE])
    capacitance = {f"c{k}": float(-(middle[f"i(VP{k})"][0] - before[f"i(VP{k})"][0]) / RAMP_SLOPE) for k in (1, 2)}

    reads = at([STATES_START + (k + 1) * STATE_TIME - 0.1e-6 for k in range(len(STATE_CODES))])
    states = {"vmid": reads["v(vmid)"], "v_reset": reads["v(vrst)"], "sink": -reads["i(VEA)"],
              "rep_1": reads["i(VP1)"], "rep_2": reads["i(VP2)"]}
    sweep = at(SWEEP_READS[::-1])
    return capacitance, states, sweep


def bit_figures(states):
    """Sink current and copy ratio of each bit, from codes that drop one bit at a time.

    The replica's 1:25 mirror does not add its bits exactly at low codes, so
    each bit is taken as the step between two codes that differ in it alone."""
    index = {code: k for k, code in reversed(list(enumerate(STATE_CODES[:8])))}
    chain = [63, 31, 15, 7, 3, 1, 0]
    figures = {}
    for bit, (upper, lower) in zip(reversed(BITS), zip(chain, chain[1:])):
        sink = states["sink"][index[upper]] - states["sink"][index[lower]]
        copy = states["rep_1"][index[upper]] - states["rep_1"][index[lower]]
        if sink <= 0 or copy <= 0:
            raise ngspice.SimulationError(f"bit {bit} adds no current (sink {sink:.3g} A, replica {copy:.3g} A)")
        figures[f"i_bit{bit}"] = float(sink)
        figures[f"r_bit{bit}"] = float(sink / copy)
    return figures


def correction_table(sweep, i_dac, rep_dac):
    """The correction characteristic with the amplifier driving VCTRL.

    Points where the amplifier no longer follows its set voltage repeat v and
    are dropped, so the table ends at the amplifier's swing."""
    v = sweep["v(vctrl)"] - sweep["v(vmid)"]
    keep = [0]
    for k in range(1, len(v)):
        if v[k] > v[keep[-1]] + 1e-3:
            keep.append(k)
    table = {"v": v[keep], "i": -sweep["i(VEA)"][keep] - i_dac, "rep": sweep["i(VP2)"][keep] - rep_dac}
    if len(table["v"]) < 5 or table["v"][0] > -0.3 or table["v"][-1] < 0.3:
        raise ngspice.SimulationError("the amplifier does not drive VCTRL over the correction's range")

    # gain and offset from the points at VSET -0.1, 0 and +0.1 V
    centre = SWEEP_CENTRE
    error = sweep["v(sum)"] - sweep["v(vmid)"]
    gain = -(v[centre + 1] - v[centre - 1]) / (error[centre + 1] - error[centre - 1])
    if not gain > 0:
        raise ngspice.SimulationError(f"the amplifier's gain is {gain:.3g}")
    amplifier = {"a0": float(gain), "a0_db": float(20 * np.log10(gain)),
                 "vos_mv": float((error[centre] + v[centre] / gain) * 1e3)}
    return table, amplifier


def slope_at_zero(v, values, half=0.1):
    """Centred difference over v = -half and +half."""
    return float((np.interp(half, v, values) - np.interp(-half, v, values)) / (2 * half))


def sc_figures(path):
    """a, e, its slope with the integrators' level, rho and the droop from model_sc.

    The solution of -v(k+1) = rho v(k) + rho a d(k) + rho e' over two steps at
    the level of code 63 and two at a low level, with one e' for each level.
    The droop is taken from the hold between them, and e' holds it for the
    time Cf is in the loop around each step, which the model adds itself."""
    columns = ["v(vctrl)", "v(vmid)", "v(v1)", "v(v2)"]
    data = ngspice.table(path, columns, SC_LOW_READS[-1] + 100e-6)
    time = data["time"]
    state = data["v(vctrl)"] - data["v(vmid)"]
    rows, targets, levels = [], [], []
    for group, reads in enumerate((SC_HIGH_READS, SC_LOW_READS)):
        v = np.interp(reads, time, state)
        d = np.interp(reads, time, data["v(v1)"] - data["v(v2)"])
        mean = np.interp(reads, time, 0.5 * (data["v(v1)"] + data["v(v2)"]))
        for k in range(len(reads) - 1):
            rows.append([v[k], d[k], 1.0 - group, float(group)])
            targets.append(-v[k + 1])
        levels.append(float(np.mean(mean[:-1])))
    try:
        solution = np.linalg.solve(np.array(rows), np.array(targets))
    except np.linalg.LinAlgError:
        raise ngspice.SimulationError("model_sc's steps do not fix a, rho and e") from None
    rho, a = solution[0], solution[1] / solution[0]

    hold = (time > SC_HIGH_READS[-1] + CYCLE) & (time < SC_LOW)
    if np.count_nonzero(hold) < 10:
        raise ngspice.SimulationError("model_sc holds too few points between its two levels")
    droop = float(np.polyfit(time[hold], state[hold], 1)[0])
    high, low = (fit / rho - droop * SC_BEFORE_FLOAT + droop * SC_AFTER_FLOAT / rho for fit in solution[2:])
    if abs(levels[0] - levels[1]) < 0.5:
        raise ngspice.SimulationError(f"model_sc's two levels lie {levels[0] - levels[1]:.3g} V apart")
    return {"scint_a": float(a), "scint_e_mv": float(high * 1e3), "scint_rho": float(rho), "droop": droop,
            "scint_e_slope": float((low - high) / (levels[1] - levels[0])), "scint_e_level": levels[0],
            "scint_e_low_mv": float(low * 1e3), "scint_low_level": levels[1],
            "sc_d_mv": float(rows[0][1] * 1e3)}


def block_figures(setting):
    """Every figure of the model's parameter file, from the channel's own netlist."""
    log = bench.run_deck(setting, "model_dc", "model dc", deck_body("model_dc"), 10)
    check_log(log, "model_dc")
    figures, states, sweep = read_dc(setting.folder / "model_dc.txt")
    figures |= bit_figures(states)
    figures["vmid"] = float(states["vmid"][0])
    figures["v_reset"] = float(states["v_reset"][0])
    figures["i_dac"] = float(states["sink"][0])
    figures["r_dac"] = float(states["sink"][0] / states["rep_1"][0])
    figures["i_fix"] = float(states["sink"][1] - states["sink"][0])
    figures["rep_fix"] = float(states["rep_1"][1] - states["rep_1"][0])
    figures["v_int"] = figures["v_reset"] + float(states["rep_1"][1]) * PHASE / figures["c1"]
    check = STATE_CODES.index(CHECK_CODE)
    figures["r_code10"] = float(states["sink"][check] / states["rep_1"][check])
    bits = [bit for bit in BITS if CHECK_CODE >> bit & 1]
    figures["r_code10_model"] = (sum(figures[f"i_bit{bit}"] for bit in bits)
                                 / sum(figures[f"i_bit{bit}"] / figures[f"r_bit{bit}"] for bit in bits))

    table, amplifier = correction_table(sweep, figures["i_dac"], float(states["rep_2"][-1]))
    figures |= amplifier
    figures["g"] = slope_at_zero(table["v"], table["i"])
    rep_slope = slope_at_zero(table["v"], table["rep"])
    if rep_slope == 0:
        raise ngspice.SimulationError("the replica's correction copy does not follow VCTRL")
    figures["r_cor"] = figures["g"] / rep_slope
    figures["i_var0"] = float(np.interp(0.0, table["v"], table["i"]))

    log = bench.run_deck(setting, "model_sc", "model sc", deck_body("model_sc"), 15)
    check_log(log, "model_sc")
    figures |= sc_figures(setting.folder / "model_sc.txt")
    figures["loop_gain"] = loop_gain(figures)
    return figures, table


def loop_gain(figures):
    """L = a g T / (r_cor C2), the share of a state error removed each period."""
    return figures["scint_a"] * figures["g"] * PHASE / (figures["r_cor"] * figures["c2"])


def write_parameters(figures, table, path):
    """The model's parameter file: one figure a line, SI units."""
    values = {**{f"i_bit{bit}": figures[f"i_bit{bit}"] for bit in BITS},
              **{f"r_bit{bit}": figures[f"r_bit{bit}"] for bit in BITS},
              "i_fix": figures["i_fix"], "rep_fix": figures["rep_fix"], "c1": figures["c1"], "c2": figures["c2"],
              "v_reset": figures["v_reset"], "a": figures["scint_a"], "e": figures["scint_e_mv"] * 1e-3,
              "rho": figures["scint_rho"], "a0": figures["a0"], "vos": figures["vos_mv"] * 1e-3,
              "droop": figures["droop"], "e_slope": figures["scint_e_slope"],
              "e_level": figures["scint_e_level"]}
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

def block_key(setting):
    """A hash of everything that fixes the block figures.

    Blank and comment lines and the loop benches' skew, which neither deck
    reads, are left out, so the loop benches share the model bench's figures."""
    parts = []
    for path in (setting.header, setting.netlist):
        parts += [line for line in Path(path).read_text().splitlines()
                  if line.strip() and not line.startswith("*") and not re.match(r"\.param\s+skew\s*=", line)]
    for name in ("model_dc", "model_sc"):
        body = deck_body(name)
        if "skew" in body:
            raise ngspice.SimulationError(f"{name} reads the skew, so its figures can't be shared")
        parts.append(body)
    for source in (Path(__file__), Path(bench.__file__), Path(ngspice.__file__)):
        parts.append(source.read_text())
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:24]


def shared_block_figures(setting):
    """Block figures from the cache, or from the decks run here and then kept.

    A lock on the entry makes a second bench wait for the first one's decks."""
    entry = CACHE / block_key(setting)
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        saved = entry / "figures.json"
        if saved.exists():
            data = json.loads(saved.read_text())
            print(f"block figures from {entry}, whose decks ran in {data['folder']}")
            return data["figures"], {name: np.array(values) for name, values in data["table"].items()}
        figures, table = block_figures(setting)
        data = {"folder": str(setting.folder), "figures": figures,
                "table": {name: [float(value) for value in values] for name, values in table.items()}}
        partial = entry / "figures.json.partial"
        partial.write_text(json.dumps(data))
        partial.rename(saved)
        return figures, table


def prepare(setting):
    """Block figures, parameter file and compiled model in the work folder."""
    figures, table = shared_block_figures(setting)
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

    # first pair at the new code, up from 10 and down to 1
    firsts = []
    for low, high in ((STEP_LOW, STEP_HIGH), (STEP_HIGH, STEP_DOWN)):
        for skew in (-1, 1):
            records = model.run(f"first_{low}_{high}_{skew:+d}", periods=STEP_PERIOD + 2, code=low,
                                step_period=STEP_PERIOD, step_code=high, skew=skew)
            firsts.append(pair_residuals(records)[STEP_PERIOD])
    result["step_first_na"] = abs(worst(firsts)) * 1e9
    result["step_first_signed_na"] = worst(firsts) * 1e9

    opens = [settled_residual(model.run(f"open_{skew:+d}", periods=OPEN_PERIODS, skew=skew, loop_en=0))
             for skew in SKEWS]
    result["open_residual_na"] = abs(worst(opens)) * 1e9

    # the first pair after the gap holds the first two pulses after it
    gaps, settled = [], []
    for skew in (-1, 1):
        records = model.run(f"gap_{skew:+d}", periods=GAP_PERIOD + 3, skew=skew, gap_period=GAP_PERIOD)
        gaps.append(pair_residuals(records)[GAP_PERIOD + 1])
        settled.append(pair_residuals(records)[GAP_PERIOD - 2])
    result["gap_residual_na"] = abs(worst(gaps)) * 1e9
    result["gap_shift_na"] = max(abs(gap - before) for gap, before in zip(gaps, settled)) * 1e9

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
        "corr_v_low": table["v"][0], "corr_v_high": table["v"][-1],
        "r_dac": figures["r_dac"], "r_cor": figures["r_cor"],
        **{f"r_bit{bit}": figures[f"r_bit{bit}"] for bit in BITS},
        "r_code10": figures["r_code10"], "r_code10_model": figures["r_code10_model"],
        "copy_offset_na": (figures["rep_fix"] - float(np.interp(0.0, table["v"], table["rep"]))) * 1e9,
        "c1_pf": figures["c1"] * 1e12,
        "c2_pf": figures["c2"] * 1e12, "c_mismatch_pct": (figures["c2"] / figures["c1"] - 1) * 100,
        "v_int": figures["v_int"], "sc_d_mv": figures["sc_d_mv"],
        "a": figures["scint_a"], "e_mv": figures["scint_e_mv"], "rho": figures["scint_rho"],
        "e_level": figures["scint_e_level"], "e_low_mv": figures["scint_e_low_mv"],
        "e_low_level": figures["scint_low_level"], "e_slope_mv_per_v": figures["scint_e_slope"] * 1e3,
        "droop_mv_per_s": figures["droop"] * 1e3,
        "a0_db": figures["a0_db"], "vos_mv": figures["vos_mv"], "loop_gain": figures["loop_gain"],
        "corr_a_ua": float(np.interp(state_a, table["v"], table["i"])) * 1e6,
        "corr_b_ua": float(np.interp(state_b, table["v"], table["i"])) * 1e6,
    }
    for name, value in {**parameters, **result}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
