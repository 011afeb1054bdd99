* ============================================================================
* botquil_bridge.spice  Electrode H-bridge switches
* ============================================================================
.subckt botquil_bridge VDDH VSS EA EB SINK HA_N HB_N LA LB

* A second phase starts with its low-side terminal up to 0.36 V above VDDH,
* which an open high side conducts back to VDDH. Each well follows the higher
* of VDDH and its terminal, which cuts that current about 40 times.
* High sides
XM1  EA  HA_N VDDH WA   sg13_hv_pmos w=40u  l=0.8u  ng=8  ; 35 mV at 130 uA, slow corner; long for less reverse leakage
XM2  EB  HB_N VDDH WB   sg13_hv_pmos w=40u  l=0.8u  ng=8  ; 35 mV at 130 uA, slow corner; long for less reverse leakage

* Well selection
XM5  WA  EA   VDDH WA   sg13_hv_pmos w=1u   l=0.4u  ng=1  ; well to VDDH while EA is low
XM6  WA  VDDH EA   WA   sg13_hv_pmos w=1u   l=0.4u  ng=1  ; well to EA while EA is above VDDH
XM7  WA  HA_N VDDH WA   sg13_hv_pmos w=0.5u l=2u    ng=1  ; well to VDDH while closed, long against reverse leakage
XCA  WA  VDDH           cap_cmim     w=18u  l=18u         ; 0.49 pF holds the well as the gate opens
XM8  WB  EB   VDDH WB   sg13_hv_pmos w=1u   l=0.4u  ng=1
XM9  WB  VDDH EB   WB   sg13_hv_pmos w=1u   l=0.4u  ng=1
XM10 WB  HB_N VDDH WB   sg13_hv_pmos w=0.5u l=2u    ng=1
XCB  WB  VDDH           cap_cmim     w=18u  l=18u

* An open low side has its gate on SINK, not VSS, because its terminal is
* lifted above VDDH when the high side on it opens after the sink.
* Low sides
XM3  EA  GLA  SINK SINK sg13_hv_nmos w=20u  l=0.45u ng=4  ; 41 mV at 130 uA, slow corner
XM4  EB  GLB  SINK SINK sg13_hv_nmos w=20u  l=0.45u ng=4  ; 41 mV at 130 uA, slow corner

* A high side that closes before the sink lifts the closed low side by about
* 3 V in a nanosecond, which kicks its gate up to 0.3 V above VDDH. LAN and LBN
* therefore stop a diode above VSS, so the gate drivers never see that kick
* against VSS. Their capacitors hold them at VDDH while an open gate follows
* SINK up.
* Low-side gate drivers
XM11 LAN LA   VDDH VDDH sg13_hv_pmos w=1u   l=0.4u  ng=1  ; holds LAN with XCLA
XM12 LAN LA   DA   VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1  ; minimum inverter
XM21 DA  DA   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1  ; LAN low level about 0.5 V
XCDA DA  VSS            cap_cmim     w=5u   l=5u          ; 38 fF holds DA as LA falls, which kicked it 0.12 V under VSS
XCLA LAN VDDH           cap_cmim     w=16u  l=16u         ; 0.38 pF against coupling from GLA
XM13 GLA LAN  VDDH VDDH sg13_hv_pmos w=6u   l=0.4u  ng=1  ; holds the gate as an onset lifts the closed switch
XM14 GLA LAN  SINK SINK sg13_hv_nmos w=0.3u l=0.45u ng=1  ; open gate to SINK, small against coupling into LAN
XM19 GLA LA   SINK VDDH sg13_hv_pmos w=1u   l=0.4u  ng=1  ; the same while SINK is near VDDH
XM15 LBN LB   VDDH VDDH sg13_hv_pmos w=1u   l=0.4u  ng=1
XM16 LBN LB   DB   VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XM22 DB  DB   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XCDB DB  VSS            cap_cmim     w=5u   l=5u
XCLB LBN VDDH           cap_cmim     w=16u  l=16u
XM17 GLB LBN  VDDH VDDH sg13_hv_pmos w=6u   l=0.4u  ng=1
XM18 GLB LBN  SINK SINK sg13_hv_nmos w=0.3u l=0.45u ng=1
XM20 GLB LB   SINK VDDH sg13_hv_pmos w=1u   l=0.4u  ng=1

* Isolated p-well
* XM3, XM4, XM14 and XM18 share one isolated p-well tied to SINK, inside an
* n-type isolation on VDDH.
XISO SINK VDDH VSS      isolbox      l=14u  w=22u         ; about 240 um2 of p-well and 64 um of edge round the four devices

.ends botquil_bridge
