# Botquil

Botquil is one biphasic current-stimulator channel with active charge
balancing, for an implantable nerve stimulator in IHP SG13G2. A 6-bit
cascoded NMOS current DAC (2 uA LSB, 126 uA full scale) and a correction sink
draw 200 us phases through an H-bridge and the electrode, every 2 ms. A 1:500
replica of the sink charges one 30 pF integrator in each phase. After the pulse
a switched-capacitor integrator adds the difference of the two integrators to
its feedback capacitor Cf, and its held output VCTRL sets the correction of
the next pulse's second phase. The leading polarity alternates after every
delivered pulse and Cf is reversed with it, so every constant error of the
measurement path cancels over each pair of periods. The main figure is the
residual electrode DC current, which must stay under 100 nA.

This release closes the corners and crossings around the first transistor
cut, adds power sequencing, cuts the channel's run time with one shared VDDL
sense, and draws the one block whose matching sets a specification row, the
common-centroid DAC unit array, which every run now simulates from its
extracted layout. The loop model, the sequencer's settings, bench and flow,
and the datasheet come later and stand in `signoff/pending`.

## 1 Block diagram

```
 bench: CLK 50 kHz, RST_N, CODE[5:0], IREF 2 uA               VDDH 3.0-3.6 V
        |                                                       |
 +------v--------+ 1.2 V  +------------+ 3.3 V  +--------------v-----------+
 | botquil_seq   |------->| 20 x       |------->| bridge  EA o--[Rs]--+     |
 | SystemVerilog |  kit   | lshift     |        |                Cw || Rw   |
 | (d_cosim)     |  bufs  | OFF from   |        |         EB o--------+     |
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
```

## 2 Results

The table below gives each figure with its view and the run that made it.
Unless a row says otherwise, the run is the signoff run of every configuration
made by .ci/run on a clean clone of commit 422cfed (2026-12-23, empty HOME,
8 cores). "Extracted array" means that the DAC array was simulated from its
drawn layout with extracted capacitance while the other blocks were
schematics with estimated wire loads. signoff labels such a figure "on the
schematic" whenever any block of the bench is a schematic, and "met" only
where every block is drawn, as for the array alone. Typical is tt, 3.3 V,
1.2 V, 27 C.

| Figure | Limit | Typical | Slow | Fast | View | Run |
|---|---|---|---|---|---|---|
| Residual, worst of skew -1, 0, +1 (nA) | 100 | 4.15 | 8.55 | 0.82 | extracted array | loop |
| Residual at skew -1 / 0 / +1, signed (nA) | | +4.15 / +0.57 / -3.56 | +8.55 / +0.54 / -7.93 | -0.82 / -0.73 / -0.52 | extracted array | loop |
| Settling between pairs (nA) | 2 | 0.55 | 0.39 | 1.00 | extracted array | loop |
| Handover at the end of period 1 (mV) | 20 | 5.9 | 4.4 | 9.9 | extracted array | loop |
| Model against transistors, skew +-1 (nA) | 20 | 0.49 | 0.40 | 1.13 | extracted array | loop |
| Loop gain L (own range 0.6 to 1.4) | | 0.902 | 0.634 | 1.331 | extracted array | loop (block benches) |
| Start 200 mV off: tracking (mV) / shrink per period | 20 / 0.6 | 4.1 / 0.09 | 25.9 / 0.50 | 9.5 / 0.56 | extracted array | loop_offset, skew +1 |
| Supply current, excluding stimulation (uA) | 40 | 29.6 | 28.8 | 31.1 | extracted array | loop |
| Largest electrode terminal voltage (V) | | 3.66 | 3.35 | 3.93 | extracted array | loop |
| Largest device voltage, bridge and sink outputs (V) | 3.6 | 3.31 | 3.01 | 3.625 | extracted array | loop |
| One loop run, ngspice CPU (s) | 480 (target) | 354 to 364 | 353 to 356 | 344 to 350 | extracted array | loop (channel_cpu_s) |
| DAC INL / DNL, array alone, 10 seeds (LSB) | 0.5 | 0.097 / 0.175 | 0.103 / 0.185 | 0.089 / 0.160 | extracted array | dac_lin (both configurations) |
| DAC INL / DNL with cascodes and bias, 10 seeds (LSB) | 0.5 | 0.077 / 0.155 | 0.082 / 0.164 | 0.070 / 0.141 | extracted array | dac_full |
| Full-scale error into 5 kOhm and Cw (%) | 2 | | 0.004 | | schematic | compliance |
| Integrator phase margin, worst of three, with the correction sink and replica as load (deg) | 60 | 87.2 | 89.7 | 71.4 | schematic | integ_pm |
| Level-shifter fail-safe (us) | 20 | 0.72 | 1.29 | 0.61 | schematic | lshift |
| Level-shifter device stress (V) | 3.6 | 3.34 | 3.04 | 3.638 | schematic | lshift |
| VDDL sense trips falling / releases rising (V) | 0.75 / 1.08 | 0.884 / 0.902 | 0.832 / 0.855 | 0.923 / 0.939 | schematic | lshift |
| Bridge drop, high / low side at 130 uA (mV) | 50 | 31 / 37 | 35 / 41 | 29 / 37 | schematic | bridge |
| Open bridge leakage (nA) | 5 | 0.002 | 0.000 | 0.35 | schematic | bridge |
| Second-phase onset: residual moved by the open high sides, Rs 10 Ohm (nA) | 3 | 0.12 | 0.004 | 1.05 | schematic | bridge_onset |
| Second-phase onset: largest device voltage (V) | 3.6 | 3.31 | 3.04 | 3.608 | schematic | bridge_onset |
| Electrode current after VDDH up with VDDL at 0 / VDDL stepped off / VDDL ramped down (nA) | 100 | 0.0003 / 0.012 / 0.002 | 0.0003 / 0.0002 / 0.0001 | 0.0003 / 0.009 / 0.022 | schematic | power |

