* compliance: full-scale current into the electrode against a short


* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Bias, shared by both channels
* ----------------------------------------------------------------------------
* IBAMP is loaded by the error amplifier itself, held as a follower
XBIAS  vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias
XAMP   vddh 0 vmid amp_out amp_out ibamp botquil_erramp

* ----------------------------------------------------------------------------
* Controls: cathodic phase at code 63 with the first-phase correction
* ----------------------------------------------------------------------------
VON    on_src  0 pwl(0 0 20u 0 20.02u {vdd})
RON    on_src  on  1k
VLOW   lo_src  0 pwl(0 0 1u 0 1.02u {vdd})
RLOW   lo_src  lo  1k
VHIN   hin_src 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
RHIN   hin_src hin 1k
VOFFH  offh 0 {vdd}
VOFFL  offl 0 0

* ----------------------------------------------------------------------------
* Electrode pads
* ----------------------------------------------------------------------------
* Each terminal passes the kit's analog pad, core on padres. The pads'
* resistors have their bodies on sub!, which the pad library leaves local.
.global sub!
VSUB   sub! 0  0
XPAL   0 0 0 vddh eal_pad eal sg13g2_IOPadAnalog
XPBL   0 0 0 vddh ebl_pad ebl sg13g2_IOPadAnalog
XPAS   0 0 0 vddh eas_pad eas sg13g2_IOPadAnalog
XPBS   0 0 0 vddh ebs_pad ebs sg13g2_IOPadAnalog

* ----------------------------------------------------------------------------
* Channel into 5 kOhm and the electrode
* ----------------------------------------------------------------------------
* Cw starts 0.1 V against the phase, the DC drift of the headroom budget.
* The open electrode starts at 1.2 V, where the open bridge's leakage holds
* it, because a terminal yanked from VSS into the pad's diodes as the low side
* closes stops the fast corner's time step.
XAL    0 vb vb bl0 bl1 bl2 bl3 bl4 bl5 botquil_dac_array
XCL    vddh 0 bl0 bl1 bl2 bl3 bl4 bl5 sinkl vcas on on on on on on botquil_dac_cas
XKL    vddh 0 sinkl vmid vmid ibcor vcas on offl botquil_csink
XBL    vddh 0 eal ebl sinkl offh hin lo offl botquil_bridge
VML    ebl_pad ebl_t 0
RSL    ebl_t el 5k
CWL    el eal_pad 100n
RWL    el eal_pad 1meg
.ic v(el)=1.1 v(eal_pad)=1.2

* ----------------------------------------------------------------------------
* Channel into a short
* ----------------------------------------------------------------------------
* Its reference unit has its drain on VSS, since the first array is the diode.
XAS    0 vb 0 bs0 bs1 bs2 bs3 bs4 bs5 botquil_dac_array
XCS    vddh 0 bs0 bs1 bs2 bs3 bs4 bs5 sinks vcas on on on on on on botquil_dac_cas
XKS    vddh 0 sinks vmid vmid ibcor vcas on offl botquil_csink
XBS    vddh 0 eas ebs sinks offh hin lo offl botquil_bridge
VMS    ebs_pad eas_pad 0

* The shorted terminals float until their low side closes, and start at
* 1.2 V too.
.ic v(eas_pad)=1.2 v(ebs_pad)=1.2

* A failed operating point ends the run, instead of ngspice's fallback to a
* transient one.
.options method=gear reltol=1e-4
.tran 0.2u 220u
.control
set num_threads=1
optran 1 1 1 0 1u 0
run
meas tran i_load find i(VML) at=219u
meas tran i_sc   find i(VMS) at=219u
let i_load_ua = i_load*1e6
let i_sc_ua = i_sc*1e6
let fs_error_pct = 100*abs(i_load - i_sc)/i_sc
echo "i_load_ua = $&i_load_ua"
echo "i_sc_ua = $&i_sc_ua"
echo "fs_error_pct = $&fs_error_pct"
.endc
.end
