* bridge_onset: second-phase onset of the bridge with a charged electrode

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* One biphasic pulse, cathodic first, from rest. Cw starts with 0.1 V of
* drift of the sign that the first phase's 0.26 V adds to, so the second
* phase starts from 0.36 V. VCW holds that drift in series with Cw, and the
* electrode floats where the open switches' leakage puts it.
.param rs      = 5k
.param drift   = 0.1
.param lead    = 5u
.param cycle   = 20u
.param width   = 200u
.param edge    = 1n
.param t_lo1   = {lead}
.param t_on1   = {lead + cycle}
.param t_off1  = {lead + cycle + width}
.param t_lo2   = {lead + 2*cycle + width}
.param t_on2   = {lead + 3*cycle + width}
.param t_off2  = {lead + 3*cycle + 2*width}
.param t_lo2_o = {lead + 4*cycle + 2*width}
.param t_stop  = {lead + 4*cycle + 2*width + 5u}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
VDDL   vddl 0  {vddl}
VSS    vss  0  0
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Controls, kit buffers on VDDL into the channel's own level shifters
* ----------------------------------------------------------------------------
* Each control changes on one edge for all its bits, as from the sequencer,
* so the shifters alone set the order in which the bridge and the sink move.
VLO1   lo1_src  0  pwl(0 0 {t_lo1} 0 {t_lo1 + edge} {vddl} {t_lo2} {vddl} {t_lo2 + edge} 0)
VLO2   lo2_src  0  pwl(0 0 {t_lo2} 0 {t_lo2 + edge} {vddl} {t_lo2_o} {vddl} {t_lo2_o + edge} 0)
VHI1   hi1_src  0  pwl(0 0 {t_on1} 0 {t_on1 + edge} {vddl} {t_off1} {vddl} {t_off1 + edge} 0)
VHI2   hi2_src  0  pwl(0 0 {t_on2} 0 {t_on2 + edge} {vddl} {t_off2} {vddl} {t_off2 + edge} 0)
VON    on_src   0  pwl(0 0 {t_on1} 0 {t_on1 + edge} {vddl} {t_off1} {vddl} {t_off1 + edge} 0
+                      {t_on2} 0 {t_on2 + edge} {vddl} {t_off2} {vddl} {t_off2 + edge} 0)
RLO1   lo1_src  lo_a_in   1k
RLO2   lo2_src  lo_b_in   1k
RHI1   hi1_src  hi_b_in   1k
RHI2   hi2_src  hi_a_in   1k
RON    on_src   on_in     1k
RFIX   hi1_src  fix_in    1k
RVAR   hi2_src  var_in    1k

XB_LO_A  lo_a     lo_a_in  vddl vss  sg13g2_buf_1
XB_LO_B  lo_b     lo_b_in  vddl vss  sg13g2_buf_1
XB_HI_A  hi_a     hi_a_in  vddl vss  sg13g2_buf_1
XB_HI_B  hi_b     hi_b_in  vddl vss  sg13g2_buf_1
XB_ON0   dac_on0  on_in    vddl vss  sg13g2_buf_1
XB_ON1   dac_on1  on_in    vddl vss  sg13g2_buf_1
XB_ON2   dac_on2  on_in    vddl vss  sg13g2_buf_1
XB_ON3   dac_on3  on_in    vddl vss  sg13g2_buf_1
XB_ON4   dac_on4  on_in    vddl vss  sg13g2_buf_1
XB_ON5   dac_on5  on_in    vddl vss  sg13g2_buf_1
XB_FIX   corr_fix fix_in   vddl vss  sg13g2_buf_1
XB_VAR   corr_var var_in   vddl vss  sg13g2_buf_1

