#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet curves from the sign-off run folders
# ============================================================================
"""Draw the datasheet's curves from the run folders of one sign-off run.

    python3 tools/plots.py [ROOT] [--out DIR] [--only NAME ...]
                           [--loop DIR] [--loop-offset DIR] [--integ-pm DIR]
                           [--dac-lin GLOB] [--values FILE]

ROOT is the folder of `signoff run signoff/botquil.toml` (default
build/signoff/botquil). The run folders below it are read as follows, and each
option replaces one of them. The skew in a folder name may also be spelled 1
or +1.

    electrode_current     spec/loop/typical_skew_1.0/channel.txt
    correction_settling   spec/loop_offset/typical_skew_1.0/channel.txt,
                          model_from_start.log and command.log.cmd
    residual_seeds        spec/values.csv, rows model_residual_mismatch
    dac_inl_dnl           spec/dac_lin/typical_sample_*/dac_inl.txt and
                          dac_dnl.txt
    amplifier_loop_gain   spec/integ_pm/typical/loop_gain_0.txt to _2.txt

The limit lines are taken from signoff/botquil.limits.toml. Every input is
read before any PNG is written, and a missing or malformed file stops the
script with exit status 1.
"""
import argparse
import csv
import glob
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from botquil import clock, loop  # noqa: E402

LIMITS = ROOT / "signoff/botquil.limits.toml"
SIZE = (6.4, 4.0)
DPI = 100
SKEW = 1
AMPLIFIER_CONFIGS = ["step", "hold", "follower"]
PLOTS = ["electrode_current", "correction_settling", "residual_seeds", "dac_inl_dnl", "amplifier_loop_gain"]


class InputError(Exception):
    pass


# ============================================================================
# Finding and reading files
# ============================================================================

def one(folder, pattern):
    """The single path under folder that matches pattern."""
    if not folder.is_dir():
        raise InputError(f"{folder} is not a folder")
    matches = sorted(folder.glob(pattern))
    if len(matches) != 1:
        raise InputError(f"{folder}: {len(matches)} matches of {pattern}, exactly 1 expected")
    return matches[0]


def corner_folder(bench, corner, skew):
    """The run folder of one corner and skew, whatever the skew is spelled as."""
    if not bench.is_dir():
        raise InputError(f"{bench} is not a folder")
    found = []
    for folder in sorted(bench.glob(f"{corner}_skew_*")):
        try:
            if float(folder.name.rsplit("_", 1)[1]) == skew:
                found.append(folder)
        except ValueError:
            continue
    if len(found) != 1:
        raise InputError(f"{bench}: {len(found)} run folders of {corner} at skew {skew}, exactly 1 expected")
    return found[0]


def corner_of(folder):
    """The corner a run folder's name starts with, or an empty string."""
    name = folder.name.split("_")[0]
    return name if name in ("typical", "slow", "fast") else ""


def check_skew(folder):
    match = re.search(r"_skew_(-?[\d.]+)$", folder.name)
    if match and float(match[1]) != SKEW:
        raise InputError(f"{folder}: skew {match[1]}, these plots are drawn at skew {SKEW:+d}")


