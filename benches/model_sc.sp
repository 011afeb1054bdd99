* model_sc: step gain, constant error, state gain and droop of the channel's SC integrator

* ----------------------------------------------------------------------------
* Channel blocks
* ----------------------------------------------------------------------------
* The analog blocks of botquil, copied line for line and placed first. The
* channel holds them first too, ahead of its level shifters, so a mismatch
* seed draws the same devices here as in the whole-channel decks.
XBIAS   VDDH VSS IREF vb vcas vmid vrst ibamp ibcor botquil_bias
XARRAY  VSS vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS    VDDH VSS b0 b1 b2 b3 b4 b5 sink vcas on0 on1 on2 on3 on4 on5 botquil_dac_cas
XCSINK  VDDH VSS sink vctrl vmid ibcor vcas fix var botquil_csink
XBRIDGE VDDH VSS EA EB sink ha_n hb_n la lb botquil_bridge
XREP    VDDH VSS repout vb vcas vctrl vmid ibcor on0 on1 on2 on3 on4 on5 fix var botquil_replica
XINTEG  VDDH VSS repout v1 v2 vrst rep1 rep2 rst botquil_integ
XAMP    VDDH VSS vmid sum vctrl ibamp botquil_erramp
XSCINT  VDDH VSS v1 v2 vmid sum vctrl sample step float swap clr botquil_scint
XCW1    vctrl VSS cparasitic C=60f
XCW2    sink  VSS cparasitic C=80f
XCW3    vmid  VSS cparasitic C=60f
XCW5    vcas  VSS cparasitic C=60f

* ----------------------------------------------------------------------------
* Supplies, reference and electrode terminals
* ----------------------------------------------------------------------------
* The run starts from zero with the supplies, the reference and every control
* that is high ramped in tramp, so no operating point is solved. At the slow
* corner the kit's junctions alone leave the operating point without a
* solution, and ngspice falls back to a transient one. The electrode
* terminals follow in a second tramp, once VDDH is up. A terminal at 2 V from
* the start, or ramped with VDDH, stopped the solver near 3 us in the bridge's
* isolation diode on some mismatch seeds.
.param tramp = 10u
VSS    VSS  0  0
VDDH   VDDH 0  PWL(0 0 {tramp} {vdd})
IREF   VDDH IREF  PWL(0 0 {tramp} 2u)
RIREF  VDDH IREF  100meg
VEA    EA    0  PWL(0 0 {tramp} 0 {2*tramp} 2.0)
VEB    EB    0  PWL(0 0 {tramp} 0 {2*tramp} 2.0)

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The first period runs the sequencer's own cycles 0 to 33 at its default
* timing: the replica at code 63 and CORR_FIX charges C1 in cycles 2 to 11
* and C2 in cycles 15 to 24 less tshift, which leaves V1 - V2 near 40 mV at
* the channel's own level. A short period follows without reset, so its
* sample takes a smaller V1 - V2 after the charge sharing of the one before.
* It places SAMPLE, STEP, FLOAT and SWAP as the first period does, from its
* cycle 1. After it the state is held for thold, which gives the droop.
*
* The switches' charge moves with the level that Cs samples, and at code 10
* the integrators end near 0.8 V instead of 2.2 V. So a low period follows
* the hold: the integrators are reset and charged for twlow alone, C2 for
* tshlow less, and the sample, step, float and swap come from its cycle 6,
* then one short period. Every state is read half a cycle before its sample,
* so two steps at each level give the four figures a, rho and e at two
* levels.
.param tc     = 20u
.param tfirst = {34*tc}
.param tshort = {9*tc}
.param tedge  = 20n
.param tshift = 4.6u
.param thold  = 300u
.param tlow   = {tfirst + tshort + thold}
.param twlow  = 25u
.param tshlow = 2u

