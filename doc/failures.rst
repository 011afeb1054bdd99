=======================
Botquil design failures
=======================

Each entry gives the symptom met in simulation, its cause and the fix. Its
figures come from hand runs of the named deck at typical on 2026-12-22, unless
the entry names a signoff run.

1. Control inputs shorted to level-shifter outputs
--------------------------------------------------

Symptom
   No electrode current in either phase, VDDL drew 217 uA while a phase was
   on and the HI_B shifter input sat at 0.36 V.

Cause
   The top level named the shifter outputs ``hi_a`` and ``hi_b``. SPICE is
   case-insensitive, so these nets were the ports HI_A and HI_B, and each
   high-side shifter drove its own input.

Fix
   The outputs are named ``ha_p`` and ``hb_p``.

2. Operating point of the whole channel not found
-------------------------------------------------

Symptom
   ngspice failed gmin stepping, source stepping and the transient operating
   point ("trouble with node xdut.swap").

Cause
   The plates of Cs have no DC path while SAMPLE and STEP are open, and with
   reltol = 1e-4 source stepping did not converge around the 20 shifter
   latches.

Fix
   The loop bench uses rshunt = 1e13 and the default reltol with gear
   integration. A shunt of 1e12 was tried first and is too low (entry 4).

3. First SC step drove VCTRL to the rail
----------------------------------------

Symptom
   VCTRL jumped 1.2 V at the first SC_STEP and hit VDDH.

Cause
   The operating point left Cs charged to 0.17 V, since its plates float.
   The first step carried that charge onto Cf.

Fix
   The loop bench sets both Cs plates to VMID as an initial condition, which
   is the state that every completed step leaves.

4. VCTRL drifted between steps
------------------------------

Symptom
   VCTRL moved 0.39 mV per cycle between SC steps (27 mV over one idle
   stretch), so the held correction was not the one the model assumed.

Cause
   The default gmin of 1e-12 S across every junction, and the 1e12 shunt of
   entry 2, leaked a few pA into the summing node, which integrates on 0.5 pF.

Fix
   gmin = 1e-15 and rshunt = 1e13 in the loop bench. The drift fell to
   0.03 mV per cycle.

5. SC integrator offset depends on the integrator level
-------------------------------------------------------

Symptom
   e was +11.8 mV with V1 and V2 at 1.3 V, and -24.7 mV at 2.24 V, the level
   that the integrators reach at full scale (typical).

Cause
   The bottom-plate parasitics of Cs move charge in proportion to the
   distance between the integrator level and VMID.

Fix
   The loop bench runs the SC block bench at the channel's own VMID and
   integrator level, over whole 100-cycle periods.

6. Co-simulated sequencer advanced two cycles on one clock edge
---------------------------------------------------------------

Symptom
   The sequencer skipped cycles in the first co-simulation runs.

Cause
   An input bridge with a threshold band passes 0 to x to 1, which Icarus
   counts as two rising edges. Separately, a clock node with no capacitance
   let ngspice step over a source corner, so some edges arrived late.

Fix
   One threshold at vddl/2, and 10 fF with the bench's 1 kOhm on every input
   of the drive subcircuit.

7. xschem exit code on a good netlist
-------------------------------------

Symptom
   ``make netlist`` stopped on botquil_scint with exit code 10, though the
   netlist was complete.

Cause
   xschem returns a count of notes, not only errors.

Fix
   The Makefile checks the netlist itself: its subcircuit line and a device
   count equal to the schematic's.

8. The co-simulation library was not found from a run folder
------------------------------------------------------------

Symptom
   d_cosim could not open the Icarus library under a path with capitals.

Cause
   ngspice lowercases the paths in sim_args.

Fix
   The loop bench copies the library into its run folder and names it there
   without a path.

9. Level-shifter devices over 3.6 V on edges
--------------------------------------------

