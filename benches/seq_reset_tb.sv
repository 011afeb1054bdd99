// ============================================================================
// seq_reset_tb.sv  Unknown sequencer outputs around reset
// ============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

  // --------------------------------------------------------------------------
  // Clock and stimulus
  // --------------------------------------------------------------------------
  localparam realtime HALF_CYCLE = 10us;
  localparam int      OUTPUTS    = 21;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic [5:0] CODE;
  logic       STIM_EN;
  logic       LOOP_EN;
  logic       LEAD;
  logic [7:0] WIDTH;
  logic [7:0] GAP;
  logic [7:0] RESET_CYCLES;
  logic [7:0] CORR_DELAY;
  logic [7:0] PERIOD;

  always #(HALF_CYCLE) CLK = !CLK;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  wire [5:0] DAC_ON;
  wire       CORR_FIX, CORR_VAR, HI_A, HI_B, LO_A, LO_B, REP_1, REP_2;
  wire       INT_RST, SC_SAMPLE, SC_STEP, CF_FLOAT, CF_SWAP, HOLD_CLR, SETTING_ERROR;

  botquil_seq dut (
      .CLK           (CLK),
      .RST_N         (RST_N),
      .CODE          (CODE),
      .STIM_EN       (STIM_EN),
      .LOOP_EN       (LOOP_EN),
      .LEAD          (LEAD),
      .WIDTH         (WIDTH),
      .GAP           (GAP),
      .RESET_CYCLES  (RESET_CYCLES),
      .CORR_DELAY    (CORR_DELAY),
      .PERIOD        (PERIOD),
      .DAC_ON        (DAC_ON),
      .CORR_FIX      (CORR_FIX),
      .CORR_VAR      (CORR_VAR),
      .HI_A          (HI_A),
      .HI_B          (HI_B),
      .LO_A          (LO_A),
      .LO_B          (LO_B),
      .REP_1         (REP_1),
      .REP_2         (REP_2),
      .INT_RST       (INT_RST),
      .SC_SAMPLE     (SC_SAMPLE),
      .SC_STEP       (SC_STEP),
      .CF_FLOAT      (CF_FLOAT),
      .CF_SWAP       (CF_SWAP),
      .HOLD_CLR      (HOLD_CLR),
      .SETTING_ERROR (SETTING_ERROR)
  );

  wire [OUTPUTS-1:0] observed = {DAC_ON, CORR_FIX, CORR_VAR, HI_A, HI_B, LO_A, LO_B, REP_1, REP_2,
                                 INT_RST, SC_SAMPLE, SC_STEP, CF_FLOAT, CF_SWAP, HOLD_CLR,
                                 SETTING_ERROR};

  // --------------------------------------------------------------------------
  // Unknown count
  // --------------------------------------------------------------------------
  // Outputs are read 1 ns after each clock edge, so a gate-level netlist
  // never races the read.
  int unknown_outputs = 0;

  initial begin
    forever begin
      @(CLK);
      #1ns;
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (observed[bit_index] !== 1'b0 && observed[bit_index] !== 1'b1) unknown_outputs++;
    end
  end

  // A run whose settings were refused exercises no pulse, so it counts
  // nothing and must not pass
  localparam int MIN_PULSES = 6;
  int pulses = 0;

  always @(posedge CLK) begin
    #1ns;
    if (SC_SAMPLE === 1'b1) pulses++;
  end

  // --------------------------------------------------------------------------
  // Reset sequence
  // --------------------------------------------------------------------------
  // Edges and reset changes are placed 5 us into a cycle, away from the
  // clock edges.
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge CLK);
    #5us;
  endtask

  initial begin
    RST_N        = 1'b0;
    CODE         = 6'd42;
    STIM_EN      = 1'b1;
    LOOP_EN      = 1'b1;
    LEAD         = 1'b0;
    WIDTH        = 8'd10;
    GAP          = 8'd3;
    RESET_CYCLES = 8'd1;
    CORR_DELAY   = 8'd2;
    PERIOD       = 8'd100;

    // First release, then two periods and into the sink window of the third.
    // The synchronizer holds the logic for two more edges, so the third edge
    // after a release starts cycle 0.
    wait_cycles(2);
    RST_N = 1'b1;
    wait_cycles(206);
    RST_N = 1'b0;

    // second release, in the middle of the period
    wait_cycles(40);
    RST_N = 1'b1;
    wait_cycles(133);

    // 2 us of reset between two edges, in cycle 30 of the second pulse, with
    // CF_FLOAT high and CF_SWAP high from the first
    RST_N = 1'b0;
    #2us;
    RST_N = 1'b1;
    wait_cycles(300);

    if (pulses < MIN_PULSES)
      $fatal(1, "reset test: %0d pulses delivered, at least %0d expected", pulses, MIN_PULSES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_test_complete");
    $finish;
  end

endmodule
