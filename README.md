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

The channel is complete to the specification: every analog block on
transistors over corners, crossings and supply sequencing, the drawn and
extracted DAC unit array, a real-number SystemVerilog model of the loop that
takes its figures from block benches at each corner and mismatch seed, the
pulse sequencer with its settings, self-checking bench, reset test and stock
OpenROAD flow, and the datasheet, doc/datasheet.rst. What is not met stands in
signoff/pending.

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

The table below gives the main figures with their view and the run that made
them. The run is the signoff run of every configuration made by .ci/run on a
clean clone of commit 25893a4 (2026-12-23, empty HOME, 8 cores), unless a row
names another. "Extracted array" means that the DAC array was simulated from
its drawn layout with extracted capacitance while the other blocks were
schematics with estimated wire loads; signoff labels such a figure "on the
schematic". "Model" is the SystemVerilog loop model with the block figures
of the same corner and seed. The kit's analog pad sits on each electrode
terminal in every bench that drives the electrode. The datasheet holds every
row, the model's figures, the supply current by block, the amplifier's
stability, start-up and a noise estimate.

| Figure | Limit | Typical | Slow | Fast | View | Run |
|---|---|---|---|---|---|---|
| Residual, worst of skew -1, 0, +1 (nA) | 100 | 3.94 | 8.30 | 0.78 | extracted array | loop |
| Residual over 10 mismatch seeds (nA) | 100 | 9.10 | 14.82 | 4.46 | model | model |
| Residual over periods 7 to 10 after a code step 10 to 63, 10 seeds (nA) | 100 | 9.10 | 14.79 | 4.49 | model | model |
| First pair after a code step 10 to 63 or 63 to 1, 10 seeds (nA) | 100 | 94.4 | 110.3 | 73.3 | model | model |
| Model against transistors, skew +-1 (nA) | 20 | 0.47 | | | extracted array and model | loop |
| Code step 10 to 63 from period 2, model against transistors, samples 1 and 2 (nA) | 20 | 5.57 | | | extracted array and model | loop_step |
| Settling between pairs (nA) | 2 | 0.31 | 0.15 | 0.94 | extracted array | loop |
| Handover at the end of period 1 (mV) | 20 | 3.4 | 1.0 | 5.6 | extracted array | loop |
| Start 200 mV off: tracking (mV) / error left per period | 20 / 0.6 | 2.3 / 0.20 | 1.3 / 0.52 | 8.2 / 0.53 | extracted array | loop_offset, skew +1 |
| Loop gain L (own range 0.6 to 1.4) | | 0.906 | 0.642 | 1.335 | extracted array | loop (block benches) |
| DC drift across Cw over 1000 periods, 10 seeds, stretch (mV) | 50 | 9.6 | 15.3 | 5.0 | model | model |
| Supply current, excluding stimulation (uA) | 40 | 29.6 | | | extracted array | loop |
| DAC INL / DNL, array alone, 10 seeds (LSB) | 0.5 | 0.097 / 0.175 | 0.103 / 0.185 | 0.089 / 0.160 | extracted array | dac_lin |
| Full-scale error into 5 kOhm and Cw (%) | 2 | | 0.0065 | | extracted array | compliance |
| Integrator phase margin, worst of three (deg) | 60 | 86.9 | 89.7 | 71.1 | extracted array | integ_pm |
| Electrode current after VDDH up / VDDL stepped off / VDDL ramped down (nA) | 100 | 0.00 / 0.05 / 0.15 | 0.00 / 0.006 / 0.010 | 0.00 / 0.31 / 0.91 | schematic | power |
| Open bridge leakage (nA) | 5 | 0.0001 | 0.0000 | 0.016 | schematic | bridge |
| Onset: residual moved by the open high sides (nA) | 3 | 0.51 | 0.89 | 0.39 | extracted array | bridge_onset |
| Largest device voltage, bridge and sink outputs (V) | 3.6 | 3.305 | 3.005 | 3.603 | extracted array | loop |
| Level-shifter device voltage (V) | 3.6 | 3.331 | 3.026 | 3.635 | schematic | lshift |
| Second-phase onset, device voltage (V) | 3.6 | 3.305 | 3.005 | 3.604 | extracted array | bridge_onset |
| Sequencer bench failures / unknown outputs after reset (RTL and routed) | 0 | 0 / 0 and 0 | | | logic | seq_bench, seq_flow |
| Sequencer setup / hold slack, slow and fast Liberty, 5 % derate (ns) | 0 | 15993.9 / 0.105 | | | logic | seq_flow |
| Sequencer router violations | 0 | 0 | | | logic | seq_flow |

