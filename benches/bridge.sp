* bridge: on drops and open leakage of the H-bridge

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDH   vddh       0  {vdd}
VDDO   vddh_open  0  {vdd}
VSS    vss        0  0

* ----------------------------------------------------------------------------
* Closed bridge, cathodic phase first
* ----------------------------------------------------------------------------
* SINK sits 1.1 V under VDDH, which leaves the load its 1.01 V and each switch
* its 0.05 V, so the slow corner puts it at 1.9 V.
VSINK  sink  0  {vdd - 1.1}
ILOAD  eb    ea 130u
VHA    ha_n  0  {vdd}
VHB    hb_n  0  0
VLA    la    0  {vdd}
VLB    lb    0  0
XDUT   vddh vss ea eb sink ha_n hb_n la lb  botquil_bridge

* ----------------------------------------------------------------------------
* Open bridge
* ----------------------------------------------------------------------------
* Both terminals are held at 1.6 V and SINK at VSS, the widest low-side bias.
VEA    ea_open    0  1.6
VEB    eb_open    0  1.6
VSKO   sink_open  0  0
XOPEN  vddh_open vss ea_open eb_open sink_open vddh_open vddh_open vss vss  botquil_bridge

* ----------------------------------------------------------------------------
* Isolated p-well junction
* ----------------------------------------------------------------------------
* The leaf's isolbox passes its current from VDDH into SINK, not through a
* terminal, so a copy of it is measured here alone at the open bridge's bias.
* The box is 14 um by 22 um over its ring (about 240 um2 of p-well inside,
* 64 um of edge), which holds the two switches and their gate pull-downs.
VPW    pwell  0  0
XISO   pwell vddh_open vss isolbox l=14u w=22u

.options reltol=1e-4
.csparam high_level={vdd}

.control
op
let hs_cathodic = high_level - v(eb)
let ls_cathodic = v(ea) - v(sink)
* Open terminal EA: its high side and well selector, and its low side
let hs_leak     = abs(@n.xopen.xm1.nsg13_hv_pmos[ids]) + abs(@n.xopen.xm1.nsg13_hv_pmos[idb])
+               + abs(@n.xopen.xm1.nsg13_hv_pmos[isb]) + abs(@n.xopen.xm6.nsg13_hv_pmos[ids])
+               + abs(@n.xopen.xm6.nsg13_hv_pmos[idb]) + abs(@n.xopen.xm6.nsg13_hv_pmos[isb])
let ls_leak     = abs(@n.xopen.xm3.nsg13_hv_nmos[ids]) + abs(@n.xopen.xm3.nsg13_hv_nmos[idb])
+               + abs(@n.xopen.xm3.nsg13_hv_nmos[isb])
let net_leak    = i(vea)
let pwell_leak  = i(vpw)
set hs_cathodic = $&hs_cathodic
set ls_cathodic = $&ls_cathodic
set hs_leak     = $&hs_leak
set ls_leak     = $&ls_leak
set net_leak    = $&net_leak
set pwell_leak  = $&pwell_leak

* Anodic phase
alter ILOAD dc=-130u
alter VHA dc=0
alter VHB dc=$&high_level
alter VLA dc=0
alter VLB dc=$&high_level
op
let hs_anodic = high_level - v(ea)
let ls_anodic = v(eb) - v(sink)

let hs_drop_mv  = 1e3 * max($hs_cathodic, hs_anodic)
let ls_drop_mv  = 1e3 * max($ls_cathodic, ls_anodic)
let leak_hs_na  = 1e9 * $hs_leak
let leak_ls_na  = 1e9 * $ls_leak
let leak_net_na = 1e9 * $net_leak
let leak_off_na = 1e9 * (abs($hs_leak) + abs($ls_leak))
let pwell_leak_na = 1e9 * $pwell_leak

echo "hs_drop_mv = $&hs_drop_mv"
echo "ls_drop_mv = $&ls_drop_mv"
echo "leak_off_na = $&leak_off_na"
echo "leak_hs_na = $&leak_hs_na"
echo "leak_ls_na = $&leak_ls_na"
echo "leak_net_na = $&leak_net_na"
echo "pwell_leak_na = $&pwell_leak_na"
.endc

.end
