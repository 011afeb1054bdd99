.subckt broken VDD VSS A
XMN A
.ends
.subckt unknown VDD VSS A
X1 A VDD VSS mystery_cell
.ends
.subckt shortmos VDD VSS A
XM1 A VDD VSS sg13_hv_nmos w=1u l=0.45u
.ends
