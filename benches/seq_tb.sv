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
  localparam real RESTART_TOLERANCE = 20e-6;  // V, droop of the held state before phase 2
  localparam int  RESET_LATENCY = 2;          // edges after RST_N rises that still find the logic in reset
  localparam real RESET_AT      = 3_700.0;    // ns after a clock edge, inside its half cycle
  localparam real RELEASE_AT    = 5_300.0;    // ns after a rising edge, in the high half
  localparam real SHORT_RESET   = 2_000.0;    // ns, a reset that sees no clock edge
  localparam int  RANDOM_CYCLES = 6_000;      // cycles of random input changes

  localparam int  DEFAULT_WIDTH        = 10;
  localparam int  DEFAULT_GAP          = 3;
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

  // CF_FLOAT falls on the edge that starts cycle RESET_CYCLES + 2 WIDTH + GAP
  // + CORR_DELAY + 7, which must come before the edge that ends the period.
  // WIDTH is at most 10.
  function automatic bit valid(input int w, input int g, input int r, input int d, input int p);
    return (w >= 1) && (w <= 10) && (g >= 3) && (r >= 1) && (d >= 2) && (p >= r + 2 * w + g + d + 8);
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
  // reset only. HOLD_CLR is set by reset and moves only on the edge that
  // starts cycle RESET_CYCLES + 1: it follows a low LOOP_EN there, and is
  // released there when LOOP_EN is high in a period that delivers a pulse.
  int  held_width, held_gap, held_reset, held_delay, held_period, held_code;
  bit  expect_pulse, start_stim, start_valid;
  bit  lead_taken, lead_held;
  bit  have_last, last_cathodic;
  bit  hold_expected;

  // --------------------------------------------------------------------------
  // Reset record
  // --------------------------------------------------------------------------
  // release_edges counts rising edges since RST_N rose. The correction is
  // held at cleared_v, the model's state with Cf shorted, while HOLD_CLR is
  // high, and a pulse that finds Cf shorted at its start must carry exactly
  // that correction.
  int  release_edges = 0;
  bit  started;
  bit  restart_pulse;
  real cleared_v     = 0.0;
  int  resets        = 0;
  int  restarts      = 0;

  // --------------------------------------------------------------------------
  // Period record
  // --------------------------------------------------------------------------
  bit  period_open = 1'b0;
  int  starts      = 0;
  int  period_edges;
  real period_time, period_stretch, period_charge;
  int  windows, lows, samples, steps, floats, swaps;
  bit  first_cathodic;
  real window_time, window_stretch, window_end_time, window_end_stretch;
  real low_time, low_stretch, sample_time, sample_stretch;
  real float_time, float_stretch;
  real edge_time, edge_stretch;

  bit  was_int_rst, was_hi_a, was_hi_b, was_lo_a, was_lo_b;
  bit  was_sample, was_step, was_float, was_swap, was_hold;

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
    was_hold    = hold_clr;
  endtask

  // A reset drops the period in progress unjudged, and with it the lead and
  // the pulse record. The reset clears CF_SWAP in the same instant as it sets
  // HOLD_CLR, which the reset checks below judge, not the SC sequence.
  task automatic forget();
    period_open   = 1'b0;
    lead_taken    = 1'b0;
    have_last     = 1'b0;
    pulses        = 0;
    held_width    = DEFAULT_WIDTH;
    held_gap      = DEFAULT_GAP;
    held_reset    = DEFAULT_RESET_CYCLES;
    held_delay    = DEFAULT_CORR_DELAY;
    held_period   = DEFAULT_PERIOD;
    held_code     = 0;
    hold_expected = 1'b1;
    release_edges = 0;
    started       = 1'b0;
    resets        = resets + 1;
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
    held_code     = code;
    expect_pulse  = stim_en && taken;
    restart_pulse = expect_pulse && hold_clr;
    if (!lead_taken) begin
      lead_taken = 1'b1;
      lead_held  = lead;
    end

    period_open    = 1'b1;
    period_edges   = 0;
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
  // later one leads opposite to the pulse delivered before it. Cf starts
  // every pulse in the orientation that reset left it, reversed once for each
  // pulse delivered since, so the lead and the orientation move together.
  task automatic check_lead();
    bit expected;
    first_cathodic = hi_b;
    expected       = have_last ? !last_cathodic : !lead_held;
    if (first_cathodic != expected)
      fail("polarity", $sformatf("pulse %0d after reset leads %s, expected %s", pulses + 1,
                                 lead_name(first_cathodic), lead_name(expected)));
    if (cf_swap !== pulses[0])
      fail("orientation", $sformatf("pulse %0d after reset starts with CF_SWAP %b", pulses + 1, cf_swap));
    last_cathodic = first_cathodic;
    have_last     = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Reset state and same-edge rule
  // --------------------------------------------------------------------------
  // Reset opens the bridge and the sink, stops every SC control, clears
  // CF_SWAP and shorts Cf, and the logic stays so until the synchronizer
  // lets it go.
  task automatic check_reset_state(input string when);
    if (dac_on !== 6'd0 || corr_fix !== 1'b0 || corr_var !== 1'b0 || rep_1 !== 1'b0 || rep_2 !== 1'b0)
      fail("reset state", $sformatf("%s: DAC_ON %0d CORR_FIX %b CORR_VAR %b REP_1 %b REP_2 %b", when,
                                    dac_on, corr_fix, corr_var, rep_1, rep_2));
    if (hi_a !== 1'b0 || hi_b !== 1'b0 || lo_a !== 1'b0 || lo_b !== 1'b0)
      fail("reset state", $sformatf("%s: HI_A %b HI_B %b LO_A %b LO_B %b", when, hi_a, hi_b, lo_a, lo_b));
    if (int_rst !== 1'b0 || sc_sample !== 1'b0 || sc_step !== 1'b0 || cf_float !== 1'b0)
      fail("reset state", $sformatf("%s: INT_RST %b SC_SAMPLE %b SC_STEP %b CF_FLOAT %b", when,
                                    int_rst, sc_sample, sc_step, cf_float));
    if (cf_swap !== 1'b0)
      fail("reset state", $sformatf("%s: CF_SWAP %b, Cf not back in orientation 0", when, cf_swap));
    if (hold_clr !== 1'b1)
      fail("reset state", $sformatf("%s: HOLD_CLR %b, Cf not shorted", when, hold_clr));
    if (setting_error !== 1'b0)
      fail("reset state", $sformatf("%s: SETTING_ERROR %b", when, setting_error));
  endtask

  // Separate level shifters let two controls of one switch group overlap by
  // about 10 ns, so no two bridge controls, and no two SC controls, may move
  // on one clock edge.
  task automatic check_same_edge();
    int bridge, sc;
    bridge = int'(hi_a !== was_hi_a) + int'(hi_b !== was_hi_b) + int'(lo_a !== was_lo_a) + int'(lo_b !== was_lo_b);
    sc     = int'(int_rst !== was_int_rst) + int'(sc_sample !== was_sample) + int'(sc_step !== was_step)
           + int'(cf_float !== was_float) + int'(cf_swap !== was_swap) + int'(hold_clr !== was_hold);
    if (bridge > 1)
      fail("same edge", $sformatf("%0d bridge controls moved: HI_A %b>%b HI_B %b>%b LO_A %b>%b LO_B %b>%b", bridge,
                                  was_hi_a, hi_a, was_hi_b, hi_b, was_lo_a, lo_a, was_lo_b, lo_b));
    if (sc > 1)
      fail("same edge", $sformatf("%0d SC controls moved: INT_RST %b>%b SC_SAMPLE %b>%b SC_STEP %b>%b CF_FLOAT %b>%b CF_SWAP %b>%b HOLD_CLR %b>%b",
                                  sc, was_int_rst, int_rst, was_sample, sc_sample, was_step, sc_step,
                                  was_float, cf_float, was_swap, cf_swap, was_hold, hold_clr));
  endtask

  always @(negedge rst_n) begin
    #1;
    check_reset_state("at the reset");
    remember();
  end

  // --------------------------------------------------------------------------
  // Sequence, at every rising clock edge
  // --------------------------------------------------------------------------
  always @(posedge clk) begin
    #1;
    edge_time    = $realtime - 1.0;
    edge_stretch = stretch_total;
    check_same_edge();
    if (hold_clr === 1'b1) cleared_v = v_ctrl;
    if (rst_n === 1'b1) release_edges = release_edges + 1;
    if (rst_n !== 1'b1 || release_edges <= RESET_LATENCY) check_reset_state("in reset");
    else watch_edge();
    remember();
  end

  task automatic watch_edge();
    bit high, was_high, rule;

    // settings and hold, every cycle
    rule = valid(width, gap, reset_cycles, corr_delay, period_length);
    if (setting_error !== !rule)
      fail("setting error", $sformatf("SETTING_ERROR %b with WIDTH %0d GAP %0d RESET_CYCLES %0d CORR_DELAY %0d PERIOD %0d",
                                      setting_error, width, gap, reset_cycles, corr_delay, period_length));

    // period start, on the third edge after RST_N rises
    if (int_rst && !was_int_rst) begin
      if (!started && release_edges != RESET_LATENCY + 1)
        fail("reset latency", $sformatf("first INT_RST rise on edge %0d after RST_N rose, expected %0d",
                                        release_edges, RESET_LATENCY + 1));
      started = 1'b1;
      if (period_open) close_period();
      open_period();
      starts = starts + 1;
    end else begin
      if (!started && release_edges == RESET_LATENCY + 1)
        fail("reset latency", $sformatf("no INT_RST rise on edge %0d after RST_N rose", release_edges));
      period_edges = period_edges + 1;
    end

    // HOLD_CLR, shorted by reset until a pulse with LOOP_EN high
    if (period_open && period_edges == held_reset + 1)
      hold_expected = !loop_en || (hold_expected && !expect_pulse);
    if (hold_clr !== hold_expected)
      fail("hold clear", $sformatf("HOLD_CLR %b, expected %b, %0d edges into the period with LOOP_EN %b",
                                   hold_clr, hold_expected, period_edges, loop_en));
    if (!hold_clr && was_hold && !loop_en)
      fail("hold clear", "Cf released with LOOP_EN low");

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
          if (restart_pulse) restarts = restarts + 1;
          // The held state droops from the shorted value between HOLD_CLR's
          // release and the second phase, 1.6 uV at typical
          if (restart_pulse && (v_ctrl - cleared_v > RESTART_TOLERANCE || cleared_v - v_ctrl > RESTART_TOLERANCE))
            fail("correction restart", $sformatf("pulse %0d after reset found Cf shorted, second phase at %.6f mV, shorted %.6f mV",
                                                 pulses + 1, v_ctrl * 1e3, cleared_v * 1e3));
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
      if (cf_float && !was_float) begin
        floats = floats + 1;
        expect_cycles("float cycle", "SC_SAMPLE to CF_FLOAT", sample_time, sample_stretch, 4);
      end
      if (!cf_float && was_float)
        expect_cycles("float cycle", "SC_SAMPLE to CF_FLOAT end", sample_time, sample_stretch, 7);
      if (cf_swap !== was_swap) begin
        swaps = swaps + 1;
        expect_cycles("swap cycle", "SC_SAMPLE to CF_SWAP", sample_time, sample_stretch, 5);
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

  // --------------------------------------------------------------------------
  // Reset in a given state
  // --------------------------------------------------------------------------
  // RST_N falls RESET_AT after the rising edge that finds the state, and
  // rises RELEASE_AT after the last of held_edges rising edges, or
  // SHORT_RESET later with no edge between when held_edges is 0. Pulses are
  // asked for until the state is found.
  typedef enum int {IDLE_SWAP_LOW, IDLE_SWAP_HIGH, PHASE_1, PHASE_2, BRIDGE_OPEN_GAP, AFTER_SAMPLE,
                    IN_STEP, FLOAT_BEFORE_SWAP, FLOAT_AFTER_SWAP} state_t;

  function automatic bit in_state(input state_t state);
    bit quiet;
    quiet = !(lo_a || lo_b || hi_a || hi_b || int_rst || sc_sample || sc_step || cf_float);
    case (state)
      IDLE_SWAP_LOW:     return quiet && period_open && floats > 0 && !cf_swap && period_edges > 40;
      IDLE_SWAP_HIGH:    return quiet && period_open && floats > 0 && cf_swap && period_edges > 40;
      PHASE_1:           return (hi_a || hi_b) && windows == 1 && phase_cycles_seen() == 4;
      PHASE_2:           return (hi_a || hi_b) && windows == 2 && phase_cycles_seen() == 6;
      BRIDGE_OPEN_GAP:   return !(lo_a || lo_b || hi_a || hi_b) && windows == 1 && lows == 1;
      AFTER_SAMPLE:      return !sc_sample && !sc_step && samples == 1 && steps == 0;
      IN_STEP:           return sc_step;
      FLOAT_BEFORE_SWAP: return cf_float && swaps == 0;
      FLOAT_AFTER_SWAP:  return cf_float && swaps == 1;
      default:           return 1'b0;
    endcase
  endfunction

  // Cycles since the sink window of this phase opened
  function automatic int phase_cycles_seen();
    return int'(((edge_time - window_time) - (edge_stretch - window_stretch)) / CYCLE + 0.5);
  endfunction

  task automatic reset_in(input state_t state, input int held_edges);
    int cycles;
    cycles  = 0;
    stim_en = 1'b1;
    do begin
      @(posedge clk);
      #2;
      cycles = cycles + 1;
    end while (!(rst_n === 1'b1 && release_edges > RESET_LATENCY && in_state(state)) && cycles < 4 * START_WAIT);
    if (cycles >= 4 * START_WAIT)
      fail("reset state", $sformatf("state %s not reached within %0d cycles", state.name(), cycles));
    #(RESET_AT - 2.0);
    rst_n = 1'b0;
    forget();
    if (held_edges == 0) begin
      #(SHORT_RESET);
    end else begin
      repeat (held_edges) @(posedge clk);
      #(RELEASE_AT);
    end
    rst_n = 1'b1;
  endtask

  // After every reset state, four pulses with skew +1, then two idle periods
  // and three pulses, so the first pulse after reset and a later restart of
  // the orientation both get checked
  task automatic reset_case(input state_t state, input int held_edges, input bit lead_value);
    lead = lead_value;
    reset_in(state, held_edges);
    run(4, 1'b1);
    run(2, 1'b0);
    run(3, 1'b1);
  endtask

  // --------------------------------------------------------------------------
  // Random inputs
  // --------------------------------------------------------------------------
  // xorshift32 from a fixed seed, so every run draws the same sequence
  int unsigned draw_state = 32'h1d872b41;

  function automatic int unsigned draw();
    draw_state = draw_state ^ (draw_state << 13);
    draw_state = draw_state ^ (draw_state >> 17);
    draw_state = draw_state ^ (draw_state << 5);
    return draw_state;
  endfunction

  // At every falling edge STIM_EN toggles with odds 30 in 1000, LOOP_EN 15 in
  // 1000, and RST_N pulses 3 in 1000, for 0 to 3 rising edges
  task automatic random_inputs(input int cycles);
    int unsigned roll;
    int          held_edges;
    repeat (cycles) begin
      @(negedge clk);
      roll = draw() % 1000;
      if (roll < 30) begin
        stim_en = !stim_en;
      end else if (roll < 45) begin
        loop_en = !loop_en;
      end else if (roll < 48) begin
        held_edges = draw() % 4;
        #(RESET_AT);
        rst_n = 1'b0;
        forget();
        if (held_edges == 0) begin
          #(SHORT_RESET);
        end else begin
          repeat (held_edges) @(posedge clk);
          #(RELEASE_AT);
        end
        rst_n = 1'b1;
      end
    end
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
    at_limit(  1,   3,   1,   2,  16);
    at_limit(  1,   3,   1,   2, 255);
    at_limit( 10,   3,   1,   2, 255);
    at_limit( 10,   3,   1,   2,  34);
    at_limit( 10, 224,   1,   2, 255);
    at_limit( 10,  40,   1,   2, 100);
    at_limit( 10,   3, 200,   2, 233);
    at_limit( 10,   3,  30,   2, 100);
    at_limit( 10,   3,   1, 200, 232);
    at_limit( 10,   3,   1,  40, 100);
    at_limit(  5,   4,   2,   3,  27);
    at_limit( 10,   3,   1,   2, 100);

    scenario("settings at their limits, LEAD 1, skew -1");
    restart(1'b1, -1);
    at_limit(  1,   3,   1,   2,  16);
    at_limit( 10,   3,   1,   2, 255);
    at_limit( 10,   3,   1,   2,  34);

    // settings just past their limits
    scenario("settings past their limits, skew -1");
    restart(1'b0, -1);
    run(2, 1'b1);
    past_limit(  0,   3,   1,   2, 100);
    past_limit( 10,   2,   1,   2, 100);
    past_limit( 10,   1,   1,   2, 100);
    past_limit( 10,   0,   1,   2, 100);
    past_limit( 10,   3,   0,   2, 100);
    past_limit( 10,   3,   1,   1, 100);
    past_limit( 10,   3,   1,   2,  33);
    past_limit(  1,   3,   1,   2,  15);
    past_limit( 10, 225,   1,   2, 255);
    past_limit( 11,   3,   1,   2, 100);
    past_limit( 11,   3,   1,   2, 255);
    past_limit( 10,   3,   1,   2,   0);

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

    // reset in every state
    scenario("reset in every state, skew +1");
    restart(1'b0, 1);
    run(3, 1'b1);
    reset_case(IDLE_SWAP_LOW,     2, 1'b0);
    reset_case(IDLE_SWAP_HIGH,    2, 1'b0);
    reset_case(PHASE_1,           1, 1'b1);
    reset_case(PHASE_2,           3, 1'b0);
    reset_case(BRIDGE_OPEN_GAP,   2, 1'b0);
    reset_case(AFTER_SAMPLE,      2, 1'b1);
    reset_case(IN_STEP,           2, 1'b0);
    reset_case(FLOAT_BEFORE_SWAP, 2, 1'b0);
    reset_case(FLOAT_AFTER_SWAP,  2, 1'b1);
    reset_case(IDLE_SWAP_HIGH,    0, 1'b0);
    reset_case(FLOAT_AFTER_SWAP,  0, 1'b0);
    reset_case(PHASE_2,           0, 1'b1);

    scenario("reset with LOOP_EN low, skew +1");
    restart(1'b0, 1);
    run(5, 1'b1);
    loop_en = 1'b0;
    run(3, 1'b1);
    reset_in(IDLE_SWAP_HIGH, 2);
    run(3, 1'b1);
    reset_in(FLOAT_AFTER_SWAP, 2);
    run(2, 1'b0);
    run(3, 1'b1);
    reset_in(PHASE_1, 0);
    run(3, 1'b1);
    loop_en = 1'b1;
    on_first = pulses;
    run(21, 1'b1);
    judge_pairs("LOOP_EN high after a reset with it low, pulses 11 to 20", on_first + 10, on_first + 19, 1'b1);

    scenario("settled loop after a reset inside the SC window, skew -1");
    restart(1'b0, -1);
    run(6, 1'b1);
    reset_in(FLOAT_AFTER_SWAP, 2);
    run(21, 1'b1);
    judge_pairs("after a reset inside the SC window, pulses 11 to 20", 10, 19, 1'b1);

    // STIM_EN, LOOP_EN and RST_N at random cycles
    scenario("random STIM_EN, LOOP_EN and RST_N, skew +1");
    restart(1'b0, 1);
    random_inputs(RANDOM_CYCLES);
    loop_en = 1'b1;
    run(3, 1'b1);
    $display("resets %0d, pulses that found Cf shorted %0d", resets, restarts);

    run(2, 1'b0);
    $display("failures = %0d", failures);
    $display("seq_bench_complete");
    $finish;
  end

endmodule
