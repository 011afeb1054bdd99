# ============================================================================
# loop.py  Whole-channel loop bench
# ============================================================================
"""Loop bench of the channel at one corner and skew.

Runs the block benches and the loop model with their figures, starts the
whole channel from the model's settled state, and measures four periods.
Works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as a signoff
command bench, or in any folder given the same variables.

    python3 -m botquil.loop [--open-loop] [--offset-mv 200] [--step] [--rs 10] [--pad-pf 10] [--blocks-only]
"""
import argparse
import fnmatch
import os
import resource
import shutil
import sys

import numpy as np
from scipy.integrate import trapezoid

from . import bench, clock, model, ngspice, residual, stress
from .bench import ROOT, run_deck

PERIODS = 4
RESET_RELEASE = 15e-6
CLOCK_START = 20e-6

# Reset shorts Cf until the first delivered pulse, so the start state would
# not survive it in the channel. The sequencer is reset and runs two dark
# periods with VDDL at 0.3 V, under the supply sense's threshold, which holds
# every level shifter off. At 0 V the shifters' input inverters float and
# Newton finds no operating point. Two dark periods leave the lead and
# CF_SWAP where reset put them, so no reversal waits for VDDL, which comes up
# in the idle half of the second. A dark SC step was tried, but the sampled
# integrators, floating since t = 0, moved the state by up to 44 mV.
SYNC_CYCLES = 2                  # edges that the reset synchronizer takes
DARK_CYCLES = 200                # two periods at the default setting
VDDL_UP_CYCLE = 150              # of the dark periods, idle
STATE_CYCLE = 2                  # where the model's start state is set, HOLD_CLR's release
PRE_EDGES = [CLOCK_START + k * clock.CYCLE for k in range(SYNC_CYCLES + DARK_CYCLES)]
FIRST_EDGE = CLOCK_START + (SYNC_CYCLES + DARK_CYCLES) * clock.CYCLE
VDDL_UP = PRE_EDGES[SYNC_CYCLES + VDDL_UP_CYCLE] + 5e-6
VDDL_RAMP = 1e-6
VDDL_DARK = 0.3
HANDOVER_FLOOR = 20e-3
MAX_STEP = 2e-6
RS = 5e3
STEP_FROM, STEP_TO, STEP_PERIOD = 10, 63, 2
TERMINAL_START = 1.2

# Bond pad and lead on each terminal, pF. Without them the terminal holds only
# junction capacitance, and the time step collapses where a phase ends.
PAD_PF = 10.0
SOLVER_OPTIONS = ".options method=gear gmin=1e-15 klu reltol=5e-4"


BLOCK_FIGURES = ["vmid", "i_dac", "i_fix", "i_var0", "g", "r_dac", "r_cor", "c1", "c2", "v_int", "v_reset",
                 "scint_a", "scint_e_mv", "scint_e_slope", "scint_rho", "a0_db", "vos_mv", "loop_gain"]
COLUMNS = ["i(vmeb)", "v(xdut.vctrl)", "v(xdut.vmid)", "i(vddh)", "i(vddl)", "v(ea_pad)", "v(eb_pad)",
           "v(xdut.v1)", "v(xdut.v2)", "i(vpdda)", "i(vpddb)", "i(vpssa)", "i(vpssb)"]


# The channel's ports as the loop deck connects them
CHANNEL_PORTS = ["vddh", "vddl", "0", "iref", "ea", "eb", "on0", "on1", "on2", "on3", "on4", "on5", "fix", "var",
                 "hi_a", "hi_b", "lo_a", "lo_b", "rep_1", "rep_2", "int_rst", "sample", "step", "float", "swap", "clr"]

# Devices of channel_device_stress: the bridge and the sink's output cascodes
STRESS_SCOPE = ["xdut.xbridge.*", "xdut.xcas.xmc*", "xdut.xcsink.xmc"]


def stress_devices(setting):
    """Drain, gate, source and bulk of every device in STRESS_SCOPE, from the netlists simulated."""
    netlists = [setting.netlist, ROOT / "spice/botquil.spice"]
    ports = stress.read_subcircuits(netlists)[0]["botquil"]["ports"]
    if len(ports) != len(CHANNEL_PORTS):
        raise ValueError(f"botquil has {len(ports)} ports, the loop deck connects {len(CHANNEL_PORTS)}")
    every = stress.mos_devices(netlists, "botquil", "xdut", dict(zip(ports, CHANNEL_PORTS)))
    chosen = {name: nodes for name, nodes in every.items()
              if any(fnmatch.fnmatch(name, pattern) for pattern in STRESS_SCOPE)}
    for pattern in STRESS_SCOPE:
        if not any(fnmatch.fnmatch(name, pattern) for name in chosen):
            raise ValueError(f"no device of the channel matches {pattern}")
    return chosen