Symptom
   At the fast corner the largest voltage across a shifter device is 3.64 V
   for under 1 ns on each edge of a 1 ns input (lshift bench, stress_v, signoff
   sim at fast). The attempts below were hand runs at fast.

Cause
   The input edge couples through gate capacitance into the inverted input
   node and into the latch node that is undriven for a moment, which then
   swing below VSS.

Fix
   Not closed. Three attempts are recorded: with no capacitors on the latch
   nodes the peak was 4.25 V, 96 fF on each latch node brought it to 3.69 V,
   and 14 fF on the inverted input to 3.64 V. The row stays in
   signoff/pending with its best figure.

10. Electrode terminal above VDDH at the fast corner
----------------------------------------------------

Symptom
   terminal_max_v is 4.01 V at the fast corner (VDDH 3.6 V, loop bench, signoff
   sim). In the typical run at skew +1, EB reaches 3.565 V at the onset of
   period 1's anodic phase, and the electrode current swings to -177 uA for
   about 0.5 us.

Cause
   Found with the bridge_onset bench (signoff sim at typical, slow and fast).
   The level shifter's OUT lags its OUT_N by about 13 ns, so a high side
   closes before the sink. The terminal on the low side then rises to VDDH
   plus the 0.26 V that the first phase left on Cw (0.36 V with drift), and
   the open high side on it conducts in reverse through its channel: 176 pC a
   phase at fast with Rs = 10 Ohm, 44 nA of residual that the replica never
   sees. At the end of a phase the sink stops 13 ns before the high side
   opens, and the kick lifts the floating terminal to 3.84 V against an open
   low side whose gate is at VSS.

Fix
   Each high side has its n-well selected to the higher of VDDH and its
   terminal, with 0.49 pF holding the well, and is 0.8 um long. An open low
   side has its gate on SINK instead of VSS. The reverse charge fell to 4.2 pC
   (1.05 nA) and the largest device voltage to 3.6155 V at fast with 10 Ohm.
   The terminal itself still rises above VDDH (4.02 V at fast with 10 Ohm),
   which the requirement allows, since no device sees it. The 15.5 mV left
   over 3.6 V are sub-nanosecond overshoots of the gate nodes, listed in
   signoff/pending as bridge_onset_stress.

11. Offset start tracks the loop equation poorly at slow
--------------------------------------------------------

Symptom
   loop_offset at slow, skew +1 (signoff run), starts VCTRL 0.57 V above VMID. After the
   first period VCTRL - VMID is -0.437 V, against -0.415 V from the loop
   equation, so offset_track_mv is 22.5 (limit 20). Typical gives 3.1 and
   fast 7.8.

Cause
   The channel removed less of the error than the straight-line loop equation
   predicts, because the correction slope g falls far from VMID, where the
   PMOS pair leaves its tails little headroom at 3.0 V.

Fix
   The loop bench now predicts each period with the SystemVerilog loop model,
   whose correction is the sink's measured characteristic over 0 to 8 uA.
   offset_track_mv at slow fell to 3.1 mV (signoff sim), and the row
   loop_offset_tracking is met at every corner (14.9 mV worst, at fast, in
   the signoff run of commit 6731533).

12. Loop gain under its range at slow
-------------------------------------

Symptom
   The block benches gave L = 0.571 at slow (0.81 at typical, 1.20 at fast),
   under the planned 0.6 to 1.4 (loop bench, signoff sim).

Cause
   The correction slope g falls to 3.9 uA/V at slow, cold, where the
   degeneration resistor is at its wcs value and the pair's 2/gm is larger.

Fix
   Cf from 0.5 pF to 0.45 pF, which raises a by 11 %. L is 0.634 / 0.902 /
   1.331 at slow, typical and fast (block benches of the loop bench, signoff
   sim), and loop_gain_range holds it.

13. Supply current read 2 uA high
---------------------------------

Symptom
   supply_ua read 31.7 uA at typical, while VDDH less the electrode current
   averaged 29.7 uA over periods 2 to 4.

