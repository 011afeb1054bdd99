// ============================================================================
// botquil_model_tb.sv  Sequencer and loop model over many periods
// ============================================================================

`timescale 1ns / 1ps

module botquil_model_tb;

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------
  // +periods=N +code=C +skew=-1|0|1 +loop_en=0|1 +start_mv=X
  // +step_period=P +step_code=C   code from period P on (periods count from 1)
  // +gap_period=P                 STIM_EN low for period P
  // +width=W +period=P           phase width and period in cycles
  int  periods, code, skew, loop_en, step_period, step_code, gap_period, width, period_cycles;
  real start_mv;

  localparam real HALF    = 10_000.0;   // ns, 50 kHz clock
  localparam real STRETCH = 2_000.0;    // ns, 1 % of a phase

  // --------------------------------------------------------------------------
  // Sequencer and model
  // --------------------------------------------------------------------------
  logic       clk, rst_n, stim_en;
  logic [5:0] code_now;
  logic [5:0] dac_on;
  logic       corr_fix, corr_var, hi_a, hi_b, lo_a, lo_b, rep_1, rep_2;
  logic       int_rst, sc_sample, sc_step, cf_float, cf_swap, hold_clr, setting_error;
  real        v_ctrl, q_eb, v_cw;

  botquil_seq sequencer (
      .CLK           (clk),
      .RST_N         (rst_n),
      .CODE          (code_now),
      .STIM_EN       (stim_en),
      .LOOP_EN       (loop_en[0]),
      .LEAD          (1'b0),
      .WIDTH         (width[7:0]),
      .GAP           (8'd3),
      .RESET_CYCLES  (8'd1),
      .CORR_DELAY    (8'd2),
      .PERIOD        (period_cycles[7:0]),
      .DAC_ON        (dac_on),
      .CORR_FIX      (corr_fix),
      .CORR_VAR      (corr_var),
      .HI_A          (hi_a),
      .HI_B          (hi_b),
      .LO_A          (lo_a),
      .LO_B          (lo_b),
      .REP_1         (rep_1),
      .REP_2         (rep_2),
      .INT_RST       (int_rst),
      .SC_SAMPLE     (sc_sample),
      .SC_STEP       (sc_step),
      .CF_FLOAT      (cf_float),
      .CF_SWAP       (cf_swap),
      .HOLD_CLR      (hold_clr),
      .SETTING_ERROR (setting_error)
  );

  botquil_loop_model model (
      .DAC_ON    (dac_on),
      .CORR_FIX  (corr_fix),
      .CORR_VAR  (corr_var),
      .HI_A      (hi_a),
      .HI_B      (hi_b),
      .LO_A      (lo_a),
      .LO_B      (lo_b),
      .REP_1     (rep_1),
      .REP_2     (rep_2),
      .INT_RST   (int_rst),
      .SC_SAMPLE (sc_sample),
      .SC_STEP   (sc_step),
      .CF_FLOAT  (cf_float),
      .CF_SWAP   (cf_swap),
      .HOLD_CLR  (hold_clr),
      .v_ctrl    (v_ctrl),
      .q_eb      (q_eb),
      .v_cw      (v_cw)
  );

  // --------------------------------------------------------------------------
  // Clock with one stretched cycle a phase
  // --------------------------------------------------------------------------
  // Skew +1 stretches the middle cycle of every cathodic phase (HI_B), -1
  // that of every anodic phase (HI_A); the fifth at the default width.
  int phase_cycles;

  always @(posedge clk) begin
    #1;
    if ((skew > 0 && hi_b) || (skew < 0 && hi_a)) phase_cycles = phase_cycles + 1;
    else                                           phase_cycles = 0;
  end

  initial begin
    clk = 1'b0;
    phase_cycles = 0;
    #(2 * HALF);
    forever begin
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      #(HALF + ((phase_cycles == (width + 1) / 2) ? STRETCH : 0.0));
    end
  end

  // --------------------------------------------------------------------------
  // Period record
  // --------------------------------------------------------------------------
  // One line at the start of every period: its number, time, the charge so
  // far, the held correction for its second phase and Cw's voltage.
  int period;

  always @(posedge int_rst) begin
    #1;
    period = period + 1;
    $display("period %0d %.12e %.12e %.9e %.9e", period, $realtime * 1e-9, q_eb, v_ctrl, v_cw);
    if (period + 1 == step_period) code_now = step_code[5:0];
    stim_en = (period + 1 != gap_period);
    if (period > periods) begin
      $display("model_run_complete");
      $finish;
    end
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("periods=%d", periods))         periods = 40;
    if (!$value$plusargs("code=%d", code))               code = 63;
    if (!$value$plusargs("skew=%d", skew))               skew = 0;
    if (!$value$plusargs("loop_en=%d", loop_en))         loop_en = 1;
    if (!$value$plusargs("start_mv=%f", start_mv))       start_mv = 0.0;
    if (!$value$plusargs("step_period=%d", step_period)) step_period = 0;
    if (!$value$plusargs("step_code=%d", step_code))     step_code = code;
    if (!$value$plusargs("gap_period=%d", gap_period))   gap_period = 0;
    if (!$value$plusargs("width=%d", width))             width = 10;
    if (!$value$plusargs("period=%d", period_cycles))    period_cycles = 100;

    period   = 0;
    code_now = code[5:0];
    stim_en  = (gap_period != 1);
    rst_n    = 1'b0;
    #(HALF);
    rst_n    = 1'b1;

    // Reset shorts Cf until the first delivered pulse, so the start state
    // is set once HOLD_CLR lets go
    @(negedge hold_clr);
    model.set_state(start_mv * 1e-3);
  end

endmodule
