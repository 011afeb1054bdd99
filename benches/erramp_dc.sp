* erramp_dc: DC gain and offset of the error amplifier

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
IREF   vddh iref  2u
RIREF  vddh iref  100meg
XBIAS  vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias

* ----------------------------------------------------------------------------
* Amplifier, inverting input swept around VMID
* ----------------------------------------------------------------------------
XAMP   vddh 0 vmid inn out ibamp botquil_erramp
VINN   inn 0  1.6
XCGATE out 0  cap_cmim w=14.14u l=14.14u

.options method=gear reltol=1e-5
.control
set num_threads=1

* Coarse sweep for the crossing, then a fine one around it for the slope.
* Strings carry values between plots with six digits only, so the offset is
* taken within the fine sweep's own plot.
op
set vmid_s = $&v(vmid)
let vlow  = $vmid_s - 0.02
let vhigh = $vmid_s + 0.02
set vlow_s  = $&vlow
set vhigh_s = $&vhigh
dc VINN $vlow_s $vhigh_s 20u
meas dc v_cross when v(out)=$vmid_s
let flow  = v_cross - 100u
let fhigh = v_cross + 100u
set flow_s  = $&flow
set fhigh_s = $&fhigh
dc VINN $flow_s $fhigh_s 1u
meas dc v_fine when v(out)=$vmid_s
let gain  = -deriv(v(out))
let a0    = vecmax(gain)
let a0_db = 20*log10(a0)
let vos_mv = 1000*(v_fine - v(vmid)[0])
echo "a0 = $&a0"
echo "a0_db = $&a0_db"
echo "vos_mv = $&vos_mv"
echo botquil_run_complete
.endc
.end