def wrdata(path, columns):
    """An ngspice wrdata file without a header line, as a 2-D array."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: {data.shape[1]} columns, {columns} finite ones expected")
    return data


def named_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames, by vector name."""
    try:
        header = path.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, usecols=[header.index(name) for name in names])
    except ValueError as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: fewer than two rows or a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def limit(name, key="max"):
    try:
        entries = tomllib.loads(LIMITS.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{LIMITS}: unreadable ({error})") from None
    spec = [entry for entry in entries if entry.get("name") == name]
    if len(spec) != 1 or key not in spec[0]:
        raise InputError(f"{LIMITS}: no {key} for {name}")
    return float(spec[0][key])


# ============================================================================
# Loading the data of each plot
# ============================================================================

def load_electrode_current(folder):
    check_skew(folder)
    path = one(folder, "**/channel.txt")
    data = named_columns(path, ["time", "i(vmeb)"])
    edges = clock.rising_edges(loop.FIRST_EDGE, 2 * clock.PERIOD_CYCLES, SKEW, 2)
    start, stop = edges[clock.PERIOD_CYCLES], edges[2 * clock.PERIOD_CYCLES]
    window = (data["time"] >= start) & (data["time"] <= stop)
    if data["time"][-1] < stop or window.sum() < 100:
        raise InputError(f"{path}: the run does not cover the second period ({start * 1e3:.3f} to {stop * 1e3:.3f} ms)")
    time, current = data["time"][window] - start, data["i(vmeb)"][window]
    active = np.flatnonzero(np.abs(current) > 0.02 * np.abs(current).max())
    if np.abs(current).max() < 1e-6 or len(active) == 0:
        raise InputError(f"{path}: no stimulation phase in the second period")
    return {"source": path, "corner": corner_of(folder), "time": time, "current": current,
            "zoom": (time[active[0]] - 20e-6, time[active[-1]] + 20e-6)}


def load_correction_settling(folder):
    check_skew(folder)
    path = one(folder, "**/channel.txt")
    data = named_columns(path, ["time", "i(vmeb)", "v(xdut.vctrl)", "v(xdut.vmid)"])
    log = one(folder, "**/model_from_start.log")
    periods = []
    try:
        for line in log.read_text().splitlines():
            fields = line.split()
            if fields and fields[0] == "period":
                if len(fields) != 6:
                    raise InputError(f"{log}: malformed line '{line}'")
                periods.append((float(fields[2]), float(fields[4])))
    except (OSError, ValueError) as error:
        raise InputError(f"{log}: unreadable ({error})") from None
    if len(periods) < 2:
        raise InputError(f"{log}: {len(periods)} period lines, at least 2 expected")
    starts, states = np.array(periods).T

    # The model's times start at its own reset, the channel's after two dark
    # periods, so the model's second period is aligned with the channel's.
    second = clock.rising_edges(loop.FIRST_EDGE, 2 * clock.PERIOD_CYCLES, SKEW, 2)[clock.PERIOD_CYCLES]
    starts = starts - starts[1] + second
    starts, states = starts[1:], states[1:]

    command = one(folder, "**/command.log.cmd")
    match = re.search(r"--offset-mv[ =](\S+?)'?(\s|$)", command.read_text())
    if not match:
        raise InputError(f"{command}: no --offset-mv, so this is not a loop_offset run")

    # A period's state is held through its own phases and replaced after
    # them, so each model state is drawn up to the end of that period's
    # electrode current rather than to the next period's start.
    time, current = data["time"], np.abs(data["i(vmeb)"])
    ends = []
    for start, stop in zip(starts, np.append(starts[1:], np.inf)):
        active = np.flatnonzero((time >= start) & (time < stop) & (current > 0.02 * current.max()))
        ends.append(time[active[-1]] if len(active) else min(stop, time[-1]))
    return {"source": path, "corner": corner_of(folder), "offset_mv": float(match[1]), "time": time,
            "state": data["v(xdut.vctrl)"] - data["v(xdut.vmid)"],
            "model_starts": starts, "model_ends": np.array(ends), "model_states": states}


def load_residual_seeds(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if rows and not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise InputError(f"{path}: columns row, where, value and unit expected")
    series = {}
    for entry in rows:
        if entry["row"] != "model_residual_mismatch":
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", entry["where"].strip())
        if not match or entry["unit"] != "nA":
            raise InputError(f"{path}: model_residual_mismatch row '{entry['where']}' in '{entry['unit']}' "
                             "is not 'CORNER sample N' in nA")
        try:
            value = float(entry["value"])
        except ValueError:
            raise InputError(f"{path}: model_residual_mismatch at {entry['where']} has no value") from None
        series.setdefault(match[1], []).append((int(match[2]), value))
    if not series:
        raise InputError(f"{path}: no model_residual_mismatch rows")
    return {"source": path, "series": {corner: sorted(points) for corner, points in series.items()},
            "limit": limit("model_residual_mismatch")}


def load_dac_inl_dnl(pattern):
    folders = sorted((Path(name) for name in glob.glob(pattern) if Path(name).is_dir()),
                     key=lambda path: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)])
    if not folders:
        raise InputError(f"no dac_lin run folder matches {pattern}")
    samples = []
    for folder in folders:
        inl = wrdata(one(folder, "**/dac_inl.txt"), 2)[:, 1]
        dnl = wrdata(one(folder, "**/dac_dnl.txt"), 2)[:, 1]
        if len(inl) != 64 or len(dnl) != 63:
            raise InputError(f"{folder}: {len(inl)} INL and {len(dnl)} DNL rows, 64 and 63 expected")
        match = re.search(r"sample_(\d+)$", folder.name)
        samples.append((f"sample {match[1]}" if match else folder.name, inl, dnl))
    corners = {corner_of(folder) for folder in folders}
    return {"source": pattern, "corner": corners.pop() if len(corners) == 1 else "", "samples": samples,
            "inl_limit": limit("dac_inl"), "dnl_limit": limit("dac_dnl")}


