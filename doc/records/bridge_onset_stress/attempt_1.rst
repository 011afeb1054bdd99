Second-phase onset device voltage (bridge_onset_stress, crossing_bridge_onset_stress), attempt 1
================================================================================================

Well-selected high sides and SINK-referenced low-side gates
-----------------------------------------------------------

The high sides got well selection, the low-side gates were referenced to
SINK and the drivers' diode nodes got capacitance. The figure was 3.6061 V
at fast with Rs = 5 kOhm (signoff run of commit 6731533).
