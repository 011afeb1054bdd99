* ============================================================================
* botquil.spice  Charge-balanced stimulator channel, top level
* ============================================================================
.subckt botquil VDDH VDDL VSS IREF EA EB
+ DAC_ON0 DAC_ON1 DAC_ON2 DAC_ON3 DAC_ON4 DAC_ON5 CORR_FIX CORR_VAR HI_A HI_B
+ LO_A LO_B REP_1 REP_2 INT_RST SC_SAMPLE SC_STEP CF_FLOAT CF_SWAP HOLD_CLR

* ----------------------------------------------------------------------------
* Bias and sink
* ----------------------------------------------------------------------------
* The array's reference unit has its drain on VB, so it is the diode of the
* 2 uA reference.
XBIAS   VDDH VSS IREF vb vcas vmid vrst ibamp ibcor botquil_bias
XARRAY  VSS vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS    VDDH VSS b0 b1 b2 b3 b4 b5 sink vcas on0 on1 on2 on3 on4 on5 botquil_dac_cas
XCSINK  VDDH VSS sink vctrl vmid ibcor vcas fix var botquil_csink

* ----------------------------------------------------------------------------
* Output bridge
* ----------------------------------------------------------------------------
XBRIDGE VDDH VSS EA EB sink ha_n hb_n la lb botquil_bridge

* ----------------------------------------------------------------------------
* Measurement path
* ----------------------------------------------------------------------------
XREP    VDDH VSS repout vb vcas vctrl vmid ibcor on0 on1 on2 on3 on4 on5 fix var botquil_replica
XINTEG  VDDH VSS repout v1 v2 vrst rep1 rep2 rst botquil_integ
XAMP    VDDH VSS vmid sum vctrl ibamp botquil_erramp
XSCINT  VDDH VSS v1 v2 vmid sum vctrl sample step float swap clr botquil_scint

* ----------------------------------------------------------------------------
* Wire loads between the blocks
* ----------------------------------------------------------------------------
* VB has none here, because the drawn array is simulated with its extracted
* wiring.
XCW1    vctrl VSS cparasitic C=60f
XCW2    sink  VSS cparasitic C=80f
XCW3    vmid  VSS cparasitic C=60f
XCW5    vcas  VSS cparasitic C=60f

* ----------------------------------------------------------------------------
* Level shifters, 1.2 V controls to VDDH
* ----------------------------------------------------------------------------
XLS_DAC_ON0    VDDL VDDH VSS DAC_ON0    off on0     on0_n    botquil_lshift
XLS_DAC_ON1    VDDL VDDH VSS DAC_ON1    off on1     on1_n    botquil_lshift
XLS_DAC_ON2    VDDL VDDH VSS DAC_ON2    off on2     on2_n    botquil_lshift
XLS_DAC_ON3    VDDL VDDH VSS DAC_ON3    off on3     on3_n    botquil_lshift
XLS_DAC_ON4    VDDL VDDH VSS DAC_ON4    off on4     on4_n    botquil_lshift
XLS_DAC_ON5    VDDL VDDH VSS DAC_ON5    off on5     on5_n    botquil_lshift
XLS_CORR_FIX   VDDL VDDH VSS CORR_FIX   off fix     fix_n    botquil_lshift
XLS_CORR_VAR   VDDL VDDH VSS CORR_VAR   off var     var_n    botquil_lshift
XLS_HI_A       VDDL VDDH VSS HI_A       off ha_p    ha_n     botquil_lshift
XLS_HI_B       VDDL VDDH VSS HI_B       off hb_p    hb_n     botquil_lshift
XLS_LO_A       VDDL VDDH VSS LO_A       off la      la_n     botquil_lshift
XLS_LO_B       VDDL VDDH VSS LO_B       off lb      lb_n     botquil_lshift
XLS_REP_1      VDDL VDDH VSS REP_1      off rep1    rep1_n   botquil_lshift
XLS_REP_2      VDDL VDDH VSS REP_2      off rep2    rep2_n   botquil_lshift
XLS_INT_RST    VDDL VDDH VSS INT_RST    off rst     rst_n    botquil_lshift
XLS_SC_SAMPLE  VDDL VDDH VSS SC_SAMPLE  off sample  sample_n botquil_lshift
XLS_SC_STEP    VDDL VDDH VSS SC_STEP    off step    step_n   botquil_lshift
XLS_CF_FLOAT   VDDL VDDH VSS CF_FLOAT   off float   float_n  botquil_lshift
XLS_CF_SWAP    VDDL VDDH VSS CF_SWAP    off swap    swap_n   botquil_lshift
XLS_HOLD_CLR   VDDL VDDH VSS HOLD_CLR   off clr     clr_n    botquil_lshift
XSENSE         VDDH VDDL VSS off        botquil_vddl_sense

.ends botquil
