Whole-channel device voltage (channel_device_stress), attempt 3
===============================================================

Shifter input pair under VDDH-gated cascodes, pads on EA and EB
---------------------------------------------------------------

The figure was 3.6032 V at fast, skew -1, across XM12 of the bridge, with LA
3 mV over VDDH on the shifter's edge (signoff sim of 2026-12-23).

Analysis
--------

At VDDH = 3.6 V a driven gate that overshoots a rail by any millivolt
through its gate-drain capacitance exceeds the 3.6 V rule. What is left is
an overshoot of 3 mV for a few nanoseconds on a shifter's output edge.