The residual stretch target of 25 nA is met at every corner, on transistors
and over the mismatch set. Four of the project's own rows are not met and
stand in signoff/pending with their figures. The largest device voltage at
fast in the whole channel (3.603 V), in the onset bench (3.604 V) and in the
level shifter (3.635 V) are overshoots of a few millivolts past a rail for
about a nanosecond at VDDH = 3.6 V, out of reach after three recorded
attempts each (doc/records). The model's first pair after a code step
reaches 110.3 nA at slow, since the model carries the SC step's change with
the integrators' level (doc/failures.rst, entry 42). The transistor code
step at typical agrees with the model within 4.70 nA on sample 1 and 5.57 nA
on sample 2, pair by pair from the first.

The drawn array alone has its own configuration, signoff/botquil_dac_array,
which ended SIGNOFF PASS in the same run: zero DRC errors, LVS matching 64
devices and 9 ports, 102.7 um by 61.9 um (6,360 um2). The four planted faults
were caught: the correction sign reversed in the SC sampling switches
(model_residual_nominal, 522 nA), the Miller capacitor cut to a fifth
(integrator_pm, 26.2 deg at fast), a unit of bit 5 wired to bit 4 in the
layout (lvs) and a lead that never toggles (sequencer_bench, 565 failed
checks).

![Electrode current over one period, typical, skew +1](doc/plots/electrode_current.png)

![Correction settling from a 200 mV offset, transistors and model](doc/plots/correction_settling.png)

![DAC unit array, 8x8 common centroid with a ring of dummies](doc/plots/dac_array_layout.png)

### 2.1 Run time

One loop run is the whole channel on transistors (660 MOS devices plus the
kit's buffers) with the sequencer in Icarus through d_cosim, for four periods
(8 ms). The table below gives the CPU time of the whole-channel transient at
typical, skew +1.

| Channel | channel_cpu_s | Run |
|---|---|---|
| Commit 953a5bb, 968 MOS with a sense in every shifter, 0.5 us step | 748 | signoff sim, 2026-12-22 |
| Commit 422cfed, shared sense, 2 us step, KLU | 354 | signoff run in .ci/run, 2026-12-23 |
| Commit 1e86e49 | 394 | signoff run in .ci/run, 2026-12-23 |
| Commit eb0c76d | 356 | signoff run in .ci/run, 2026-12-23 |
| Commit aaf99ae, pads on EA and EB, event clock | 374 | signoff run in .ci/run, 2026-12-23 |
| Commit 25893a4 | 353 | signoff run in .ci/run, 2026-12-23 |

The pads and their lead capacitance made the channel stiffer, and the event
clock, whose breakpoints replace a clock source's edges, took back what they
cost (249 s against 356 s in one session of signoff sim runs, before the
reset through two dark periods was added). Every loop run of the last CI run
took 328 to 362 CPU s for the channel, except loop_step's sample 2, which took
432 s because its operating point is found only by the second, non-KLU run
(doc/failures.rst, entry 44). The whole of .ci/run on commit 25893a4 took
1,456 s of wall time and 164.6 CPU minutes, under the 200 CPU minutes
that a 2-core machine can spend within its 120-minute limit. The model
bench's block decks take about 80 CPU s a run, and a loop bench takes the
block figures of its corner and seed from the first bench that ran the decks
(build/model_cache, keyed by the decks' and netlists' text), which saves a
model run in each of the 14 loop runs.

### 2.2 Crossings

The short block benches ran at the four crossings of the specification's
ranges in signoff/botquil_crossings (same run, commit 25893a4). slow_cold_high is ss, 3.6 V,
VDDL 1.08 V, -20 C with wcs passives; fast_hot_low is ff, 3.0 V, 85 C with
bcs passives; ss_bcs is ss, 3.0 V, -20 C with bcs passives; ff_wcs is ff,
3.6 V, 85 C with wcs passives. The table below gives the worst figure of each
bench there, all from schematics.

| Figure | Limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Loop gain L | 0.6 to 1.4 | 0.643 | 1.332 | 1.202 | 0.739 |
| Replica current droop at the top of a 268 nA ramp (%) | 1 | 0.069 | 0.029 | 0.174 | 0.036 |
| Integrator phase margin (deg) | 60 | 89.3 | 71.2 | 82.4 | 87.6 |
| Full-scale error into 5 kOhm and Cw (%) | 2 | 0.024 | 0.011 | 0.006 | 0.042 |
| DAC INL / DNL, nominal devices (LSB) | 0.5 | 0.003 / 0.003 | 0.002 / 0.002 | 0.003 / 0.003 | 0.002 / 0.002 |
| Bridge drop, high / low side (mV) | 50 | 32 / 41 | 34 / 38 | 35 / 41 | 29 / 38 |
| Open bridge leakage (nA) | 5 | 0.000 | 0.035 | 0.000 | 0.016 |
| Onset: residual moved by open high sides (nA) | 3 | 1.14 | 0.36 | 0.73 | 0.47 |
| Onset: largest device voltage (V) | 3.6 | 3.604 | 3.006 | 3.006 | 3.604 |
| Level-shifter fail-safe (us) | 20 | 0.56 | 0.84 | 1.17 | 0.64 |
| Level-shifter delay, rise / fall (ns) | 200 | 33.3 / 34.8 | 20.9 / 20.7 | 27.4 / 28.9 | 21.1 / 20.9 |
| Level-shifter device stress (V) | 3.6 | 3.630 | 3.037 | 3.032 | 3.634 |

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
`make low-rs` runs the whole loop at fast and at typical, skew +1, with
Rs = 10 Ohm, the kit's analog pad on each terminal and 10 pF of pad and lead
on each, which the solver needs at the second phase's onset (doc/failures.rst,
entry 18). The table below gives its figures (signoff sim of 2026-12-23 on
commit 6a4b762, extracted array). The pads carry charge both ways within a
pair, and the residual stays within 0.3 nA of the model's, which has no pads.

