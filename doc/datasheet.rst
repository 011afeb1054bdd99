=====================================================
Botquil charge-balanced stimulator channel, datasheet
=====================================================

1 Description
=============

Botquil is one biphasic current-stimulator channel with active charge
balancing for implantable nerve stimulation in IHP SG13G2. A 6-bit cascoded
NMOS current DAC (2 uA LSB, 126 uA full scale) and a correction sink draw
200 us phases through an H-bridge of sg13_hv switches and the electrode,
every 2 ms. A 1:500 replica of the sink charges one 30 pF integrator in each
phase. After the pulse a switched-capacitor integrator adds the difference
of the two integrators to its feedback capacitor Cf, and its held output
VCTRL sets the correction current of the next pulse's second phase. The
leading polarity alternates after every delivered pulse and Cf is reversed
with it, so every constant error of the measurement path cancels over each
pair of periods. The residual electrode DC current, averaged over a pair of
periods, is the channel's main figure and is held under 100 nA.

The analog blocks run on VDDH (3.0 to 3.6 V), the pulse sequencer and the
input side of the level shifters on VDDL (1.08 to 1.32 V). A 50 kHz clock
and a 2 uA reference come from outside.

2 Block diagram
===============

The channel contains the blocks below. Every analog block is an xschem
schematic on sg13_hv devices, and the DAC unit array is drawn and simulated
from its extracted layout.

.. code-block:: text

    CLK 50 kHz, RST_N, CODE[5:0], STIM_EN, LOOP_EN, settings    VDDH 3.0-3.6 V
          |                                                       |
   +------v--------+ 1.2 V  +------------+ 3.3 V  +--------------v-----------+
   | botquil_seq   |------->| 20 x       |------->| bridge  EA o--[Rs]--+     |
   | SystemVerilog |  kit   | lshift     |        |                Cw || Rw   |
   |               |  bufs  | OFF from   |        |         EB o--------+     |
   +---------------+        | VDDL sense |        +-------------+------------+
                            +------------+                      | SINK
          +-------------+   +-------------+   +----------------v--+
   IREF ->| bias        |-->| dac_array   |-->| dac_cas (6 bits)   |--+
          | VB VCAS VMID|   | drawn 8x8   |   +--------------------+  |
          | VRST IBAMP  |   +-------------+   | csink 4 / 0-8 uA   |--+
          | IBCOR       |                     +---------^----------+
          +-------------+                               | VCTRL
          +-------------+   +-------------+   +---------+----------+
          | replica     |-->| integ       |-->| scint + erramp     |
          | 1:20 x 1:25 |   | C1 C2 30 pF |V1 | Cs 10 pF Cf 0.45 pF|
          +-------------+   +-------------+V2 | reversal, follower |
                                              +--------------------+

3 Pins
======

The analog channel, spice/botquil.spice, has the pins below. Its 1.2 V
control inputs are driven by the sequencer through kit buffers.

.. list-table::
   :header-rows: 1
   :widths: 22 16 10 52

   * - Pin
     - Type
     - Direction
     - Range
   * - VDDH
     - supply
     - in
     - 3.0 to 3.6 V
   * - VDDL
     - supply
     - in
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - in
     - 0 V
   * - IREF
     - analog
     - in
     - 2 uA into the pin
   * - EA, EB
     - analog
     - inout
     - electrode terminals, 0 V to VDDH, and up to VDDH + 0.42 V while the
       charge on Cw drives the second phase. Each leaves the chip through
       the kit's analog pad sg13g2_IOPadAnalog (iovdd on VDDH, iovss on VSS,
       the channel on padres behind the secondary protection, about 0.6 kOhm)
   * - DAC_ON[5:0]
     - digital, VDDL
     - in
     - DAC bits of the sink
   * - CORR_FIX, CORR_VAR
     - digital, VDDL
     - in
     - correction of phase 1 (4 uA) and of phase 2 (4 uA + g v)
   * - HI_A, HI_B, LO_A, LO_B
     - digital, VDDL
     - in
     - bridge switches, each on its own
   * - REP_1, REP_2, INT_RST
     - digital, VDDL
     - in
     - replica steering and integrator reset
   * - SC_SAMPLE, SC_STEP, CF_FLOAT, CF_SWAP, HOLD_CLR
     - digital, VDDL
     - in
     - SC integrator controls

