* ============================================================================
* botquil_seq_drive.spice  Co-simulated sequencer with stdcell output buffers
* ============================================================================
.subckt botquil_seq_drive VDDL VSS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STIM_EN LOOP_EN LEAD
+ DAC_ON0 DAC_ON1 DAC_ON2 DAC_ON3 DAC_ON4 DAC_ON5 CORR_FIX CORR_VAR HI_A HI_B
+ LO_A LO_B REP_1 REP_2 INT_RST SC_SAMPLE SC_STEP CF_FLOAT CF_SWAP HOLD_CLR

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
* A single threshold at vddl/2 is used, because an edge that passes through
* the unknown state reaches Icarus as two rising edges (0 to x, x to 1).
.model botquil_seq_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* CLK is an event node, driven by the bench's digital clock source. It reaches
* no analog block, and the 800 edges of an analog clock took more than half
* of the whole channel's time steps without moving an analog node.
* 10 fF on every other input gives the node a state, so a time step that jumps
* over an input edge fails the truncation-error test and is cut. Without it
* ngspice can drop a PULSE corner and see the edge up to a tenth of tmax late.
CIN_RST_N    RST_N    VSS  10f
CIN_CODE0    CODE0    VSS  10f
CIN_CODE1    CODE1    VSS  10f
CIN_CODE2    CODE2    VSS  10f
CIN_CODE3    CODE3    VSS  10f
CIN_CODE4    CODE4    VSS  10f
CIN_CODE5    CODE5    VSS  10f
CIN_STIM_EN  STIM_EN  VSS  10f
CIN_LOOP_EN  LOOP_EN  VSS  10f
CIN_LEAD     LEAD     VSS  10f

AIN_RST_N    [%vd(RST_N VSS)]    [rst_n_bit]    botquil_seq_in
AIN_CODE0    [%vd(CODE0 VSS)]    [code0_bit]    botquil_seq_in
AIN_CODE1    [%vd(CODE1 VSS)]    [code1_bit]    botquil_seq_in
AIN_CODE2    [%vd(CODE2 VSS)]    [code2_bit]    botquil_seq_in
AIN_CODE3    [%vd(CODE3 VSS)]    [code3_bit]    botquil_seq_in
AIN_CODE4    [%vd(CODE4 VSS)]    [code4_bit]    botquil_seq_in
AIN_CODE5    [%vd(CODE5 VSS)]    [code5_bit]    botquil_seq_in
AIN_STIM_EN  [%vd(STIM_EN VSS)]  [stim_en_bit]  botquil_seq_in
AIN_LOOP_EN  [%vd(LOOP_EN VSS)]  [loop_en_bit]  botquil_seq_in
AIN_LEAD     [%vd(LEAD VSS)]     [lead_bit]     botquil_seq_in

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* signoff replaces $ROOT with the project root in the deck and its includes,
* and links the file into the run folder. A run by hand needs a copy of this
* file with $ROOT replaced (sed), and the Icarus build from rtl/Makefile.cosim.
.model botquil_seq_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/botquil_seq.vvp"]

ASEQ [CLK rst_n_bit code0_bit code1_bit code2_bit
+ code3_bit code4_bit code5_bit stim_en_bit loop_en_bit lead_bit]
+ [dac_on0_bit dac_on1_bit dac_on2_bit dac_on3_bit dac_on4_bit dac_on5_bit corr_fix_bit
+ corr_var_bit hi_a_bit hi_b_bit lo_a_bit lo_b_bit rep_1_bit rep_2_bit
+ int_rst_bit sc_sample_bit sc_step_bit cf_float_bit cf_swap_bit hold_clr_bit]
+ botquil_seq_cosim

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------
* An unknown output is driven to half of VDDL, so that it shows on the
* analog side instead of passing as a clean low.
.model botquil_seq_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=1n t_fall=1n

