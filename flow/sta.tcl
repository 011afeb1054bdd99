# ============================================================================
# sta.tcl  Routed sequencer timing at one corner
# ============================================================================
# Run by python3 -m botquil.seq_flow with STA_CORNER, STA_LIBERTY,
# STA_NETLIST, STA_SDC and STA_SPEF set. One corner is loaded at a time.
set corner $::env(STA_CORNER)

# Design and parasitics
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design botquil_seq
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Checks of the setup
report_parasitic_annotation
check_setup -verbose

# Paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew capacitance} -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew capacitance} -digits 4

# Figures
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
