* model_sc: step gain, constant error, state gain and droop of the channel's SC integrator
.include $ROOT/spice/botquil.spice

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
* The channel is the first device, so a mismatch seed gives it the same draw
* here as in every other deck that places it first.
XDUT   vddh vddl 0 iref ea eb on0 on1 on2 on3 on4 on5 fix var hi_a hi_b
+      lo_a lo_b rep_1 rep_2 int_rst sample step float swap clr botquil

* ----------------------------------------------------------------------------
* Supplies, reference and electrode terminals
* ----------------------------------------------------------------------------
* The run starts from zero with the supplies and the reference ramped in
* tramp, so no operating point is solved. At the slow corner the kit's
* junctions alone leave the operating point without a solution, and ngspice
* falls back to a transient one.
.param tramp = 10u
VDDH   vddh 0  PWL(0 0 {tramp} {vdd})
VDDL   vddl 0  PWL(0 0 {tramp} {vddl})
IREF   vddh iref  PWL(0 0 {tramp} 2u)
RIREF  vddh iref  100meg
VEA    ea    0  2.0
VEB    eb    0  2.0

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The first period runs the channel's own cycles 0 to 31: the replica at
* code 63 and CORR_FIX charges C1 for 10 cycles and C2 for 10 cycles less
* tshift, which leaves V1 - V2 near 40 mV at the channel's own level. Three
* short periods follow without reset, so each sample takes a smaller V1 - V2
* after the charge sharing of the one before. Every state is read half a
* cycle before its sample. After the last, the state is held for thold, which
* gives the droop.
*
* Edges of the level shifters set the cost of this deck, so the short periods
* hold only SAMPLE, STEP, FLOAT and SWAP.
.param tc     = 20u
.param tfirst = {32*tc}
.param tshort = {8*tc}
.param tedge  = 20n
.param tshift = 4.6u
.param thold  = 300u

* ----------------------------------------------------------------------------
* Controls, 1.2 V through 1 kOhm
* ----------------------------------------------------------------------------
* Code 63, CORR_FIX and LO_A are static. STEP is also closed in cycles 0 and
* 1 of the first period, under HOLD_CLR, so that Cs starts discharged at VMID
* as after every step. INT_RST holds C1 and C2 at VRST for most of the first
* two cycles while the supplies come up.
VON    t_on      0  {vddl}
VFIX   t_fix     0  {vddl}
VLOA   t_lo_a    0  {vddl}
VVAR   t_var     0  0
VHIA   t_hi_a    0  0
VHIB   t_hi_b    0  0
VLOB   t_lo_b    0  0
VRST    t_int_rst 0  PWL(0 {vddl} {1.9*tc} {vddl} {1.9*tc+tedge} 0)
VCLR    t_clr     0  PWL(0 {vddl} {20*tc} {vddl} {20*tc+tedge} 0)
VREP1   t_rep_1   0  PWL(0 0 {2*tc} 0 {2*tc+tedge} {vddl} {12*tc} {vddl} {12*tc+tedge} 0)
VREP2   t_rep_2   0  PWL(0 0 {14*tc} 0 {14*tc+tedge} {vddl} {24*tc-tshift} {vddl}
+ {24*tc-tshift+tedge} 0)
VSAMP   t_sample  0  PWL(0 0 {25*tc} 0 {25*tc+tedge} {vddl} {26*tc} {vddl} {26*tc+tedge} 0
+ {tfirst+1*tc} 0 {tfirst+1*tc+tedge} {vddl} {tfirst+2*tc} {vddl} {tfirst+2*tc+tedge} 0
+ {tfirst+1*tshort+1*tc} 0 {tfirst+1*tshort+1*tc+tedge} {vddl} {tfirst+1*tshort+2*tc} {vddl}
+ {tfirst+1*tshort+2*tc+tedge} 0 {tfirst+2*tshort+1*tc} 0 {tfirst+2*tshort+1*tc+tedge} {vddl}
+ {tfirst+2*tshort+2*tc} {vddl} {tfirst+2*tshort+2*tc+tedge} 0)
VSTEP   t_step    0  PWL(0 {vddl} {2*tc} {vddl} {2*tc+tedge} 0 {27*tc} 0 {27*tc+tedge} {vddl}
+ {28*tc} {vddl} {28*tc+tedge} 0 {tfirst+3*tc} 0 {tfirst+3*tc+tedge} {vddl} {tfirst+4*tc} {vddl}
+ {tfirst+4*tc+tedge} 0 {tfirst+1*tshort+3*tc} 0 {tfirst+1*tshort+3*tc+tedge} {vddl}
+ {tfirst+1*tshort+4*tc} {vddl} {tfirst+1*tshort+4*tc+tedge} 0 {tfirst+2*tshort+3*tc} 0
+ {tfirst+2*tshort+3*tc+tedge} {vddl} {tfirst+2*tshort+4*tc} {vddl} {tfirst+2*tshort+4*tc+tedge} 0)
VFLT    t_float   0  PWL(0 0 {28*tc} 0 {28*tc+tedge} {vddl} {31*tc} {vddl} {31*tc+tedge} 0
+ {tfirst+4*tc} 0 {tfirst+4*tc+tedge} {vddl} {tfirst+7*tc} {vddl} {tfirst+7*tc+tedge} 0
+ {tfirst+1*tshort+4*tc} 0 {tfirst+1*tshort+4*tc+tedge} {vddl} {tfirst+1*tshort+7*tc} {vddl}
+ {tfirst+1*tshort+7*tc+tedge} 0 {tfirst+2*tshort+4*tc} 0 {tfirst+2*tshort+4*tc+tedge} {vddl}
+ {tfirst+2*tshort+7*tc} {vddl} {tfirst+2*tshort+7*tc+tedge} 0)
VSWAP   t_swap    0  PWL(0 0 {29*tc} 0 {29*tc+tedge} {vddl} {tfirst+5*tc} {vddl} {tfirst+5*tc+tedge}
+ 0 {tfirst+1*tshort+5*tc} 0 {tfirst+1*tshort+5*tc+tedge} {vddl} {tfirst+2*tshort+5*tc} {vddl}
+ {tfirst+2*tshort+5*tc+tedge} 0)

RON0   t_on      on0      1k
RON1   t_on      on1      1k
RON2   t_on      on2      1k
RON3   t_on      on3      1k
RON4   t_on      on4      1k
RON5   t_on      on5      1k
RFIX   t_fix     fix      1k
RVAR   t_var     var      1k
RHIA   t_hi_a    hi_a     1k
RHIB   t_hi_b    hi_b     1k
RLOA   t_lo_a    lo_a     1k
RLOB   t_lo_b    lo_b     1k
RREP1  t_rep_1   rep_1    1k
RREP2  t_rep_2   rep_2    1k
RRST   t_int_rst int_rst  1k
RSAMP  t_sample  sample   1k
RSTEP  t_step    step     1k
RFLT   t_float   float    1k
RSWAP  t_swap    swap     1k
RCLR   t_clr     clr      1k

* A reltol of 1e-3 stops at a level-shifter edge with a time step too small.
.options method=gear reltol=1e-4 gmin=1e-15
.csparam tstop = {tfirst + 3*tshort + 0.5*tc + thold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vctrl) v(xdut.vmid) v(xdut.v1) v(xdut.v2)
tran 0.1u $&tstop 0 2u uic
wrdata model_sc.txt v(xdut.vctrl) v(xdut.vmid) v(xdut.v1) v(xdut.v2)
echo botquil_run_complete
.endc
.end