The closed loop leaves 3.6 nA of a lengthened cathodic phase at typical,
where the open loop leaves 130.3 nA (open_loop, `make open-loop`, signoff sim
of 2026-12-22 on the first cut; not repeated in this release). The residual
stretch target of 25 nA is met at every corner run. Four figures are not met
and stand in signoff/pending with their attempts: the largest device voltage
at fast in the whole channel (3.625 V) and in the onset bench (3.608 V), and
the level shifter's edge overshoot (3.638 V), all a few millivolts to a few
tens of millivolts over 3.6 V for nanoseconds at VDDH = 3.6 V, and the offset
start at slow, which parts from the straight-line loop equation by 25.9 mV
and is to be judged against the loop model.

The drawn array alone has its own configuration, signoff/botquil_dac_array,
which ended SIGNOFF PASS in the same run: zero DRC errors, LVS matching 64
devices and 9 ports, 1,203 fF of extracted wiring, 102.7 um by 61.9 um
(6,360 um2), and the planted bit-5-to-bit-4 wiring fault caught by LVS. The
planted Miller-capacitor fault (a fifth of its area) was caught by
integrator_pm in the channel's configuration.

![Loop bench at typical, skew +1](doc/plots/loop_typical_skew1.png)

![DAC unit array, 8x8 common centroid with a ring of dummies](doc/plots/dac_array_layout.png)

### 2.1 Run time

One loop run is the whole channel on transistors (660 MOS devices) with the
sequencer in Icarus through d_cosim, for four periods (8 ms). The shared VDDL
sense took the channel from 968 to 660 MOS, although the new bridge holds 18
more, and the largest time step went from 0.5 us to 2 us with KLU. The table below gives the CPU time of the
whole-channel transient at typical, skew +1, measured on this machine in one
session, with other simulations sharing its 8 cores.

| Channel | channel_cpu_s | Run |
|---|---|---|
| Before: commit 953a5bb, 968 MOS with a sense in every shifter, 0.5 us step | 748 | signoff sim, 2026-12-22 |
| After: shared sense, 2 us step, KLU, well-selected bridge | 347 | signoff sim, 2026-12-22 |
| After, as signed off (commit 422cfed) | 354 | signoff run in .ci/run, 2026-12-23 |

The SC integrator's block bench, run at the start of every loop run, fell
from about 150 s to 25 s with a 1 us largest step. The whole of .ci/run took
910 s of wall time and 92.4 CPU minutes (commit 422cfed), under the 200 CPU
minutes that a 2-core machine can spend within its 120-minute limit.

### 2.2 Crossings

The short block benches ran at the four crossings of the specification's
ranges in signoff/botquil_crossings (same run). slow_cold_high is ss, 3.6 V,
VDDL 1.08 V, -20 C with wcs passives; fast_hot_low is ff, 3.0 V, 85 C with
bcs passives; ss_bcs is ss, 3.0 V, -20 C with bcs passives; ff_wcs is ff,
3.6 V, 85 C with wcs passives. The table below gives the worst figure of each
bench there, all from schematics.

| Figure | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Loop gain L | 0.6 to 1.4 | 0.636 | 1.329 | 1.197 | 0.733 |
| Replica current droop at the top of a 268 nA ramp (%) | 1 | 0.069 | 0.029 | 0.174 | 0.036 |
| Integrator phase margin (deg) | 60 | 89.3 | 71.5 | 82.7 | 87.9 |
| Full-scale error into 5 kOhm and Cw (%) | 2 | 0.010 | 0.006 | 0.004 | 0.029 |
| DAC INL / DNL, nominal devices (LSB) | 0.5 | 0.003 / 0.003 | 0.002 / 0.002 | 0.003 / 0.003 | 0.002 / 0.002 |
| Bridge drop, high / low side (mV) | 50 | 31 / 41 | 34 / 37 | 35 / 40 | 29 / 37 |
| Open bridge leakage (nA) | 5 | 0.000 | 0.33 | 0.000 | 0.35 |
| Onset: residual moved by open high sides (nA) | 3 | 0.005 | 0.96 | 0.003 | 1.10 |
| Onset: largest device voltage (V) | 3.6 | 3.609 | 3.007 | 3.039 | 3.607 |
| Level-shifter fail-safe (us) | 20 | 0.56 | 0.84 | 1.17 | 0.64 |
| Level-shifter delay, rise / fall (ns) | 200 | 31.9 / 33.5 | 20.3 / 20.1 | 26.4 / 27.8 | 20.5 / 20.3 |
| Level-shifter device stress (V) | 3.6 | 3.643 | 3.038 | 3.047 | 3.636 |

