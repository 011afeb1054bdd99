# ============================================================================
# test_stress.py  Device lists from netlists and their largest voltage
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from botquil import stress
from botquil.stress import NetlistError, instance_ports, largest_device_voltage, mos_devices

CASES = Path(__file__).parent / "cases" / "stress"
TIME = np.linspace(0.0, 1e-6, 11)
PORTS = {"VDD": "vdd", "VSS": "0", "IN": "in", "OUT": "out"}


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

def test_devices_of_a_nested_cell():
    devices = mos_devices(CASES / "cells.spice", "pair", "xdut", PORTS)
    assert devices == {
        "xdut.x1.xmn": ("v(xdut.mid)", "v(in)", "0", "0"),
        "xdut.x1.xmp": ("v(xdut.mid)", "v(in)", "v(vdd)", "v(vdd)"),
        "xdut.x2.xmn": ("v(out)", "v(xdut.mid)", "0", "0"),
        "xdut.x2.xmp": ("v(out)", "v(xdut.mid)", "v(vdd)", "v(vdd)"),
        "xdut.xms": ("v(out)", "v(xdut.mid)", "0", "0"),
    }


def test_folder_and_file_give_the_same_list():
    assert mos_devices(CASES, "inverter", "xa", {"VDD": "vdd", "VSS": "0", "A": "a", "Y": "y"}) == \
        mos_devices(CASES / "cells.spice", "inverter", "xa", {"vdd": "vdd", "vss": "0", "a": "a", "y": "y"})


def test_ports_from_a_deck_with_continuation():
    cell, pins = instance_ports(CASES / "deck.sp", "XDUT")
    assert (cell, pins) == ("pair", ["vdd", "0", "in", "out"])


def test_unmapped_port_fails():
    with pytest.raises(NetlistError, match="out"):
        mos_devices(CASES / "cells.spice", "pair", "xdut", {"VDD": "vdd", "VSS": "0", "IN": "in"})


def test_unreadable_instance_fails():
    with pytest.raises(NetlistError, match="without pins"):
        mos_devices(CASES / "broken.spice", "broken", "xdut", {"VDD": "vdd", "VSS": "0", "A": "a"})


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="mystery_cell"):
        mos_devices(CASES / "broken.spice", "unknown", "xdut", {"VDD": "vdd", "VSS": "0", "A": "a"})


def test_mos_with_three_pins_fails():
    with pytest.raises(NetlistError, match="4 pins"):
        mos_devices(CASES / "broken.spice", "shortmos", "xdut", {"VDD": "vdd", "VSS": "0", "A": "a"})


def test_missing_top_cell_fails():
    with pytest.raises(NetlistError):
        mos_devices(CASES / "cells.spice", "absent", "xdut", {})


# ----------------------------------------------------------------------------
# Largest voltage
# ----------------------------------------------------------------------------

def test_known_answer_on_the_nested_cell():
    devices = mos_devices(CASES / "cells.spice", "pair", "xdut", PORTS)
    dip = np.zeros(11)
    dip[5] = -0.04
    data = {"time": TIME, "v(vdd)": np.full(11, 3.6), "v(in)": np.full(11, 1.2),
            "v(xdut.mid)": np.full(11, 3.6), "v(out)": dip}
    volts, device, pair = largest_device_voltage(data, devices)
    assert volts == pytest.approx(3.64)
    assert device == "xdut.x2.xmn"
    assert pair == ("g", "d")


def test_swapped_pair_both_ways():
    data = {"time": TIME, "v(a)": np.full(11, 3.7), "v(b)": np.zeros(11)}
    assert largest_device_voltage(data, {"m": ("v(a)", "v(b)", "0", "0")}) == (pytest.approx(3.7), "m", ("d", "g"))
    assert largest_device_voltage(data, {"m": ("v(b)", "v(a)", "0", "0")}) == (pytest.approx(3.7), "m", ("g", "d"))
    data["v(a)"] = np.full(11, -3.7)
    assert largest_device_voltage(data, {"m": ("v(a)", "v(b)", "0", "0")}) == (pytest.approx(3.7), "m", ("g", "d"))