Cause
   The measurement added the 2 uA bench reference to a VDDH current that
   already carried it, because IREF runs from VDDH.

Fix
   The reference is counted once, in VDDH's own current.

14. SC block bench took most of a loop run's set-up
---------------------------------------------------

Symptom
   The SC integrator bench took about 2.5 minutes of every loop run, so 12
   loop runs spent 30 CPU minutes on it.

Cause
   With no largest step given, ngspice held the step to the 50 ns print step
   over 12 ms of mostly idle periods.

Fix
   A largest step of 1 us. a, e and rho moved by under 0.1 % (13.229 to
   13.230, -26.843 to -26.835 mV, 1.0148 to 1.0147), and the bench takes
   25 s (the loop's block benches alone, signoff sim at typical, before and
   after).

15. Bridge devices over 3.6 V at the start of a phase
-----------------------------------------------------

Symptom
   bridge_onset at the crossing slow_cold_high (ss, 3.6 V, -20 C) with
   Rs = 10 Ohm gave device_max_v = 3.815 V, across the open low side's gate
   driver (signoff sim).

Cause
   When a high side closes, the terminals and SINK jump about 3.2 V in under
   1 ns. The jump lifts the closed low side's gate (GLA) through its channel
   capacitance to 3.88 V while the driver's inverted input LAN sits at 0 V.

Fix
   Four attempts were run at slow_cold_high with 10 Ohm, as hand runs of the
   deck that signoff wrote, the kept one then by signoff sim: stronger holding
   devices alone (3.666 V), series resistors in the high-side gates (3.692 V,
   dropped), the driver's low level lifted a diode above VSS with 0.38 pF on
   LAN and a smaller pull-down to SINK (3.6086 V, kept), and 150 fF more on the
   high-side gates (3.6062 V, not kept because it loads the shifters). What
   remains is a dip of the high-side gate inputs 6 to 9 mV under VSS for about
   1.8 ns, listed in signoff/pending as bridge_onset_stress.

16. A high side closed while OFF was asserted
---------------------------------------------

Symptom
   With OFF acting on the shifter's latch alone, an input between 0.77 and
   0.99 V still flipped the latch against its pull-down, and OUT_N fell
   (lshift bench, hand runs).

Cause
   The shared sense trips near 0.9 V of VDDL, so the logic's outputs can sit
   at that level while OFF is high.

Fix
   OFF also forces the OUT_N driver through a NOR (two devices). Its first
   sizing raised the fast stress figure to 3.645 V, and halving the OFF
   devices brought it back to 3.638 V.

17. Power bench stopped at the sense edge
-----------------------------------------

Symptom
   ngspice stopped with "timestep too small" while VDDH came up and at the
   sense's edges at fast (power bench, signoff sim).

Cause
   The steps ran at the 2 us limit into the sense edge, and Newton failed at
   every step after it. The coarse steps had also drawn a false -0.11 V
   terminal dip at typical.

Fix
   reltol = 1e-4 and trtol = 1 in the power bench. It passes at typical, slow
   and fast.

18. Loop at the smallest Rs stops
---------------------------------

Symptom
   make low-rs (loop at fast, skew +1, Rs = 10 Ohm) stops with "timestep too
   small" at 272 or 282 us, at node vmeb#branch, where the second phase's low
   side closes onto the charged electrode.

Cause
   The electrode terminals had no capacitance of their own. With 10 Ohm to
   the 100 nF of Cw, the terminal node is stiff at the instant the low side
   closes, and the solver cut its step to nothing. The run folder's deck had
   failed with the default settings, without KLU, with reltol = 1e-4, with
   trapezoidal integration, with gmin = 1e-12 and with a 0.5 us largest step
   (hand runs of the deck that signoff wrote).

