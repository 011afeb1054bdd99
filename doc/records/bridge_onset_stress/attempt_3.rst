Second-phase onset device voltage (bridge_onset_stress, crossing_bridge_onset_stress), attempt 3
================================================================================================

Shifter input pair under VDDH-gated cascodes
--------------------------------------------

With the shifters' input pair under VDDH-gated cascodes the figures stayed
at 3.603 to 3.605 V (signoff sim). The overshoot comes from the shifter's
output stage into the bridge gate, not from the input pair.

Analysis
--------

At VDDH = 3.6 V a driven gate that overshoots a rail by any millivolt
through its gate-drain capacitance exceeds the 3.6 V rule. The overshoots
are 3 to 5 mV for a few nanoseconds.