AOUT_DAC_ON0    [dac_on0_bit]    [dac_on0_bridge]    botquil_seq_out
AOUT_DAC_ON1    [dac_on1_bit]    [dac_on1_bridge]    botquil_seq_out
AOUT_DAC_ON2    [dac_on2_bit]    [dac_on2_bridge]    botquil_seq_out
AOUT_DAC_ON3    [dac_on3_bit]    [dac_on3_bridge]    botquil_seq_out
AOUT_DAC_ON4    [dac_on4_bit]    [dac_on4_bridge]    botquil_seq_out
AOUT_DAC_ON5    [dac_on5_bit]    [dac_on5_bridge]    botquil_seq_out
AOUT_CORR_FIX   [corr_fix_bit]   [corr_fix_bridge]   botquil_seq_out
AOUT_CORR_VAR   [corr_var_bit]   [corr_var_bridge]   botquil_seq_out
AOUT_HI_A       [hi_a_bit]       [hi_a_bridge]       botquil_seq_out
AOUT_HI_B       [hi_b_bit]       [hi_b_bridge]       botquil_seq_out
AOUT_LO_A       [lo_a_bit]       [lo_a_bridge]       botquil_seq_out
AOUT_LO_B       [lo_b_bit]       [lo_b_bridge]       botquil_seq_out
AOUT_REP_1      [rep_1_bit]      [rep_1_bridge]      botquil_seq_out
AOUT_REP_2      [rep_2_bit]      [rep_2_bridge]      botquil_seq_out
AOUT_INT_RST    [int_rst_bit]    [int_rst_bridge]    botquil_seq_out
AOUT_SC_SAMPLE  [sc_sample_bit]  [sc_sample_bridge]  botquil_seq_out
AOUT_SC_STEP    [sc_step_bit]    [sc_step_bridge]    botquil_seq_out
AOUT_CF_FLOAT   [cf_float_bit]   [cf_float_bridge]   botquil_seq_out
AOUT_CF_SWAP    [cf_swap_bit]    [cf_swap_bridge]    botquil_seq_out
AOUT_HOLD_CLR   [hold_clr_bit]   [hold_clr_bridge]   botquil_seq_out

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
XBUF_DAC_ON0    DAC_ON0    dac_on0_bridge    VDDL VSS sg13g2_buf_1
XBUF_DAC_ON1    DAC_ON1    dac_on1_bridge    VDDL VSS sg13g2_buf_1
XBUF_DAC_ON2    DAC_ON2    dac_on2_bridge    VDDL VSS sg13g2_buf_1
XBUF_DAC_ON3    DAC_ON3    dac_on3_bridge    VDDL VSS sg13g2_buf_1
XBUF_DAC_ON4    DAC_ON4    dac_on4_bridge    VDDL VSS sg13g2_buf_1
XBUF_DAC_ON5    DAC_ON5    dac_on5_bridge    VDDL VSS sg13g2_buf_1
XBUF_CORR_FIX   CORR_FIX   corr_fix_bridge   VDDL VSS sg13g2_buf_1
XBUF_CORR_VAR   CORR_VAR   corr_var_bridge   VDDL VSS sg13g2_buf_1
XBUF_HI_A       HI_A       hi_a_bridge       VDDL VSS sg13g2_buf_1
XBUF_HI_B       HI_B       hi_b_bridge       VDDL VSS sg13g2_buf_1
XBUF_LO_A       LO_A       lo_a_bridge       VDDL VSS sg13g2_buf_1
XBUF_LO_B       LO_B       lo_b_bridge       VDDL VSS sg13g2_buf_1
XBUF_REP_1      REP_1      rep_1_bridge      VDDL VSS sg13g2_buf_1
XBUF_REP_2      REP_2      rep_2_bridge      VDDL VSS sg13g2_buf_1
XBUF_INT_RST    INT_RST    int_rst_bridge    VDDL VSS sg13g2_buf_1
XBUF_SC_SAMPLE  SC_SAMPLE  sc_sample_bridge  VDDL VSS sg13g2_buf_1
XBUF_SC_STEP    SC_STEP    sc_step_bridge    VDDL VSS sg13g2_buf_1
XBUF_CF_FLOAT   CF_FLOAT   cf_float_bridge   VDDL VSS sg13g2_buf_1
XBUF_CF_SWAP    CF_SWAP    cf_swap_bridge    VDDL VSS sg13g2_buf_1
XBUF_HOLD_CLR   HOLD_CLR   hold_clr_bridge   VDDL VSS sg13g2_buf_1

.ends botquil_seq_drive