XLS_LO_A     vddl vddh vss lo_a     off la    la_n   botquil_lshift
XLS_LO_B     vddl vddh vss lo_b     off lb    lb_n   botquil_lshift
XLS_HI_A     vddl vddh vss hi_a     off ha_p  ha_n   botquil_lshift
XLS_HI_B     vddl vddh vss hi_b     off hb_p  hb_n   botquil_lshift
XLS_DAC_ON0  vddl vddh vss dac_on0  off on0   on0_n  botquil_lshift
XLS_DAC_ON1  vddl vddh vss dac_on1  off on1   on1_n  botquil_lshift
XLS_DAC_ON2  vddl vddh vss dac_on2  off on2   on2_n  botquil_lshift
XLS_DAC_ON3  vddl vddh vss dac_on3  off on3   on3_n  botquil_lshift
XLS_DAC_ON4  vddl vddh vss dac_on4  off on4   on4_n  botquil_lshift
XLS_DAC_ON5  vddl vddh vss dac_on5  off on5   on5_n  botquil_lshift
XLS_FIX      vddl vddh vss corr_fix off fix   fix_n  botquil_lshift
XLS_VAR      vddl vddh vss corr_var off var   var_n  botquil_lshift
XSENSE       vddh vddl vss off  botquil_vddl_sense

* ----------------------------------------------------------------------------
* Sink at code 63 with the correction held at VMID
* ----------------------------------------------------------------------------
* The error amplifier runs as a follower, as while Cf floats, so it is both
* the load of IBAMP and the source of VCTRL.
XBIAS  vddh vss iref vb vcas vmid vrst ibamp ibcor botquil_bias
XARRAY vss vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS   vddh vss b0 b1 b2 b3 b4 b5 sink vcas on0 on1 on2 on3 on4 on5 botquil_dac_cas
XCSINK vddh vss sink vctrl vmid ibcor vcas fix var botquil_csink
XAMP   vddh vss vmid vctrl vctrl ibamp botquil_erramp
XCW1   vctrl vss cparasitic C=60f
XCW2   sink  vss cparasitic C=80f
XCW3   vmid  vss cparasitic C=60f
XCW4   vb    vss cparasitic C=80f
XCW5   vcas  vss cparasitic C=60f

* ----------------------------------------------------------------------------
* Bridge, pads and electrode
* ----------------------------------------------------------------------------
* The bridge takes the pads' core side (padres), behind their secondary
* protection, and the electrode their bond pads. Each pad's rails pass a meter
* of their own, so the charge that the pads take from the electrode is read
* apart from the sink's. The pad resistors' bodies are on the global sub!,
* which the kit's netlist does not declare, so it is declared and tied here.
VMSK   sink_br sink 0
XDUT   vddh vss ea eb sink_br ha_n hb_n la lb botquil_bridge

.global sub!
VSUB   sub!  vss  0
XPADA  vss vddl pa_iovss pa_iovdd pad_a ea  sg13g2_IOPadAnalog
XPADB  vss vddl pb_iovss pb_iovdd pad_b eb  sg13g2_IOPadAnalog
VPAH   vddh  pa_iovdd  0
VPAS   vss   pa_iovss  0
VPBH   vddh  pb_iovdd  0
VPBS   vss   pb_iovss  0

VMEB   pad_b eb_tissue 0
RS     eb_tissue e_mid {rs}
CW     e_mid e_cw 100n
RW     e_mid e_cw 1meg
VCW    e_cw pad_a {drift}

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* gmin at 1e-13. At 1e-14 and 1e-15 a typical run stopped as the first low
* side closed.
.options method=gear reltol=1e-5 gmin=1e-13
.csparam t_on2     = {t_on2}
.csparam t_open1   = {t_off1 + 5n}
.csparam t_open2   = {t_off2 + 5n}
.csparam t_lo2     = {t_lo2}
.csparam t_stop    = {t_stop}

* The electrode floats with the bridge open, and only femtoamperes of leakage
* set its level, so Newton fails at the cold corners without a start. EA is
* held at 1.2 V for the operating point, where the open bridge's leakage keeps
* it for far longer than this run, and EB, the pads and the electrode chain
* follow it through Cw. SINK sits between EA and EB on the open low sides'
* leakage, and the gates of those switches follow SINK.
.ic v(ea)=1.2
.nodeset v(sink)=1.25 v(sink_br)=1.25 v(xdut.gla)=1.25 v(xdut.glb)=1.25
.nodeset v(xdut.wa)={vdd} v(xdut.wb)={vdd} v(xdut.lan)={vdd} v(xdut.lbn)={vdd}

