Whole-channel device voltage (channel_device_stress), attempt 1
===============================================================

Capacitance on the low-side drivers' diode nodes
------------------------------------------------

38 fF on each diode node under the low-side drivers' pull-downs took the
loop's figure at fast from 3.71 V to 3.6246 V (signoff sim), now across the
correction sink's cascode.
