* ============================================================================
* botquil_scint.spice  Switched-capacitor step and Cf reversal
* ============================================================================
.subckt botquil_scint VDDH VSS V1 V2 VMID SUM OUT SAMPLE STEP FLOAT SWAP CLR

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* Cs has its top plate on the summing-node side (plate B), so the larger
* bottom-plate parasitic is charged from V1 and VMID only.
XCS1  platb    plata                      cap_cmim     w=57.74u l=57.74u                  ; 5 pF half of Cs
XCS2  platb    plata                      cap_cmim     w=57.74u l=57.74u                  ; 5 pF half of Cs, Cs/Cf = 22
XCF1  platp    platq                      cap_cmim     w=12.25u l=12.25u                  ; 0.225 pF half of Cf, L at least 0.6 at slow
XCF2  platq    platp                      cap_cmim     w=12.25u l=12.25u                  ; anti-parallel half balances the plate parasitics

* Wire loads
XCW1  SUM      VSS                        cparasitic   c=20f
XCW2  platp    VSS                        cparasitic   c=5f
XCW3  platq    VSS                        cparasitic   c=5f
XCW4  plata    VSS                        cparasitic   c=50f
XCW5  platb    VSS                        cparasitic   c=10f

* ----------------------------------------------------------------------------
* Sampling and step switches
* ----------------------------------------------------------------------------
* Transmission gates because V1 and V2 span 0.3 to 2.3 V.
XMSA1 plata    sample   V1       VSS      sg13_hv_nmos w=2u l=0.45u ng=1                  ; 3 kOhm with Cs settles in well under a cycle
XMSA2 plata    sampleb  V1       VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; PMOS half for V1 near 2.3 V
XMSB1 platb    sample   V2       VSS      sg13_hv_nmos w=2u l=0.45u ng=1                  ; matched to XMSA1
XMSB2 platb    sampleb  V2       VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; matched to XMSA2
XMTA1 plata    step     VMID     VSS      sg13_hv_nmos w=2u l=0.45u ng=1                  ; as XMSA1, plate A to VMID
XMTA2 plata    stepb    VMID     VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; as XMSA2
XMTB1 platb    step     SUM      VSS      sg13_hv_nmos w=1u l=0.45u ng=1                  ; smaller, its injection lands on Cf
XMTB2 platb    stepb    SUM      VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; pairs with XMTB1 to cancel injection

* ----------------------------------------------------------------------------
* Cf orientation switches and follower switch
* ----------------------------------------------------------------------------
XMPS1 platp    orient0  SUM      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum gates, plate parasitic adds to the reversal gain
XMPS2 platp    orient0b SUM      VDDH     sg13_hv_pmos w=0.5u l=0.40u ng=1                ; PMOS half for OUT up to 2.4 V
XMQO1 platq    orient0  OUT      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; same as every Cf switch
XMQO2 platq    orient0b OUT      VDDH     sg13_hv_pmos w=0.5u l=0.40u ng=1                ; same as every Cf switch
XMPO1 platp    orient1  OUT      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; same as every Cf switch
XMPO2 platp    orient1b OUT      VDDH     sg13_hv_pmos w=0.5u l=0.40u ng=1                ; same as every Cf switch
XMQS1 platq    orient1  SUM      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; same as every Cf switch
XMQS2 platq    orient1b SUM      VDDH     sg13_hv_pmos w=0.5u l=0.40u ng=1                ; same as every Cf switch
XMFO1 OUT      follow   SUM      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; about 10 kOhm keeps the follower pole far above unity gain
XMFO2 OUT      followb  SUM      VDDH     sg13_hv_pmos w=0.5u l=0.40u ng=1                ; PMOS half for OUT above VMID

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XMI1N sampleb  SAMPLE   VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMI1P sampleb  SAMPLE   VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic
XMI2N stepb    STEP     VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMI2P stepb    STEP     VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic
XMI3N floatb   FLOAT    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMI3P floatb   FLOAT    VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic
XMI4N swapb    SWAP     VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMI4P swapb    SWAP     VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic

* ----------------------------------------------------------------------------
* Break-before-make for FLOAT
* ----------------------------------------------------------------------------
* FLOAT opens Cf and closes the follower on the same edge, and any overlap
* would short Cf. Two cross-coupled NOR gates with slow delay stages let
* either side close only after the other has opened.
XMA1N cfon     FLOAT    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; cfon = NOR(FLOAT, foldly), minimum logic
XMA2N cfon     foldly   VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMA1P cfonm    FLOAT    VDDH     VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMA2P cfon     foldly   cfonm    VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMB1N folon    floatb   VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; folon = NOR(floatb, cfdly), minimum logic
XMB2N folon    cfdly    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMB1P folonm   floatb   VDDH     VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMB2P folon    cfdly    folonm   VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width

* Delay stages
XMD1N cfmid    cfon     VSS      VSS      sg13_hv_nmos w=0.3u l=8u ng=1                   ; weak, about 35 ns of gap with the 40 fF below
XMD1P cfmid    cfon     VDDH     VDDH     sg13_hv_pmos w=0.3u l=8u ng=1                   ; weak, as XMD1N
XCD1  cfmid    VSS                        cap_cmim     w=5.16u l=5.16u                    ; 40 fF sets the delay with the weak stage
XMD2N cfdly    cfmid    VSS      VSS      sg13_hv_nmos w=0.3u l=8u ng=1                   ; weak second stage
XMD2P cfdly    cfmid    VDDH     VDDH     sg13_hv_pmos w=0.3u l=8u ng=1                   ; weak second stage
XMD3N folmid   folon    VSS      VSS      sg13_hv_nmos w=0.3u l=8u ng=1                   ; weak, as XMD1N
XMD3P folmid   folon    VDDH     VDDH     sg13_hv_pmos w=0.3u l=8u ng=1                   ; weak, as XMD1N
XCD2  folmid   VSS                        cap_cmim     w=5.16u l=5.16u                    ; 40 fF, as XCD1
XMD4N foldly   folmid   VSS      VSS      sg13_hv_nmos w=0.3u l=8u ng=1                   ; weak second stage
XMD4P foldly   folmid   VDDH     VDDH     sg13_hv_pmos w=0.3u l=8u ng=1                   ; weak second stage

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
XMC1N cfoff    cfon     VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMC1P cfoff    cfon     VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic

* orient0 = NOR(cfoff, SWAP)
XMO1N orient0  cfoff    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMO2N orient0  SWAP     VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMO1P orient0m cfoff    VDDH     VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMO2P orient0  SWAP     orient0m VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMO3N orient0b orient0  VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMO3P orient0b orient0  VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic

* orient1 = NOR(cfoff, swapb)
XMO4N orient1  cfoff    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMO5N orient1  swapb    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMO4P orient1m cfoff    VDDH     VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMO5P orient1  swapb    orient1m VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMO6N orient1b orient1  VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMO6P orient1b orient1  VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic

* Follower on for FLOAT or CLR. CLR keeps Cf connected, so the follower shorts it.
XMF1N followb  folon    VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMF2N followb  CLR      VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMF1P followm  folon    VDDH     VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMF2P followb  CLR      followm  VDDH     sg13_hv_pmos w=2u l=0.40u ng=1                  ; series pair, 4x width
XMF3N follow   followb  VSS      VSS      sg13_hv_nmos w=0.5u l=0.45u ng=1                ; minimum logic
XMF3P follow   followb  VDDH     VDDH     sg13_hv_pmos w=1u l=0.40u ng=1                  ; minimum logic

.ends botquil_scint