Fix
   The low-Rs bench carries 10 pF of pad and lead on each terminal
   (loop --pad-pf 10). make low-rs then ran to its end (signoff sim of
   2026-12-23 on the commit that added the option): residual 0.48 nA, settling
   0.81 nA, largest terminal voltage 3.84 V and largest device voltage
   3.605 V, across a high side's gate input as at 5 kOhm, in 540 CPU seconds.
   The loop bench at 5 kOhm is unchanged.

19. Whole-channel device voltage over 3.6 V at fast
---------------------------------------------------

Symptom
   The loop bench at fast printed device_max_v = 3.71 V at every skew
   (signoff run of commit 2ca42b9), across a low-side driver's pull-down,
   though bridge_onset gave 3.608 V for the same bridge.

Cause
   The diode node under the driver's pull-down (DA, DB) has only junction
   capacitance, and the falling LA or LB edge of a real level shifter kicked
   it 0.12 V under VSS through the pull-down's gate. The bench's gate sources
   do not reproduce that edge.

Fix
   38 fF on each diode node. The loop at fast, skew +1 then gave 3.6246 V
   (signoff sim), now across the correction sink's cascode: its gate dips
   under VSS while SINK idles at VDDH, where the low-side drivers' pull-ups
   leave it at fast. It stands in signoff/pending as channel_device_stress.

20. Loop data file with one time printed twice
----------------------------------------------

Symptom
   One loop run of the signoff run of commit 4738f9c (typical, skew +1) was
   refused with "channel.txt time does not increase".

Cause
   Two steps less than 1e-13 s apart near a breakpoint at 6.648 ms were
   printed with ten digits as one time.

Fix
   The loop bench prints 15 digits. The data check still refuses any time
   that does not increase.

21. Loop model with integrators that never charged
--------------------------------------------------

Symptom
   The first model run matched the closed-form orbit in period 2 only. From
   period 3 the held correction took v + e each period, as if V1 and V2 were
   equal (Icarus, typical figures, skew 0).

Cause
   At each event the model integrated the replica current into C1 or C2 by
   the present REP_1 and REP_2. At the falling edge that ends a window both
   are already low, so no window's charge ever reached the integrators.

Fix
   The model keeps the steering of the last event and integrates the time
   since then with it. tests/test_model.py compares the settled pair with the
   orbit at every skew.

22. Amplifier offset quantised to tens of microvolts
----------------------------------------------------

Symptom
   erramp_dc printed vos_mv = -0.03 exactly at typical, and the same figure
   with the correction sign reversed (signoff sim of the model bench, both).

Cause
   The offset was the difference of two values carried between plots as
   ngspice strings, which hold six digits, so VMID near 1.7217 V lost its
   last 5 uV.

Fix
   The offset is taken within the fine sweep's own plot, from the crossing
   and v(vmid) of that plot.

23. Model start state 21 mV off at fast
---------------------------------------

Symptom
   With the loop model giving the start state, the loop at fast, skew +1
   missed loop_handover (20.9 mV) and loop_settling (2.57 nA) (signoff sim,
   three runs). The closed-form orbit had given 8.9 mV and 0.89 nA.

Cause
   C1 and C2 were taken from 200 us ramps through the integrators' own
   switches, first with a bench current and then with the replica. The
   ramps differed by 0.03 to 0.05 % at fast between C1 and C2, which the
   channel does not show, and the SC step's gain of 13 turned that into a
   constant of about 12 mV on the settled state.

Fix
   Each integrator's capacitance is read from a 1 kHz test current with its
   switches open, 30.07 pF at typical and 27.07 pF at fast, alike for C1
   and C2 without mismatch (signoff sim of the model bench). The model's
   settled pair at fast went to 211 and -168 mV, as the orbit gave, and the
   loop at fast met both rows in the signoff run of commit 6731533 (9.6 mV,
   0.92 nA).

24. Correction cascode over 3.6 V at fast
-----------------------------------------

Symptom
   The loop at fast, skew +1 printed device_max_v = 3.625 V across the
   correction sink's output cascode (entry 19).

