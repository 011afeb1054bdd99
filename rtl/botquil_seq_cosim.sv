// ============================================================================
// botquil_seq_cosim.sv  Sequencer wrapper for the d_cosim model
// ============================================================================

`timescale 1ns / 1ps

// One input and one output vector are used, because the port order seen by
// d_cosim is not the declared order. d_cosim puts the first node of a list
// at the most significant end, so the ranges ascend and bit 0 is the first
// node of its list on the d_cosim instance.
module botquil_seq_cosim (
    input  wire [0:10] inputs,
    output wire [0:19] outputs
);

  botquil_seq sequencer (
      .CLK           (inputs[0]),
      .RST_N         (inputs[1]),
      .CODE          ({inputs[7], inputs[6], inputs[5], inputs[4], inputs[3], inputs[2]}),
      .STIM_EN       (inputs[8]),
      .LOOP_EN       (inputs[9]),
      .LEAD          (inputs[10]),
      .WIDTH         (8'd10),
      .GAP           (8'd3),
      .RESET_CYCLES  (8'd1),
      .CORR_DELAY    (8'd2),
      .PERIOD        (8'd100),
      .DAC_ON        ({outputs[5], outputs[4], outputs[3], outputs[2], outputs[1], outputs[0]}),
      .CORR_FIX      (outputs[6]),
      .CORR_VAR      (outputs[7]),
      .HI_A          (outputs[8]),
      .HI_B          (outputs[9]),
      .LO_A          (outputs[10]),
      .LO_B          (outputs[11]),
      .REP_1         (outputs[12]),
      .REP_2         (outputs[13]),
      .INT_RST       (outputs[14]),
      .SC_SAMPLE     (outputs[15]),
      .SC_STEP       (outputs[16]),
      .CF_FLOAT      (outputs[17]),
      .CF_SWAP       (outputs[18]),
      .HOLD_CLR      (outputs[19]),
      // Unused, the tied defaults break no rule
      .SETTING_ERROR ()
  );

endmodule
