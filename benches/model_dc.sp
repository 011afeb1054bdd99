* model_dc: sink, replica, correction, integrators and amplifier of the channel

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
* Supplies and reference
* ----------------------------------------------------------------------------
* The run starts from zero with the supplies, the reference and every control
* that is high ramped in tramp, so no operating point is solved. At the slow
* corner the kit's junctions alone leave the operating point without a
* solution, and ngspice falls back to a transient one. The electrode
* terminals follow in a second tramp, once VDDH is up. A terminal at 2 V from
* the start, or ramped with VDDH, stopped the solver near 3 us in the bridge's
* isolation diode on some mismatch seeds. Each state below is a stretch of the
* same transient, read at its end.
.param tramp = 10u
VSS    VSS  0  0
VDDH   VDDH 0  PWL(0 0 {tramp} {vdd})
IREF   VDDH IREF  PWL(0 0 {tramp} 2u)
RIREF  VDDH IREF  100meg

* ----------------------------------------------------------------------------
* Electrode terminals and probes
* ----------------------------------------------------------------------------
* EA takes the sink current through the closed low side at about the level
* that full scale leaves it in the channel. The integrator probes hold C1 and
* C2 at VRST and take the replica current; they rise by 50 mV in 40 to 60 us,
* which gives the capacitance on each with the steering open. The
* summing-node probe feeds VCTRL back to the amplifier's input less VSET, so
* the amplifier itself drives VCTRL to VMID + vos + VSET. VSET runs up to
* 1.2 V from 80 us and then down to -1.2 V in steps of 0.1 V held 5 us each,
* from 1.2 V at 140 us to -1.2 V at 260 us.
VEA    EA    0  PWL(0 0 {tramp} 0 {2*tramp} 2.0)
VEB    EB    0  PWL(0 0 {tramp} 0 {2*tramp} 2.0)
BP1    p1    0  V = v(vrst)
BP2    p2    0  V = v(vrst)
VP1    v1    p1  PWL(0 0 40u 0 60u 50m)
VP2    v2    p2  PWL(0 0 40u 0 60u 50m)
VSET   vset  0  PWL(0 0 80u 0 81u 0.1 85u 0.1 86u 0.2 90u 0.2 91u 0.3 95u 0.3 96u 0.4 100u 0.4
+ 101u 0.5 105u 0.5 106u 0.6 110u 0.6 111u 0.7 115u 0.7 116u 0.8 120u 0.8 121u 0.9 125u 0.9 126u
+ 1 130u 1 131u 1.1 135u 1.1 136u 1.2 140u 1.2 141u 1.1 145u 1.1 146u 1 150u 1 151u 0.9 155u 0.9
+ 156u 0.8 160u 0.8 161u 0.7 165u 0.7 166u 0.6 170u 0.6 171u 0.5 175u 0.5 176u 0.4 180u 0.4 181u
+ 0.3 185u 0.3 186u 0.2 190u 0.2 191u 0.1 195u 0.1 196u -0 200u -0 201u -0.1 205u -0.1 206u -0.2
+ 210u -0.2 211u -0.3 215u -0.3 216u -0.4 220u -0.4 221u -0.5 225u -0.5 226u -0.6 230u -0.6 231u
+ -0.7 235u -0.7 236u -0.8 240u -0.8 241u -0.9 245u -0.9 246u -1 250u -1 251u -1.1 255u -1.1
+ 256u -1.2 260u -1.2)
BSUM   sum   0  V = v(vctrl) - v(vset)

* ----------------------------------------------------------------------------
* Controls, VDDH level through 1 kOhm
* ----------------------------------------------------------------------------
* The block controls are driven where the channel's level shifters drive
* them, so HA_N and HB_N are high while the high sides are open. Code 63 is
* on from the start with the steering open. CORR_VAR and REP_2 are on from
* 70 us for the VSET sweep. From tstates each state below is held for
* tstate.
*
* State  Code  Controls
*   0     63   REP_1
*   1     63   CORR_FIX, REP_1
*   2-7   31, 15, 7, 3, 1, 0 with REP_1, one bit off at a time
*   8-9    2, 10 with REP_1
*  10     63   REP_2
.param tstates = 270u
.param tstate  = 20u
.param tedge   = 20n

