==========================
Botquil design review
==========================

The plan was reviewed against the specification before design, a second time
by reading the plan alone (findings 15 to 17), a third time after the first
transistor cut (findings 18 to 26), and a fourth time when the loop model and
the sequencer's settings were added (findings 27 to 32). The fourth review
read the sequencer, the model, the model bench and the sequencer's benches,
and ran the model and the sequencer bench in Icarus, but no ngspice. A fifth
review read and ran the landed channel (findings 33 to 47). Finding 45, the
drawn array's vias and shields, belongs to the drawn measurement core and is
listed in signoff/pending. The table below keeps each finding that held, its
severity, what was done and the test or run that covers it. "Open" names the
row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Phase margin checked only at the step's feedback factor falls to about
       25 degrees in hold, as a follower and while Cf floats.
     - serious
     - Amplifier compensated for unity feedback. CF_FLOAT holds it as a
       follower through a break-before-make pair.
     - integ_pm prints the worst of step, hold and follower (integrator_pm).
   * - 2
     - Integrator swing of 2.0 V on bcs capacitors leaves the replica too little
       headroom.
     - serious
     - Integrators reset near VSS (entry 17) and charge upward, so the replica
       keeps its current to VDDH - 0.5 V.
     - model_blocks prints v_int at every corner. replica_headroom at the
       crossings (crossing_replica_headroom).
   * - 3
     - The transistor loop started from a correction that omits e and the
       orbit's half.
     - serious
     - e and rho come from the SC block bench at the channel's level. A is
       given to the first, cathodic-first, period.
     - loop: settling_na and handover_mv rows, model_agreement.
   * - 4
     - SAMPLE and STEP on one edge overlap and move 180 fC onto Cf.
     - minor
     - Idle cycle 26 between them.
     - seq_bench checks one idle cycle between SC_SAMPLE and SC_STEP with
       every setting (sequencer_bench).
   * - 5
     - State loss per period underestimated, Cf plate parasitic ignored.
     - minor
     - rho measured, DC gain about 100 dB, Cf plates balanced.
     - scint_rho printed by loop, model_agreement.
   * - 6
     - Loop mixed charge and voltage, so a model from the text diverges.
     - minor
     - Loop written in voltages in botquil/orbit.py, which stays as a test of
       the SystemVerilog model.
     - tests/test_model.py: the model's settled pair against the closed-form
       orbit at every skew within 1 uV.
   * - 7
     - Fallback demodulation leaves 45 nA per 5 mV of offset.
     - minor
     - None needed while Cf is reversed.
     - None.
   * - 8
     - A single-step 1:500 replica is out of the model range and mismatched.
     - serious
     - 1:20 copies (three 0.3 um x 8 um devices in series) into one 1:25
       PMOS mirror shared with the correction copy.
     - model_blocks gives r_dac and r_cor at every corner and seed, printed by
       the model bench (model_residual_mismatch over 10 seeds).
   * - 9
     - Level-shifter latches keep a bridge and a bit on without VDDL.
     - serious
     - One shared VDDL sense drives the OFF input of every shifter, which
       pulls its latch and its output off.
     - lshift bench (lshift_failsafe row) and the power bench of the whole
       channel (power_after_up, power_after_step, power_after_ramp).
   * - 10
     - Low loop gain hides a start error in the measured residual.
     - serious
     - L about 0.8 at typical, handover and settling printed, start 200 mV
       off the orbit in loop_offset.
     - loop_handover, loop_settling, loop_offset_tracking, loop_offset_shrink.
   * - 11
     - Constant charges at the summing node use up the correction range.
     - serious
     - e is budgeted, SAMPLE and STEP separated.
     - scint_e_mv and the settled states printed by loop.
   * - 12
     - A terminal pulled above VDDH in the guard cycle.
     - minor
     - Low side closes a cycle early and opens a cycle late, high side with
       the sink, four separate controls.
     - terminal_max_v printed by loop.
   * - 13
     - Reversal gain above 1 grows the state in periods with no pulse.
     - minor
     - SC step and reversal only after a delivered pulse.
     - rho printed by the model bench. seq_bench checks that no SC activity
       or Cf reversal happens in a period without a pulse (sequencer_bench).
   * - 14
     - VDDL at 1.08 V with VDDH at 3.6 V never run, CPU estimate short.
     - minor
     - Crossing added to the level-shifter check, CI time printed by .ci/run.
     - botquil_crossings runs the short block benches at the four crossings
       in CI.
   * - 15
     - A dead feedback path passes every residual row, because each run
       starts at the answer.
     - serious
     - loop_offset starts VCTRL 200 mV off the orbit and must follow the loop
       equation and shrink each period. Handover and settling have rows.
     - loop_offset_tracking, loop_offset_shrink, loop_handover, loop_settling.
   * - 16
     - Polarity toggling in periods with no pulse while Cf is not reversed
       leaves up to 156 nA.
     - serious
     - The lead toggles only after a delivered pulse, with the Cf reversal.
     - seq_bench with skipped and alternate periods checks the lead and the
       pair residual (sequencer_bench).
   * - 17
     - NMOS replica copies can only feed a PMOS mirror, which sources into
       integrators reset near VDDH, so the loop is blind.
     - serious
     - Integrators reset to VRST (about 0.47 V, a diode) and charge upward.
     - model_blocks: C1 and C2 charged upward from VRST at every corner.
   * - 18
     - A second phase starts with its low-side terminal up to 0.36 V above
       VDDH. The open high side on it conducts that charge back to VDDH, which
       the replica never sees, and the terminal's kick at the end of a phase
       stresses the open low side.
     - serious
     - Each high side's n-well follows the higher of VDDH and its terminal,
       and an open low side has its gate on SINK. The closed low side, gated
       at VDDH, already clamps SINK under VDDH, so the DAC cascodes stay
       under 3.6 V.
     - bridge_onset at every corner and crossing with Rs of 5 kOhm and
       10 Ohm (bridge_onset_charge, bridge_onset_stress). loop prints
       terminal_max_v and device_max_v. make low-rs runs the loop at fast,
       skew +1, Rs = 10 Ohm. Sub-nanosecond gate overshoot over 3.6 V open
       (botquil:spec:bridge_onset_stress).
   * - 19
     - A lead that toggles in a period without a pulse starts the next pulse
       with the wrong stored correction.
     - serious
     - The sequencer toggles the lead only after a delivered pulse, with the
       Cf reversal.
     - seq_bench with single and double gaps and alternate-period pulsing
       (sequencer_bench), the model bench's gap_residual_na
       (model_gap_residual).
   * - 20
     - A start error at the handover limit can leave the two pairs more than
       2 nA apart.
     - minor
     - No change, since settling_na binds directly.
     - loop_settling at every corner and skew.
   * - 21
     - Fewer devices alone do not reach 8 CPU minutes, because time steps
       set the cost.
     - serious
     - One shared VDDL sense (660 MOS in the channel instead of 968), a
       largest step of 2 us in the channel and 1 us in the SC block bench,
       KLU. open_loop stays outside CI.
     - channel_cpu_s printed by every loop run, before and after in the
       README. .ci/run prints its wall and CPU time.
   * - 22
     - A crossings configuration was thought to fail the lock check.
     - minor
     - signoff/botquil_crossings.toml includes no locked file and holds short
       block benches only.
     - signoff run of botquil_crossings in CI.
   * - 23
     - A constant e settles v at -e/(2 - L), so the correction range covers
       less e than booked.
     - minor
     - Loop section corrected.
     - The model bench prints e_mv and the settled correction (corr_a_ua,
       corr_b_ua) at every corner and seed.
   * - 24
     - A VDDL that falls slowly leaves the latched shifters driving the
       electrode between the sense threshold and 1.08 V.
     - minor
     - The shared sense trips at 0.83 to 0.92 V of VDDL over the corners
       (0.78 to 0.98 V at the crossings), not at half of 1.08 V.
     - power bench (power_after_up, power_after_step, power_after_ramp), and
       lshift_sense_threshold and lshift_sense_release.
   * - 25
     - With the polarity stuck, skew 0 and e = 0, the model's residual stays
       at zero, so the planted polarity fault could escape.
     - minor
     - The sequencer bench checks the polarity sequence itself and runs
       skews +1 and -1.
     - sequencer_bench, and the planted fault polarity_stuck.
   * - 26
     - The replica's headroom at ss with bcs passives, 3.0 V, cold, had no
       short bench.
     - minor
     - replica_headroom drives the replica at the largest phase charge into
       one integrator and compares its current at the top of the ramp with
       its start.
     - crossing_replica_headroom in botquil_crossings.
   * - 27
     - WIDTH up to 122 cycles was accepted. The loop gain grows with the
       width (L = 0.09 WIDTH at typical, rho (L - 1) over 1 from 22), so WIDTH
       40 leaves 130 nA in the model, and from about 12 cycles at full scale
       the integrators run out of headroom at slow.
     - serious
     - WIDTH is refused above 10 cycles, for which the swing and loop gain are
       sized. Over 1 to 10 cycles the model at code 63 stays under 100 nA
       with one 2 us cycle stretched at typical, slow and fast.
     - seq_bench refuses WIDTH 11 (sequencer_bench). Width sweep of the model
       in the datasheet.
   * - 28
     - RST_N asserted inside a pulse cuts it and leaves its first phase on Cw
       (22.8 nC for two cycles of a cathodic phase), which the loop never
       sees.
     - minor
     - None in the logic. RST_N is asserted between pulses, as the datasheet
       states.
     - None.
   * - 29
     - A reset while CF_SWAP is high clears it with CF_FLOAT low, so Cf is
       reversed without floating and is briefly shorted.
     - minor
     - None. The state after a reset is a start error, which the loop removes
       by 1 - L each period. Stated in the datasheet.
     - None.
   * - 30
     - LOOP_EN was taken every cycle, so HOLD_CLR could clear Cf inside a
       period, while Cf floats or while it sets the second phase.
     - minor
     - LOOP_EN is taken at cycle 0, as STIM_EN is.
     - seq_bench checks HOLD_CLR against LOOP_EN taken at the period start
       (sequencer_bench).
   * - 31
     - The model rebuilt the replica's correction copy from the sink's table
       and one ratio, which drops the copy's own offset (9.7 nA against 8.1 nA
       at v = 0, typical), so starts far off the orbit and a first-to-second
       copy difference were mispredicted.
     - minor
     - The model takes the replica's first-phase copy and its own table over
       v from the block bench.
     - tests/test_model.py (a copy offset moves the settled state as the loop
       equation says). The model bench prints copy_offset_na.
   * - 32
     - A and B differ by 4P/(g T), not 2P/(g T), with P half the difference
       of cathodic and anodic charge.
     - minor
     - The project's own text uses 4P/(g T).
     - The model bench prints the settled pair (state_a_mv, state_b_mv),
       about 0.52 V apart at typical.
   * - 33
     - No bench put a pad on EA and EB. The kit's analog pad conducts into
       VDDH once the pad is above it, and at small Rs the second phase's
       low-side terminal stays above VDDH for much of the phase, so that
       charge bypasses the sink and the replica.
     - serious
     - sg13g2_IOPadAnalog on EA and EB (iovdd on VDDH, iovss on VSS, core on
       padres) with 10 pF of bond pad and lead in the loop, loop_offset,
       loop_step, open_loop, low-Rs, bridge_onset, power and compliance
       benches. Each loop run prints the charge that each pad carries over
       the last pair (pad_a_pc, pad_b_pc, pad_charge_pc).
     - loop at every corner and skew; make low-rs at fast and typical
       (README).
   * - 34
     - The loop deck and four benches put 1e13 Ohm from every node to ground,
       which drew 0.68 pA from the hold node and hid junction leakage into
       SUM.
     - serious
     - No shunt in any deck. Operating points come from nodesets, .ic on the
       nodes that float at t = 0 and gmin, and ngspice's fallback to a
       transient operating point is refused (optran), so a failed operating
       point ends the run. The model decks carry the summing node's droop.
     - Every deck; the model's droop figure.
   * - 35
     - The bridge leakage row at slow came from an operating point that did
       not converge, and added three device currents.
     - serious
     - One converged operating point for both phases and the open bridge,
       and the terminal current itself as the figure.
     - bridge bench at every corner and crossing (bridge_leakage).
   * - 36
     - One mismatch seed was not one chip: the block decks ordered their
       devices differently, so e, a and rho described one amplifier and vos
       and a0 another.
     - serious
     - The model decks hold the channel's analog blocks first and in the top
       level's order, and the loop deck holds the channel first, so a seed
       draws the same devices in both. The code step runs on transistors at
       two seeds against the model for the same seeds.
     - Model bench; loop_step_agreement.
   * - 37
     - The model used one DAC copy ratio, measured at code 63, for every code.
     - minor
     - The copy ratio of each bit is measured and used.
     - Model bench parameters (r_bit0 to r_bit5); tests/test_model.py.
   * - 38
     - The step and gap rows repeated the settled residual, and no run
       checked the model's first pair after a step.
     - serious
     - The model carries the summing node's droop and the change of the SC
       step's constant error with the integrators' level, which moves the
       settled state from one code to another. The gap row judges the
       first pair after the gap, model_step_first judges the first pair after
       steps from 10 to 63 and from 63 to 1, and loop_step compares the
       transistor step with the model pair by pair.
     - model_gap_residual, model_step_first, loop_step_agreement.
   * - 39
     - The model tests set C1 = C2, vos = 0 and rho < 1, so a swap or a
       dropped term passed, and a repeated or implausible figure was taken.
     - minor
     - Test figures with C1 and C2 unequal, vos non-zero and rho above 1. The
       model refuses a missing, repeated, unknown or implausible figure.
     - tests/test_model.py.
   * - 40
     - A reset reversed Cf with no pulse delivered and un-shorted it with
       LOOP_EN low.
     - serious
     - Reset shorts Cf (HOLD_CLR) and sets the lead and CF_SWAP together.
       HOLD_CLR holds until cycle RESET_CYCLES + 1 of the first period that
       delivers a pulse with LOOP_EN high, so the correction restarts from
       zero.
     - seq_bench: resets in nine states, 6000 cycles of random STIM_EN,
       LOOP_EN and RST_N (sequencer_bench).
   * - 41
     - LO_A opened and LO_B closed on one edge at the default gap, and
       CF_FLOAT fell on the edge that raised INT_RST at the shortest period.
     - minor
     - Break before make by one cycle: GAP is 3 or more (interphase gap
       60 us), CF_FLOAT rises one cycle after SC_STEP falls, and the shortest
       period grows by two cycles.
     - seq_bench rule on every edge for the bridge and SC controls.
   * - 42
     - RST_N had no synchronizer.
     - minor
     - Two-flop synchronizer, asynchronous assert, synchronous release.
       Cycle 0 starts on the third rising edge after release.
     - seq_flow slacks and gate-level reset test; seq_bench reset latency.
   * - 43
     - Three of the stress figures were partly measurement: the solver's
       error at reltol 1e-3, the onset bench's own 2 kOhm drive, a source
       named where the device has DB. The shifter's input pair saw 3.638 V.
     - serious
     - Stress figures at reltol 1e-5 in the short benches from device lists
       read from the netlists (botquil/stress.py), each printed with its
       device and terminal pair. The onset bench is driven by the channel's
       own shifters through kit buffers, and the shifter's input by a kit
       buffer. The input pair hangs under cascodes gated by VDDH. The rows
       still miss by 3 to 33 mV and are out of reach with their records.
     - lshift_stress, bridge_onset_stress, channel_device_stress and their
       crossings.
   * - 44
     - Every rail-to-rail gate holds VDDH, 3.6 V at fast, against the 3.3 V
       of the kit's process specification.
     - minor
     - Stated in the datasheet's absolute ratings.
     - Datasheet.
   * - 46
     - The noise estimate left out the kT/C noise sampled on Cs.
     - minor
     - The estimate includes it.
     - Datasheet noise section.
   * - 47
     - The loop runs took 485 to 526 CPU s.
     - minor
     - The sequencer's clock is an event source with a breakpoint at each
       event, which removes the analog clock's time steps, so a loop run with
       the pads takes less than before without them.
     - channel_cpu_s; the CPU total printed by .ci/run.
   * - 68
     - Pin table: LOOP_EN taken at cycle 0, while the sequencer reads it at
       cycle RESET_CYCLES + 1.
     - minor
     - Text corrected, RTL unchanged. The finding's open items and kT/C
       wording are not part of this change.
     - Datasheet section 3.
