* supply_blocks: supply current of the channel by block, from a transient

* ----------------------------------------------------------------------------
* Supplies, one ammeter per block
* ----------------------------------------------------------------------------
* VDDH comes up first with VDDL at 0 V, so the shifters start forced off and
* every latch has a defined state.
VDDH    vddh        0            PWL(0 0  2u {vdd})
VDDL    vddl        0            PWL(0 0  20u 0  21u {vddl})
VMREF   vddh        vddh_ref     0
VMBIAS  vddh        vddh_bias    0
VMAMP   vddh        vddh_amp     0
VMCOR   vddh        vddh_cor     0
VMREP   vddh        vddh_rep     0
VMLS    vddh        vddh_ls      0
VMLSL   vddl        vddl_ls      0
VMSNS   vddh        vddh_sense   0
VMSNSL  vddl        vddl_sense   0

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------
* The bit drains sit at VSS, so the array carries only its reference unit.
IREF    vddh_ref    iref         PWL(0 0  2u 0  12u 2u)
XBIAS   vddh_bias 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias
XARRAY  0 vb vb 0 0 0 0 0 0 botquil_dac_array

* ----------------------------------------------------------------------------
* Amplifier as a follower of VMID, as in hold
* ----------------------------------------------------------------------------
XAMP    vddh_amp 0 vmid vctrl vctrl ibamp botquil_erramp

* ----------------------------------------------------------------------------
* Correction sink in FIX, its 4 uA drawn from the sink source
* ----------------------------------------------------------------------------
XCSINK  vddh_cor 0 sink vctrl vmid ibcor vcas fix 0 botquil_csink
VSINK   sink        0            2.0
VFIX    fix         0            PWL(0 0  2u {vdd})

* ----------------------------------------------------------------------------
* Replica, idle until a first phase at code 63 starts at 200 us
* ----------------------------------------------------------------------------
XREP    vddh_rep 0 repout vb vcas vctrl vmid ibcor phase phase phase phase phase phase
+       phase 0 botquil_replica
VREPOUT repout      0            1.3
VPHASE  phase       0            PWL(0 0  200u 0  200.1u {vdd})

* ----------------------------------------------------------------------------
* Level shifters and the supply sense
* ----------------------------------------------------------------------------
* Half of the inputs go high once VDDL is up, from a source of their own so
* that the shifters' VDDL ammeter sees their supply pins alone.
VHIGH   high        0            PWL(0 0  40u 0  40.1u {vddl})
XSENSE  vddh_sense vddl_sense 0 off botquil_vddl_sense
XLS1    vddl_ls vddh_ls 0 0     off ls1_p   ls1_n   botquil_lshift
XLS2    vddl_ls vddh_ls 0 0     off ls2_p   ls2_n   botquil_lshift
XLS3    vddl_ls vddh_ls 0 0     off ls3_p   ls3_n   botquil_lshift
XLS4    vddl_ls vddh_ls 0 0     off ls4_p   ls4_n   botquil_lshift
XLS5    vddl_ls vddh_ls 0 0     off ls5_p   ls5_n   botquil_lshift
XLS6    vddl_ls vddh_ls 0 0     off ls6_p   ls6_n   botquil_lshift
XLS7    vddl_ls vddh_ls 0 0     off ls7_p   ls7_n   botquil_lshift
XLS8    vddl_ls vddh_ls 0 0     off ls8_p   ls8_n   botquil_lshift
XLS9    vddl_ls vddh_ls 0 0     off ls9_p   ls9_n   botquil_lshift
XLS10   vddl_ls vddh_ls 0 0     off ls10_p  ls10_n  botquil_lshift
XLS11   vddl_ls vddh_ls 0 high  off ls11_p  ls11_n  botquil_lshift
XLS12   vddl_ls vddh_ls 0 high  off ls12_p  ls12_n  botquil_lshift
XLS13   vddl_ls vddh_ls 0 high  off ls13_p  ls13_n  botquil_lshift
XLS14   vddl_ls vddh_ls 0 high  off ls14_p  ls14_n  botquil_lshift
XLS15   vddl_ls vddh_ls 0 high  off ls15_p  ls15_n  botquil_lshift
XLS16   vddl_ls vddh_ls 0 high  off ls16_p  ls16_n  botquil_lshift
XLS17   vddl_ls vddh_ls 0 high  off ls17_p  ls17_n  botquil_lshift
XLS18   vddl_ls vddh_ls 0 high  off ls18_p  ls18_n  botquil_lshift
XLS19   vddl_ls vddh_ls 0 high  off ls19_p  ls19_n  botquil_lshift
XLS20   vddl_ls vddh_ls 0 high  off ls20_p  ls20_n  botquil_lshift