Cause
   The cascode gate GC had only 10 fF of wiring. The enable edge at the end
   of a window kicked it under VSS while SINK sat at VDDH.

Fix
   Three attempts, each a loop run at fast, skew +1 (signoff sim): a pull-down
   four times wider gave 3.642 V, 37 fF on GC 3.606 V, and 150 fF (a
   cap_cmim of 10 um by 10 um) 3.604 V. With 150 fF the cascode itself stays
   at 3.5996 V. The 3.604 V is now across the high sides' gate inputs,
   which a shifter's falling edge drives 3.6 mV under VSS, the overshoot of
   lshift_stress and bridge_onset_stress.

25. Compliance bench without an operating point at ss with bcs passives
-----------------------------------------------------------------------

Symptom
   After the 150 fF on GC (entry 24), the compliance bench at the crossing
   ss_bcs stopped with "Transient op failed, timestep too small" at the low
   side's isolation diode (signoff run of botquil_crossings on commit
   6731533).

Cause
   Source stepping and the transient operating point both failed to settle
   the floating wells of the open bridge in the load branch.

Fix
   The bench carries rshunt = 1e13 Ohm, as the loop bench does. The figure at
   ss_bcs is 0.002 %.

26. Bridge leakage read from a failed operating point
-----------------------------------------------------

Symptom
   The bridge bench at slow printed 4.9e-6 nA of open leakage while 375 nA
   flowed into the open bridge's terminal source (signoff sim of the bridge
   bench, slow).

Cause
   Newton, gmin and source stepping all failed, and ngspice went on from a
   transient operating point that left the drivers' diode nodes and the
   wells where it stopped. The second solve, after the alter to the anodic
   phase, started from there. The figure added three device currents and
   missed the rest.

Fix
   Both phases and the open bridge share one operating point with nodesets
   on the diode nodes and wells, 1000 Newton iterations and a 10 MOhm load
   across each ideal load current, and the transient fallback is refused
   (``optran 1 1 1 0 1u 0``). The figure is the terminal current itself:
   4.4e-7 nA at slow, 0.016 nA at fast, 0.035 nA at fast_hot_low (signoff sim).

27. Loop with pads: no operating point, then no time step
---------------------------------------------------------

Symptom
   With the kit's pads on EA and EB and no shunt, the loop deck at typical
   failed gmin and source stepping. With the terminals started at 1.2 V it
   stopped at 262 us, at the end of the first phase, with "timestep too
   small" at a pad's iovss ammeter.

Cause
   The pads' resistors have their bodies on ``sub!``, which the pad library
   does not declare global, so every body floated. With that mended, the
   open electrode's common level is held by junctions alone. At a phase's end
   the terminal holds only junction capacitance.

