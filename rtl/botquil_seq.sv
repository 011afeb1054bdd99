// ============================================================================
// botquil_seq.sv  Biphasic pulse and charge-balance sequencer
// ============================================================================

module botquil_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [5:0] CODE,
    input  logic       STIM_EN,
    input  logic       LOOP_EN,
    input  logic       LEAD,
    input  logic [7:0] WIDTH,
    input  logic [7:0] GAP,
    input  logic [7:0] RESET_CYCLES,
    input  logic [7:0] CORR_DELAY,
    input  logic [7:0] PERIOD,
    output logic [5:0] DAC_ON,
    output logic       CORR_FIX,
    output logic       CORR_VAR,
    output logic       HI_A,
    output logic       HI_B,
    output logic       LO_A,
    output logic       LO_B,
    output logic       REP_1,
    output logic       REP_2,
    output logic       INT_RST,
    output logic       SC_SAMPLE,
    output logic       SC_STEP,
    output logic       CF_FLOAT,
    output logic       CF_SWAP,
    output logic       HOLD_CLR,
    output logic       SETTING_ERROR
);

  // --------------------------------------------------------------------------
  // Default timing in clock cycles
  // --------------------------------------------------------------------------
  localparam logic [7:0] DEFAULT_WIDTH        = 8'd10;
  localparam logic [7:0] DEFAULT_GAP          = 8'd3;
  localparam logic [7:0] DEFAULT_RESET_CYCLES = 8'd1;
  localparam logic [7:0] DEFAULT_CORR_DELAY   = 8'd2;
  localparam logic [7:0] DEFAULT_PERIOD       = 8'd100;
  localparam logic [7:0] MAX_WIDTH            = 8'd10;

  // The longest sum, RESET_CYCLES + 2 WIDTH + GAP + CORR_DELAY + 7, reaches
  // 1282 with every setting at 255, so sums are carried in 11 bits.
  localparam int SUM_BITS = 11;

  // --------------------------------------------------------------------------
  // Setting rules
  // --------------------------------------------------------------------------
  // The low side of a phase closes one cycle before its sink window and opens
  // one cycle after it. A GAP of 3 or more leaves a cycle with the whole
  // bridge open between LO_A and LO_B, so no two bridge controls move on one
  // edge, and CF_FLOAT must fall one edge or more before the next INT_RST
  // rises. The integrators' swing and the loop gain are sized for 10-cycle
  // phases at full scale, so a longer phase is refused.
  logic [SUM_BITS-1:0] float_fall_in;
  logic                settings_valid;

  assign float_fall_in  = SUM_BITS'(RESET_CYCLES) + SUM_BITS'(WIDTH) + SUM_BITS'(WIDTH)
                        + SUM_BITS'(GAP) + SUM_BITS'(CORR_DELAY) + SUM_BITS'(7);

  assign settings_valid = (WIDTH        >= 8'd1)
                       && (WIDTH        <= MAX_WIDTH)
                       && (GAP          >= 8'd3)
                       && (RESET_CYCLES >= 8'd1)
                       && (CORR_DELAY   >= 8'd2)
                       && (float_fall_in < SUM_BITS'(PERIOD));

  // --------------------------------------------------------------------------
  // Reset synchronizer
  // --------------------------------------------------------------------------
  // RST_N clears both stages at once. Its release reaches the logic at the
  // second rising edge after it, so the third edge starts cycle 0.
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // --------------------------------------------------------------------------
  // Cycle counter
  // --------------------------------------------------------------------------
  // The counter resets to the last cycle, so the first clock edge after the
  // synchronized reset starts cycle 0. Every output is decoded from the next
  // count and registered on the edge that starts its cycle.
  logic [7:0] period_held;
  logic [7:0] count;
  logic [7:0] next;
  logic       start;

  assign next  = (count >= period_held - 8'd1) ? '0 : count + 8'd1;
  assign start = (next == '0);

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) count <= DEFAULT_PERIOD - 8'd1;
    else        count <= next;
  end

  // --------------------------------------------------------------------------
  // Period latches
  // --------------------------------------------------------------------------
  // Settings that break a rule are not taken, and the period they start is
  // run as one with STIM_EN low, on the last valid timing.
  logic [5:0] code_held;
  logic       stim_held;
  logic [7:0] width_held;
  logic [7:0] gap_held;
  logic [7:0] reset_cycles_held;
  logic [7:0] corr_delay_held;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      code_held         <= '0;
      stim_held         <= 1'b0;
      width_held        <= DEFAULT_WIDTH;
      gap_held          <= DEFAULT_GAP;
      reset_cycles_held <= DEFAULT_RESET_CYCLES;
      corr_delay_held   <= DEFAULT_CORR_DELAY;
      period_held       <= DEFAULT_PERIOD;
    end else if (start) begin
      code_held         <= CODE;
      stim_held         <= STIM_EN && settings_valid;
      if (settings_valid) begin
        width_held        <= WIDTH;
        gap_held          <= GAP;
        reset_cycles_held <= RESET_CYCLES;
        corr_delay_held   <= CORR_DELAY;
        period_held       <= PERIOD;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Leading polarity
  // --------------------------------------------------------------------------
  // LEAD is taken at the first period start after reset only. From then on
  // the lead toggles at cycle 0 when the period just ended delivered a pulse,
  // which is the same condition that reversed Cf in that period. Reset
  // clears CF_SWAP with the lead, so the first pulse after reset always
  // finds Cf in orientation 0.
  logic lead_pending;
  logic anodic_first;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      lead_pending <= 1'b1;
      anodic_first <= 1'b0;
    end else if (start) begin
      lead_pending <= 1'b0;
      anodic_first <= lead_pending ? LEAD : anodic_first ^ stim_held;
    end
  end

  // --------------------------------------------------------------------------
  // Window edges of the held timing
  // --------------------------------------------------------------------------
  // The edge that starts cycle 0 still decodes the previous period's
  // settings. Only INT_RST can be high in cycle 0, and it is for every valid
  // setting, so the new settings are seen in time. The idle cycle after
  // SC_STEP keeps its fall off the edge that raises CF_FLOAT.
  logic [SUM_BITS-1:0] phase1_first, phase1_last, phase2_first, phase2_last;
  logic [SUM_BITS-1:0] sample_cycle, step_cycle, float_first, swap_cycle, float_last;
  logic [SUM_BITS-1:0] cycle;

  assign phase1_first = SUM_BITS'(reset_cycles_held) + SUM_BITS'(1);
  assign phase1_last  = SUM_BITS'(reset_cycles_held) + SUM_BITS'(width_held);
  assign phase2_first = phase1_last  + SUM_BITS'(gap_held) + SUM_BITS'(1);
  assign phase2_last  = phase1_last  + SUM_BITS'(gap_held) + SUM_BITS'(width_held);
  assign sample_cycle = phase2_last  + SUM_BITS'(corr_delay_held);
  assign step_cycle   = sample_cycle + SUM_BITS'(2);
  assign float_first  = sample_cycle + SUM_BITS'(4);
  assign swap_cycle   = sample_cycle + SUM_BITS'(5);
  assign float_last   = sample_cycle + SUM_BITS'(6);
  assign cycle        = SUM_BITS'(next);

  // --------------------------------------------------------------------------
  // Windows of the next cycle
  // --------------------------------------------------------------------------
  logic reset_window, low1, low2, phase1, phase2, sample, step, float_window, swap, hold_edge;

  assign reset_window = (cycle <  SUM_BITS'(reset_cycles_held));
  assign low1         = (cycle >= phase1_first - 1) && (cycle <= phase1_last + 1);
  assign low2         = (cycle >= phase2_first - 1) && (cycle <= phase2_last + 1);
  assign phase1       = (cycle >= phase1_first)     && (cycle <= phase1_last);
  assign phase2       = (cycle >= phase2_first)     && (cycle <= phase2_last);
  assign sample       = (cycle == sample_cycle);
  assign step         = (cycle == step_cycle);
  assign float_window = (cycle >= float_first)      && (cycle <= float_last);
  assign swap         = (cycle == swap_cycle);
  assign hold_edge    = (cycle == phase1_first);

  // --------------------------------------------------------------------------
  // Registered outputs
  // --------------------------------------------------------------------------
  // Reset shorts Cf, and it stays shorted until a period delivers a pulse
  // with LOOP_EN high, so the correction restarts from zero. HOLD_CLR moves
  // only on the edge that starts the first sink cycle, one edge after INT_RST
  // falls. Cf is then neither floating nor setting a correction, and no other
  // SC control moves on that edge. LOOP_EN is read on that edge itself, so Cf
  // is never released while LOOP_EN is low.
  logic cathodic, anodic, low_cathodic, low_anodic;

  assign cathodic     = stim_held && (anodic_first ? phase2 : phase1);
  assign anodic       = stim_held && (anodic_first ? phase1 : phase2);
  assign low_cathodic = stim_held && (anodic_first ? low2 : low1);
  assign low_anodic   = stim_held && (anodic_first ? low1 : low2);

  // Reset sets HOLD_CLR and clears CF_SWAP at once. Cf is shorted from then
  // on, so the order in which the two reach the SC integrator leaves no
  // stored charge reversed.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      DAC_ON        <= '0;
      CORR_FIX      <= 1'b0;
      CORR_VAR      <= 1'b0;
      HI_A          <= 1'b0;
      HI_B          <= 1'b0;
      LO_A          <= 1'b0;
      LO_B          <= 1'b0;
      REP_1         <= 1'b0;
      REP_2         <= 1'b0;
      INT_RST       <= 1'b0;
      SC_SAMPLE     <= 1'b0;
      SC_STEP       <= 1'b0;
      CF_FLOAT      <= 1'b0;
      CF_SWAP       <= 1'b0;
      HOLD_CLR      <= 1'b1;
      SETTING_ERROR <= 1'b0;
    end else begin
      DAC_ON        <= (stim_held && (phase1 || phase2)) ? code_held : '0;
      CORR_FIX      <= stim_held && phase1;
      CORR_VAR      <= stim_held && phase2;
      HI_B          <= cathodic;
      LO_A          <= low_cathodic;
      HI_A          <= anodic;
      LO_B          <= low_anodic;
      REP_1         <= stim_held && phase1;
      REP_2         <= stim_held && phase2;
      INT_RST       <= reset_window;
      SC_SAMPLE     <= stim_held && sample;
      SC_STEP       <= stim_held && step;
      CF_FLOAT      <= stim_held && float_window;
      CF_SWAP       <= CF_SWAP ^ (stim_held && swap);
      HOLD_CLR      <= hold_edge ? (!LOOP_EN || (HOLD_CLR && !stim_held)) : HOLD_CLR;
      SETTING_ERROR <= !settings_valid;
    end
  end

endmodule