* Shifters idle, input low
.nodeset v(xls_lo_a.in_n)={vddl} v(xls_lo_a.cas)=0 v(xls_lo_a.hold)=0
+        v(xls_lo_a.hold_n)={vdd} v(xls_lo_a.out_b)={vdd} v(xls_lo_a.outn_b)=0
.nodeset v(xls_lo_b.in_n)={vddl} v(xls_lo_b.cas)=0 v(xls_lo_b.hold)=0
+        v(xls_lo_b.hold_n)={vdd} v(xls_lo_b.out_b)={vdd} v(xls_lo_b.outn_b)=0
.nodeset v(xls_hi_a.in_n)={vddl} v(xls_hi_a.cas)=0 v(xls_hi_a.hold)=0
+        v(xls_hi_a.hold_n)={vdd} v(xls_hi_a.out_b)={vdd} v(xls_hi_a.outn_b)=0
.nodeset v(xls_hi_b.in_n)={vddl} v(xls_hi_b.cas)=0 v(xls_hi_b.hold)=0
+        v(xls_hi_b.hold_n)={vdd} v(xls_hi_b.out_b)={vdd} v(xls_hi_b.outn_b)=0
.nodeset v(xls_dac_on0.in_n)={vddl} v(xls_dac_on0.cas)=0 v(xls_dac_on0.hold)=0
+        v(xls_dac_on0.hold_n)={vdd} v(xls_dac_on0.out_b)={vdd} v(xls_dac_on0.outn_b)=0
.nodeset v(xls_dac_on1.in_n)={vddl} v(xls_dac_on1.cas)=0 v(xls_dac_on1.hold)=0
+        v(xls_dac_on1.hold_n)={vdd} v(xls_dac_on1.out_b)={vdd} v(xls_dac_on1.outn_b)=0
.nodeset v(xls_dac_on2.in_n)={vddl} v(xls_dac_on2.cas)=0 v(xls_dac_on2.hold)=0
+        v(xls_dac_on2.hold_n)={vdd} v(xls_dac_on2.out_b)={vdd} v(xls_dac_on2.outn_b)=0
.nodeset v(xls_dac_on3.in_n)={vddl} v(xls_dac_on3.cas)=0 v(xls_dac_on3.hold)=0
+        v(xls_dac_on3.hold_n)={vdd} v(xls_dac_on3.out_b)={vdd} v(xls_dac_on3.outn_b)=0
.nodeset v(xls_dac_on4.in_n)={vddl} v(xls_dac_on4.cas)=0 v(xls_dac_on4.hold)=0
+        v(xls_dac_on4.hold_n)={vdd} v(xls_dac_on4.out_b)={vdd} v(xls_dac_on4.outn_b)=0
.nodeset v(xls_dac_on5.in_n)={vddl} v(xls_dac_on5.cas)=0 v(xls_dac_on5.hold)=0
+        v(xls_dac_on5.hold_n)={vdd} v(xls_dac_on5.out_b)={vdd} v(xls_dac_on5.outn_b)=0
.nodeset v(xls_fix.in_n)={vddl} v(xls_fix.cas)=0 v(xls_fix.hold)=0
+        v(xls_fix.hold_n)={vdd} v(xls_fix.out_b)={vdd} v(xls_fix.outn_b)=0
.nodeset v(xls_var.in_n)={vddl} v(xls_var.cas)=0 v(xls_var.hold)=0
+        v(xls_var.hold_n)={vdd} v(xls_var.out_b)={vdd} v(xls_var.outn_b)=0