def stage_cosim(setting):
    """Copy the sequencer library and its drive subcircuit into the run folder.

    ngspice lowercases the paths in sim_args, so the library is named there
    without a path."""
    library = ROOT / "build/cosim/botquil_seq.vvp"
    if not library.exists():
        raise ngspice.SimulationError("build/cosim/botquil_seq.vvp is not built (make cosim)")
    shutil.copyfile(library, setting.folder / "botquil_seq.vvp")
    drive = (ROOT / "spice/botquil_seq_drive.spice").read_text()
    if "$ROOT/build/cosim/botquil_seq.vvp" not in drive:
        raise ngspice.SimulationError("the drive subcircuit does not name build/cosim/botquil_seq.vvp")
    (setting.folder / "seq_drive.spice").write_text(drive.replace("$ROOT/build/cosim/botquil_seq.vvp", "botquil_seq.vvp"))


def dark_start(figures, start):
    """The held state at t = 0 that droops to start by the first lit period."""
    return start - figures["droop"] * (FIRST_EDGE + STATE_CYCLE * clock.CYCLE)


def code_sources(setting, code, step_code=None, step_at=None):
    """CODE[5:0] from one source a bit, stepped at step_at when a step is asked."""
    high = setting.vddl
    lines = []
    for bit in range(6):
        before = high if code >> bit & 1 else 0.0
        if step_code is None:
            lines.append(f"VCODE{bit} code{bit} 0 {before:.4g}")
            continue
        after = high if step_code >> bit & 1 else 0.0
        lines.append(f"VCODE{bit} code{bit} 0 pwl(0 {before:.4g} {step_at:.9g} {before:.4g} "
                     f"{step_at + clock.EDGE:.9g} {after:.4g})")
    return lines