def load_amplifier_loop_gain(folder):
    curves = []
    for k, name in enumerate(AMPLIFIER_CONFIGS):
        path = one(folder, f"**/loop_gain_{k}.txt")
        data = wrdata(path, 4)
        if not np.allclose(data[:, 0], data[:, 2]) or np.any(data[:, 0] <= 0) or len(data) < 10:
            raise InputError(f"{path}: the two frequency columns differ or are not positive")
        curves.append((name, data[:, 0], data[:, 1], np.degrees(np.unwrap(np.radians(data[:, 3])))))
    return {"source": folder, "corner": corner_of(folder), "curves": curves,
            "pm_limit": limit("integrator_pm", "min")}


# ============================================================================
# Drawing
# ============================================================================

def title(text, data, skew=False):
    parts = [text] + ([data["corner"]] if data["corner"] else []) + ([f"skew {SKEW:+d}"] if skew else [])
    return ", ".join(parts)


def figure(rows=1, columns=1, **options):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    for axis in np.atleast_1d(axes).ravel():
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    return fig, axes


def save(fig, path, right=1.0):
    fig.tight_layout(rect=(0, 0, right, 1))
    # No Software key, so the PNG does not change with the matplotlib version
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def draw_electrode_current(data, path):
    fig, (whole, zoom) = figure(1, 2, sharey=True, gridspec_kw={"width_ratios": [1, 1.6]})
    time_ms, current_ua = data["time"] * 1e3, data["current"] * 1e6
    left, right = (t * 1e3 for t in data["zoom"])

    whole.plot(time_ms, current_ua, lw=0.8)
    whole.axvspan(left, right, color="tab:orange", alpha=0.15, lw=0)
    whole.set_xlim(0, time_ms[-1])
    whole.set_xlabel("time from period start (ms)", fontsize=9)
    whole.set_ylabel("electrode current (uA)", fontsize=9)
    whole.set_title("whole period", fontsize=9)

    shown = (time_ms >= left) & (time_ms <= right)
    zoom.plot(time_ms[shown], current_ua[shown], lw=0.8)
    zoom.set_xlim(left, right)
    zoom.set_xlabel("time from period start (ms)", fontsize=9)
    zoom.set_title("both phases", fontsize=9)

    fig.suptitle(title("Electrode current, second period", data, skew=True), fontsize=10)
    save(fig, path)


def draw_correction_settling(data, path):
    fig, axis = figure()
    axis.plot(data["time"] * 1e3, data["state"] * 1e3, lw=0.8, label="transistors")
    axis.hlines(data["model_states"] * 1e3, data["model_starts"] * 1e3, data["model_ends"] * 1e3,
                color="tab:red", lw=2)
    axis.plot(data["model_starts"] * 1e3, data["model_states"] * 1e3, "o", color="tab:red", ms=5,
              label="model, state held through each period's phases")
    axis.axhline(0, color="black", lw=0.5)
    axis.set_xlim(data["model_starts"][0] * 1e3 - 2.5, data["time"][-1] * 1e3)
    axis.set_xlabel("time (ms)", fontsize=9)
    axis.set_ylabel("VCTRL - VMID (mV)", fontsize=9)
    axis.set_title(title(f"Correction settling from a {data['offset_mv']:g} mV offset", data, skew=True), fontsize=10)
    axis.legend(fontsize=8, loc="best")
    save(fig, path)


def draw_residual_seeds(data, path):
    fig, axis = figure()
    markers = iter("osD^v<>")
    top = data["limit"]
    for corner, points in data["series"].items():
        seeds, values = np.array(points).T
        axis.plot(seeds, values, next(markers, "x"), ms=6, ls="none", label=corner)
        top = max(top, values.max())
    axis.axhline(data["limit"], color="tab:red", lw=1, ls="--", label=f"limit {data['limit']:g} nA")
    seeds = sorted({seed for points in data["series"].values() for seed, _ in points})
    axis.set_xticks(seeds)
    axis.set_ylim(0, 1.35 * top)
    axis.set_xlabel("mismatch seed", fontsize=9)
    axis.set_ylabel("residual at code 63 (nA)", fontsize=9)
    axis.set_title("Residual over the mismatch set (model)", fontsize=10)
    axis.legend(fontsize=8, loc="upper center", ncol=4)
    save(fig, path)


