# ============================================================================
# botquil_seq.sdc  Sequencer clock, ports and derates
# ============================================================================
current_design botquil_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The period is written as a number, because ORFS reads it from this line for
# the synthesis target.
create_clock -name CLK -period 20000 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every input other than the clock, RST_N included, is timed against CLK, so
# reset release gets recovery and removal checks. The minimum delays of 0 ns
# leave the whole clock latency to be covered by hold repair.
set data_inputs [all_inputs -no_clocks]
set io_budget   [expr {0.2 * 20000}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock CLK -max $io_budget $data_inputs
set_input_delay  -clock CLK -min 0.0        $data_inputs
set_output_delay -clock CLK -max $io_budget [all_outputs]
set_output_delay -clock CLK -min 0.0        [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