def channel_body(setting, edges, figures, start, loop_enable, columns, rs=RS, pad_pf=PAD_PF, code=63, step=None):
    """The whole channel with its sequencer, clock, pads, electrode and start state.

    step is (code, time) for a code change inside the run."""
    stop = edges[PERIODS * clock.PERIOD_CYCLES] + 5e-6
    vmid, reset = figures["vmid"], figures["v_reset"]
    (setting.folder / "clock.txt").write_text(clock.event_file(PRE_EDGES + edges))
    breakpoints = "0 0 " + " ".join(f"{time:.12e} 0" for time, _ in clock.events(PRE_EDGES + edges)[1:])
    vddl = "{vddl}"
    pdk = os.environ["PDK_ROOT"]
    step_code, step_at = step if step else (None, None)
    lines = [
        f".include {ROOT / 'spice/botquil.spice'}",
        ".include seq_drive.spice",
        f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi",
        "",
        "* supplies and reference",
        "VDDH   vddh 0  {vdd}",
        f"VDDL   vddl 0  pwl(0 {VDDL_DARK} {VDDL_UP:.9g} {VDDL_DARK} {VDDL_UP + VDDL_RAMP:.9g} {{vddl}})",
        "IREF   vddh iref  2u",
        "RIREF  vddh iref  100meg",
        "",
        "* The channel comes first, because mismatch is drawn in netlist order and",
        "* the model's block benches hold it first too, so that one seed is one chip.",
        "XDUT   vddh vddl 0 iref ea eb on0 on1 on2 on3 on4 on5 fix var hi_a hi_b",
        "+ lo_a lo_b rep_1 rep_2 int_rst sample step float swap clr botquil",
        "",
        "* Electrode pads. The core reaches each pad's padres, behind the secondary",
        "* protection, and the electrode lead the pad itself. Each pad's rails pass",
        "* an ammeter, so the charge that leaves a terminal through its clamps and",
        "* diodes is measured. The pad's resistors have their bodies on sub!, which",
        "* the pad library does not make global.",
        ".global sub!",
        "VSUB   sub! 0  0",
        "XPADA  0 vddl pad_ss_a pad_dd_a ea_pad ea sg13g2_IOPadAnalog",
        "XPADB  0 vddl pad_ss_b pad_dd_b eb_pad eb sg13g2_IOPadAnalog",
        "VPDDA  vddh pad_dd_a  0",
        "VPDDB  vddh pad_dd_b  0",
        "VPSSA  pad_ss_a 0  0",
        "VPSSB  pad_ss_b 0  0",
        "",
        "* sequencer and clock",
        "* A flat source with a corner at each clock event makes ngspice land a",
        "* time point on every event, so that no rejected step sends the",
        "* co-simulated sequencer back in time.",
        f"VBRK   brk 0 pwl({breakpoints})",
        "RBRK   brk 0 1k",
        "ACLK   [clk] clock_events",
        ".model clock_events d_source(input_file=\"clock.txt\")",
        f"VRSTN  rstn_src 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + clock.EDGE:.6g} {vddl})",
        "RRSTN  rstn_src rst_n 1k",
        *code_sources(setting, code, step_code, step_at),
        f"VSTIM  stim_en 0 {vddl}",
        f"VLOOP  loop_en 0 {vddl if loop_enable else 0}",
        "VLEAD  lead 0 0",
        "XSEQ   vddl 0 clk rst_n code0 code1 code2 code3 code4 code5 stim_en loop_en lead",
        "+ on0 on1 on2 on3 on4 on5 fix var hi_a hi_b lo_a lo_b rep_1 rep_2",
        "+ int_rst sample step float swap clr botquil_seq_drive",
        "",
        "* electrode, Rs in series with Cw parallel to Rw",
        "VMEB   eb_pad eb_tissue 0",
        f"RS     eb_tissue e_mid {rs:.6g}",
        "CW     e_mid ea_pad 100n",
        "RW     e_mid ea_pad 1meg",
        *([f"CPA    ea_pad 0 {pad_pf:.6g}p", f"CPB    eb_pad 0 {pad_pf:.6g}p"] if pad_pf > 0 else []),
        "",
        "* start state: the held correction of a cathodic-first period, less the",
        "* droop of the dark periods, Cs discharged and the integrators at their",
        "* reset level, as every period after the first leaves them",
        f".ic v(xdut.vctrl)={vmid + dark_start(figures, start):.6f} v(xdut.sum)={vmid:.6f}",
        f".ic v(xdut.xscint.plata)={vmid:.6f} v(xdut.xscint.platb)={vmid:.6f}",
        f".ic v(xdut.v1)={reset:.6f} v(xdut.v2)={reset:.6f}",
        "",
        "* The open bridge and the pads' diodes alone hold the electrode's common",
        "* level, and Newton finds no operating point from zero with the pads in.",
        "* The terminals start at 1.2 V, where the open bridge's leakage holds them",
        "* without pads, and float from there.",
        f".ic v(ea)={TERMINAL_START} v(eb)={TERMINAL_START} v(ea_pad)={TERMINAL_START} v(eb_pad)={TERMINAL_START}",
        "",
        "* The idle cycles carry no analog edge, so the largest step is 2 us. At",
        "* reltol 1e-3 the step stopped as CF_FLOAT rose, with SINK and Cf floating",
        "* on junctions.",
        SOLVER_OPTIONS,
        f".tran 0.1u {stop:.9g} 0 {MAX_STEP:.6g}",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 0 1u 0",
        "save " + " ".join(columns),
        "run",
        "rusage totiter accept",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata channel.txt " + " ".join(columns),
        "echo botquil_run_complete",
        ".endc",
    ]
    return "\n".join(lines), stop


def sample(data, name, at):
    return float(np.interp(at, data["time"], data[name]))


def pad_charges(data, starts):
    """Charge that leaves each terminal through its pad's rails over the last pair, C.

    A pad's current into iovss, less its current out of VDDH into iovdd, is
    what its clamps and diodes take from the terminal; leakage from rail to
    rail cancels in it."""
    charges = {}
    for side in ("a", "b"):
        current = data[f"i(vpss{side})"] - data[f"i(vpdd{side})"]
        charges[side] = residual.charge_between(data["time"], current, starts[-3], starts[-1])
    return charges


def pad_figures(data, starts):
    charges = pad_charges(data, starts)
    return {"pad_a_pc": charges["a"] * 1e12, "pad_b_pc": charges["b"] * 1e12,
            "pad_charge_pc": (abs(charges["a"]) + abs(charges["b"])) * 1e12}


def device_stress(data, devices):
    """Largest device voltage, printed with its device and terminal pair."""
    volts, device, pair = stress.largest_device_voltage(data, devices)
    print(f"largest device voltage across {device}, {pair[0]} above {pair[1]}")
    return volts