Fix
   ``.global sub!`` tied to VSS, the terminals started at 1.2 V by ``.ic``
   (the level that the open bridge's leakage holds them at without pads) and
   10 pF of bond pad and lead on each terminal in every loop run. Typical,
   skew +1: residual 3.567 nA against 3.557 nA without pads (signoff sim).

28. Event clock sent the sequencer back in time
-----------------------------------------------

Symptom
   With the clock from a digital source the loop stopped at 522 us:
   "time reversal (0.000522002499->0.0005216733607) in Icarus Shim VPI".

Cause
   ngspice cut a time step to a clock event and ran the co-simulated
   sequencer there, then rejected the step and went back 0.33 us. Icarus
   cannot step back.

Fix
   A flat voltage source with a corner at every clock event makes ngspice land
   a time point on each event. Idle cycles take 16 time points instead of 54
   with the analog clock (one period at typical, hand run).

29. Compliance bench without a time step at fast
------------------------------------------------

Symptom
   With the pads, the compliance bench at fast stopped with "timestep too
   small" at 1.02 us, as the low side closes, and at typical with 10 pF of
   lead it did not get past the operating point.

Cause
   Both electrodes started at VSS by ``.ic`` and floated until the low side
   closed, which pulled the terminal into the pad's diodes in a few
   nanoseconds.

Fix
   The open electrodes start at 1.2 V, as in the loop bench, without lead
   capacitance. fs_error_pct 0.0065 % at slow (signoff sim).

30. Power bench stopped as VDDH came up at fast
-----------------------------------------------

Symptom
   With the pads, the power bench at fast stopped with "timestep too small"
   at 5.8 us, while VDDH ramps (1.4 us without the lead capacitance).

Cause
   With trtol = 1 the truncation error of the pads' diodes, charged through
   their junction capacitance by the supply ramp, drove the step to its
   floor.

Fix
   trtol = 3 with steps of 1 us at most. At trtol = 3 with 2 us steps the
   slow corner's step collapsed at the sense edge instead (678 us), and at
   trtol = 2 the typical corner's (744 us).

31. Phase-margin and noise benches singular without a shunt
-----------------------------------------------------------

Symptom
   Without rshunt, integ_pm and correction_noise lost their operating point
   in the hold and follower configurations, and ngspice went on from a
   transient operating point.

Cause
   In hold, Cs floats on switch junctions alone. While CF_FLOAT opens Cf,
   both Cf plates float too.

Fix
   Hold and follower park Cs on the integrators through SAMPLE, behind the
   open step switches, and the follower is the one that HOLD_CLR makes,
   which keeps Cf across it, so SUM and OUT see the same devices. The
   transient fallback is refused. Worst margin 86.9 degrees at typical,
   71.1 at fast and 89.7 at slow, and the Miller fault still falls to 26.2
   degrees at fast (signoff sim).

32. Pad cell unknown to signoff
-------------------------------

Symptom
   A plain deck with sg13g2_IOPadAnalog stopped before simulation: "the
   schematic of sg13g2_IOPadAnalog has no .subckt sg13g2_IOPadAnalog".

Cause
   signoff takes every cell named sg13g2_* for a kit cell and looks it up in
   the kit's standard-cell netlists only, not in the I/O library.

Fix
   Each configuration names the pad as a [[cell]] with the kit's I/O netlist
   as its schematic.

33. LO_A and LO_B on one clock edge
-----------------------------------

Symptom
   At GAP 2 the sequencer opened LO_A and closed LO_B on the edge that starts
   cycle 13 (finding 41), and SC_STEP fell on the edge that raised CF_FLOAT
   at every setting, which the new same-edge check of seq_bench found.

Cause
   Each low side is closed one cycle around its sink window, so two cycles
   of gap leave no cycle with the bridge open, and CF_FLOAT followed SC_STEP
   directly.

Fix
   GAP is 3 or more (default 3), CF_FLOAT rises one cycle after SC_STEP
   falls, and the shortest period grows by two cycles.

34. Reset un-shorted Cf and the reset test passed with no pulse
---------------------------------------------------------------

Symptom
   A reset cleared HOLD_CLR and CF_SWAP, so Cf was reversed with no pulse
   delivered and un-shorted with LOOP_EN low (finding 40). After the GAP rule
   of entry 33 the reset test still reported 0 unknown outputs, with GAP set
   to 2 and no pulse delivered.

Fix
   Reset sets HOLD_CLR, which holds until the first pulse with LOOP_EN high.
   The reset test runs at GAP 3 and refuses a run with fewer than 6 pulses.
   The loop model sets its start state once HOLD_CLR lets go.

35. Channel start state lost to the reset
-----------------------------------------

Symptom
   With reset shorting Cf, the loop bench's start state on Cf did not
   survive the sequencer's reset.

Fix
   The sequencer is reset and runs one dark period with VDDL at 0.3 V, under
   the supply sense's threshold, so every level shifter is held off, and
   VDDL comes up in that period's idle half. LEAD is high, so the first lit
   period leads cathodic. At VDDL = 0 V the shifters' input inverters float
   and no operating point was found.

36. Whole channel tenfold slower with a filtered shifter input
--------------------------------------------------------------

Symptom
   With a 50 kOhm rhigh and 6 fF filter on each shifter's input and 4 fF
   feed-forward capacitors into the latch, the loop at typical took over 400
   CPU s for the first 60 us of a lit period, which takes 7 s without them
   (hand runs of the channel deck).

Cause
   Every one of the 20 shifters' edges became a stiff event for the whole
   channel. The filter cut the shifter's own stress by 2 mV only (3.6328
   against 3.6347 V at fast).