.control
save i(vmeb) i(vmsk) i(vpah) i(vpas) i(vpbh) i(vpbs) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(ea)
+ v(hi_a) v(hi_b) v(lo_a) v(lo_b)
+ v(eb) v(fix) v(ha_n) v(ha_p) v(hb_n) v(hb_p) v(ibcor) v(la) v(la_n) v(lb) v(lb_n) v(off)
+ v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(sink) v(sink_br) v(var) v(vcas) v(vctrl) v(vddh)
+ v(vddl) v(vmid) v(vss) v(xcas.g0) v(xcas.g1) v(xcas.g2) v(xcas.g3) v(xcas.g4) v(xcas.g5)
+ v(xcas.off0) v(xcas.off1) v(xcas.off2) v(xcas.off3) v(xcas.off4) v(xcas.off5) v(xcsink.d2)
+ v(xcsink.en) v(xcsink.enn) v(xcsink.gc) v(xcsink.nrp) v(xcsink.outm) v(xcsink.s1) v(xcsink.s2)
+ v(xcsink.varn) v(xcsink.vin) v(xdut.da) v(xdut.db) v(xdut.gla) v(xdut.glb) v(xdut.lan)
+ v(xdut.lbn) v(xdut.wa) v(xdut.wb) v(xls_hi_a.cas) v(xls_hi_a.cas_n) v(xls_hi_a.hold)
+ v(xls_hi_a.hold_n) v(xls_hi_a.in_n) v(xls_hi_a.nor_p) v(xls_hi_a.out_b)
+ v(xls_hi_a.outn_b) v(xls_hi_b.cas) v(xls_hi_b.cas_n) v(xls_hi_b.hold) v(xls_hi_b.hold_n)
+ v(xls_hi_b.in_n) v(xls_hi_b.nor_p) v(xls_hi_b.out_b) v(xls_hi_b.outn_b)
+ v(xls_lo_a.cas) v(xls_lo_a.cas_n) v(xls_lo_a.hold) v(xls_lo_a.hold_n) v(xls_lo_a.in_n)
+ v(xls_lo_a.nor_p) v(xls_lo_a.out_b) v(xls_lo_a.outn_b) v(xls_lo_b.cas)
+ v(xls_lo_b.cas_n) v(xls_lo_b.hold) v(xls_lo_b.hold_n) v(xls_lo_b.in_n)
+ v(xls_lo_b.nor_p) v(xls_lo_b.out_b) v(xls_lo_b.outn_b)
save @n.xdut.xm1.nsg13_hv_pmos[ids] @n.xdut.xm1.nsg13_hv_pmos[idb] @n.xdut.xm1.nsg13_hv_pmos[isb]
save @n.xdut.xm6.nsg13_hv_pmos[ids] @n.xdut.xm6.nsg13_hv_pmos[idb] @n.xdut.xm6.nsg13_hv_pmos[isb]
save @n.xdut.xm2.nsg13_hv_pmos[ids] @n.xdut.xm2.nsg13_hv_pmos[idb] @n.xdut.xm2.nsg13_hv_pmos[isb]
save @n.xdut.xm9.nsg13_hv_pmos[ids] @n.xdut.xm9.nsg13_hv_pmos[idb] @n.xdut.xm9.nsg13_hv_pmos[isb]
* No transient operating point: a failed one ends the run
optran 1 1 1 0 1u 0
tran 2n $&t_stop 0 0.5u

* Electrode terminals
let terminal_max_v = max(vecmax(v(ea)), vecmax(v(eb)))

* Charge through the open high sides
* The switch and its well selector are the devices with a terminal on the
* electrode. Each side counts from 5 ns after it opens, past its own edge.
let open_a = (time le t_on2) + (time ge t_open2)
let open_b = time ge t_open1
let channel = open_a * (abs(@n.xdut.xm1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xm6.nsg13_hv_pmos[ids]))
+ + open_b * (abs(@n.xdut.xm2.nsg13_hv_pmos[ids]) + abs(@n.xdut.xm9.nsg13_hv_pmos[ids]))
let junction = open_a * (abs(@n.xdut.xm1.nsg13_hv_pmos[idb]) + abs(@n.xdut.xm1.nsg13_hv_pmos[isb])
+ + abs(@n.xdut.xm6.nsg13_hv_pmos[idb]) + abs(@n.xdut.xm6.nsg13_hv_pmos[isb]))
+ + open_b * (abs(@n.xdut.xm2.nsg13_hv_pmos[idb]) + abs(@n.xdut.xm2.nsg13_hv_pmos[isb])
+ + abs(@n.xdut.xm9.nsg13_hv_pmos[idb]) + abs(@n.xdut.xm9.nsg13_hv_pmos[isb]))
let channel_q = integ(channel)
let junction_q = integ(junction)
let offhs_channel_pc = 1e12 * channel_q[length(channel_q) - 1]
let offhs_junction_pc = 1e12 * junction_q[length(junction_q) - 1]
let offhs_pc = offhs_channel_pc + offhs_junction_pc
let offhs_residual_na = offhs_pc / 4

