Level-shifter device voltage (lshift_stress, crossing_lshift_stress), attempt 1
===============================================================================

Cascodes gated by VDDL over the input pair
------------------------------------------

The input pair was placed under two cascodes gated by VDDL, with the shifter
driven by a kit buffer. The largest device voltage was 3.6334 V at fast and
3.7969 V at slow_cold_high, across XM18, because the cascode node floats
when VDDL is lost and the falling gate kicks it 0.2 V under VSS (signoff sim
of the lshift bench and its crossing).