def test_largest_pair_found_across_devices():
    data = {"time": TIME, "a": np.full(11, 3.3), "b": np.linspace(0.0, 3.9, 11), "c": np.full(11, 1.0)}
    devices = {"m1": ("a", "c", "0", "0"), "m2": ("b", "c", "0", "b")}
    volts, device, pair = largest_device_voltage(data, devices)
    assert volts == pytest.approx(3.9)
    assert (device, pair) == ("m2", ("d", "s"))


def test_order_of_devices_does_not_matter():
    data = {"time": TIME, "a": np.full(11, 3.7), "b": np.full(11, 3.2)}
    first = largest_device_voltage(data, {"x": ("a", "0"), "y": ("b", "0")})
    second = largest_device_voltage(data, {"y": ("b", "0"), "x": ("a", "0")})
    assert first == second == (pytest.approx(3.7), "x", ("t1", "t2"))


def test_missing_node_fails():
    data = {"time": TIME, "a": np.zeros(11)}
    with pytest.raises(ValueError):
        largest_device_voltage(data, {"x": ("a", "gone")})


def test_no_device_fails():
    with pytest.raises(ValueError):
        largest_device_voltage({"time": TIME}, {})


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def test_decks_write_every_vector_their_post_script_needs():
    """Each deck's wrdata line holds the nodes of the devices that its rows judge."""
    root = Path(__file__).parent.parent
    netlists = root / "build" / "netlist"
    for deck, instances in [("benches/lshift.sp", ["xdut"]), ("benches/bridge_onset.sp", ["xdut", "xcas", "xcsink"])]:
        text = (root / deck).read_text()
        written = " ".join(line.lstrip("+") for line in _statement(text, "wrdata stress.txt")).split()
        devices = {}
        for instance in instances:
            cell, pins = instance_ports(root / deck, instance)
            ports = stress.read_subcircuits(netlists)[0][cell.lower()]["ports"]
            devices |= mos_devices(netlists, cell, instance, dict(zip(ports, pins)))
        missing = set(stress.vectors(devices)) - set(written)
        assert not missing, f"{deck} does not write {sorted(missing)}"


def _statement(text, start):
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(start):
            statement = [line[len(start):]]
            for later in lines[number + 1:]:
                if not later.startswith("+"):
                    return statement
                statement.append(later)
    raise AssertionError(f"no line starting {start}")


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def _run_folder(tmp_path, log):
    (tmp_path / "cells.spice").write_text((CASES / "cells.spice").read_text())
    (tmp_path / "run.sp").write_text((CASES / "deck.sp").read_text())
    (tmp_path / "run.log").write_text(log)
    rows = ["time v(vdd) v(in) v(out) v(xdut.mid)"]
    rows += [f"{t:.3e} 3.6 1.2 {-0.04 if k == 2 else 0.0} 3.6" for k, t in enumerate([0.0, 1e-6, 2e-6, 3e-6])]
    (tmp_path / "stress.txt").write_text("\n".join(rows) + "\n")


def _post(monkeypatch, tmp_path, capsys):
    from botquil import stress_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["stress_post", "--data", "stress.txt", "--stop", "3u", "stress_v=xdut",
                                     "outer_v=xdut/x2.*"])
    code = stress_post.main()
    return code, capsys.readouterr()


def test_post_prints_figure_and_device(monkeypatch, tmp_path, capsys):
    _run_folder(tmp_path, "Note: Dynamic gmin stepping completed\n")
    code, printed = _post(monkeypatch, tmp_path, capsys)
    assert code == 0
    lines = printed.out.splitlines()
    assert lines[0] == "stress_v = 3.640000"
    assert lines[1] == "stress_v across xdut.x2.xmn, g above d"
    assert lines[2] == "outer_v = 3.640000"
    assert "=" not in lines[1]


def test_post_fails_on_a_transient_operating_point(monkeypatch, tmp_path, capsys):
    _run_folder(tmp_path, "Warning: source stepping failed\nNote: Transient op started\n")
    code, printed = _post(monkeypatch, tmp_path, capsys)
    assert code == 1
    assert printed.out == ""
    assert "operating point" in printed.err


def test_post_fails_on_data_cut_short(monkeypatch, tmp_path, capsys):
    _run_folder(tmp_path, "")
    lines = (tmp_path / "stress.txt").read_text().splitlines()
    (tmp_path / "stress.txt").write_text("\n".join(lines[:-1]) + "\n")
    code, printed = _post(monkeypatch, tmp_path, capsys)
    assert code == 1
    assert printed.out == ""
