* ============================================================================
* botquil_csink.spice  Correction sink, 4 uA or 4 uA + g(VCTRL-VMID)
* ============================================================================
.subckt botquil_csink VDDH VSS SINK VCTRL VMID IBCOR VCAS FIX VAR

* input select: VCTRL in the second phase, VMID otherwise
XMSN1 VIN  VAR  VCTRL VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSP1 VIN  VARN VCTRL VDDH sg13_hv_pmos w=0.5u l=0.4u  ng=1
XMSN2 VIN  VARN VMID  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSP2 VIN  VAR  VMID  VDDH sg13_hv_pmos w=0.5u l=0.4u  ng=1

* degenerated pmos pair, 8 uA split between the sides
XMT1  S1   IBCOR VDDH VDDH sg13_hv_pmos w=8u  l=4u ng=2    ; twice the 2 uA bias diode, 4 uA tail
XMT2  S2   IBCOR VDDH VDDH sg13_hv_pmos w=8u  l=4u ng=2
XR1   S1   S2   VSS rhigh w=0.5u l=48u m=1 b=0             ; 142 kOhm, with the pair's 2/gm about 200 kOhm, 5 uA/V
XM1   VSS  VIN  S1   S1   sg13_hv_pmos w=20u l=1u ng=4    ; weak inversion at 4 uA, 2/gm about 20 kOhm
XM2   D2   VMID S2   S2   sg13_hv_pmos w=20u l=1u ng=4

* folding mirror and cascoded output
XMD   D2   D2   VSS  VSS  sg13_hv_nmos w=8u l=8u ng=2     ; four DAC units, 2 uA a unit at 8 uA
XMO   OUTM D2   VSS  VSS  sg13_hv_nmos w=8u l=8u ng=2     ; 1:1 with the diode
XMC   SINK GC   OUTM VSS  sg13_hv_nmos w=4u l=1u ng=1     ; four unit cascodes, same VCAS headroom

* cascode gate on for FIX or VAR
XMNR1 ENN  FIX  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNR2 ENN  VAR  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNR3 ENN  FIX  NRP  VDDH sg13_hv_pmos w=0.6u l=0.4u  ng=1
XMNR4 NRP  VAR  VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u  ng=1
XMEN  EN   ENN  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMEP  EN   ENN  VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u  ng=1
XMVN  VARN VAR  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
XMVP  VARN VAR  VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u  ng=1
XMGP  GC   EN   VCAS VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMGD  GC   ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* wiring
XCW1  VIN  VSS cparasitic C=20f
XCW2  D2   VSS cparasitic C=20f
XCW3  GC   VSS cparasitic C=10f
XCGC  GC   VSS cap_cmim w=10u l=10u                       ; 150 fF holds GC over VSS when the enable edge kicks it

.ends botquil_csink