Every block works at every crossing. The loop gain is lowest at slow and
cold and highest at fast and hot at low supply, both inside the range. The
replica keeps its current within 0.2 % at the top of the largest ramp, with
0.34 V left to VDDH at ss with bcs passives. The two device-stress figures at
3.6 V are the same edge overshoots as at fast and stand in signoff/pending.

### 2.3 Second phase at the smallest Rs

The second phase's low-side terminal rises to VDDH plus the charge left on Cw
(finding 18). Each high side's n-well follows the higher of VDDH and its
terminal, and an open low side holds its gate on SINK, so the open high side
conducts 4.2 pC a pulse at fast with Rs = 10 Ohm (1.05 nA of residual) where
it conducted 176 pC (44 nA) before (bridge_onset). The closed low side,
gated at VDDH, holds SINK under VDDH, so the DAC cascodes stay under 3.6 V.
`make low-rs`, the whole loop at fast, skew +1, Rs = 10 Ohm, was run and
failed: ngspice stops with "timestep too small" at 272 to 282 us, where the
second phase's low side closes onto the charged electrode (signoff sim of
2026-12-22, six solver settings tried). It stands in signoff/pending as
low_rs_loop, and doc/failures.rst holds the record.

## 3 Setting up and running

Two commands, from the project root on a machine with the tools of section 4:

```
make typical    # the channel at typical, skew +1: prints residual_na and every loop figure
make test       # builds the netlists and the co-simulation library, runs the tests
```

`make open-loop` runs the same channel with LOOP_EN low, which gives the
open-loop residual. `make low-rs` runs it at fast, skew +1, with the smallest
series resistance (10 Ohm). `make crossings` runs the short block benches at
the four crossings, `make gds` draws the DAC array into build/gds, and
`make signoff` runs the whole sign-off of every configuration, as CI does.

## 4 Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, benches, rows and the pending list. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| xschem | schematics and their netlists |
| Icarus Verilog | the sequencer in co-simulation |
| IHP SG13G2 PDK at $PDK_ROOT | device models, standard cells and xschem symbols |
| Python 3 with numpy, scipy, pytest | measurements and their tests (installed by .ci/run) |
| KLayout with its Python module ($PYTHON_EXE) | the DAC array's layout script, with the kit's PCells |
| Magic and netgen | extraction and LVS of the drawn array, run by signoff |

## 5 Pins

The table below lists the pins of the top level, spice/botquil.spice.

| Pin | Type | Direction | Range |
|---|---|---|---|
| VDDH | supply | in | 3.0 to 3.6 V |
| VDDL | supply | in | 1.08 to 1.32 V |
| VSS | ground | in | 0 V |
| IREF | analog | in | 2 uA into the pin |
| EA, EB | analog | inout | electrode terminals, 0 to VDDH, and up to VDDH + 0.42 V while Cw's charge drives the second phase |
| DAC_ON[5:0] | digital, VDDL | in | DAC bits of the sink |
| CORR_FIX, CORR_VAR | digital, VDDL | in | correction of phase 1 (4 uA) and phase 2 (4 uA + g v) |
| HI_A, HI_B, LO_A, LO_B | digital, VDDL | in | bridge switches, each on its own |
| REP_1, REP_2, INT_RST | digital, VDDL | in | replica steering and integrator reset |
| SC_SAMPLE, SC_STEP, CF_FLOAT, CF_SWAP, HOLD_CLR | digital, VDDL | in | SC integrator controls |

## 6 Repository

| Folder | Contents |
|---|---|
| leaf/ | hand-written SPICE of each leaf, the source of its schematic |
| xschem/ | schematics and symbols, generated by tools/sch_place.py (`make schematics`) |
| spice/ | top level and the bench-side sequencer drive |
| rtl/ | sequencer and its d_cosim wrapper |
| layout/ | KLayout script of the DAC array and its make rules |
| benches/ | ngspice decks of the benches |
| botquil/ | loop bench, loop equation and measurements (Python) |
| tests/ | pytest tests, in tests/cases the block checks and logs written here, in tests/cases/faults the planted faults |
| signoff/ | sign-off configurations (channel, drawn array, crossings), the copies of the locked limits, and the pending list |
| doc/ | design review, design failures and plots |