* ----------------------------------------------------------------------------
* Controls, VDDH level through 1 kOhm
* ----------------------------------------------------------------------------
* The block controls are driven where the channel's level shifters drive
* them, so HA_N and HB_N are high while the high sides are open. Code 63,
* CORR_FIX and LO_A are static. STEP is also closed in cycles 0 and 1 of the
* first period, under HOLD_CLR, so that Cs starts discharged at VMID as after
* every step. The channel's own shifters give the switches other edges, and
* with them the constant error e was about 12 mV more negative at typical,
* but that deck stopped on two of nine seeds and cost twice the time.
VON     t_on      0  PWL(0 0 {tramp} {vdd})
VFIX    t_fix     0  PWL(0 0 {tramp} {vdd})
VLA     t_la      0  PWL(0 0 {tramp} {vdd})
VHAN    t_ha_n    0  PWL(0 0 {tramp} {vdd})
VHBN    t_hb_n    0  PWL(0 0 {tramp} {vdd})
VVAR    t_var     0  0
VLB     t_lb      0  0
VRST    t_rst     0  PWL(0 0 {tramp} {vdd} {1*tc} {vdd} {1*tc+tedge} 0
+ {tlow} 0 {tlow+tedge} {vdd} {tlow+1*tc} {vdd} {tlow+1*tc+tedge} 0)
VCLR    t_clr     0  PWL(0 0 {tramp} {vdd} {20*tc} {vdd} {20*tc+tedge} 0)
VREP1   t_rep1    0  PWL(0 0 {2*tc} 0 {2*tc+tedge} {vdd} {12*tc} {vdd} {12*tc+tedge} 0
+ {tlow+2*tc} 0 {tlow+2*tc+tedge} {vdd} {tlow+2*tc+twlow} {vdd} {tlow+2*tc+twlow+tedge} 0)
VREP2   t_rep2    0  PWL(0 0 {15*tc} 0 {15*tc+tedge} {vdd} {25*tc-tshift} {vdd} {25*tc-tshift+tedge} 0
+ {tlow+4*tc} 0 {tlow+4*tc+tedge} {vdd} {tlow+4*tc+twlow-tshlow} {vdd} {tlow+4*tc+twlow-tshlow+tedge} 0)
VSAMP   t_sample  0  PWL(0 0 {26*tc} 0 {26*tc+tedge} {vdd} {27*tc} {vdd} {27*tc+tedge} 0
+ {tfirst+1*tc} 0 {tfirst+1*tc+tedge} {vdd} {tfirst+2*tc} {vdd} {tfirst+2*tc+tedge} 0
+ {tlow+6*tc} 0 {tlow+6*tc+tedge} {vdd} {tlow+7*tc} {vdd} {tlow+7*tc+tedge} 0
+ {tlow+15*tc} 0 {tlow+15*tc+tedge} {vdd} {tlow+16*tc} {vdd} {tlow+16*tc+tedge} 0)
VSTEP   t_step    0  PWL(0 0 {tramp} {vdd} {2*tc} {vdd} {2*tc+tedge} 0
+ {28*tc} 0 {28*tc+tedge} {vdd} {29*tc} {vdd} {29*tc+tedge} 0
+ {tfirst+3*tc} 0 {tfirst+3*tc+tedge} {vdd} {tfirst+4*tc} {vdd} {tfirst+4*tc+tedge} 0
+ {tlow+8*tc} 0 {tlow+8*tc+tedge} {vdd} {tlow+9*tc} {vdd} {tlow+9*tc+tedge} 0
+ {tlow+17*tc} 0 {tlow+17*tc+tedge} {vdd} {tlow+18*tc} {vdd} {tlow+18*tc+tedge} 0)
VFLT    t_float   0  PWL(0 0 {30*tc} 0 {30*tc+tedge} {vdd} {33*tc} {vdd} {33*tc+tedge} 0
+ {tfirst+5*tc} 0 {tfirst+5*tc+tedge} {vdd} {tfirst+8*tc} {vdd} {tfirst+8*tc+tedge} 0
+ {tlow+10*tc} 0 {tlow+10*tc+tedge} {vdd} {tlow+13*tc} {vdd} {tlow+13*tc+tedge} 0
+ {tlow+19*tc} 0 {tlow+19*tc+tedge} {vdd} {tlow+22*tc} {vdd} {tlow+22*tc+tedge} 0)
VSWAP   t_swap    0  PWL(0 0 {31*tc} 0 {31*tc+tedge} {vdd}
+ {tfirst+6*tc} {vdd} {tfirst+6*tc+tedge} 0
+ {tlow+11*tc} 0 {tlow+11*tc+tedge} {vdd} {tlow+20*tc} {vdd} {tlow+20*tc+tedge} 0)

RON0   t_on      on0      1k
RON1   t_on      on1      1k
RON2   t_on      on2      1k
RON3   t_on      on3      1k
RON4   t_on      on4      1k
RON5   t_on      on5      1k
RFIX   t_fix     fix      1k
RVAR   t_var     var      1k
RHAN   t_ha_n    ha_n     1k
RHBN   t_hb_n    hb_n     1k
RLA    t_la      la       1k
RLB    t_lb      lb       1k
RREP1  t_rep1    rep1     1k
RREP2  t_rep2    rep2     1k
RRST   t_rst     rst      1k
RSAMP  t_sample  sample   1k
RSTEP  t_step    step     1k
RFLT   t_float   float    1k
RSWAP  t_swap    swap     1k
RCLR   t_clr     clr      1k

* A reltol of 1e-4 stopped on one mismatch seed with a time step too small at
* the fall of STEP after cycle 28, in the bridge's isolation diode, and
* 5e-5 on another as FLOAT rose, so the truncation error is held tighter too.
.options method=gear reltol=5e-5 trtol=1 gmin=1e-15
.csparam tstop = {tlow + 30*tc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(vmid) v(v1) v(v2)
tran 0.1u $&tstop 0 2u uic
wrdata model_sc.txt v(vctrl) v(vmid) v(v1) v(v2)
echo botquil_run_complete
.endc
.end
