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
  real i_bit [0:5];                  // DAC sink of each bit, A
  real r_bit [0:5];                  // replica copy ratio of each bit
  real i_fix;                        // correction in the first phase, A
  real corr_v [0:TABLE_POINTS-1];    // correction characteristic: v, V
  real corr_i [0:TABLE_POINTS-1];    // sink current, A
  real corr_rep [0:TABLE_POINTS-1];  // and the replica's copy of it, A
  int  corr_points;
  real rep_fix;                      // replica copy of the first-phase correction, A
  real c1, c2;                       // integrator capacitance, F
  real v_reset;                      // integrator reset level, V
  real a;                            // SC step gain, with its sign
  real e;                            // SC constant error per period at e_level, V
  real e_slope;                      // change of e with the integrators' mean level, V/V
  real e_level;                      // integrators' mean level at which e holds, V
  real rho;                          // state gain of the Cf reversal
  real a0;                           // amplifier DC gain
  real vos;                          // amplifier offset, follower output minus VMID, V
  real droop;                        // drift of the held state while Cf is in the loop, V/s

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // One "name value" line a figure, and "corr_v", "corr_i" and "corr_rep"
  // followed by corr_points values each. Lines from "#" are comments. A
  // missing, repeated or unknown name, or a value outside its plausible
  // range, stops the run. Missing names are reported before unknown ones.
  localparam int FIGURES = 30;

  string path;
  bit    seen [0:FIGURES-1];

  task automatic mark(input int index, input string name);
    if (seen[index])
      $fatal(1, "model: %s given twice in %s", name, path);
    seen[index] = 1'b1;
  endtask

  task automatic check(input string name, input real value, input real low, input real high);
    if (!(value >= low && value <= high))
      $fatal(1, "model: %s = %g in %s is outside %g to %g", name, value, path, low, high);
  endtask

  task automatic read_figures();
    int    file, count, k, index;
    string name, unknown;
    real   value;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    for (k = 0; k < FIGURES; k++) seen[k] = 1'b0;
    corr_points = 0;
    unknown     = "";
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        count = $fgets(name, file);
      end else if (name == "corr_points") begin
        mark(0, name);
        count = $fscanf(file, "%d", corr_points);
        if (count != 1 || corr_points < 2 || corr_points > TABLE_POINTS)
          $fatal(1, "model: bad corr_points in %s", path);
      end else if (name == "corr_v" || name == "corr_i" || name == "corr_rep") begin
        if (corr_points == 0)
          $fatal(1, "model: %s before corr_points in %s", name, path);
        mark((name == "corr_v") ? 1 : (name == "corr_i") ? 2 : 3, name);
        for (k = 0; k < corr_points; k++) begin
          if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "model: short %s table in %s", name, path);
          if (name == "corr_v")      corr_v[k]   = value;
          else if (name == "corr_i") corr_i[k]   = value;
          else                       corr_rep[k] = value;
        end
      end else begin
        if ($fscanf(file, "%f", value) != 1)
          $fatal(1, "model: no value for %s in %s", name, path);
        // Icarus compares strings in if, not in case
        index = -1;
        for (k = 0; k < 6; k++) begin
          if (name == $sformatf("i_bit%0d", k)) begin index = 4 + k;  i_bit[k] = value; end
          if (name == $sformatf("r_bit%0d", k)) begin index = 10 + k; r_bit[k] = value; end
        end
        if      (name == "i_fix"  ) begin index = 16; i_fix   = value; end
        else if (name == "rep_fix") begin index = 17; rep_fix = value; end
        else if (name == "c1"     ) begin index = 18; c1      = value; end
        else if (name == "c2"     ) begin index = 19; c2      = value; end
        else if (name == "v_reset") begin index = 20; v_reset = value; end
        else if (name == "a"      ) begin index = 21; a       = value; end
        else if (name == "e"      ) begin index = 22; e       = value; end
        else if (name == "rho"    ) begin index = 23; rho     = value; end
        else if (name == "a0"     ) begin index = 24; a0      = value; end
        else if (name == "vos"    ) begin index = 25; vos     = value; end
        else if (name == "droop"  ) begin index = 26; droop   = value; end
        else if (name == "e_slope") begin index = 27; e_slope = value; end
        else if (name == "e_level") begin index = 28; e_level = value; end
        if (index < 0) begin
          if (unknown == "") unknown = name;
        end else
          mark(index, name);
      end
    end
    $fclose(file);
    for (k = 0; k < 29; k++)
      if (!seen[k])
        $fatal(1, "model: %s lacks figures (number %0d first)", path, k);
    if (unknown != "")
      $fatal(1, "model: unknown figure %s in %s", unknown, path);

    // plausible ranges, which catch a lost prefix or a swapped line
    for (k = 0; k < 6; k++) begin
      check($sformatf("i_bit%0d", k), i_bit[k], 0.2e-6 * (1 << k), 5e-6 * (1 << k));
      check($sformatf("r_bit%0d", k), r_bit[k], 100.0, 2000.0);
    end
    check("i_fix", i_fix, 0.5e-6, 20e-6);
    check("rep_fix", rep_fix, 0.0, 100e-9);
    check("c1", c1, 5e-12, 100e-12);
    check("c2", c2, 5e-12, 100e-12);
    check("v_reset", v_reset, 0.0, 3.6);
    check("|a|", (a < 0.0) ? -a : a, 0.5, 100.0);
    check("e", e, -0.5, 0.5);
    check("rho", rho, 0.5, 1.5);
    check("a0", a0, 10.0, 1e9);
    check("vos", vos, -0.1, 0.1);
    check("droop", droop, -1e3, 1e3);
    check("e_slope", e_slope, -1.0, 1.0);
    check("e_level", e_level, 0.0, 3.6);
    for (k = 0; k < corr_points; k++) begin
      check("corr_v", corr_v[k], -3.6, 3.6);
      check("corr_i", corr_i[k], -1e-6, 20e-6);
      check("corr_rep", corr_rep[k], -1e-9, 100e-9);
    end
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
  real m_sampled;     // (V1 + V2) / 2 when Cs sampled
  real i_sink;        // sink current, A
  real i_tissue;      // current into the tissue at EB, A
  real i_replica;     // replica current, A
  real t_last;        // time of the last update, s
  logic into_c1;      // replica steered to C1 since the last update
  logic into_c2;
  logic in_loop;      // Cf in the amplifier's loop since the last update

  logic sample_was, step_was, swap_was;

  initial begin
    read_figures();
    v         = 0.0;
    v1        = v_reset;
    v2        = v_reset;
    d_sampled = 0.0;
    m_sampled = 0.0;
    q_eb      = 0.0;
    v_cw      = 0.0;
    i_sink    = 0.0;
    i_tissue  = 0.0;
    i_replica = 0.0;
    t_last    = 0.0;
    into_c1   = 1'b0;
    into_c2   = 1'b0;
    in_loop   = 1'b0;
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
      if (in_loop) v  = held(v + droop * dt);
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
    if (SC_SAMPLE && !sample_was) begin
      d_sampled = v1 - v2;
      m_sampled = 0.5 * (v1 + v2);
    end
    // the switches' charge moves with the level they sample
    if (SC_STEP && !step_was) begin
      v         = held(v + a * d_sampled + e + e_slope * (m_sampled - e_level));
      d_sampled = 0.0;
    end
    if (CF_SWAP != swap_was) v = held(-rho * v);

    // Cf shorted: the amplifier is a follower of VMID
    if (HOLD_CLR) v = held(vos * a0 / (1.0 + a0));

    sample_was = SC_SAMPLE;
    step_was   = SC_STEP;
    swap_was   = CF_SWAP;

    // sink, bridge and replica
    i_dac_now  = 0.0;
    i_copy_now = 0.0;
    for (int k = 0; k < 6; k++)
      if (DAC_ON[k]) begin
        i_dac_now  = i_dac_now + i_bit[k];
        i_copy_now = i_copy_now + i_bit[k] / r_bit[k];
      end
    i_corr_now = CORR_FIX ? i_fix   : (CORR_VAR ? lookup(v, 1'b0) : 0.0);
    i_copy_now = i_copy_now + (CORR_FIX ? rep_fix : (CORR_VAR ? lookup(v, 1'b1) : 0.0));
    i_sink     = i_dac_now + i_corr_now;
    if (HI_B && LO_A)      i_tissue = i_sink;
    else if (HI_A && LO_B) i_tissue = -i_sink;
    else                   i_tissue = 0.0;
    i_replica  = i_copy_now;
    into_c1    = REP_1;
    into_c2    = REP_2;
    in_loop    = !HOLD_CLR && !CF_FLOAT;
  end

  assign v_ctrl = v;

endmodule