* Electrode charge that the sink did not carry, from the second low side on
let second = time ge t_lo2
let unseen_q = integ(second * (i(vmeb) + i(vmsk)))
let unseen_pc = 1e12 * unseen_q[length(unseen_q) - 1]

* Charge that each pad takes from the electrode into its rails
let pad_a_q = integ(-(i(vpah) + i(vpas)))
let pad_b_q = integ(-(i(vpbh) + i(vpbs)))
let pad_a_pc = 1e12 * pad_a_q[length(pad_a_q) - 1]
let pad_b_pc = 1e12 * pad_b_q[length(pad_b_q) - 1]
let pad_charge_pc = abs(pad_a_pc) + abs(pad_b_pc)

* Device stress, from the post script
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(ea) v(eb) v(fix) v(ha_n) v(ha_p) v(hb_n)
+ v(hi_a) v(hi_b) v(lo_a) v(lo_b)
+ v(hb_p) v(ibcor) v(la) v(la_n) v(lb) v(lb_n) v(off) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5)
+ v(sink) v(sink_br) v(var) v(vcas) v(vctrl) v(vddh) v(vddl) v(vmid) v(vss) v(xcas.g0)
+ v(xcas.g1) v(xcas.g2) v(xcas.g3) v(xcas.g4) v(xcas.g5) v(xcas.off0) v(xcas.off1) v(xcas.off2)
+ v(xcas.off3) v(xcas.off4) v(xcas.off5) v(xcsink.d2) v(xcsink.en) v(xcsink.enn) v(xcsink.gc)
+ v(xcsink.nrp) v(xcsink.outm) v(xcsink.s1) v(xcsink.s2) v(xcsink.varn) v(xcsink.vin) v(xdut.da)
+ v(xdut.db) v(xdut.gla) v(xdut.glb) v(xdut.lan) v(xdut.lbn) v(xdut.wa) v(xdut.wb)
+ v(xls_hi_a.cas) v(xls_hi_a.cas_n) v(xls_hi_a.hold) v(xls_hi_a.hold_n) v(xls_hi_a.in_n)
+ v(xls_hi_a.nor_p) v(xls_hi_a.out_b) v(xls_hi_a.outn_b) v(xls_hi_b.cas)
+ v(xls_hi_b.cas_n) v(xls_hi_b.hold) v(xls_hi_b.hold_n) v(xls_hi_b.in_n)
+ v(xls_hi_b.nor_p) v(xls_hi_b.out_b) v(xls_hi_b.outn_b) v(xls_lo_a.cas) v(xls_lo_a.cas_n)
+ v(xls_lo_a.hold) v(xls_lo_a.hold_n) v(xls_lo_a.in_n) v(xls_lo_a.nor_p)
+ v(xls_lo_a.out_b) v(xls_lo_a.outn_b) v(xls_lo_b.cas) v(xls_lo_b.cas_n) v(xls_lo_b.hold)
+ v(xls_lo_b.hold_n) v(xls_lo_b.in_n) v(xls_lo_b.nor_p) v(xls_lo_b.out_b)
+ v(xls_lo_b.outn_b)

echo "terminal_max_v = $&terminal_max_v"
echo "offhs_channel_pc = $&offhs_channel_pc"
echo "offhs_junction_pc = $&offhs_junction_pc"
echo "offhs_pc = $&offhs_pc"
echo "offhs_residual_na = $&offhs_residual_na"
echo "unseen_pc = $&unseen_pc"
echo "pad_a_pc = $&pad_a_pc"
echo "pad_b_pc = $&pad_b_pc"
echo "pad_charge_pc = $&pad_charge_pc"
.endc

.end