The sequencer, rtl/botquil_seq.sv, has the pins below. Its settings are
static inputs, taken at the start of a period (cycle 0) together with CODE
and STIM_EN. LOOP_EN is read on the edge that starts cycle RESET_CYCLES + 1.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Pin
     - Direction
     - Default
     - Function and valid range
   * - CLK
     - in
     - 50 kHz
     - clock, 20 us a cycle
   * - RST_N
     - in
     -
     - reset, active low, asserted asynchronously and released through a
       two-flop synchronizer; asserted between pulses only
   * - CODE[5:0]
     - in
     -
     - phase current in 2 uA steps
   * - STIM_EN
     - in
     -
     - a period delivers a pulse when high at its start
   * - LOOP_EN
     - in
     -
     - charge balancing on when high on the edge that starts cycle
       RESET_CYCLES + 1; low there holds Cf shorted (HOLD_CLR)
   * - LEAD
     - in
     - 0
     - polarity of the first pulse after reset, 0 cathodic first
   * - WIDTH[7:0]
     - in
     - 10
     - phase width in cycles, 1 to 10
   * - GAP[7:0]
     - in
     - 3
     - cycles between the two sink windows, 3 or more
   * - RESET_CYCLES[7:0]
     - in
     - 1
     - integrator reset at the period start, 1 or more cycles
   * - CORR_DELAY[7:0]
     - in
     - 2
     - cycles from the last cycle of phase 2 to SC_SAMPLE, 2 or more
   * - PERIOD[7:0]
     - in
     - 100
     - cycles per period, at least RESET_CYCLES + 2 WIDTH + GAP +
       CORR_DELAY + 8
   * - SETTING_ERROR
     - out
     -
     - high while the settings break a rule; no pulse is then delivered
   * - DAC_ON[5:0] to HOLD_CLR
     - out
     -
     - the channel's control inputs above

4 Default conditions
====================

Figures are given at the three corners below, with code 63 (126 uA), the
default timing and the electrode of the specification (Rs of 5 kOhm in
series with Cw of 100 nF parallel to Rw of 1 MOhm) unless a table says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 36

   * - Corner
     - Process
     - VDDH
     - VDDL
     - Temperature
     - Passives
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs (resistors, capacitors)
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

The absolute ratings below hold for every device of the channel. Every
sg13_hv gate switched from rail to rail holds the whole of VDDH for as long
as it is driven, 3.6 V at the top of the supply range, while the kit's
process specification (sections on the HV-NMOS and HV-PMOS) gives 3.3 V as
the largest VGS at 27 C for its rated lifetime. The supply range of the
specification sets this, and the gate oxide's lifetime at 3.6 V is not
characterised here.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Rating
     - Value
     - Note
   * - VDDH
     - 3.6 V
     - every rail-to-rail sg13_hv gate holds VDDH, over the kit's 3.3 V VGS
   * - VDDL
     - 1.32 V
     - sg13_lv logic and the shifters' input inverters
   * - EA, EB
     - VSS - 0.3 V to VDDH + 0.3 V
     - the pad's diodes and clamps conduct beyond these
   * - Device voltage, any two terminals
     - 3.6 V
     - exceeded by 3 to 35 mV for a few nanoseconds at switching edges at
       VDDH = 3.6 V (section 6)

Unequal widths come from one clock cycle of every cathodic phase (skew +1)
or of every anodic phase (skew -1) lengthened by 2 us, 1 % of a phase.
Residual is the electrode current averaged over a pair of periods,
cathodic positive, printed as its magnitude.

5 Operation
===========

A period is 100 cycles of the 20 us clock. INT_RST resets C1 and C2 in cycle
0. The low side of the first phase closes in cycle 1, the sink draws the
first phase in cycles 2 to 11 together with the high side, and the replica
charges C1. The first low side opens on the edge that starts cycle 13, the
whole bridge is open in cycle 13, and the second low side closes in cycle 14,
so no two bridge controls change on one edge. The second phase runs in
cycles 15 to 24 with the correction CORR_VAR, and the replica charges C2.
SC_SAMPLE in cycle 26 places Cs across the integrators, SC_STEP in cycle 28
moves its charge onto Cf, and Cf is floated in cycles 30 to 32 and reversed
on the edge that starts cycle 31. The held output of the amplifier then sets
the next pulse's second-phase correction. The lead toggles, and the SC step
and the reversal run, only in periods that delivered a pulse, so the lead
and Cf's orientation always move together.