Fix
   The input pair keeps its VDDH-gated cascodes alone.

37. Shifter stress under a kit buffer's edge
--------------------------------------------

Symptom
   Driven by a kit buffer instead of a 1 ns source, the shifter reached
   3.775 V at fast, XM4 gate to drain (in_n kicked 176 mV under VSS). With
   cascodes gated by VDDL it reached 3.797 V at slow_cold_high.

Cause
   The buffer's edge of well under 100 ps kicks in_n under VSS while the
   latch node sits at VDDH. A cascode gated by VDDL floats its lower node
   when VDDL is lost, and the falling gate kicks that node 0.2 V under VSS.

Fix
   Cascodes gated by VDDH over the input pair: 3.6347 V at fast and 3.6295 V
   at slow_cold_high (signoff sim). The row stays out of reach (signoff/pending).

38. Onset bench without an operating point at the cold crossing
---------------------------------------------------------------

Symptom
   At slow_cold_high the bridge onset bench failed Newton, gmin and source
   stepping at every gmin but 1e-12, which in turn failed typical.

Cause
   The open electrode and eight shifters without nodesets were left to
   femtoampere leakage. Holding SINK by ``.ic`` failed typical, because the
   open low sides' leakage holds SINK between EA and EB.

Fix
   EA starts at 1.2 V by ``.ic``, SINK and the low-side gates get nodesets
   at 1.25 V and every shifter idle nodesets. All 14 runs converge at
   gmin 1e-13 (signoff sim).

39. Model decks slow and stopping
---------------------------------

Symptom
   With the whole top level in the model decks every control edge passed a
   level shifter, and one model bench run took 176 CPU s. Several seeds
   stopped at the supply ramp, and one seed stopped in the SC sequence at
   reltol 1e-4 and another at 5e-5.

Cause
   About 120 time points an edge through a shifter. Terminals at 2 V and
   controls high while VDDH was still down. The bridge's isolation diode
   holds the floating SINK at the SC edges.

Fix
   The shifters come after the analog blocks in the channel's netlist, and
   the decks hold the analog blocks in the same order first and drive their
   controls directly, so a seed is still one chip (vos agrees within 0.05 uV
   at seed 1). Controls ramp with VDDH, EA and EB after it, and the SC deck
   runs at reltol 5e-5 with trtol 1. One run takes about 55 CPU s.

40. Whole channel stopped at CF_FLOAT with KLU
----------------------------------------------

Symptom
   The loop at typical stopped at 2.662 ms, as CF_FLOAT rose, with "timestep
   too small" in the bridge's isolation diode.

Cause
   SINK floats between pulses on junctions alone, and KLU's pivoting lost the
   step there. The default solver, gmin 1e-14 or reltol 5e-4 each ran
   through (hand runs to 2.75 ms).

Fix
   The loop runs without KLU, at 12 % more CPU time.

41. Model's SC error half of the channel's
------------------------------------------

Symptom
   loop_handover reached 22.1 mV at slow and loop_offset_tracking 22.8 mV
   (CI run of commit aaf99ae). The model's constant error e from the SC
   deck was -14.6 mV at typical and -15.3 mV at slow, while the channel's
   own steps, read from the loop runs, gave about -30 mV and -35.5 mV.

