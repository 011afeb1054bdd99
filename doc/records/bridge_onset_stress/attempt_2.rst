Second-phase onset device voltage (bridge_onset_stress, crossing_bridge_onset_stress), attempt 2
================================================================================================

Drive through the channel's own shifters
----------------------------------------

The bench drove the bridge through the channel's own level shifters and kit
buffers instead of 2 kOhm sources, with the pads on EA and EB, at reltol
1e-5. The figure was 3.6031 V at fast with Rs = 5 kOhm (LA 3.1 mV over VDDH,
XM12 gate to bulk) and 3.6045 V with 10 Ohm (HB_N 4.5 mV under VSS, XM2
source to gate), by signoff sim.