The loop of one period is, in voltages,
v(k+1) = -rho (v(k) + a (V1 - V2) + e), with v = VCTRL - VMID. Its gain per
period is L = a g T / (r C2), the share of a state error removed each period,
where g is the correction sink's slope, T the phase and r the replica's copy
ratio of the correction. A polarity error P (half the cathodic-minus-anodic
charge) is cancelled over each pair of periods, and the settled state
alternates between two values about 4P/(g T) apart.

Settings that break a rule (a zero width, a width over 10 cycles, a gap
under 3 cycles, no integrator reset, a correction delay under 2 cycles, or a
period too short for the SC cycles and one idle cycle after them) are
refused. SETTING_ERROR is then high, and no pulse is delivered until valid
settings are taken at a period start. The integrators' swing and the loop
gain are sized for 10-cycle phases at full scale, which sets the largest
width.

RST_N is asserted asynchronously and released through a two-flop
synchronizer, so cycle 0 starts on the third rising clock edge after RST_N
rises. A reset shorts Cf through HOLD_CLR and clears the lead and CF_SWAP
together. HOLD_CLR stays asserted until the edge that starts cycle
RESET_CYCLES + 1 of the first period that delivers a pulse with LOOP_EN
high, so the correction restarts from zero at that pulse. Asserted inside a
pulse, RST_N cuts the pulse and leaves the charge of its first phase on Cw,
which the loop does not see, so RST_N is asserted between pulses only.

6 Electrical characteristics
============================

Every figure below comes from the signoff run of every configuration made by
.ci/run on a clean clone of commit 25893a4 (2026-12-23, empty HOME, 8 cores),
unless its row names another run. The kit's analog pad sits on EA and EB, with
10 pF of pad and lead on each, in every bench that drives the electrode. The view says what was simulated.
"Extracted array" means that the DAC unit array was simulated from its drawn
layout with extracted capacitance while the other blocks were schematics
with estimated wire loads; signoff labels such a figure "on the schematic".
"Model" is the SystemVerilog loop model with the block figures of the same
corner and mismatch seed, and "logic" is the sequencer in Icarus or the
stock OpenROAD flow. Where a row holds several runs at a corner (skews or
seeds), the worst is given. The plots are drawn by tools/plots.py from the
same run's folders, except the layout view.

6.1 Specification
-----------------

The table below holds every requirement of the specification.

.. list-table::
   :header-rows: 1
   :widths: 34 9 10 10 10 14 13

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - View
     - Bench
   * - Residual at code 63, skew -1, 0 and +1 (nA)
     - 100
     - 3.94
     - 8.30
     - 0.78
     - extracted array
     - loop
   * - Residual over 10 mismatch seeds, skew -1, 0 and +1 (nA)
     - 100
     - 9.10
     - 14.82
     - 4.46
     - model
     - model
   * - Residual over periods 7 to 10 after a code step from 10 to 63, 10 seeds (nA)
     - 100
     - 9.10
     - 14.79
     - 4.49
     - model
     - model
   * - DAC INL over 10 seeds (LSB)
     - 0.5
     - 0.097
     - 0.103
     - 0.089
     - extracted array
     - dac_lin
   * - DAC DNL over 10 seeds (LSB)
     - 0.5
     - 0.175
     - 0.185
     - 0.160
     - extracted array
     - dac_lin
   * - Full-scale error into 5 kOhm and the electrode against a short, 3.0 V, -20 C (%)
     - 2
     -
     - 0.0065
     -
     - extracted array
     - compliance
   * - Error integrator phase margin, worst of step, hold and follower (deg)
     - 60
     - 86.9
     - 89.7
     - 71.1
     - extracted array
     - integ_pm
   * - Supply current without stimulation and correction (uA)
     - 40
     - 29.6
     - 28.8
     - 31.1
     - extracted array
     - loop
   * - Model against transistors, skew +1 and -1 (nA)
     - 20
     - 0.47
     - 0.47
     - 0.67
     - extracted array and model
     - loop
   * - Residual, stretch (nA)
     - 25
     - 3.94
     - 8.30
     - 0.78
     - extracted array
     - loop
   * - DC drift across Cw over 1000 periods, 10 seeds, stretch (mV)
     - 50
     - 9.6
     - 15.3
     - 5.0
     - model
     - model

