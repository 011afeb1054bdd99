# ============================================================================
# test_model.py  Loop model against the closed-form orbit
# ============================================================================
import shutil

import numpy as np
import pytest

from botquil import model, ngspice
from botquil.orbit import Blocks, open_loop_residual, pair_residual, settled_pair

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")

# The plan's figures with a straight-line correction: 126 uA DAC, 4 uA
# correction, g 5 uA/V limited to 0 to 8 uA, a 12, 1:500. C1 and C2 differ,
# the follower has an offset, rho is above 1 and e moves with the
# integrators' level, so that a swap of C1 and C2, a lost offset or slope or
# a wrong sign moves a figure.
RATIO, G, FIX = 500.0, 5e-6, 4e-6
C1, C2 = 30e-12, 30.3e-12
PLAN = {**{f"i_bit{bit}": 2e-6 * 2 ** bit for bit in range(6)}, **{f"r_bit{bit}": RATIO for bit in range(6)},
        "i_fix": FIX, "rep_fix": FIX / RATIO, "c1": C1, "c2": C2, "v_reset": 0.4, "a": 12.0, "e": 0.01,
        "rho": 1.02, "a0": 1e5, "vos": 5e-3, "droop": 0.0, "e_slope": -0.05, "e_level": 1.2}

# The orbit holds to the model's exact sums within this, far under the
# 4P/(gT) of about 0.5 V between A and B
STATE_TOLERANCE = 1e-6      # V
RESIDUAL_TOLERANCE = 1e-12  # A


