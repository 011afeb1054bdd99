* pair: a small deck for the stress tests
VDD   vdd 0 3.3
XDUT  vdd 0 in
+     out pair
.end