The specification states the supply current and the agreement of model and
transistors at typical. They are met at slow and fast as well.
The full-scale error is from the CI run of commit ffc2e16 (2026-12-24).

6.2 Loop and channel
--------------------

The table below gives the whole-channel figures that the project holds
beside the specification. All come from the loop bench (extracted array).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - Residual at skew -1 / 0 / +1, signed (nA)
     -
     - +3.94 / +0.35 / -3.57
     - +8.30 / +0.17 / -8.09
     - -0.78 / -0.68 / -0.51
   * - Model residual at skew -1 / +1, signed (nA)
     -
     - +3.47 / -3.47
     - +7.83 / -7.83
     - -0.16 / +0.16
   * - Settling between pairs (2, 3) and (3, 4) (nA)
     - 2
     - 0.31
     - 0.15
     - 0.94
   * - Handover at the end of period 1 against the model (mV)
     - 20
     - 3.4
     - 1.0
     - 5.6
   * - Loop gain L from the block benches
     - 0.6 to 1.4
     - 0.906
     - 0.642
     - 1.335
   * - Start 200 mV off: tracking against the model (mV)
     - 20
     - 2.3
     - 1.3
     - 8.2
   * - Start 200 mV off: error left after each period
     - 0.6
     - 0.20
     - 0.52
     - 0.53
   * - Largest electrode terminal voltage (V)
     -
     - 3.30
     - 2.99
     - 3.61
   * - Largest voltage across a bridge device or sink output cascode (V)
     - 3.6
     - 3.305
     - 3.005
     - 3.603
   * - Whole-channel transient, ngspice CPU (s)
     -
     - 351 to 354
     - 354 to 362
     - 331 to 339

The largest device voltage at fast is 3.3 mV over the project's 3.6 V rule,
across the high sides' gate inputs, which a level shifter's edge drives past
a rail (section 14).

At the smallest series resistance (10 Ohm, skew +1, with the pads and 10 pF
of pad and lead on each terminal) the loop leaves 3.58 nA at typical and
0.44 nA at fast, the terminal reaches 3.41 V and 3.70 V, and the pads carry
10.2 and 38.5 pC both ways over the last pair (make low-rs, signoff sim of
2026-12-23 on commit 6a4b762, extracted array).

6.3 Blocks
----------

The table below gives the block figures of the project's own rows. The
benches dac_full and bridge_onset hold the DAC array and were simulated with
its extracted layout. The benches lshift, bridge and power are schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Bench
   * - DAC INL / DNL with cascodes and bias, 10 seeds (LSB)
     - 0.5
     - 0.068 / 0.097
     - 0.071 / 0.101
     - 0.063 / 0.091
     - dac_full
   * - Level-shifter delay, rising / falling, 1 pF (ns)
     - 200
     - 21.9 / 22.5
     - 31.8 / 33.4
     - 18.2 / 18.2
     - lshift
   * - Level-shifter fail-safe after VDDL is lost (us)
     - 20
     - 0.72
     - 1.29
     - 0.61
     - lshift
   * - Level-shifter static current, high / low (nA)
     - 50
     - 7.7 / 7.8
     - 2.7 / 2.7
     - 14.9 / 20.5
     - lshift
   * - Level-shifter device voltage (V)
     - 3.6
     - 3.33
     - 3.03
     - 3.635
     - lshift
   * - VDDL sense trips falling / releases rising (V)
     - 0.75 / 1.08
     - 0.884 / 0.902
     - 0.832 / 0.855
     - 0.923 / 0.939
     - lshift
   * - Bridge drop, high / low side at 130 uA (mV)
     - 50
     - 30.6 / 37.4
     - 34.9 / 40.6
     - 28.9 / 37.5
     - bridge
   * - Open bridge leakage (nA)
     - 5
     - 0.0001
     - 0.000
     - 0.016
     - bridge
   * - Residual moved by the open high sides, Rs 5 kOhm and 10 Ohm (nA)
     - 3
     - 0.51
     - 0.89
     - 0.39
     - bridge_onset
   * - Second-phase onset, device voltage (V)
     - 3.6
     - 3.305
     - 3.005
     - 3.604
     - bridge_onset
   * - Electrode current after VDDH up with VDDL at 0 / VDDL stepped off / VDDL ramped down (nA)
     - 100
     - 0.0000 / 0.049 / 0.154
     - 0.0000 / 0.006 / 0.010
     - 0.0000 / 0.31 / 0.91
     - power