def measure(data, edges, prediction, start, devices):
    """Figures of the channel run against the model's run from the same start."""
    starts = [edges[k * clock.PERIOD_CYCLES] for k in range(PERIODS + 1)]
    figures = residual.loop_figures(data["time"], data["i(vmeb)"], starts)
    figures |= pad_figures(data, starts)
    first, second = prediction["pair"]
    predicted = prediction["states"]
    state = [sample(data, "v(xdut.vctrl)", t - 1e-6) - sample(data, "v(xdut.vmid)", t - 1e-6) for t in starts[1:]]
    figures["handover_mv"] = abs(state[0] - predicted[0]) * 1e3
    figures["model_residual_na"] = abs(prediction["residual"]) * 1e9
    figures["model_residual_signed_na"] = prediction["residual"] * 1e9
    figures["agreement_na"] = abs(figures["residual_signed_na"] - prediction["residual"] * 1e9)
    window = (data["time"] >= starts[1]) & (data["time"] <= starts[-1])
    span = starts[-1] - starts[1]
    # IREF runs from VDDH, so the 2 uA reference is already in VDDH's current
    supply = -(trapezoid(data["i(vddh)"][window], data["time"][window])
               + trapezoid(data["i(vddl)"][window], data["time"][window])) / span
    stimulation = trapezoid(np.abs(data["i(vmeb)"][window]), data["time"][window]) / span
    figures["supply_ua"] = (supply - stimulation) * 1e6
    figures["terminal_max_v"] = float(max(data["v(ea)"].max(), data["v(eb)"].max()))
    figures["terminal_min_v"] = float(min(data["v(ea)"].min(), data["v(eb)"].min()))
    figures["device_max_v"] = device_stress(data, devices)
    figures["state_a_mv"] = first * 1e3
    figures["state_b_mv"] = second * 1e3
    if start != first:
        settled = [second, first, second]
        errors = [abs(s - t) for s, t in zip(state, settled)]
        figures["offset_track_mv"] = max(abs(s - p) for s, p in zip(state, predicted)) * 1e3
        # Each period's error against the one before, while that one is above
        # the handover limit. Below it the model's own accuracy is the floor.
        errors = [abs(start - first)] + errors
        figures["offset_shrink"] = max(later / earlier for earlier, later in zip(errors, errors[1:])
                                       if earlier > HANDOVER_FLOOR)
    return figures


def predict(loop_model, skew, offset, loop_enable):
    """The model's settled pair, its residual, and its states from the channel's start.

    The channel starts from A, or A plus an offset; the model runs from the
    same start for the same periods, so each period's state has a prediction."""
    if not loop_enable:
        records = loop_model.run("open", periods=model.OPEN_PERIODS, skew=skew, loop_en=0)
        return {"residual": model.settled_residual(records)}
    records = loop_model.run("settled", periods=model.SETTLE_PERIODS, skew=skew)
    first, second = model.settled_pair(records)
    start = first + offset
    run = loop_model.run("from_start", periods=PERIODS, skew=skew, start_mv=f"{start * 1e3:.9f}")
    return {"pair": (first, second), "residual": model.settled_residual(records), "start": start,
            "states": [record.state for record in run[1:PERIODS]]}


def predict_step(loop_model, skew):
    """The model from its settled state at the step's first code, stepped at period 2."""
    records = loop_model.run("step_settled", periods=model.SETTLE_PERIODS, skew=skew, code=STEP_FROM)
    first, _ = model.settled_pair(records)
    run = loop_model.run("step_from_start", periods=PERIODS, skew=skew, code=STEP_FROM, step_period=STEP_PERIOD,
                         step_code=STEP_TO, start_mv=f"{first * 1e3:.9f}")
    pairs = model.pair_residuals(run)
    return {"start": first, "pairs": [pairs[k] for k in sorted(pairs)],
            "states": [record.state for record in run[1:PERIODS]]}