| Figure | Typical | Fast |
|---|---|---|
| Residual (nA) | 3.58 | 0.44 |
| Model residual, same blocks (nA) | 3.47 | 0.16 |
| Settling between pairs (nA) | 0.36 | 0.78 |
| Charge through both pads over the last pair (pC) | 10.2 | 38.5 |
| Largest terminal voltage (V) | 3.41 | 3.70 |
| Largest device voltage (V) | 3.305 | 3.603 |
| CPU time of the channel (s) | 373 | 365 |

At fast the largest device voltage is the high-side gate overshoot of
channel_device_stress, which stands in signoff/pending.

## 3 Setting up and running

Two commands, from the project root on a machine with the tools of section 4:

```
make typical    # the channel at typical, skew +1: prints residual_na and every loop figure
make test       # builds the netlists and the co-simulation library, runs the tests
```

`make open-loop` runs the same channel with LOOP_EN low, which gives the
open-loop residual. `make low-rs` runs it at fast and at typical, skew +1,
with the smallest series resistance (10 Ohm). `make crossings` runs the short block benches at
the four crossings, `make gds` draws the DAC array into build/gds,
`make model-params` regenerates the model's figures at typical that the
sequencer bench reads (model/botquil_loop_typical.txt), and `make signoff`
runs the whole sign-off of every configuration, as CI does. The model, the
sequencer bench and the flow run on their own with
`signoff sim signoff/botquil.toml model --corner typical --samples 0`,
`signoff sim signoff/botquil.toml seq_bench` and
`signoff sim signoff/botquil.toml seq_flow`. The datasheet's plots are made
by `python3 tools/plots.py build/signoff/botquil` after a signoff run.

## 4 Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, benches, rows and the pending list. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| xschem | schematics and their netlists |
| Icarus Verilog | the sequencer in co-simulation, the loop model, the sequencer's bench and reset test |
| OpenROAD flow scripts at $FLOW_HOME, with yosys, openroad and sta | the sequencer's stock flow on sg13g2_stdcell |
| IHP SG13G2 PDK at $PDK_ROOT | device models, standard cells and xschem symbols |
| Python 3 with numpy, scipy, pytest | measurements and their tests (installed by .ci/run); matplotlib for tools/plots.py only |
| KLayout with its Python module ($PYTHON_EXE) | the DAC array's layout script, with the kit's PCells |
| Magic and netgen | extraction and LVS of the drawn array, run by signoff |

## 5 Pins

The table below lists the pins of the top level, spice/botquil.spice. The
sequencer's pins and settings are given in the datasheet.

| Pin | Type | Direction | Range |
|---|---|---|---|
| VDDH | supply | in | 3.0 to 3.6 V |
| VDDL | supply | in | 1.08 to 1.32 V |
| VSS | ground | in | 0 V |
| IREF | analog | in | 2 uA into the pin |
| EA, EB | analog | inout | electrode terminals, 0 to VDDH, and up to VDDH + 0.42 V while Cw's charge drives the second phase; each through the kit's analog pad sg13g2_IOPadAnalog (iovdd on VDDH, iovss on VSS, the channel on padres) |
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
| model/ | real-number loop model, its testbench and its figures at typical (generated by `make model-params`) |
| flow/ | the sequencer's configuration of the stock OpenROAD flow, its SDC and timing script |
| layout/ | KLayout script of the DAC array and its make rules |
| benches/ | ngspice decks of the benches, and the sequencer's testbenches |
| botquil/ | loop and model benches, sequencer bench and flow commands, loop equation and measurements (Python) |
| tools/ | schematic placer and the datasheet's plot script |
| tests/ | pytest tests, in tests/cases the block checks and logs written here, in tests/cases/faults the planted faults |
| signoff/ | sign-off configurations (channel, drawn array, crossings), the copies of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures, the records of rows out of reach (doc/records) and plots (generated by tools/plots.py, and the layout view by layout/botquil_dac_array.py --png) |
