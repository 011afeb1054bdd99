Level-shifter device voltage (lshift_stress, crossing_lshift_stress), attempt 3
===============================================================================

Input filter and feed-forward capacitors
----------------------------------------

A resistor and capacitor filter on the input and 4 fF feed-forward
capacitors into the latch gave 3.6328 V at fast and 3.6300 V at
slow_cold_high, XM5 with hold_n 33 mV under VSS after VDDL is lost (signoff
sim). Each of the channel's 20 shifter edges became a stiff event, the whole
channel ran more than ten times slower, and the change was taken out.

Analysis
--------

At VDDH = 3.6 V a node resting on a rail is pushed past it by a few tens of
millivolts through the coupling of its switching neighbour, so every device
with a terminal on the other rail sees 3.6 V plus that excursion. Only
drivers whose devices never span both rails would meet the row, which is a
change of the shifter's architecture and not of its sizes.
