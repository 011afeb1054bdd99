# ============================================================================
# orbit.py  Settled two-period orbit of the charge-balancing loop
# ============================================================================
"""The loop of one period, in voltages:

    v(k+1) = -rho * (v(k) + a * (V1(k) - V2(k)) + e + s * ((V1(k) + V2(k)) / 2 - L))

v is VCTRL - VMID in the second phase of period k. The integrators hold the
replica's copy of the sink charge of each phase,

    V1 - V2 = k_dac * Q1 - k_dac2 * Q2(v=0) - k_cor * g * T2 * v

where k_dac and k_dac2 convert sink charge to volts on C1 and C2 and k_cor
is the same for a change of the correction current. e holds at the
integrators' mean level L and moves by s per volt of it. The settled orbit
alternates between A (cathodic-first periods) and B. In open loop the
amplifier follows VMID, so v is held at v_open.
"""
from dataclasses import dataclass

import numpy as np

PHASE = 200e-6
STRETCH = 2e-6
PAIR_SECONDS = 4e-3


@dataclass
class Blocks:
    """Figures of the block benches at one corner."""
    i_dac: float     # sink current of the DAC at the code, A
    i_fix: float     # correction in the first phase, A
    i_var0: float    # correction in the second phase at VCTRL = VMID, A
    g: float         # correction slope, A/V
    k_dac: float     # integrator volts per coulomb of sink charge
    k_cor: float     # the same for a change of correction current
    a: float         # SC step gain, with its sign
    e: float         # SC constant error per period, V
    rho: float       # state gain per period
    k_dac2: float = None   # as k_dac on C2, k_dac when not given
    v_open: float = 0.0    # v held in open loop, V
    v_reset: float = 0.0   # integrator reset level, V
    e_slope: float = 0.0   # change of e with the integrators' mean level, V/V
    e_level: float = 0.0   # mean level at which e holds, V

    def __post_init__(self):
        if self.k_dac2 is None:
            self.k_dac2 = self.k_dac


def phase_widths(skew, cathodic_first):
    """First and second phase width in seconds: skew +1 stretches the cathodic phase, -1 the anodic."""
    first = PHASE + STRETCH * ((skew > 0) if cathodic_first else (skew < 0))
    second = PHASE + STRETCH * ((skew < 0) if cathodic_first else (skew > 0))
    return first, second


def _terms(blocks, skew, cathodic_first):
    t1, t2 = phase_widths(skew, cathodic_first)
    alpha = blocks.k_dac * (blocks.i_dac + blocks.i_fix) * t1 - blocks.k_dac2 * (blocks.i_dac + blocks.i_var0) * t2
    beta = blocks.k_cor * blocks.g * t2
    return alpha, beta


def _error(blocks, skew, cathodic_first):
    """(e0, e1): the SC error of a period is e0 + e1 v."""
    t1, t2 = phase_widths(skew, cathodic_first)
    _, beta = _terms(blocks, skew, cathodic_first)
    level = blocks.v_reset + 0.5 * (blocks.k_dac * (blocks.i_dac + blocks.i_fix) * t1
                                    + blocks.k_dac2 * (blocks.i_dac + blocks.i_var0) * t2)
    return blocks.e + blocks.e_slope * (level - blocks.e_level), 0.5 * blocks.e_slope * beta


def step(blocks, v, skew, cathodic_first):
    """The state of the next period."""
    alpha, beta = _terms(blocks, skew, cathodic_first)
    e0, e1 = _error(blocks, skew, cathodic_first)
    return -blocks.rho * (v + blocks.a * (alpha - beta * v) + e0 + e1 * v)


def loop_gain(blocks):
    """L, the share of a state error removed each period."""
    return blocks.a * blocks.k_cor * blocks.g * PHASE


def settled_pair(blocks, skew):
    """(A, B): the state of a cathodic-first period and of the anodic-first period after it."""
    alpha_a, beta_a = _terms(blocks, skew, True)
    alpha_b, beta_b = _terms(blocks, skew, False)
    e0_a, e1_a = _error(blocks, skew, True)
    e0_b, e1_b = _error(blocks, skew, False)
    rho, a = blocks.rho, blocks.a
    # B = -rho((1 - a beta_a + e1_a) A + a alpha_a + e0_a), and A from B alike
    matrix = np.array([[rho * (1 - a * beta_a + e1_a), 1.0],
                       [1.0, rho * (1 - a * beta_b + e1_b)]])
    rhs = np.array([-rho * (a * alpha_a + e0_a), -rho * (a * alpha_b + e0_b)])
    first, second = np.linalg.solve(matrix, rhs)
    return float(first), float(second)


def net_charge(blocks, v, skew, cathodic_first):
    """Electrode charge of one period, cathodic positive."""
    t1, t2 = phase_widths(skew, cathodic_first)
    q1 = (blocks.i_dac + blocks.i_fix) * t1
    q2 = (blocks.i_dac + blocks.i_var0 + blocks.g * v) * t2
    return (q1 - q2) if cathodic_first else (q2 - q1)


def pair_residual(blocks, skew):
    """Pair-averaged residual of the settled orbit, A, cathodic positive."""
    first, second = settled_pair(blocks, skew)
    charge = net_charge(blocks, first, skew, True) + net_charge(blocks, second, skew, False)
    return charge / PAIR_SECONDS


def open_loop_residual(blocks, skew):
    """Residual with the correction held at v_open in the second phase."""
    return (net_charge(blocks, blocks.v_open, skew, True) + net_charge(blocks, blocks.v_open, skew, False)) / PAIR_SECONDS
