* bridge: on drops and open leakage of the H-bridge

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDH   vddh       0  {vdd}
VSS    vss        0  0

* ----------------------------------------------------------------------------
* Closed bridges, one in each phase
* ----------------------------------------------------------------------------
* SINK sits 1.1 V under VDDH, which leaves the load its 1.01 V and each switch
* its 0.05 V, so the slow corner puts it at 1.9 V. Both phases and the open
* bridge share one operating point, so that no second solve starts from the
* first one's state. 10 MOhm across each load keeps the terminals defined
* while source stepping scales the load current through open switches, and
* takes under 0.1 % of it.
VSINKC sink_c  0  {vdd - 1.1}
ILOADC eb_c    ea_c  130u
RLOADC eb_c    ea_c  10meg
VHAC   ha_c    0  {vdd}
VHBC   hb_c    0  0
VLAC   la_c    0  {vdd}
VLBC   lb_c    0  0
XCATH  vddh vss ea_c eb_c sink_c ha_c hb_c la_c lb_c  botquil_bridge

VSINKA sink_a  0  {vdd - 1.1}
ILOADA ea_a    eb_a  130u
RLOADA ea_a    eb_a  10meg
VHAA   ha_a    0  0
VHBA   hb_a    0  {vdd}
VLAA   la_a    0  0
VLBA   lb_a    0  {vdd}
XANOD  vddh vss ea_a eb_a sink_a ha_a hb_a la_a lb_a  botquil_bridge

* ----------------------------------------------------------------------------
* Open bridge
* ----------------------------------------------------------------------------
* Both terminals are held at 1.6 V and SINK at VSS, the widest low-side bias.
* The leakage is the current that each terminal's source delivers, so every
* path into the terminal counts (channels, junctions, wells).
VEA    ea_open    0  1.6
VEB    eb_open    0  1.6
VSKO   sink_open  0  0
XOPEN  vddh vss ea_open eb_open sink_open vddh vddh vss vss  botquil_bridge

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The diode nodes of the low-side drivers and the open high sides' wells are
* held only by junctions at the cold corner, where Newton, gmin and source
* stepping all fail from zero. The nodesets start them at their levels, and
* Newton gets 1000 iterations from there.
* ngspice falls back to a transient operating point when those fail, and
* leaves the latch-like drivers wherever that stops, so the fallback is
* switched off and a failed operating point ends the run with an error.
.nodeset v(xcath.wa)={vdd} v(xcath.wb)={vdd} v(xcath.lan)=0.5 v(xcath.da)=0.4
+        v(xcath.lbn)={vdd} v(xcath.db)=0.3 v(xcath.gla)={vdd} v(xcath.glb)={vdd - 1.1}
+        v(ea_c)={vdd - 1.06} v(eb_c)={vdd - 0.035}
.nodeset v(xanod.wa)={vdd} v(xanod.wb)={vdd} v(xanod.lbn)=0.5 v(xanod.db)=0.4
+        v(xanod.lan)={vdd} v(xanod.da)=0.3 v(xanod.glb)={vdd} v(xanod.gla)={vdd - 1.1}
+        v(eb_a)={vdd - 1.06} v(ea_a)={vdd - 0.035}
.nodeset v(xopen.wa)={vdd} v(xopen.wb)={vdd} v(xopen.lan)={vdd} v(xopen.lbn)={vdd}
+        v(xopen.da)=0.3 v(xopen.db)=0.3
.options reltol=1e-4 itl1=1000
.csparam high_level={vdd}

.control
optran 1 1 1 0 1u 0
op
let hs_drop_mv  = 1e3 * max(high_level - v(eb_c), high_level - v(ea_a))
let ls_drop_mv  = 1e3 * max(v(ea_c) - v(sink_c), v(eb_a) - v(sink_a))
let leak_ea_na  = 1e9 * i(vea)
let leak_eb_na  = 1e9 * i(veb)
let leak_off_na = max(abs(leak_ea_na), abs(leak_eb_na))
let sink_open_na = 1e9 * i(vsko)

echo "hs_drop_mv = $&hs_drop_mv"
echo "ls_drop_mv = $&ls_drop_mv"
echo "leak_off_na = $&leak_off_na"
echo "leak_ea_na = $&leak_ea_na"
echo "leak_eb_na = $&leak_eb_na"
echo "sink_open_na = $&sink_open_na"
.endc

.end