* Wire loads
XCW1    vctrl       0            cparasitic c=60f
XCW3    vmid        0            cparasitic c=60f
XCW5    vcas        0            cparasitic c=60f

.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit

save i(vmref) i(vmbias) i(vmamp) i(vmcor) i(vmrep) i(vmls) i(vmlsl) i(vmsns) i(vmsnsl)
+ i(vsink) v(off) v(vctrl) v(vmid) v(ls1_p) v(ls20_p)
tran 0.1u 400u 0 1u

* Means over the settled part of each state
meas tran ref_a       avg i(vmref)   from=300u to=400u
meas tran bias_a      avg i(vmbias)  from=300u to=400u
meas tran amp_a       avg i(vmamp)   from=300u to=400u
meas tran cor_a       avg i(vmcor)   from=300u to=400u
meas tran sink_a      avg i(vsink)   from=300u to=400u
meas tran rep_idle_a  avg i(vmrep)   from=100u to=190u
meas tran rep_phase_a avg i(vmrep)   from=300u to=400u
meas tran ls_a        avg i(vmls)    from=300u to=400u
meas tran lsl_a       avg i(vmlsl)   from=300u to=400u
meas tran sense_a     avg i(vmsns)   from=300u to=400u
meas tran sensel_a    avg i(vmsnsl)  from=300u to=400u
meas tran off_v       find v(off)    at=400u
meas tran low_out_v   find v(ls1_p)  at=400u
meas tran high_out_v  find v(ls20_p) at=400u

* The replica's phase state holds for 20 % of the period
let supply_iref_ua          = 1e6*ref_a
let supply_bias_ua          = 1e6*bias_a
let supply_erramp_ua        = 1e6*amp_a
let supply_csink_ua         = 1e6*cor_a
let csink_out_ua            = -1e6*sink_a
let supply_replica_idle_ua  = 1e6*rep_idle_a
let supply_replica_phase_ua = 1e6*rep_phase_a
let supply_replica_ua       = 0.8*supply_replica_idle_ua + 0.2*supply_replica_phase_ua
let supply_lshift_ua        = 1e6*ls_a
let supply_lshift_vddl_ua   = 1e6*lsl_a
let supply_sense_ua         = 1e6*sense_a
let supply_sense_vddl_ua    = 1e6*sensel_a
let supply_total_ua = supply_iref_ua + supply_bias_ua + supply_erramp_ua + supply_csink_ua
+                   + supply_replica_ua + supply_lshift_ua + supply_lshift_vddl_ua
+                   + supply_sense_ua + supply_sense_vddl_ua

echo "supply_iref_ua = $&supply_iref_ua"
echo "supply_bias_ua = $&supply_bias_ua"
echo "supply_erramp_ua = $&supply_erramp_ua"
echo "supply_csink_ua = $&supply_csink_ua"
echo "csink_out_ua = $&csink_out_ua"
echo "supply_replica_idle_ua = $&supply_replica_idle_ua"
echo "supply_replica_phase_ua = $&supply_replica_phase_ua"
echo "supply_replica_ua = $&supply_replica_ua"
echo "supply_lshift_ua = $&supply_lshift_ua"
echo "supply_lshift_vddl_ua = $&supply_lshift_vddl_ua"
echo "supply_sense_ua = $&supply_sense_ua"
echo "supply_sense_vddl_ua = $&supply_sense_vddl_ua"
echo "supply_total_ua = $&supply_total_ua"
echo "off_v = $&off_v"
echo "lshift_low_out_v = $&low_out_v"
echo "lshift_high_out_v = $&high_out_v"
.endc

.end
