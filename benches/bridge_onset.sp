* bridge_onset: second-phase onset of the bridge with a charged electrode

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
.param edge    = 0.5n
.param skew    = 13n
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
VSS    vss  0  0
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Level-shifter outputs, 0.5 ns edges through 2 kOhm
* ----------------------------------------------------------------------------
* The shifters give these edges into a bridge gate. 2 kOhm is weaker than a
* shifter's output stage, so no gate is held more firmly than in the channel.
* A shifter's OUT lags its OUT_N by about 13 ns on a rising input and leads it
* by as much on a falling one (typical), so the sink switches inside the high
* side's window.
VLA    la_src   0  pwl(0 0 {t_lo1} 0 {t_lo1 + edge} {vdd} {t_lo2} {vdd} {t_lo2 + edge} 0)
VLB    lb_src   0  pwl(0 0 {t_lo2} 0 {t_lo2 + edge} {vdd} {t_lo2_o} {vdd} {t_lo2_o + edge} 0)
VHB    hb_src   0  pwl(0 {vdd} {t_on1} {vdd} {t_on1 + edge} 0 {t_off1} 0 {t_off1 + edge} {vdd})
VHA    ha_src   0  pwl(0 {vdd} {t_on2} {vdd} {t_on2 + edge} 0 {t_off2} 0 {t_off2 + edge} {vdd})
VON    on_src   0  pwl(0 0 {t_on1 + skew} 0 {t_on1 + skew + edge} {vdd} {t_off1 - skew} {vdd}
+                      {t_off1 - skew + edge} 0 {t_on2 + skew} 0 {t_on2 + skew + edge} {vdd}
+                      {t_off2 - skew} {vdd} {t_off2 - skew + edge} 0)
VFIX   fix_src  0  pwl(0 0 {t_on1 + skew} 0 {t_on1 + skew + edge} {vdd} {t_off1 - skew} {vdd}
+                      {t_off1 - skew + edge} 0)
VVAR   var_src  0  pwl(0 0 {t_on2 + skew} 0 {t_on2 + skew + edge} {vdd} {t_off2 - skew} {vdd}
+                      {t_off2 - skew + edge} 0)
RLA    la_src   la   2k
RLB    lb_src   lb   2k
RHA    ha_src   ha_n 2k
RHB    hb_src   hb_n 2k
RON    on_src   on   2k
RVAR   var_src  var  2k
RFIX   fix_src  fix  2k

* ----------------------------------------------------------------------------
* Sink at code 63 with the correction held at VMID
* ----------------------------------------------------------------------------
* The error amplifier runs as a follower, as while Cf floats, so it is both
* the load of IBAMP and the source of VCTRL.
XBIAS  vddh vss iref vb vcas vmid vrst ibamp ibcor botquil_bias
XARRAY vss vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS   vddh vss b0 b1 b2 b3 b4 b5 sink vcas on on on on on on botquil_dac_cas
XCSINK vddh vss sink vctrl vmid ibcor vcas fix var botquil_csink
XAMP   vddh vss vmid vctrl vctrl ibamp botquil_erramp
XCW1   vctrl vss cparasitic C=60f
XCW2   sink  vss cparasitic C=80f
XCW3   vmid  vss cparasitic C=60f
XCW4   vb    vss cparasitic C=80f
XCW5   vcas  vss cparasitic C=60f

* ----------------------------------------------------------------------------
* Bridge and electrode
* ----------------------------------------------------------------------------
VMSK   sink_br sink 0
XDUT   vddh vss ea eb sink_br ha_n hb_n la lb botquil_bridge
VMEB   eb eb_tissue 0
RS     eb_tissue e_mid {rs}
CW     e_mid e_cw 100n
RW     e_mid e_cw 1meg
VCW    e_cw ea {drift}

.options method=gear reltol=1e-4 rshunt=1e13 gmin=1e-15
.csparam t_on2     = {t_on2}
.csparam t_open1   = {t_off1 + 5n}
.csparam t_open2   = {t_off2 + 5n}
.csparam t_lo2     = {t_lo2}
.csparam t_stop    = {t_stop}

.control
* Four nodes a device (drain gate source body, or the pins repeated): 22
* bridge devices, then the sink's output cascodes
set terminals = ( ea ha_n vddh xdut.wa  eb hb_n vddh xdut.wb
+ xdut.wa ea vddh xdut.wa  xdut.wa vddh ea xdut.wa  xdut.wa ha_n vddh xdut.wa
+ xdut.wb eb vddh xdut.wb  xdut.wb vddh eb xdut.wb  xdut.wb hb_n vddh xdut.wb
+ xdut.wa vddh vddh vddh  xdut.wb vddh vddh vddh
+ ea xdut.gla sink_br sink_br  eb xdut.glb sink_br sink_br
+ xdut.lan la vddh vddh  xdut.lan la vss vss  xdut.gla xdut.lan vddh vddh
+ xdut.gla xdut.lan sink_br sink_br  xdut.gla la sink_br vddh
+ xdut.lbn lb vddh vddh  xdut.lbn lb vss vss  xdut.glb xdut.lbn vddh vddh
+ xdut.glb xdut.lbn sink_br sink_br  xdut.glb lb sink_br vddh
+ sink xcas.g0 b0 vss  sink xcas.g1 b1 vss  sink xcas.g2 b2 vss  sink xcas.g3 b3 vss
+ sink xcas.g4 b4 vss  sink xcas.g5 b5 vss  sink xcsink.gc xcsink.outm vss )

save i(vmeb) i(vmsk)
foreach node $terminals
  save v($node)
end
save @n.xdut.xm1.nsg13_hv_pmos[ids] @n.xdut.xm1.nsg13_hv_pmos[idb] @n.xdut.xm1.nsg13_hv_pmos[isb]
save @n.xdut.xm6.nsg13_hv_pmos[ids] @n.xdut.xm6.nsg13_hv_pmos[idb] @n.xdut.xm6.nsg13_hv_pmos[isb]
save @n.xdut.xm2.nsg13_hv_pmos[ids] @n.xdut.xm2.nsg13_hv_pmos[idb] @n.xdut.xm2.nsg13_hv_pmos[isb]
save @n.xdut.xm9.nsg13_hv_pmos[ids] @n.xdut.xm9.nsg13_hv_pmos[idb] @n.xdut.xm9.nsg13_hv_pmos[isb]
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

* Largest voltage across two terminals
let bridge_max_v = 0
let sink_max_v = 0
let count = 0
let device = 0
foreach node $terminals
  if count eq 0
    let top = v($node)
    let bottom = v($node)
  else
    let top = (top + v($node) + abs(top - v($node))) / 2
    let bottom = (bottom + v($node) - abs(bottom - v($node))) / 2
  end
  let count = count + 1
  if count eq 4
    let device = device + 1
    if device le 22
      let bridge_max_v = max(bridge_max_v, vecmax(top - bottom))
    else
      let sink_max_v = max(sink_max_v, vecmax(top - bottom))
    end
    let count = 0
  end
end
let device_max_v = max(bridge_max_v, sink_max_v)

echo "terminal_max_v = $&terminal_max_v"
echo "offhs_channel_pc = $&offhs_channel_pc"
echo "offhs_junction_pc = $&offhs_junction_pc"
echo "offhs_pc = $&offhs_pc"
echo "offhs_residual_na = $&offhs_residual_na"
echo "unseen_pc = $&unseen_pc"
echo "bridge_max_v = $&bridge_max_v"
echo "sink_max_v = $&sink_max_v"
echo "device_max_v = $&device_max_v"
.endc

.end