7 Charge balance
================

The table below compares the open loop (LOOP_EN low, correction held at
4 uA in both phases) with the closed loop at skew +1, where every cathodic
phase is 1 % long. The open-loop figures are recorded runs outside CI,
`make open-loop` and its equivalent at slow and fast (signoff sim of commit
1e86e49, 2026-12-23, extracted array, before the pads were added); the
closed-loop figures are the CI run's, with the pads.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Open loop (nA)
     - Open loop, model (nA)
     - Closed loop (nA)
     - Removed by the loop
   * - typical
     - 130.25
     - 130.26
     - 3.57
     - 97.3 %
   * - slow
     - 129.73
     - 129.74
     - 8.09
     - 93.8 %
   * - fast
     - 130.76
     - 130.79
     - 0.51
     - 99.6 %

What the loop leaves is mostly the state gain of the Cf reversal, rho of
1.014 to 1.015 against a loop gain of 0.64 to 1.34, so the residual is
largest at slow, where L is smallest.

.. image:: plots/electrode_current.png
   :alt: Electrode current over the second period, typical, skew +1

The correction settles from a start 200 mV off the model's settled state
within two periods, and the model's state for each period lies on the
transistors' (loop_offset, typical, skew +1, CI run).

.. image:: plots/correction_settling.png
   :alt: VCTRL - VMID from a 200 mV offset start, transistors and model

8 Mismatch
==========

The model bench runs the block benches at each of 10 fixed mismatch seeds
at every corner and then the model. The worst residual is 14.82 nA (slow,
seed 9), and the DC drift across Cw after 1000 periods is at most 15.3 mV.
The DAC's INL and DNL over the same seeds come from the extracted array
alone (dac_lin), and the whole DAC with its cascodes and bias (dac_full)
gives 0.071 and 0.101 LSB at worst (slow, seed 4, CI run of commit ffc2e16).

.. image:: plots/residual_seeds.png
   :alt: Residual over the mismatch seeds at each corner, model

.. image:: plots/dac_inl_dnl.png
   :alt: INL and DNL of the extracted DAC array over the codes, 10 seeds, typical

The whole channel on transistors is run without mismatch only. Mismatch
reaches the residual through the copy ratios, the integrators, the SC step
and the correction characteristic, which the model takes from the block
benches at each seed.

9 Phase width
=============

The sequencer accepts phase widths from 1 to 10 cycles. The table below gives
the model's residual at code 63 with one 2 us cycle stretched in every
cathodic (skew +1) or anodic (skew -1) phase, which is 1 % of a 10-cycle
phase and 10 % of a 1-cycle phase. It was run in Icarus with
model/botquil_model_tb.sv (+width) and the parameter files of the CI run's
model bench without mismatch, 300 periods, last pair.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 1 cycle
     - 2 cycles
     - 4 cycles
     - 6 cycles
     - 8 cycles
     - 10 cycles
   * - typical (nA)
     - 89.2
     - 50.3
     - 4.6
     - 4.6
     - 4.1
     - 3.7
   * - slow (nA)
     - 96.4
     - 65.0
     - 2.3
     - 10.5
     - 9.2
     - 8.1
   * - fast (nA)
     - 88.1
     - 47.4
     - 0.1
     - 0.5
     - 0.2
     - 0.0

Short phases lower the loop gain in proportion, so more of the polarity
error is left. The 10-cycle limit is set by the integrators' headroom at full
scale (a 2.0 V ramp on the bcs capacitors) and by the loop gain, which
exceeds the 0.6 to 1.4 range above 10 cycles at fast.

10 Loop model
=============

