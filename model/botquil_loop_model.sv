// ============================================================================
// botquil_loop_model.sv  Real-number model of the charge-balancing loop
// ============================================================================

`timescale 1ns / 1ps

module botquil_loop_model (
    input  logic [5:0] DAC_ON,
    input  logic       CORR_FIX,
    input  logic       CORR_VAR,
    input  logic       HI_A,
    input  logic       HI_B,
    input  logic       LO_A,
    input  logic       LO_B,
    input  logic       REP_1,
    input  logic       REP_2,
    input  logic       INT_RST,
    input  logic       SC_SAMPLE,
    input  logic       SC_STEP,
    input  logic       CF_FLOAT,
    input  logic       CF_SWAP,
    input  logic       HOLD_CLR,
    output real        v_ctrl,      // VCTRL - VMID, V
    output real        q_eb,        // charge into the tissue at EB since time 0, C
    output real        v_cw         // voltage across Cw, V
);

  // --------------------------------------------------------------------------
  // Electrode
  // --------------------------------------------------------------------------
  localparam real CW = 100e-9;
  localparam real RW = 1e6;

  localparam int  TABLE_POINTS = 64;

  // --------------------------------------------------------------------------
  // Block figures
  // --------------------------------------------------------------------------
  real i_dac;                        // DAC sink at code 63, A
  real i_fix;                        // correction in the first phase, A
  real corr_v [0:TABLE_POINTS-1];    // correction characteristic: v, V
  real corr_i [0:TABLE_POINTS-1];    // sink current, A
  real corr_rep [0:TABLE_POINTS-1];  // and the replica's copy of it, A
  int  corr_points;
  real r_dac;                        // replica copy ratio of the DAC bits
  real rep_fix;                      // replica copy of the first-phase correction, A
  real c1, c2;                       // integrator capacitance, F
  real v_reset;                      // integrator reset level, V
  real a;                            // SC step gain, with its sign
  real e;                            // SC constant error per period, V
  real rho;                          // state gain of the Cf reversal
  real a0;                           // amplifier DC gain
  real vos;                          // amplifier offset, follower output minus VMID, V

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // One "name value" line a figure, and "corr_v", "corr_i" and "corr_rep"
  // followed by corr_points values each. Lines from "#" are comments. A missing or
  // unknown name stops the run.
  string path;
  int    seen;

  task automatic read_figures();
    int    file, count, k;
    string name;
    real   value;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    seen = 0;
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        count = $fgets(name, file);
      end else if (name == "corr_points") begin
        count = $fscanf(file, "%d", corr_points);
        if (count != 1 || corr_points < 2 || corr_points > TABLE_POINTS)
          $fatal(1, "model: bad corr_points in %s", path);
        seen = seen | (1 << 0);
      end else if (name == "corr_v" || name == "corr_i" || name == "corr_rep") begin
        for (k = 0; k < corr_points; k++) begin
          if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "model: short %s table in %s", name, path);
          if (name == "corr_v")      corr_v[k]   = value;
          else if (name == "corr_i") corr_i[k]   = value;
          else                       corr_rep[k] = value;
        end
        seen = seen | ((name == "corr_v") ? (1 << 1) : (name == "corr_i") ? (1 << 2) : (1 << 15));
      end else begin
        if ($fscanf(file, "%f", value) != 1)
          $fatal(1, "model: no value for %s in %s", name, path);
        // Icarus compares strings in if, not in case
        if      (name == "i_dac"  ) begin i_dac   = value; seen = seen | (1 <<  3); end
        else if (name == "i_fix"  ) begin i_fix   = value; seen = seen | (1 <<  4); end
        else if (name == "r_dac"  ) begin r_dac   = value; seen = seen | (1 <<  5); end
        else if (name == "rep_fix") begin rep_fix = value; seen = seen | (1 <<  6); end
        else if (name == "c1"     ) begin c1      = value; seen = seen | (1 <<  7); end
        else if (name == "c2"     ) begin c2      = value; seen = seen | (1 <<  8); end
        else if (name == "v_reset") begin v_reset = value; seen = seen | (1 <<  9); end
        else if (name == "a"      ) begin a       = value; seen = seen | (1 << 10); end
        else if (name == "e"      ) begin e       = value; seen = seen | (1 << 11); end
        else if (name == "rho"    ) begin rho     = value; seen = seen | (1 << 12); end
        else if (name == "a0"     ) begin a0      = value; seen = seen | (1 << 13); end
        else if (name == "vos"    ) begin vos     = value; seen = seen | (1 << 14); end
        else $fatal(1, "model: unknown figure %s in %s", name, path);
      end
    end
    $fclose(file);
    if (seen != (1 << 16) - 1)
      $fatal(1, "model: %s lacks figures (mask %h)", path, seen);
    for (k = 1; k < corr_points; k++)
      if (corr_v[k] <= corr_v[k-1])
        $fatal(1, "model: corr_v does not rise in %s", path);
  endtask

  // --------------------------------------------------------------------------
  // Correction characteristic
  // --------------------------------------------------------------------------
  // Linear between the table's points. Beyond its ends the sink is held at
  // the end value, as the amplifier's swing and the sink's range are. The
  // replica's copy has a table of its own, because its ratio to the sink
  // moves with v by the copy's own offset.
  function automatic real lookup(input real v, input bit replica);
    int  k;
    real low, high;
    k = 1;
    while (k < corr_points - 1 && corr_v[k] < v) k++;
    low  = replica ? corr_rep[k-1] : corr_i[k-1];
    high = replica ? corr_rep[k]   : corr_i[k];
    if (v <= corr_v[0])             return replica ? corr_rep[0] : corr_i[0];
    if (v >= corr_v[corr_points-1]) return high;
    return low + (high - low) * (v - corr_v[k-1]) / (corr_v[k] - corr_v[k-1]);
  endfunction

  function automatic real held(input real v);
    if (v < corr_v[0])             return corr_v[0];
    if (v > corr_v[corr_points-1]) return corr_v[corr_points-1];
    return v;
  endfunction

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  real v;             // held correction, VCTRL - VMID
  real v1, v2;        // integrators
  real d_sampled;     // V1 - V2 on Cs
  real i_sink;        // sink current, A
  real i_tissue;      // current into the tissue at EB, A
  real i_replica;     // replica current, A
  real t_last;        // time of the last update, s
  logic into_c1;      // replica steered to C1 since the last update
  logic into_c2;

  logic sample_was, step_was, swap_was;

  initial begin
    read_figures();
    v         = 0.0;
    v1        = v_reset;
    v2        = v_reset;
    d_sampled = 0.0;
    q_eb      = 0.0;
    v_cw      = 0.0;
    i_sink    = 0.0;
    i_tissue  = 0.0;
    i_replica = 0.0;
    t_last    = 0.0;
    into_c1   = 1'b0;
    into_c2   = 1'b0;
    sample_was = 1'b0;
    step_was   = 1'b0;
    swap_was   = 1'b0;
  end

  // Start state, set by a testbench before the first pulse
  task automatic set_state(input real value);
    v = held(value);
  endtask

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // --------------------------------------------------------------------------
  // Continuous part: currents held since the last event
  // --------------------------------------------------------------------------
  task automatic advance();
    real dt, decay;
    dt = now() - t_last;
    if (dt > 0.0) begin
      q_eb  = q_eb + i_tissue * dt;
      decay = $exp(-dt / (RW * CW));
      v_cw  = i_tissue * RW + (v_cw - i_tissue * RW) * decay;
      if (into_c1) v1 = v1 + i_replica * dt / c1;
      if (into_c2) v2 = v2 + i_replica * dt / c2;
    end
    t_last = now();
  endtask

  // --------------------------------------------------------------------------
  // Events of the sequencer's outputs
  // --------------------------------------------------------------------------
  always @(DAC_ON or CORR_FIX or CORR_VAR or HI_A or HI_B or LO_A or LO_B or REP_1 or REP_2
           or INT_RST or SC_SAMPLE or SC_STEP or CF_FLOAT or CF_SWAP or HOLD_CLR) begin
    real i_dac_now, i_corr_now, i_copy_now;

    advance();

    // integrators and the SC step
    if (INT_RST) begin
      v1 = v_reset;
      v2 = v_reset;
    end
    if (SC_SAMPLE && !sample_was) d_sampled = v1 - v2;
    if (SC_STEP && !step_was) begin
      v         = held(v + a * d_sampled + e);
      d_sampled = 0.0;
    end
    if (CF_SWAP != swap_was) v = held(-rho * v);

    // Cf shorted: the amplifier is a follower of VMID
    if (HOLD_CLR) v = held(vos * a0 / (1.0 + a0));

    sample_was = SC_SAMPLE;
    step_was   = SC_STEP;
    swap_was   = CF_SWAP;

    // sink, bridge and replica
    i_dac_now  = i_dac * DAC_ON / 63.0;
    i_corr_now = CORR_FIX ? i_fix   : (CORR_VAR ? lookup(v, 1'b0) : 0.0);
    i_copy_now = CORR_FIX ? rep_fix : (CORR_VAR ? lookup(v, 1'b1) : 0.0);
    i_sink     = i_dac_now + i_corr_now;
    if (HI_B && LO_A)      i_tissue = i_sink;
    else if (HI_A && LO_B) i_tissue = -i_sink;
    else                   i_tissue = 0.0;
    i_replica  = i_dac_now / r_dac + i_copy_now;
    into_c1    = REP_1;
    into_c2    = REP_2;
  end

  assign v_ctrl = v;

endmodule
