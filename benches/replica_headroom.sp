* replica_headroom: copy ratio at the top of the largest integrator ramp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Bias, replica and integrators
* ----------------------------------------------------------------------------
XBIAS  vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias
XAMP   vddh 0 vmid amp_out amp_out ibamp botquil_erramp      ; IBAMP's own load, as a follower
XARRAY 0 vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS   vddh 0 b0 b1 b2 b3 b4 b5 sinkd vcas on on on on on on botquil_dac_cas
VSD    sinkd 0  2.0
XREP   vddh 0 rep vb vcas vctrl vmid ibcor on on on on on on fix var botquil_replica
VMREP  rep repin 0
XINT   vddh 0 repin v1 v2 vrst rep1 rep2 rst botquil_integ

* ----------------------------------------------------------------------------
* Controls: code 63 with the correction at 8 uA, 202 us into C1
* ----------------------------------------------------------------------------
* The largest charge of a phase: full scale, the correction at its 8 uA end
* (VCTRL 0.6 V under VDDH steers the whole tail) and a cycle
* lengthened by 2 us, 268 nA of replica current for 202 us.
VON    on   0  {vdd}
VFIX   fix  0  0
VVAR   var  0  {vdd}
VCT    vct  0  {vctrl}
RCT    vct  vctrl 1k
VRST   rst  0  pwl(0 {vdd} 10u {vdd} 10.02u 0)
VR1    rep1 0  pwl(0 0 20u 0 20.02u {vdd} 222u {vdd} 222.02u 0)
VR2    rep2 0  0

.param vctrl = {vdd - 0.6}
.options method=gear reltol=1e-4
.tran 0.2u 224u

.control
optran 1 1 1 0 1u 0
set num_threads=1
run
meas tran i_start find i(vmrep) at=25u
meas tran i_end   find i(vmrep) at=221.5u
meas tran v_top   find v(v1)    at=221.5u
meas tran v_base  find v(v1)    at=19u
let copy_droop_pct = 100*abs(i_end - i_start)/abs(i_start)
let i_start_na = abs(i_start)*1e9
let v1_top = v_top
let headroom_v = v(vddh)[0] - v_top
echo "copy_droop_pct = $&copy_droop_pct"
echo "i_rep_na = $&i_start_na"
echo "v1_top_v = $&v1_top"
echo "v1_base_v = $&v_base"
echo "headroom_v = $&headroom_v"
.endc
.end
