# ============================================================================
# test_model.py  Loop model against the closed-form orbit
# ============================================================================
import shutil

import numpy as np
import pytest

from botquil import model, ngspice
from botquil.orbit import Blocks, open_loop_residual, pair_residual, settled_pair

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="never skipped in CI, which installs Icarus")

# the plan's figures with a straight-line correction: 126 uA DAC, 4 uA
# correction, g 5 uA/V limited to 0 to 8 uA, a 12, 1:500 onto 30 pF
RATIO, CAP, G, FIX = 500.0, 30e-12, 5e-6, 4e-6
PLAN = {"i_dac": 126e-6, "i_fix": FIX, "r_dac": RATIO, "rep_fix": FIX / RATIO, "c1": CAP, "c2": CAP,
        "v_reset": 0.4, "a": 12.0, "e": 0.01, "rho": 0.97, "a0": 1e9, "vos": 0.0}

# The orbit holds to the model's exact sums within this, far under the
# 4P/(gT) of about 0.5 V between A and B
STATE_TOLERANCE = 1e-6      # V
RESIDUAL_TOLERANCE = 1e-12  # A


def write(path, values, volts=np.linspace(-1.2, 1.2, 25), copy_offset=0.0):
    currents = np.clip(FIX + G * volts, 0.0, 8e-6)
    lines = [f"{name} {value:.12e}" for name, value in values.items()]
    lines += [f"corr_points {len(volts)}", "corr_v " + " ".join(f"{v:.12e}" for v in volts),
              "corr_i " + " ".join(f"{i:.12e}" for i in currents),
              "corr_rep " + " ".join(f"{i / RATIO + copy_offset:.12e}" for i in currents)]
    path.write_text("\n".join(lines) + "\n")
    return path


def orbit_blocks(values):
    return Blocks(i_dac=values["i_dac"], i_fix=values["i_fix"], i_var0=FIX, g=G,
                  k_dac=1 / (values["r_dac"] * values["c1"]), k_cor=1 / (RATIO * values["c2"]),
                  a=values["a"], e=values["e"], rho=values["rho"])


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


@pytest.mark.parametrize("skew", [-1, 1])
def test_open_loop_is_the_orbit(plan_model, skew):
    records = plan_model.run(f"open_{skew}", periods=6, skew=skew, loop_en=0)
    expected = open_loop_residual(orbit_blocks(PLAN), skew)
    assert model.settled_residual(records) == pytest.approx(expected, rel=1e-6)
    assert abs(expected) > 100e-9


def test_reversed_step_diverges(tmp_path):
    reversed_step = model.Model(tmp_path, write(tmp_path / "params.txt", {**PLAN, "a": -PLAN["a"]}))
    records = reversed_step.run("reversed", periods=40, skew=1)
    assert abs(model.settled_residual(records)) > 100e-9


def test_compression_slows_a_far_start(tmp_path):
    """A start on the table's flat end is removed more slowly than on its slope."""
    folder = tmp_path
    loop_model = model.Model(folder, write(folder / "params.txt", {**PLAN, "e": 0.0, "rho": 1.0}))
    near = loop_model.run("near", periods=3, start_mv=100.0)
    far = loop_model.run("far", periods=3, start_mv=1100.0)
    assert abs(near[2].state) / 0.1 < abs(far[2].state) / 1.1


def test_second_phase_copy_offset_moves_the_state(tmp_path):
    """A replica copy that carries more in the second phase than in the first
    moves the settled v by rho a offset T / C / (1 + rho (1 - L))."""
    offset = 1e-9
    shifted = model.Model(tmp_path, write(tmp_path / "params.txt", PLAN, copy_offset=offset))
    records = shifted.run("offset", periods=60, skew=0)
    first, second = model.settled_pair(records)
    expected = settled_pair(orbit_blocks(PLAN), 0)
    loop_gain = PLAN["a"] * G * 200e-6 / (RATIO * CAP)
    shift = PLAN["rho"] * PLAN["a"] * offset * 200e-6 / CAP / (1 + PLAN["rho"] * (1 - loop_gain))
    assert first - expected[0] == pytest.approx(shift, rel=0.02)
    assert second - expected[1] == pytest.approx(shift, rel=0.02)


def test_missing_figure_stops_the_model(tmp_path):
    values = {name: value for name, value in PLAN.items() if name != "rho"}
    with pytest.raises(ngspice.SimulationError):
        model.Model(tmp_path, write(tmp_path / "params.txt", values)).run("missing", periods=2)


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