VON0   t_on0    0  PWL(0 0 {tramp} {vdd} {tstates+7*tstate} {vdd} {tstates+7*tstate+tedge} 0 {tstates+10*tstate} 0 {tstates+10*tstate+tedge} {vdd})
VON1   t_on1    0  PWL(0 0 {tramp} {vdd} {tstates+6*tstate} {vdd} {tstates+6*tstate+tedge} 0 {tstates+8*tstate} 0 {tstates+8*tstate+tedge} {vdd})
VON2   t_on2    0  PWL(0 0 {tramp} {vdd} {tstates+5*tstate} {vdd} {tstates+5*tstate+tedge} 0 {tstates+10*tstate} 0 {tstates+10*tstate+tedge} {vdd})
VON3   t_on3    0  PWL(0 0 {tramp} {vdd} {tstates+4*tstate} {vdd} {tstates+4*tstate+tedge} 0 {tstates+9*tstate} 0 {tstates+9*tstate+tedge} {vdd})
VON4   t_on4    0  PWL(0 0 {tramp} {vdd} {tstates+3*tstate} {vdd} {tstates+3*tstate+tedge} 0 {tstates+10*tstate} 0 {tstates+10*tstate+tedge} {vdd})
VON5   t_on5    0  PWL(0 0 {tramp} {vdd} {tstates+2*tstate} {vdd} {tstates+2*tstate+tedge} 0 {tstates+10*tstate} 0 {tstates+10*tstate+tedge} {vdd})
VFIX   t_fix    0  PWL(0 0 {tstates+1*tstate} 0 {tstates+1*tstate+tedge} {vdd} {tstates+2*tstate} {vdd} {tstates+2*tstate+tedge} 0)
VREP1  t_rep1   0  PWL(0 0 {tstates} 0 {tstates+tedge} {vdd} {tstates+10*tstate} {vdd} {tstates+10*tstate+tedge} 0)
VREP2  t_rep2   0  PWL(0 0 70u 0 {70e-6+tedge} {vdd} {tstates} {vdd} {tstates+tedge} 0
+                      {tstates+10*tstate} 0 {tstates+10*tstate+tedge} {vdd})
VVAR   t_var    0  PWL(0 0 70u 0 {70e-6+tedge} {vdd} {tstates} {vdd} {tstates+tedge} 0)
VLA    t_la     0  PWL(0 0 {tramp} {vdd})
VSTEP  t_step   0  PWL(0 0 {tramp} {vdd})
VHAN   t_ha_n   0  PWL(0 0 {tramp} {vdd})
VHBN   t_hb_n   0  PWL(0 0 {tramp} {vdd})
VLB    t_lb     0  0
VRST   t_rst    0  0
VSAMP  t_sample 0  0
VFLT   t_float  0  0
VSWAP  t_swap   0  0
VCLR   t_clr    0  0

* STEP is closed throughout, so the Cs plates sit at VMID and on the summing
* node and never float.
RON0   t_on0    on0     1k
RON1   t_on1    on1     1k
RON2   t_on2    on2     1k
RON3   t_on3    on3     1k
RON4   t_on4    on4     1k
RON5   t_on5    on5     1k
RFIX   t_fix    fix     1k
RVAR   t_var    var     1k
RREP1  t_rep1   rep1    1k
RREP2  t_rep2   rep2    1k
RLA    t_la     la      1k
RSTEP  t_step   step    1k
RHAN   t_ha_n   ha_n    1k
RHBN   t_hb_n   hb_n    1k
RLB    t_lb     lb      1k
RRST   t_rst    rst     1k
RSAMP  t_sample sample  1k
RFLT   t_float  float   1k
RSWAP  t_swap   swap    1k
RCLR   t_clr    clr     1k

.options method=gear reltol=1e-4 gmin=1e-15
.csparam tstop = {tstates + 11*tstate}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vmid) v(vrst) v(vctrl) v(sum) i(VEA) i(VP1) i(VP2)
tran 0.1u $&tstop 0 2u uic
wrdata model_dc.txt v(vmid) v(vrst) v(vctrl) v(sum) i(VEA) i(VP1) i(VP2)
echo botquil_run_complete
.endc
.end
