# ============================================================================
# stress.py  Largest voltage across device terminals
# ============================================================================
import itertools
from pathlib import Path

import numpy as np

GROUND = "0"
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
MOS_TERMINALS = ("d", "g", "s", "b")

# Kit devices without a gate oxide between their pins, and the pad's guard rings
PASSIVES = {"cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rhigh", "rsil", "isolbox", "dantenna",
            "dpantenna", "ptap1", "ntap1", "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}
PASSIVE_PREFIXES = ("sg13g2_guardring_",)
SKIPPED_ELEMENTS = set("rclvidefghbk")


class NetlistError(ValueError):
    """A netlist that cannot give a complete device list."""


def _lines(path):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split(";", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text.strip()))
    return joined


def _files(netlists):
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    found = []
    for entry in map(Path, netlists):
        if entry.is_dir():
            found += sorted(entry.glob("*.spice")) + sorted(entry.glob("*.spi"))
        elif entry.is_file():
            found.append(entry)
        else:
            raise NetlistError(f"no netlist at {entry}")
    return found


def read_subcircuits(netlists):
    """Subcircuits by lower-case name: ports and body lines, with the globals declared."""
    cells, globals_ = {}, {GROUND, "gnd"}
    for path in _files(netlists):
        current = None
        for number, line in _lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".global":
                globals_.update(word.lower() for word in words[1:])
            elif keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{path}:{number}: unexpected .subckt")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = {"ports": ports, "body": [], "file": path}
                cells[words[1].lower()] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}:{number}: .ends without .subckt")
                current = None
            elif current is not None:
                current["body"].append((number, line))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit not closed")
    return cells, globals_


def _passive(cell):
    return cell in PASSIVES or cell.startswith(PASSIVE_PREFIXES)


def _vector(node):
    return GROUND if node == GROUND else f"v({node})"


def mos_devices(netlists, top_cell, instance_path, port_map):
    """Every MOS device under one instance, with its drain, gate, source and bulk.

    netlists is a folder of netlists, one file, or a list of either.
    instance_path is the instance as the deck names it (xdut.xbridge), and
    port_map gives the deck's node for each port of top_cell ("0" for
    ground). The answer maps each device (xdut.xbridge.xm1) to ngspice vector
    names, v(xdut.xbridge.wa) or "0". A line that cannot be read, a cell that
    is neither defined nor known to the kit, or a port left unmapped raises
    NetlistError."""
    cells, globals_ = read_subcircuits(netlists)
    devices = {}

    def visit(cell, path, nodes, depth):
        if depth > 20:
            raise NetlistError(f"{path}: hierarchy deeper than 20, a cell may contain itself")
        definition = cells[cell]

        def resolve(node):
            node = node.lower()
            if node in nodes:
                return nodes[node]
            if node in globals_:
                return GROUND if node in (GROUND, "gnd") else node
            return f"{path}.{node}"

        for number, line in definition["body"]:
            words = line.split()
            element = words[0].lower()
            where = f"{definition['file']}:{number}"
            if element.startswith("."):
                continue
            if element[0] in SKIPPED_ELEMENTS:
                continue
            if element[0] != "x":
                raise NetlistError(f"{where}: cannot read '{line[:60]}'")
            pins = [word for word in words[1:] if "=" not in word]
            if len(pins) < 2:
                raise NetlistError(f"{where}: instance without pins or cell: '{line[:60]}'")
            child, pins = pins[-1].lower(), pins[:-1]
            if child in MOS_MODELS:
                if len(pins) != 4:
                    raise NetlistError(f"{where}: {child} needs 4 pins, has {len(pins)}")
                devices[f"{path}.{element}"] = tuple(_vector(resolve(pin)) for pin in pins)
            elif child in cells:
                ports = cells[child]["ports"]
                if len(pins) != len(ports):
                    raise NetlistError(f"{where}: {child} has {len(ports)} ports, {len(pins)} given")
                visit(child, f"{path}.{element}", {port: resolve(pin) for port, pin in zip(ports, pins)},
                      depth + 1)
            elif not _passive(child):
                raise NetlistError(f"{where}: cell {child} is not defined")

    top = top_cell.lower()
    if top not in cells:
        raise NetlistError(f"no subcircuit {top_cell}")
    given = {port.lower(): node.lower() for port, node in port_map.items()}
    ports = cells[top]["ports"]
    if set(given) != set(ports):
        missing, extra = set(ports) - set(given), set(given) - set(ports)
        raise NetlistError(f"{top_cell} ports: {', '.join(sorted(missing))} unmapped"
                           f"{', ' + ', '.join(sorted(extra)) + ' unknown' if extra else ''}")
    visit(top, instance_path.lower(), given, 0)
    return devices


def instance_ports(deck, instance):
    """Cell and port map of one X line in a deck, as mos_devices takes them."""
    for _, line in _lines(deck):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == instance.lower():
            return words[-1], words[1:-1]
    raise NetlistError(f"{deck}: no instance {instance}")


def vectors(devices):
    """Vectors that a deck must save for these devices."""
    return sorted({node for nodes in devices.values() for node in nodes if node != GROUND})


def largest_device_voltage(data, devices):
    """Largest voltage across any two terminals of any listed device.

    devices maps a device to its terminal vectors as named in data ("0" for
    ground), in the order drain, gate, source, bulk for a MOS. The answer is
    (volts, device, (higher, lower)), the pair named by terminal letters with
    the terminal that was higher at the peak first. A vector missing from
    data is an error."""
    if not devices:
        raise ValueError("no device to check")
    length = len(data["time"])
    worst, where, pair = -1.0, None, None
    for name, nodes in devices.items():
        missing = [node for node in nodes if node != GROUND and node not in data]
        if missing:
            raise ValueError(f"{name}: no waveform for {', '.join(missing)}")
        labels = MOS_TERMINALS if len(nodes) == 4 else tuple(f"t{k + 1}" for k in range(len(nodes)))
        waves = [np.zeros(length) if node == GROUND else np.asarray(data[node]) for node in nodes]
        for (first, one), (second, other) in itertools.combinations(zip(labels, waves), 2):
            difference = one - other
            high, low = float(difference.max()), float(-difference.min())
            if max(high, low) > worst:
                worst, where = max(high, low), name
                pair = (first, second) if high >= low else (second, first)
    return worst, where, pair