model/botquil_loop_model.sv is one SystemVerilog module with real-valued
state, driven by the sequencer's outputs. Each sink window adds its current
times its measured duration to the electrode, and Cw and Rw integrate it.
The correction is the sink's measured characteristic over 0 to 8 uA, and the
replica's copy of it is its own measured table. The replica charges C1 in
the first phase and C2 in the second, SC_STEP adds a (V1 - V2) + e to the
held state, CF_SWAP multiplies it by -rho, and HOLD_CLR holds it at the
amplifier's follower offset. The switches' charge moves with the level that
Cs samples, so e holds at the integrators' mean level after a phase at code
63 (L) and moves by s per volt of the mean level (V1 + V2) / 2 at the
sample. The table below gives the figures that the
model took at each corner without mismatch (model bench, CI run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - DAC at code 63 (uA)
     - 126.21
     - 125.72
     - 126.71
   * - First-phase correction (uA)
     - 4.048
     - 4.016
     - 4.080
   * - Correction slope g at VMID (uA/V)
     - 5.13
     - 3.94
     - 6.90
   * - Correction at v = -1.2 V / +1.2 V (uA)
     - 0.00 / 7.79
     - 0.01 / 6.26
     - 0.00 / 8.13
   * - Copy ratio of the DAC / of the correction
     - 495.2 / 498.9
     - 480.6 / 496.3
     - 511.1 / 504.2
   * - C1 / C2 (pF)
     - 30.07 / 30.07
     - 33.07 / 33.07
     - 27.07 / 27.07
   * - SC step gain a
     - 13.25
     - 13.35
     - 13.21
   * - Constant step error e (mV)
     - -14.8
     - -17.3
     - -14.3
   * - Level L of e, and e at the low level (V / mV)
     - 1.99, -14.8 / 0.69, 48.6
     - 1.85, -17.3 / 0.79, 34.5
     - 2.14, -14.3 / 0.56, 63.3
   * - Slope s of e with the level (mV/V)
     - -48.6
     - -48.9
     - -49.0
   * - State gain rho
     - 1.0152
     - 1.0140
     - 1.0157
   * - Amplifier DC gain (dB) / offset (mV)
     - 101.6 / -0.109
     - 101.1 / -0.101
     - 103.8 / -0.103
   * - Loop gain L
     - 0.906
     - 0.642
     - 1.335
   * - Settled pair A / B at the worst skew (mV)
     - 284 / -237
     - -324 / 374
     - -168 / 212
   * - Settled correction in the second phase, A / B (uA)
     - 5.50 / 2.83
     - 2.74 / 5.48
     - 2.93 / 5.53

The closed-form two-period orbit of the loop equation is kept as a test of
the model (tests/test_model.py): with a straight-line correction the model's
settled pair equals the orbit within 1 uV at every skew.

11 Supply current by block
==========================

The table below gives the supply current of each block, from a transient of
the blocks on their own supplies (supply_blocks, signoff sim of commit
1e86e49, 2026-12-23, extracted array). The correction sink's 4 uA output is
correction current and is not counted. The replica is counted as its period
average, active 20 % of the period.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block (uA)
     - Typical
     - Slow
     - Fast
   * - Reference (IREF)
     - 2.00
     - 2.00
     - 2.00
   * - Bias
     - 8.57
     - 8.04
     - 9.57
   * - Error amplifier
     - 8.41
     - 8.34
     - 8.47
   * - Correction sink, its tails
     - 8.06
     - 8.03
     - 8.09
   * - Replica, period average (idle / in a phase)
     - 2.05 (0.60 / 7.88)
     - 2.09 (0.62 / 7.97)
     - 2.02 (0.58 / 7.80)
   * - 20 level shifters, VDDH and VDDL
     - 0.001
     - 0.000
     - 0.062
   * - VDDL sense
     - 0.15
     - 0.05
     - 0.29
   * - Total
     - 29.25
     - 28.55
     - 30.51

The whole channel in the loop bench draws 29.6 uA at typical, excluding the
stimulation and correction current, against the specification's 40 uA.

12 Error amplifier stability
============================

The error amplifier is a two-stage Miller OTA with a cap_cmim compensation
capacitor, compensated for unity feedback because it sees three feedback
factors every period. The table below gives its loop gain's phase margin in
each, loaded by the correction sink, the replica and Cf's parasitics
(integ_pm, CI run, extracted array).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Configuration (deg)
     - Typical
     - Slow
     - Fast
   * - SC step, feedback factor about 0.05
     - 88.2
     - 89.7
     - 87.3
   * - Hold, Cf alone
     - 87.5
     - 103.7
     - 73.9
   * - Follower (HOLD_CLR, CF_FLOAT)
     - 87.2
     - 105.8
     - 71.4
   * - DC gain (dB)
     - 101.1
     - 100.4
     - 101.4

.. image:: plots/amplifier_loop_gain.png
   :alt: Loop gain of the error amplifier in its three feedback configurations, typical

The planted fault that cuts the Miller capacitor to a fifth gives 27.1 deg at
fast and is caught.

13 Start-up
===========

No block of the channel is self-biased. The bias block runs from the 2 uA
reference, with the array's reference unit as its diode, and has a single
operating point. The VDDL sense is a chain of diode-connected devices across
VDDH with a comparator biased from it, which conducts whenever VDDH is up.
The power bench brings VDDH up with VDDL at 0 V and shows the electrode
current under 0.0004 nA from 20 us on at every corner, so the sense and the
shifters start in their off state.

14 Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the correction's noise is an estimate from .noise of the
amplifier in hold with Cf, driving the correction sink in its second-phase
state (correction_noise, signoff sim of commit 1e86e49, 2026-12-23,
extracted array). The current noise is weighted by the 200 us window of a phase.
The kT/C noise sampled on Cs at each step is not in .noise and is added by
hand in the last row.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Correction charge noise of one phase, rms (fC)
     - 144
     - 140
     - 290
   * - That charge over a 4 ms pair, rms (nA)
     - 0.036
     - 0.035
     - 0.073
   * - VCTRL noise, 1 Hz to 10 MHz, rms (uV)
     - 217
     - 175
     - 331
   * - Correction current noise at 1 kHz (pA/rtHz)
     - 7.5
     - 7.3
     - 7.8
   * - kT/C on Cs at each step, referred to VCTRL by Cs/Cf = 22, rms (uV, hand estimate)
     - 447
     - 411
     - 489

The kT/C noise of Cs (10 pF) is 20 uV rms at 27 C, and Cs/Cf carries it to
VCTRL as 0.45 mV rms at every step, about twice the .noise figure. Through g
(5.1 uA/V) over a 200 us phase that is 0.46 pC rms, about 0.12 nA rms over
a pair, and the loop removes it in the periods after as any start error.

Most of the charge noise is flicker noise of the bias chain that feeds the
correction tails. At fast the leakage shot noise of the switches on the
summing node adds the rest, and it grows towards low frequencies, so the
fast figure depends on the 1 Hz start of the sweep.

15 Sequencer
============

The sequencer is synthesisable SystemVerilog (rtl/botquil_seq.sv). Its
self-checking testbench runs it with the loop model over the default timing,
every setting at and past its limits, code steps, LOOP_EN changes, single
and double skipped periods and alternate-period pulsing, and checks the
bridge windows, the SC timing, that no SC activity or Cf reversal happens
without a delivered pulse, the polarity sequence itself and the residual at
skews +1 and -1. The table below gives its results and those of the flow
(seq_bench and seq_flow, CI run).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Limit
     - Result
   * - Failed checks of the self-checking bench
     - 0
     - 0
   * - Unknown outputs in the Icarus reset test, RTL
     - 0
     - 0
   * - Unknown outputs in the reset test, routed gate-level netlist
     - 0
     - 0
   * - Setup slack, slow / fast Liberty, 5 % derate (ns)
     - 0
     - 15993.9 / 15997.3
   * - Hold slack, slow / fast Liberty, 5 % derate (ns)
     - 0
     - 0.314 / 0.102
   * - Router violations
     - 0
     - 0

The flow is the kit's stock OpenROAD flow on sg13g2_stdcell, with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, timed one corner at a time
with the flow's extracted parasitics. The planted fault that keeps the lead
from toggling gives 386 failed checks and is caught.

16 DAC unit array
=================

The 8 by 8 common-centroid array of 2 uA unit sinks with a ring of 36
dummies is drawn by one KLayout script with the kit's PCells (102.7 um by
61.9 um). It has zero DRC errors and matches its schematic in LVS, and its
extracted netlist is simulated in every configuration (botquil_dac_array,
SIGNOFF PASS in the CI run). The planted fault that wires a unit of bit 5 to
bit 4 is caught by LVS.

.. image:: plots/dac_array_layout.png
   :alt: DAC unit array, 8 by 8 common centroid with a ring of dummies

17 Open items
=============

Three of the project's own rows are not met and stand in signoff/pending
with their attempts: the largest device voltage at fast in the whole channel
(3.604 V), in the second-phase onset bench (3.606 V) and in the level
shifter (3.638 V), with the same two at the crossings. Each is an overshoot
of a few millivolts to a few tens of millivolts past a rail for about a
nanosecond at VDDH = 3.6 V. RST_N is asserted between pulses only
(section 5).