def measure_step(data, edges, prediction):
    """Each pair of the stepped channel run against the model's pair."""
    starts = [edges[k * clock.PERIOD_CYCLES] for k in range(PERIODS + 1)]
    pairs = residual.pair_residuals(data["time"], data["i(vmeb)"], starts)
    if len(pairs) != len(prediction["pairs"]):
        raise ValueError(f"{len(pairs)} pairs on transistors, {len(prediction['pairs'])} in the model")
    figures = {}
    for number, (channel, predicted) in enumerate(zip(pairs, prediction["pairs"]), start=1):
        figures[f"step_pair{number}_na"] = channel * 1e9
        figures[f"step_model_pair{number}_na"] = predicted * 1e9
    figures["step_agreement_na"] = max(abs(c - p) for c, p in zip(pairs, prediction["pairs"])) * 1e9
    state = sample(data, "v(xdut.vctrl)", starts[1] - 1e-6) - sample(data, "v(xdut.vmid)", starts[1] - 1e-6)
    figures["handover_mv"] = abs(state - prediction["states"][0]) * 1e3
    figures["step_start_mv"] = prediction["start"] * 1e3
    return figures | pad_figures(data, starts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--open-loop", action="store_true", help="LOOP_EN low, correction held at 4 uA")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="start this far from the settled state")
    parser.add_argument("--rs", type=float, default=RS, help="electrode series resistance, Ohm")
    parser.add_argument("--pad-pf", type=float, default=PAD_PF, help="pad and lead capacitance on each terminal, pF")
    parser.add_argument("--blocks-only", action="store_true", help="block benches and loop gain, no channel run")
    parser.add_argument("--step", action="store_true",
                        help=f"start settled at code {STEP_FROM}, code {STEP_TO} from period {STEP_PERIOD}")
    options = parser.parse_args()
    try:
        setting = bench.Setting()
        figures, _, loop_model = model.prepare(setting)
        if options.blocks_only:
            for name in BLOCK_FIGURES:
                print(f"{name} = {figures[name]:.6g}")
            return 0
        edges = clock.rising_edges(FIRST_EDGE, PERIODS * clock.PERIOD_CYCLES, setting.skew, PERIODS)
        if options.step:
            prediction = predict_step(loop_model, setting.skew)
            # CODE is latched at a period's start, so it changes in the idle
            # half of the period before
            step = (STEP_TO, edges[(STEP_PERIOD - 2) * clock.PERIOD_CYCLES + clock.PERIOD_CYCLES // 2])
            code = STEP_FROM
        else:
            prediction = predict(loop_model, setting.skew, options.offset_mv * 1e-3, not options.open_loop)
            step, code = None, 63
        start = prediction.get("start", 0.0)
        devices = stress_devices(setting)
        columns = COLUMNS + [vector for vector in stress.vectors(devices) if vector not in COLUMNS]
        body, stop = channel_body(setting, edges, figures, start, not options.open_loop, columns, options.rs,
                                  options.pad_pf, code, step)
        stage_cosim(setting)
        cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            log = run_deck(setting, "channel", "whole channel, four periods", body, 40)
        except ngspice.SimulationError:
            # KLU's pivoting lost the operating point from one sample's start
            # state, where the default sparse solver finds it
            first = setting.folder / "channel.log"
            if "could not be simulated" not in first.read_text():
                raise
            first.rename(setting.folder / "channel_klu.log")
            print("channel: no operating point with KLU, run again with the default sparse solver")
            body = body.replace(SOLVER_OPTIONS, SOLVER_OPTIONS.replace(" klu", ""))
            log = run_deck(setting, "channel", "whole channel, four periods", body, 40)
        ngspice.figures(log, [])
        data = ngspice.table(setting.folder / "channel.txt", columns, stop)
        if options.open_loop:
            starts = [edges[k * clock.PERIOD_CYCLES] for k in range(PERIODS + 1)]
            result = residual.loop_figures(data["time"], data["i(vmeb)"], starts) | pad_figures(data, starts)
            result["device_max_v"] = device_stress(data, devices)
        elif options.step:
            result = measure_step(data, edges, prediction)
            result["device_max_v"] = device_stress(data, devices)
        else:
            result = measure(data, edges, prediction, start, devices)
        result["channel_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    except (ngspice.SimulationError, stress.NetlistError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    if options.open_loop:
        print(f"open_residual_na = {result['residual_na']:.4f}")
        print(f"open_residual_signed_na = {result['residual_signed_na']:.4f}")
        print(f"open_model_na = {prediction['residual'] * 1e9:.4f}")
        for name in ("pad_charge_pc", "pad_a_pc", "pad_b_pc", "device_max_v", "channel_cpu_s"):
            print(f"{name} = {result[name]:.6g}")
        return 0
    if options.step:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        return 0
    for name, value in {**{k: figures[k] for k in BLOCK_FIGURES}, **result}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
