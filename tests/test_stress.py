# ============================================================================
# test_stress.py  Largest device voltage of known waveforms
# ============================================================================
import numpy as np
import pytest

from botquil.stress import largest_device_voltage

TIME = np.linspace(0.0, 1e-6, 11)


def test_largest_pair_found_across_devices():
    data = {"time": TIME, "a": np.full(11, 3.3), "b": np.linspace(0.0, 3.9, 11), "c": np.full(11, 1.0)}
    devices = {"m1": ("a", "c", "0"), "m2": ("b", "c", "0", "b")}
    value, name = largest_device_voltage(data, devices)
    assert value == pytest.approx(3.9)
    assert name == "m2"


def test_order_of_devices_does_not_matter():
    data = {"time": TIME, "a": np.full(11, 3.7), "b": np.full(11, 3.2)}
    first = largest_device_voltage(data, {"x": ("a", "0"), "y": ("b", "0")})
    second = largest_device_voltage(data, {"y": ("b", "0"), "x": ("a", "0")})
    assert first == second == (pytest.approx(3.7), "x")


def test_sign_is_ignored():
    data = {"time": TIME, "a": np.full(11, -0.4), "b": np.full(11, 3.4)}
    assert largest_device_voltage(data, {"x": ("a", "b")})[0] == pytest.approx(3.8)


def test_missing_node_fails():
    data = {"time": TIME, "a": np.zeros(11)}
    with pytest.raises(ValueError):
        largest_device_voltage(data, {"x": ("a", "gone")})


def test_no_device_fails():
    with pytest.raises(ValueError):
        largest_device_voltage({"time": TIME}, {})