def draw_dac_inl_dnl(data, path):
    fig, (inl_axis, dnl_axis) = figure(2, 1, sharex=True)
    colors = plt.cm.viridis(np.linspace(0, 0.9, len(data["samples"])))
    for (name, inl, dnl), color in zip(data["samples"], colors):
        inl_axis.plot(np.arange(64), inl, lw=0.8, color=color, label=name)
        dnl_axis.plot(np.arange(63), dnl, lw=0.8, color=color)
    for axis, bound, label in [(inl_axis, data["inl_limit"], "INL (LSB)"), (dnl_axis, data["dnl_limit"], "DNL (LSB)")]:
        axis.axhline(bound, color="tab:red", lw=1, ls="--", label=f"limit ±{bound:g} LSB")
        axis.axhline(-bound, color="tab:red", lw=1, ls="--")
        axis.set_ylim(-1.3 * bound, 1.3 * bound)
        axis.set_ylabel(label, fontsize=9)
    dnl_axis.set_xlim(0, 63)
    dnl_axis.set_xlabel("code", fontsize=9)
    inl_axis.set_title(title("DAC array linearity, extracted layout", data), fontsize=10)
    handles, labels = inl_axis.get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="center right")
    save(fig, path, right=0.83)


def phase_margin(frequency, gain_db, phase_deg):
    """Margin at the first falling 0 dB crossing, or None without one."""
    crossings = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if len(crossings) == 0:
        return None
    k = crossings[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    margin = 180 + phase
    return (margin + 180) % 360 - 180


def draw_amplifier_loop_gain(data, path):
    fig, (gain_axis, phase_axis) = figure(2, 1, sharex=True)
    for name, frequency, gain_db, phase_deg in data["curves"]:
        margin = phase_margin(frequency, gain_db, phase_deg)
        label = name if margin is None else f"{name}, PM {margin:.0f}°"
        gain_axis.semilogx(frequency, gain_db, lw=0.9, label=label)
        phase_axis.semilogx(frequency, phase_deg, lw=0.9)
    gain_axis.axhline(0, color="black", lw=0.5)
    phase_axis.axhline(-180, color="black", lw=0.5)
    phase_axis.axhline(data["pm_limit"] - 180, color="tab:red", lw=1, ls="--",
                       label=f"PM limit {data['pm_limit']:g}°")
    gain_axis.set_ylabel("loop gain (dB)", fontsize=9)
    phase_axis.set_ylabel("phase (deg)", fontsize=9)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=9)
    phase_axis.set_xlim(data["curves"][0][1][0], data["curves"][0][1][-1])
    gain_axis.set_title(title("Error amplifier loop gain", data), fontsize=10)
    gain_axis.legend(fontsize=7, loc="lower left")
    phase_axis.legend(fontsize=7, loc="lower left")
    save(fig, path)


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", nargs="?", type=Path, default=ROOT / "build/signoff/botquil",
                        help="folder of the sign-off run (default build/signoff/botquil)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots", help="folder of the PNGs (default doc/plots)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS, help="draw these plots only")
    parser.add_argument("--loop", type=Path, help="loop run folder at typical, skew +1")
    parser.add_argument("--loop-offset", type=Path, help="loop_offset run folder at typical, skew +1")
    parser.add_argument("--integ-pm", type=Path, help="integ_pm run folder at typical")
    parser.add_argument("--dac-lin", help="glob of the dac_lin run folders at typical, one a sample")
    parser.add_argument("--values", type=Path, help="values.csv of the run")
    options = parser.parse_args()
    spec = options.root / "spec"

    sources = {
        "electrode_current": lambda: load_electrode_current(
            options.loop or corner_folder(spec / "loop", "typical", SKEW)),
        "correction_settling": lambda: load_correction_settling(
            options.loop_offset or corner_folder(spec / "loop_offset", "typical", SKEW)),
        "residual_seeds": lambda: load_residual_seeds(options.values or spec / "values.csv"),
        "dac_inl_dnl": lambda: load_dac_inl_dnl(options.dac_lin or str(spec / "dac_lin/typical_sample_*")),
        "amplifier_loop_gain": lambda: load_amplifier_loop_gain(options.integ_pm or one(spec / "integ_pm", "typical")),
    }
    drawers = {"electrode_current": draw_electrode_current, "correction_settling": draw_correction_settling,
               "residual_seeds": draw_residual_seeds, "dac_inl_dnl": draw_dac_inl_dnl,
               "amplifier_loop_gain": draw_amplifier_loop_gain}

    # read every input first, so a failure leaves the PNGs as they were
    loaded = {}
    for name in options.only:
        try:
            loaded[name] = sources[name]()
        except InputError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name, data in loaded.items():
        path = options.out / f"{name}.png"
        drawers[name](data, path)
        print(f"{path}  from {data['source']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
