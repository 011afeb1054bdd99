# ============================================================================
# stress_post.py  Device-stress figures of a signoff deck run
# ============================================================================
"""Device-stress figures of a deck run, printed after the deck.

    python3 -m botquil.stress_post --data stress.txt --stop 1400u stress_v=xdut,xsense

Each NAME=INSTANCES argument prints NAME, the largest voltage across two
terminals of any MOS device under those instances of the deck, and a line
naming the device and its terminals. An instance may carry a pattern of
device names under it (xcas/xmc*). The device list comes from the run's own
netlist (cells.spice) and the instances' lines in run.sp.
"""
import argparse
import fnmatch
import os
import sys
from pathlib import Path

from . import ngspice, stress

# ngspice falls back to this after gmin and source stepping have failed
FAILED_OP = "transient op started"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    text = text.lower().rstrip("s")
    if text and text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def devices_of(folder, instances, netlists):
    devices = {}
    for entry in instances:
        instance, _, pattern = entry.partition("/")
        cell, pins = stress.instance_ports(folder / "run.sp", instance)
        cells, _ = stress.read_subcircuits(netlists)
        if cell.lower() not in cells:
            raise stress.NetlistError(f"{instance}: cell {cell} is not in the run's netlist")
        ports = cells[cell.lower()]["ports"]
        if len(ports) != len(pins):
            raise stress.NetlistError(f"{instance}: {cell} has {len(ports)} ports, {len(pins)} given")
        found = stress.mos_devices(netlists, cell, instance, dict(zip(ports, pins)))
        if pattern:
            found = {name: nodes for name, nodes in found.items()
                     if fnmatch.fnmatch(name[len(instance) + 1:], pattern.lower())}
            if not found:
                raise stress.NetlistError(f"no device under {instance} matches {pattern}")
        devices |= found
    return devices


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", required=True, help="wrdata file in the run folder")
    parser.add_argument("--stop", required=True, help="time that the data must reach (1400u)")
    parser.add_argument("--netlist", action="append", default=[], help="netlists besides the run's cells.spice")
    parser.add_argument("--list", action="store_true", help="print the vectors that the deck must save")
    parser.add_argument("figures", nargs="+", metavar="NAME=INSTANCES")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlists = [folder / "cells.spice", *options.netlist]

    try:
        groups = {}
        for argument in options.figures:
            name, _, instances = argument.partition("=")
            if not name or not instances:
                raise ValueError(f"'{argument}' is not NAME=INSTANCES")
            groups[name] = devices_of(folder, instances.split(","), netlists)
        if options.list:
            print(" ".join(stress.vectors({k: v for group in groups.values() for k, v in group.items()})))
            return 0

        log = (folder / "run.log").read_text(errors="replace")
        if FAILED_OP in log.lower():
            raise ngspice.SimulationError("the operating point failed and ngspice fell back to a transient one")
        needed = stress.vectors({k: v for group in groups.values() for k, v in group.items()})
        data = ngspice.table(folder / options.data, needed, seconds(options.stop))
        results = {name: stress.largest_device_voltage(data, devices) for name, devices in groups.items()}
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"device stress failed: {error}", file=sys.stderr)
        return 1

    for name, (volts, device, (high, low)) in results.items():
        print(f"{name} = {volts:.6f}")
        print(f"{name} across {device}, {high} above {low}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
