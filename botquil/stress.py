# ============================================================================
# stress.py  Largest voltage across device terminals
# ============================================================================
import itertools

import numpy as np

GROUND = "0"


def largest_device_voltage(data, devices):
    """Largest voltage across any two terminals of any listed device, and that device.

    devices maps a device name to its terminal nodes, as named in data, with
    "0" for ground. A node missing from data is an error."""
    if not devices:
        raise ValueError("no device to check")
    worst, where = -1.0, None
    for name, nodes in devices.items():
        missing = [node for node in nodes if node != GROUND and node not in data]
        if missing:
            raise ValueError(f"{name}: no waveform for {', '.join(missing)}")
        waves = [np.zeros_like(data["time"]) if node == GROUND else data[node] for node in nodes]
        for first, second in itertools.combinations(waves, 2):
            peak = float(np.max(np.abs(first - second)))
            if peak > worst:
                worst, where = peak, name
    return worst, where
