// ============================================================================
// seq_tb.sv  Self-checking sequencer testbench around the loop model
// ============================================================================

`timescale 1ns / 1ps

module seq_tb;

  // --------------------------------------------------------------------------
  // Clock, limits and defaults
  // --------------------------------------------------------------------------
  localparam real CYCLE         = 20_000.0;   // ns, 50 kHz
  localparam real HALF          = 10_000.0;   // ns
  localparam real STRETCH       = 2_000.0;    // ns added to one cycle of a phase
  localparam int  STRETCH_CYCLE = 5;          // cycle of the phase that is stretched
  localparam real LIMIT_NA      = 100.0;      // residual limit
  localparam int  RECORD        = 1024;       // delivered pulses kept after a reset
  localparam int  START_WAIT    = 260;        // cycles, longer than any period

  localparam int  DEFAULT_WIDTH        = 10;
  localparam int  DEFAULT_GAP          = 2;
  localparam int  DEFAULT_RESET_CYCLES = 1;
  localparam int  DEFAULT_CORR_DELAY   = 2;
  localparam int  DEFAULT_PERIOD       = 100;

  // --------------------------------------------------------------------------
  // Sequencer and loop model
  // --------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic [5:0] code;
  logic       stim_en;
  logic       loop_en;
  logic       lead;
  logic [7:0] width;
  logic [7:0] gap;
  logic [7:0] reset_cycles;
  logic [7:0] corr_delay;
  logic [7:0] period_length;

  wire  [5:0] dac_on;
  wire        corr_fix, corr_var, hi_a, hi_b, lo_a, lo_b, rep_1, rep_2;
  wire        int_rst, sc_sample, sc_step, cf_float, cf_swap, hold_clr, setting_error;
  real        v_ctrl, q_eb, v_cw;

  botquil_seq sequencer (
      .CLK           (clk),
      .RST_N         (rst_n),
      .CODE          (code),
      .STIM_EN       (stim_en),
      .LOOP_EN       (loop_en),
      .LEAD          (lead),
      .WIDTH         (width),
      .GAP           (gap),
      .RESET_CYCLES  (reset_cycles),
      .CORR_DELAY    (corr_delay),
      .PERIOD        (period_length),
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
  // Skew +1 stretches a cycle of every cathodic phase (HI_B), -1 one of every
  // anodic phase (HI_A). stretch_total is raised at the falling edge that
  // starts the long half, so that the stretch between two rising edges is the
  // difference of its values at those edges.
  int  skew          = 0;
  int  phase_cycles  = 0;
  real stretch_total = 0.0;   // ns

  always @(posedge clk) begin
    #1;
    if ((skew > 0 && hi_b) || (skew < 0 && hi_a)) phase_cycles = phase_cycles + 1;
    else                                           phase_cycles = 0;
  end

  initial begin
    #(CYCLE);
    forever begin
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      if (phase_cycles == STRETCH_CYCLE) begin
        stretch_total = stretch_total + STRETCH;
        #(HALF + STRETCH);
      end else begin
        #(HALF);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Failure count
  // --------------------------------------------------------------------------
  int failures = 0;

  task automatic fail_at(input string check, input string detail, input real at);
    failures = failures + 1;
    $display("FAIL %s: %s at %.2f us", check, detail, at / 1000.0);
  endtask

  task automatic fail(input string check, input string detail);
    fail_at(check, detail, $realtime);
  endtask

  // CF_FLOAT ends in cycle RESET_CYCLES + 2 WIDTH + GAP + CORR_DELAY + 5,
  // which must fall inside the period. WIDTH is at most 10.
  function automatic bit valid(input int w, input int g, input int r, input int d, input int p);
    return (w >= 1) && (w <= 10) && (g >= 2) && (r >= 1) && (d >= 2) && (p >= r + 2 * w + g + d + 6);
  endfunction

  function automatic string lead_name(input bit cathodic);
    return cathodic ? "cathodic" : "anodic";
  endfunction

  // --------------------------------------------------------------------------
  // Bridge and sink, at every clock edge and output change
  // --------------------------------------------------------------------------
  // Outputs are read 1 ns after the event, when every register of the edge
  // has been written.
  always @(clk or rst_n or dac_on or corr_fix or corr_var or hi_a or hi_b or lo_a or lo_b
           or rep_1 or rep_2 or int_rst or sc_sample or sc_step or cf_float or cf_swap
           or hold_clr or setting_error) begin
    #1;
    check_bridge();
  end

  task automatic check_bridge();
    bit closed;
    closed = (hi_b && lo_a) || (hi_a && lo_b);

    if (lo_a && lo_b)
      fail("low sides", "LO_A and LO_B high together");
    if (hi_a && hi_b)
      fail("high sides", "HI_A and HI_B high together");
    if (hi_b && !lo_a)
      fail("high side window", "HI_B high with LO_A low");
    if (hi_a && !lo_b)
      fail("high side window", "HI_A high with LO_B low");
    if (!closed && (dac_on != 6'd0 || corr_fix || corr_var || rep_1 || rep_2))
      fail("sink window", $sformatf("DAC_ON %0d CORR_FIX %b CORR_VAR %b REP_1 %b REP_2 %b with the bridge open",
                                    dac_on, corr_fix, corr_var, rep_1, rep_2));
    if (sc_sample && sc_step)
      fail("sc gap", "SC_SAMPLE and SC_STEP high together");
  endtask

  // --------------------------------------------------------------------------
  // Reference of the held settings
  // --------------------------------------------------------------------------
  // The settings, CODE and STIM_EN are taken at the rising edge of INT_RST,
  // the edge that starts cycle 0. LEAD is taken at the first such edge after
  // reset only.
  int  held_width, held_gap, held_reset, held_delay, held_period, held_code;
  bit  held_loop;
  bit  expect_pulse, start_stim, start_valid;
  bit  lead_taken, lead_held;
  bit  have_last, last_cathodic;

  // --------------------------------------------------------------------------
  // Period record
  // --------------------------------------------------------------------------
  bit  period_open = 1'b0;
  int  starts      = 0;
  real period_time, period_stretch, period_charge;
  int  windows, lows, samples, steps, floats, swaps;
  bit  first_cathodic;
  real window_time, window_stretch, window_end_time, window_end_stretch;
  real low_time, low_stretch, sample_time, sample_stretch;
  real edge_time, edge_stretch;

  bit  was_int_rst, was_hi_a, was_hi_b, was_lo_a, was_lo_b;
  bit  was_sample, was_step, was_float, was_swap;

  int  pulses;
  real pulse_charge  [0:RECORD-1];   // C into the tissue at EB
  real pulse_seconds [0:RECORD-1];   // nominal length of the pulse's period
  real pulse_end     [0:RECORD-1];   // ns, start of the next period

  task automatic remember();
    was_int_rst = int_rst;
    was_hi_a    = hi_a;
    was_hi_b    = hi_b;
    was_lo_a    = lo_a;
    was_lo_b    = lo_b;
    was_sample  = sc_sample;
    was_step    = sc_step;
    was_float   = cf_float;
    was_swap    = cf_swap;
  endtask

  // A reset drops the period in progress unjudged, and with it the lead and
  // the pulse record. The reset clears CF_SWAP with CF_FLOAT low, which is
  // not counted as a toggle, because the bench reads no edges while RST_N is
  // low.
  task automatic forget();
    period_open = 1'b0;
    lead_taken  = 1'b0;
    have_last   = 1'b0;
    pulses      = 0;
    held_width  = DEFAULT_WIDTH;
    held_gap    = DEFAULT_GAP;
    held_reset  = DEFAULT_RESET_CYCLES;
    held_delay  = DEFAULT_CORR_DELAY;
    held_period = DEFAULT_PERIOD;
    held_code   = 0;
    held_loop   = 1'b1;
    remember();
  endtask

  // Time between an earlier clock edge and this one, in cycles, without the
  // stretch that fell between them
  task automatic expect_cycles(input string check, input string what, input real since,
                               input real since_stretch, input int cycles);
    real measured;
    measured = ((edge_time - since) - (edge_stretch - since_stretch)) / CYCLE;
    if (measured < cycles - 1e-6 || measured > cycles + 1e-6)
      fail(check, $sformatf("%s %.3f cycles, expected %0d", what, measured, cycles));
  endtask

  task automatic open_period();
    bit taken;
    taken       = valid(width, gap, reset_cycles, corr_delay, period_length);
    start_stim  = stim_en;
    start_valid = taken;
    if (taken) begin
      held_width  = width;
      held_gap    = gap;
      held_reset  = reset_cycles;
      held_delay  = corr_delay;
      held_period = period_length;
    end
    held_code    = code;
    held_loop    = loop_en;
    expect_pulse = stim_en && taken;
    if (!lead_taken) begin
      lead_taken = 1'b1;
      lead_held  = lead;
    end

    period_open    = 1'b1;
    period_time    = edge_time;
    period_stretch = edge_stretch;
    period_charge  = q_eb;
    windows        = 0;
    lows           = 0;
    samples        = 0;
    steps          = 0;
    floats         = 0;
    swaps          = 0;
  endtask

  task automatic close_period();
    bit delivered;
    delivered = (windows > 0);

    expect_cycles("period length", "period", period_time, period_stretch, held_period);
    if (delivered != expect_pulse)
      fail("delivery", $sformatf("period %s a pulse, taken with STIM_EN %b and %s settings",
                                 delivered ? "delivered" : "lacked", start_stim, start_valid ? "valid" : "invalid"));

    if (delivered) begin
      if (windows != 2 || lows != 2)
        fail("phase count", $sformatf("%0d sink and %0d low-side windows in a delivered period", windows, lows));
      if (samples != 1 || steps != 1 || floats != 1 || swaps != 1)
        fail("sc sequence", $sformatf("SC_SAMPLE %0d, SC_STEP %0d, CF_FLOAT %0d, CF_SWAP %0d times in a delivered period",
                                      samples, steps, floats, swaps));
      if (pulses < RECORD) begin
        pulse_charge[pulses]  = q_eb - period_charge;
        pulse_seconds[pulses] = held_period * CYCLE * 1e-9;
        pulse_end[pulses]     = edge_time;
      end
      pulses = pulses + 1;
    end else begin
      if (lows != 0)
        fail("phase count", $sformatf("%0d low-side windows in a period without a pulse", lows));
      if (samples != 0 || steps != 0 || floats != 0 || swaps != 0)
        fail("idle period", $sformatf("SC_SAMPLE %0d, SC_STEP %0d, CF_FLOAT %0d, CF_SWAP %0d times in a period without a pulse",
                                      samples, steps, floats, swaps));
    end
  endtask

  // The first pulse after reset leads as LEAD says (0 cathodic), and every
  // later one leads opposite to the pulse delivered before it.
  task automatic check_lead();
    bit expected;
    first_cathodic = hi_b;
    expected       = have_last ? !last_cathodic : !lead_held;
    if (first_cathodic != expected)
      fail("polarity", $sformatf("pulse %0d after reset leads %s, expected %s", pulses + 1,
                                 lead_name(first_cathodic), lead_name(expected)));
    last_cathodic = first_cathodic;
    have_last     = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Sequence, at every rising clock edge
  // --------------------------------------------------------------------------
  always @(posedge clk) begin
    #1;
    edge_time    = $realtime - 1.0;
    edge_stretch = stretch_total;
    if (rst_n === 1'b1) watch_edge();
    remember();
  end

  task automatic watch_edge();
    bit high, was_high, rule;

    // settings and hold, every cycle
    rule = valid(width, gap, reset_cycles, corr_delay, period_length);
    if (setting_error !== !rule)
      fail("setting error", $sformatf("SETTING_ERROR %b with WIDTH %0d GAP %0d RESET_CYCLES %0d CORR_DELAY %0d PERIOD %0d",
                                      setting_error, width, gap, reset_cycles, corr_delay, period_length));

    // period start
    if (int_rst && !was_int_rst) begin
      if (period_open) close_period();
      open_period();
      starts = starts + 1;
    end

    // HOLD_CLR takes LOOP_EN at the period start only
    if (hold_clr !== !held_loop)
      fail("hold clear", $sformatf("HOLD_CLR %b with LOOP_EN %b taken at the period start", hold_clr, held_loop));

    if (period_open) begin
      if (!int_rst && was_int_rst)
        expect_cycles("reset window", "INT_RST high", period_time, period_stretch, held_reset);

      // low sides
      if ((lo_a && !was_lo_a) || (lo_b && !was_lo_b)) begin
        lows        = lows + 1;
        low_time    = edge_time;
        low_stretch = edge_stretch;
      end
      if ((!lo_a && was_lo_a) || (!lo_b && was_lo_b))
        expect_cycles("low side", "sink window end to low-side open", window_end_time, window_end_stretch, 1);

      // sink windows
      high     = hi_a || hi_b;
      was_high = was_hi_a || was_hi_b;
      if (high && !was_high) begin
        windows = windows + 1;
        expect_cycles("low side", "low-side close to sink window", low_time, low_stretch, 1);
        if (windows == 1) begin
          expect_cycles("phase start", "period start to first sink window", period_time, period_stretch,
                        held_reset + 1);
          check_lead();
        end else begin
          expect_cycles("gap", "gap between sink windows", window_end_time, window_end_stretch, held_gap);
          if (hi_b == first_cathodic)
            fail("polarity", $sformatf("second phase of pulse %0d is %s like the first", pulses + 1,
                                       lead_name(hi_b)));
        end
        window_time    = edge_time;
        window_stretch = edge_stretch;
      end
      if (!high && was_high) begin
        expect_cycles("phase width", $sformatf("sink window %0d", windows), window_time, window_stretch,
                      held_width);
        window_end_time    = edge_time;
        window_end_stretch = edge_stretch;
      end
      if (high) begin
        if (dac_on !== held_code[5:0])
          fail("code", $sformatf("DAC_ON %0d in a period that latched CODE %0d", dac_on, held_code));
        if (corr_fix !== (windows == 1) || rep_1 !== (windows == 1) ||
            corr_var !== (windows == 2) || rep_2 !== (windows == 2))
          fail("phase controls", $sformatf("CORR_FIX %b REP_1 %b CORR_VAR %b REP_2 %b in sink window %0d",
                                           corr_fix, rep_1, corr_var, rep_2, windows));
      end

      // correction step and Cf reversal
      if (sc_sample && !was_sample) begin
        samples = samples + 1;
        expect_cycles("sample cycle", "period start to SC_SAMPLE", period_time, period_stretch,
                      held_reset + 2 * held_width + held_gap + held_delay);
        sample_time    = edge_time;
        sample_stretch = edge_stretch;
      end
      if (sc_step && !was_step) begin
        steps = steps + 1;
        expect_cycles("step cycle", "SC_SAMPLE to SC_STEP", sample_time, sample_stretch, 2);
      end
      if ((sc_step && was_sample) || (sc_sample && was_step))
        fail("sc gap", "SC_SAMPLE and SC_STEP in adjacent cycles");
      if (cf_float && !was_float)
        floats = floats + 1;
      if (cf_swap !== was_swap) begin
        swaps = swaps + 1;
        if (!cf_float || !was_float)
          fail("cf swap", $sformatf("CF_SWAP toggled with CF_FLOAT %b before and %b after", was_float, cf_float));
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Residual of delivered pulse pairs
  // --------------------------------------------------------------------------
  // Pulses first to last count from 0 after reset. Every pair of consecutive
  // delivered pulses is averaged over the nominal length of its two periods,
  // also when idle periods lie between them.
  task automatic judge_pairs(input string name, input int first, input int last, input bit judged);
    real residual, worst;
    int  pairs;
    worst = 0.0;
    pairs = 0;
    if (first < 0 || last <= first || last >= pulses || last >= RECORD) begin
      fail("residual", $sformatf("%s: pulses %0d to %0d not recorded, %0d delivered", name, first, last, pulses));
    end else begin
      for (int j = first; j < last; j++) begin
        residual = (pulse_charge[j] + pulse_charge[j+1]) / (pulse_seconds[j] + pulse_seconds[j+1]) * 1e9;
        pairs    = pairs + 1;
        if ((residual < 0 ? -residual : residual) > (worst < 0 ? -worst : worst)) worst = residual;
        if (judged && (residual > LIMIT_NA || residual < -LIMIT_NA))
          fail_at("residual", $sformatf("%s: pulses %0d and %0d after reset give %.1f nA", name, j + 1, j + 2,
                                        residual), pulse_end[j+1]);
      end
      if (judged) $display("residual %s: worst %.2f nA over %0d pairs", name, worst, pairs);
      else        $display("residual %s: worst %.2f nA over %0d pairs, not judged", name, worst, pairs);
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Inputs change at falling clock edges, away from the edges that take them.
  bit running = 1'b0;

  task automatic apply(input int w, input int g, input int r, input int d, input int p);
    width         = w[7:0];
    gap           = g[7:0];
    reset_cycles  = r[7:0];
    corr_delay    = d[7:0];
    period_length = p[7:0];
  endtask

  task automatic apply_defaults();
    apply(DEFAULT_WIDTH, DEFAULT_GAP, DEFAULT_RESET_CYCLES, DEFAULT_CORR_DELAY, DEFAULT_PERIOD);
  endtask

  // Sets STIM_EN for the period that starts next and returns in its cycle 0
  task automatic next_period(input bit enable);
    int target, cycles;
    stim_en = enable;
    target  = starts + 1;
    cycles  = 0;
    while (starts < target && cycles < START_WAIT) begin
      @(posedge clk);
      #2;
      cycles = cycles + 1;
    end
    if (starts < target)
      fail("period start", $sformatf("no INT_RST rise within %0d cycles", START_WAIT));
    @(negedge clk);
  endtask

  task automatic run(input int periods, input bit enable);
    repeat (periods) next_period(enable);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // Two periods without a pulse come first, so that reset cuts an idle one
  task automatic restart(input bit lead_value, input int skew_value);
    if (running) run(2, 1'b0);
    rst_n   = 1'b0;
    forget();
    skew    = skew_value;
    lead    = lead_value;
    loop_en = 1'b1;
    code    = 6'd63;
    stim_en = 1'b0;
    apply_defaults();
    wait_cycles(2);
    rst_n   = 1'b1;
    running = 1'b1;
  endtask

  task automatic scenario(input string name);
    $display("scenario %s", name);
  endtask

  // Three pulsed periods at valid settings
  task automatic at_limit(input int w, input int g, input int r, input int d, input int p);
    apply(w, g, r, d, p);
    run(3, 1'b1);
  endtask

  // Three periods asked to pulse at invalid settings, then two at the defaults
  task automatic past_limit(input int w, input int g, input int r, input int d, input int p);
    apply(w, g, r, d, p);
    run(3, 1'b1);
    apply_defaults();
    run(2, 1'b1);
  endtask

  task automatic code_step(input logic [5:0] value);
    code = value;
    run(2, 1'b1);
  endtask

  // 30 settled periods, then one skipped period, a two-period gap and
  // alternate-period pulsing, every pair of delivered pulses judged
  task automatic residual_run(input int skew_value);
    string label;
    int    first;
    label = (skew_value > 0) ? "skew +1" : "skew -1";
    restart(1'b0, skew_value);

    run(30, 1'b1);
    next_period(1'b0);
    judge_pairs({label, ", periods 21 to 30"}, 20, 29, 1'b1);

    first = pulses - 1;
    run(6, 1'b1);
    next_period(1'b0);
    judge_pairs({label, ", one skipped period"}, first, pulses - 1, 1'b1);

    first = pulses - 1;
    next_period(1'b0);
    run(6, 1'b1);
    next_period(1'b0);
    judge_pairs({label, ", two-period gap"}, first, pulses - 1, 1'b1);

    first = pulses - 1;
    repeat (12) begin
      next_period(1'b1);
      next_period(1'b0);
    end
    judge_pairs({label, ", alternate periods"}, first, pulses - 1, 1'b1);
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------
  int step_first, off_first, on_first;

  initial begin
    rst_n   = 1'b0;
    stim_en = 1'b0;
    loop_en = 1'b1;
    lead    = 1'b0;
    code    = 6'd63;
    apply_defaults();

    // default timing
    scenario("default timing");
    restart(1'b0, 0);
    run(6, 1'b1);

    // leading polarity
    scenario("LEAD 1, changed to 0 after the first period");
    restart(1'b1, 0);
    run(3, 1'b1);
    lead = 1'b0;
    run(3, 1'b1);

    scenario("LEAD 1, two idle periods before the first pulse");
    restart(1'b1, 0);
    run(2, 1'b0);
    run(3, 1'b1);

    scenario("LEAD 0, invalid settings before the first pulse");
    restart(1'b0, 0);
    apply(0, DEFAULT_GAP, DEFAULT_RESET_CYCLES, DEFAULT_CORR_DELAY, DEFAULT_PERIOD);
    run(2, 1'b1);
    apply_defaults();
    run(3, 1'b1);

    // settings at their limits: WIDTH GAP RESET_CYCLES CORR_DELAY PERIOD
    scenario("settings at their limits, skew +1");
    restart(1'b0, 1);
    at_limit(  1,   2,   1,   2,  13);
    at_limit(  1,   2,   1,   2, 255);
    at_limit( 10,   2,   1,   2, 255);
    at_limit( 10,   2,   1,   2,  31);
    at_limit( 10, 226,   1,   2, 255);
    at_limit( 10,  40,   1,   2, 100);
    at_limit( 10,   2, 200,   2, 230);
    at_limit( 10,   2,  30,   2, 100);
    at_limit( 10,   2,   1, 200, 229);
    at_limit( 10,   2,   1,  40, 100);
    at_limit(  5,   3,   2,   3,  24);
    at_limit( 10,   2,   1,   2, 100);

    scenario("settings at their limits, LEAD 1, skew -1");
    restart(1'b1, -1);
    at_limit(  1,   2,   1,   2,  13);
    at_limit( 10,   2,   1,   2, 255);
    at_limit( 10,   2,   1,   2,  31);

    // settings just past their limits
    scenario("settings past their limits, skew -1");
    restart(1'b0, -1);
    run(2, 1'b1);
    past_limit(  0,   2,   1,   2, 100);
    past_limit( 10,   1,   1,   2, 100);
    past_limit( 10,   0,   1,   2, 100);
    past_limit( 10,   2,   0,   2, 100);
    past_limit( 10,   2,   1,   1, 100);
    past_limit( 10,   2,   1,   2,  30);
    past_limit(  1,   2,   1,   2,  12);
    past_limit( 11,   2,   1,   2, 100);
    past_limit( 11,   2,   1,   2, 255);
    past_limit( 10,   2,   1,   2,   0);

    // settings changed inside a period take effect at the next start
    scenario("settings changed inside a period");
    restart(1'b0, 1);
    run(2, 1'b1);
    wait_cycles(5);
    apply(8, 4, 2, 3, 120);
    run(3, 1'b1);
    wait_cycles(50);
    apply_defaults();
    run(3, 1'b1);
    wait_cycles(5);
    apply(0, DEFAULT_GAP, DEFAULT_RESET_CYCLES, DEFAULT_CORR_DELAY, DEFAULT_PERIOD);
    run(2, 1'b1);
    apply_defaults();
    run(3, 1'b1);

    // code steps
    scenario("code step 10 to 63, skew +1");
    restart(1'b0, 1);
    code = 6'd10;
    run(30, 1'b1);
    code       = 6'd63;
    step_first = pulses + 1;
    run(11, 1'b1);
    judge_pairs("code 10 to 63, periods 7 to 10 after the step", step_first + 6, step_first + 9, 1'b1);

    scenario("code steps");
    code_step(6'd0);
    code_step(6'd1);
    code_step(6'd62);
    code_step(6'd31);
    code_step(6'd63);
    code_step(6'd10);
    run(1, 1'b1);
    wait_cycles(5);
    code = 6'd17;
    run(3, 1'b1);

    // loop enable
    scenario("LOOP_EN 1 to 0 to 1, skew +1");
    restart(1'b0, 1);
    run(30, 1'b1);
    off_first = pulses;
    loop_en   = 1'b0;
    run(8, 1'b1);
    on_first  = pulses;
    loop_en   = 1'b1;
    run(21, 1'b1);
    judge_pairs("LOOP_EN 0", off_first, on_first - 1, 1'b0);
    judge_pairs("LOOP_EN back to 1, first pairs", on_first, on_first + 4, 1'b0);
    judge_pairs("LOOP_EN back to 1, pulses 11 to 20", on_first + 10, on_first + 19, 1'b1);

    // residual with skipped, gapped and alternate periods
    scenario("residual, skew +1");
    residual_run(1);
    scenario("residual, skew -1");
    residual_run(-1);

    run(2, 1'b0);
    $display("failures = %0d", failures);
    $display("seq_bench_complete");
    $finish;
  end

endmodule
