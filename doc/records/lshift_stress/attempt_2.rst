Level-shifter device voltage (lshift_stress, crossing_lshift_stress), attempt 2
===============================================================================

Cascodes gated by VDDH
----------------------

The cascodes' gates were moved to VDDH. The largest device voltage was
3.6347 V at fast and 3.6295 V at slow_cold_high, XM18 gate to source, with
cas_n kicked 35 mV under VSS by a falling input (signoff sim). This leaf is
kept.
