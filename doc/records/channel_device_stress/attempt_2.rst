Whole-channel device voltage (channel_device_stress), attempt 2
===============================================================

Correction cascode gate
-----------------------

A four times wider pull-down on the cascode gate gave 3.642 V, 37 fF on the
gate 3.606 V, and 150 fF 3.6039 V at fast, skew -1 (signoff sim).