def write(path, values, volts=np.linspace(-1.2, 1.2, 25), copy_offset=0.0, extra=""):
    currents = np.clip(FIX + G * volts, 0.0, 8e-6)
    lines = [f"{name} {value:.12e}" for name, value in values.items()]
    lines += [f"corr_points {len(volts)}", "corr_v " + " ".join(f"{v:.12e}" for v in volts),
              "corr_i " + " ".join(f"{i:.12e}" for i in currents),
              "corr_rep " + " ".join(f"{i / RATIO + copy_offset:.12e}" for i in currents)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def orbit_blocks(values, code=63):
    i_dac = sum(values[f"i_bit{bit}"] for bit in range(6) if code >> bit & 1)
    copy = sum(values[f"i_bit{bit}"] / values[f"r_bit{bit}"] for bit in range(6) if code >> bit & 1)
    ratio = i_dac / copy
    return Blocks(i_dac=i_dac, i_fix=values["i_fix"], i_var0=FIX, g=G,
                  k_dac=1 / (ratio * values["c1"]), k_dac2=1 / (ratio * values["c2"]),
                  k_cor=1 / (RATIO * values["c2"]), a=values["a"], e=values["e"], rho=values["rho"],
                  v_open=values["vos"] * values["a0"] / (1 + values["a0"]), v_reset=values["v_reset"],
                  e_slope=values["e_slope"], e_level=values["e_level"])


@pytest.fixture(scope="module")
def plan_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.Model(folder, write(folder / "params.txt", PLAN))


@pytest.mark.parametrize("skew", [-1, 0, 1])
def test_settled_pair_is_the_orbit(plan_model, skew):
    records = plan_model.run(f"orbit_{skew}", periods=40, skew=skew)
    first, second = model.settled_pair(records)
    expected = settled_pair(orbit_blocks(PLAN), skew)
    assert first == pytest.approx(expected[0], abs=STATE_TOLERANCE)
    assert second == pytest.approx(expected[1], abs=STATE_TOLERANCE)
    assert model.settled_residual(records) == pytest.approx(pair_residual(orbit_blocks(PLAN), skew),
                                                            abs=RESIDUAL_TOLERANCE)


def test_orbit_tells_the_integrators_apart():
    swapped = {**PLAN, "c1": C2, "c2": C1}
    assert abs(settled_pair(orbit_blocks(swapped), 1)[0] - settled_pair(orbit_blocks(PLAN), 1)[0]) > 0.05
    assert abs(settled_pair(orbit_blocks({**PLAN, "e": -PLAN["e"]}), 1)[0]
               - settled_pair(orbit_blocks(PLAN), 1)[0]) > 0.01
    assert abs(settled_pair(orbit_blocks({**PLAN, "e_slope": 0.0}), 1)[0]
               - settled_pair(orbit_blocks(PLAN), 1)[0]) > 0.01


def test_each_bit_has_its_own_copy_ratio(tmp_path):
    """Bits 1 and 3 copy at the plan's ratio and the others 10 % lower, so
    code 10 settles on the orbit of its own ratio and code 63 away from the
    plan's."""
    values = {**PLAN, **{f"r_bit{bit}": RATIO * (1.0 if bit in (1, 3) else 0.9) for bit in range(6)}}
    loop_model = model.Model(tmp_path, write(tmp_path / "params.txt", values))
    records = loop_model.run("code_10", periods=40, skew=1, code=10)
    expected = settled_pair(orbit_blocks(values, 10), 1)
    assert model.settled_pair(records)[0] == pytest.approx(expected[0], abs=STATE_TOLERANCE)
    full = model.settled_pair(loop_model.run("code_63", periods=40, skew=1))[0]
    assert abs(full - settled_pair(orbit_blocks(PLAN), 1)[0]) > 1e-3


@pytest.mark.parametrize("skew", [-1, 1])
def test_open_loop_is_the_orbit(plan_model, skew):
    records = plan_model.run(f"open_{skew}", periods=6, skew=skew, loop_en=0)
    expected = open_loop_residual(orbit_blocks(PLAN), skew)
    assert model.settled_residual(records) == pytest.approx(expected, rel=1e-6)
    assert abs(expected) > 100e-9


def test_open_loop_holds_the_follower_offset(plan_model):
    records = plan_model.run("open_offset", periods=4, skew=0, loop_en=0)
    held = PLAN["vos"] * PLAN["a0"] / (1 + PLAN["a0"])
    assert [record.state for record in records[1:]] == pytest.approx([held] * 4, abs=1e-9)


def test_reversed_step_diverges(tmp_path):
    reversed_step = model.Model(tmp_path, write(tmp_path / "params.txt", {**PLAN, "a": -PLAN["a"]}))
    records = reversed_step.run("reversed", periods=40, skew=1)
    assert abs(model.settled_residual(records)) > 100e-9


def test_compression_slows_a_far_start(tmp_path):
    """A start on the table's flat end is removed more slowly than on its slope."""
    folder = tmp_path
    loop_model = model.Model(folder, write(folder / "params.txt", {**PLAN, "e": 0.0, "e_slope": 0.0, "rho": 1.0,
                                                                       "c2": C1}))
    near = loop_model.run("near", periods=3, start_mv=100.0)
    far = loop_model.run("far", periods=3, start_mv=1100.0)
    assert abs(near[2].state) / 0.1 < abs(far[2].state) / 1.1


def test_second_phase_copy_offset_moves_the_state(tmp_path):
    """A replica copy that carries more in the second phase than in the first
    moves the settled v by rho a offset T / C2 / (1 + rho (1 - L))."""
    offset = 1e-9
    shifted = model.Model(tmp_path, write(tmp_path / "params.txt", PLAN, copy_offset=offset))
    records = shifted.run("offset", periods=60, skew=0)
    first, second = model.settled_pair(records)
    expected = settled_pair(orbit_blocks(PLAN), 0)
    loop_gain = PLAN["a"] * G * 200e-6 / (RATIO * C2)
    shift = PLAN["rho"] * PLAN["a"] * offset * 200e-6 / C2 / (1 + PLAN["rho"] * (1 - loop_gain))
    assert first - expected[0] == pytest.approx(shift, rel=0.02)
    assert second - expected[1] == pytest.approx(shift, rel=0.02)


def gap_shift(tmp_path, droop):
    loop_model = model.Model(tmp_path, write(tmp_path / f"params_{droop}.txt", {**PLAN, "droop": droop}))
    records = loop_model.run(f"gap_{droop}", periods=34, skew=1, gap_period=31)
    residuals = model.pair_residuals(records)
    return residuals[32] - residuals[29]


def test_droop_moves_the_pair_after_a_gap(tmp_path):
    """Without droop the first pair after a gap repeats the settled pair; the
    droop over the longer hold moves it in proportion."""
    assert abs(gap_shift(tmp_path, 0.0)) < RESIDUAL_TOLERANCE
    shift = gap_shift(tmp_path, 2.0)
    assert abs(shift) > 1e-9
    assert gap_shift(tmp_path, 4.0) == pytest.approx(2 * shift, rel=0.05)


def test_missing_figure_stops_the_model(tmp_path):
    values = {name: value for name, value in PLAN.items() if name != "rho"}
    with pytest.raises(ngspice.SimulationError):
        model.Model(tmp_path, write(tmp_path / "params.txt", values)).run("missing", periods=2)


def test_repeated_figure_stops_the_model(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="twice"):
        model.Model(tmp_path, write(tmp_path / "params.txt", PLAN, extra="e 0.02\n")).run("repeated", periods=2)


def test_unknown_figure_stops_the_model(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="unknown figure i_dac"):
        model.Model(tmp_path, write(tmp_path / "params.txt", {**PLAN, "i_dac": 126e-6})).run("unknown", periods=2)


@pytest.mark.parametrize("name, value", [("c1", 0.0), ("e", 5.0), ("vos", 5.0), ("rho", 12.0), ("r_bit3", 0.0),
                                         ("e_slope", 5.0), ("i_bit5", 64.0)])
def test_implausible_figure_stops_the_model(tmp_path, name, value):
    with pytest.raises(ngspice.SimulationError, match="outside"):
        model.Model(tmp_path, write(tmp_path / "params.txt", {**PLAN, name: value})).run("implausible", periods=2)


# ----------------------------------------------------------------------------
# Figures of a run, on records with known charges
# ----------------------------------------------------------------------------

def records(charges):
    return [model.Record(k + 1, k * 2e-3, charge, 0.0, 0.0) for k, charge in enumerate(charges)]


def test_pair_residual_of_known_charge():
    runs = records([0.0, 1e-9, 0.4e-9, 2e-9])
    assert model.pair_residuals(runs) == pytest.approx({1: 0.1e-6, 2: 0.25e-6})


@pytest.mark.parametrize("charges, expected", [([0, 1e-9, 0.4e-9, -1e-9], -0.5e-6), ([0, -1e-9, -0.4e-9, 1e-9], 0.5e-6)])
def test_worst_pair_keeps_its_sign_in_both_orders(charges, expected):
    assert model.settled_residual(records(charges), pairs=2) == pytest.approx(expected)


def test_settled_pair_takes_the_cathodic_first_period():
    runs = [model.Record(k + 1, 0.0, 0.0, state, 0.0) for k, state in enumerate([0, 1, 2, 3, 4, 5])]
    assert model.settled_pair(runs) == (4, 5)


def text(periods):
    lines = [f"period {k} {k * 2e-3:.6e} 0.0 0.0 0.0" for k in range(1, periods + 2)]
    return "\n".join(lines + ["model_run_complete"])


def test_records_of_a_whole_run():
    assert len(model.parse_records(text(3), 3)) == 4


def test_run_cut_short_fails():
    with pytest.raises(ngspice.SimulationError, match="end mark"):
        model.parse_records(text(3).replace("model_run_complete", ""), 3)


def test_missing_period_fails():
    with pytest.raises(ngspice.SimulationError, match="period lines"):
        model.parse_records(text(3), 4)


def test_garbled_period_fails():
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        model.parse_records(text(3).replace("period 2 ", "period 2 x"), 3)


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def instance_lines(path):
    return [line.strip() for line in (model.ROOT / path).read_text().splitlines() if line[:1] in ("X", "x")]


@pytest.mark.parametrize("deck", ["benches/model_dc.sp", "benches/model_sc.sp"])
def test_block_decks_draw_the_channel_mismatch(deck):
    """A seed is one chip only while each deck opens with the channel's analog
    blocks, line for line and in the channel's order, ahead of its shifters."""
    channel = instance_lines("spice/botquil.spice")
    shifters = [k for k, line in enumerate(channel) if line.startswith(("XLS_", "XSENSE"))]
    blocks = channel[:shifters[0]]
    assert shifters == list(range(len(blocks), len(channel)))
    lines = [line.strip() for line in (model.ROOT / deck).read_text().splitlines()[1:]]
    devices = [line for line in lines if line and line[0] not in "*.+"]
    assert devices[:len(blocks)] == blocks


# ----------------------------------------------------------------------------
# Shared block figures
# ----------------------------------------------------------------------------

class FakeSetting:
    def __init__(self, folder, skew_line="", seed=1):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text(f"* typical\n.option seed={seed}\n.temp 27\n{skew_line}\n")
        self.netlist.write_text("* The cells of bench model\n.subckt botquil_bias a b\n.ends\n")


def test_block_key_ignores_skew_and_comments_only(tmp_path):
    one, two, three = (tmp_path / name for name in ("one", "two", "three"))
    for folder in (one, two, three):
        folder.mkdir()
    nominal = model.block_key(FakeSetting(one))
    assert model.block_key(FakeSetting(two, ".param skew=1")) == nominal
    assert model.block_key(FakeSetting(three, seed=2)) != nominal


def test_shared_figures_run_the_decks_once(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "CACHE", tmp_path / "cache")
    runs = []

    def decks(setting):
        runs.append(setting.folder)
        return {"scint_e_mv": -26.5, "c1": 3.1e-11}, {"v": np.array([-1.0, 0.0, 1.0]), "i": np.zeros(3),
                                                       "rep": np.zeros(3)}

    monkeypatch.setattr(model, "block_figures", decks)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    figures, table = model.shared_block_figures(FakeSetting(first))
    again, table_again = model.shared_block_figures(FakeSetting(second, ".param skew=-1"))
    assert runs == [first]
    assert again == figures and again["scint_e_mv"] == -26.5
    assert np.array_equal(table_again["v"], table["v"])
    model.shared_block_figures(FakeSetting(second, seed=3))
    assert runs == [first, second]