Cause
   The SC deck drives the switches' controls directly at VDDH through
   1 kOhm with 20 ns edges. The charge that the switches inject depends on
   the edges, and the channel's shifters give different ones. A constant
   error cancels over a pair, so every residual row was met.

Fix
   Not closed. An SC deck with SC_SAMPLE, SC_STEP, CF_FLOAT, CF_SWAP and
   HOLD_CLR driven through kit buffers and the channel's own shifters gave
   e = -26.7 mV at typical and -34.2 mV at slow, and with it loop_handover
   fell to 2.1 mV at slow and loop_offset_tracking to 3.2 mV (signoff sim of
   2026-12-23). That deck cost about 110 CPU s a run against 55 s, which the
   CI budget does not hold over 37 model runs, and it stopped with "timestep
   too small" on two of nine seeds (at the supply ramp and at a FLOAT edge)
   at reltol 2e-4 with every set of solver options tried (reltol 5e-5 to
   5e-4, trtol 1 to 7, maxord 2, itl4 100, trap, gmin 1e-14, looser abstol
   and vntol). The directly driven deck stays, and the rows stand in
   signoff/pending with that record.

42. Model's SC error fixed at the level of code 63
--------------------------------------------------

Symptom
   loop_step_agreement stayed at 20.8 nA at typical, sample 2, with the
   shifter-driven SC deck of entry 41 (signoff sim of 2026-12-23), and VCTRL
   ended period 1, still at code 10, 63 mV away from the model's state.

Cause
   The sampling switches' charge moves with the level that Cs samples. On
   that run the step's constant error was +56.5 mV with the integrators at
   0.78 V (code 10) and -20 mV at 2.19 V (code 63), read from VCTRL, V1 and
   V2 around each step. The SC deck measured e at the level of code 63
   alone, so the model's settled state at code 10 was wrong, and so was
   every pair after a code step. A constant error cancels over a pair, so
   the settled residual rows were met at every code.

Fix
   The SC deck adds a low period after its hold, with the integrators
   charged to about 0.7 V, and solves for one e at each level. The model takes e
   at the level of code 63 and its slope with the integrators' mean level
   at the sample (e_slope, e_level in the parameter file), and the
   closed-form orbit of the tests carries the same term.

43. Power bench stopped at the sense edge at slow
-------------------------------------------------

Symptom
   At slow the power bench stopped at 678 us with "timestep too small",
   naming a diode of the pad on EA (CI run of commit aaf99ae).

Cause
   The time step ran at its 1 us limit into the sense's edge at VDDL =
   0.83 V, where OFF, the 20 shifters and the bridge switch within about
   10 ns. Newton failed on that step and no shorter retry converged. The
   pads stay between 1.6 and 3.0 V there and conduct nothing; the diode was
   only the last device to fail its check. itl4 = 40 and trap with xmu = 0.4
   stopped at the same edge, and chgtol = 1e-16 passed at twice the CPU time.

Fix
   Points on VDDL's own ramp every 1 mV from 0.97 to 0.79 V, added with alter
   before the transient, so no step crosses the sense edge at 1 us. The
   profile is the same, and typical and fast give the same figures as before
   (signoff sim of 2026-12-23: 0.0102 nA after the ramp at slow, 182 CPU s).

44. Whole channel without an operating point on one mismatch sample
-------------------------------------------------------------------

Symptom
   loop_step at typical, sample 2, stopped before its transient with "the
   operating point could not be simulated successfully" (CI run of commit
   6a4b762), so loop_step_agreement had one figure of two. Sample 1 ran.

Cause
   With KLU, gmin stepping and source stepping both failed from that
   sample's start state. The default sparse solver found the operating point
   by dynamic gmin stepping from the same deck (hand run of the CI run's
   folder).

Fix
   The loop bench runs the channel again with the default sparse solver when
   the operating point fails with KLU, and keeps the first log as
   channel_klu.log. No transient operating point is taken in either run.
