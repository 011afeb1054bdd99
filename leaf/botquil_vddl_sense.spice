* ============================================================================
* botquil_vddl_sense.spice  VDDL loss detector for the level shifters
* ============================================================================
.subckt botquil_vddl_sense VDDH VDDL VSS OFF

* Reference chain
* The diodes divide VDDH, so ref sits near 0.28 VDDH at every process and
* temperature, and OFF rises once VDDL falls under about 0.27 VDDH (0.82 V at
* 3.0 V, 0.98 V at 3.6 V). There is no loop, so nothing has to start.
XM1  pc1  pb   VDDH VDDH sg13_hv_pmos w=0.3u l=10u ng=1  ; 2 x 10 um holds the chain to 30 to 150 nA
XM2  pb   pb   pc1  VDDH sg13_hv_pmos w=0.3u l=10u ng=1  ; 2 x 10 um holds the chain to 30 to 150 nA
XM3  pb   pb   nc1  VSS  sg13_hv_nmos w=0.3u l=10u ng=1  ; upper nmos diode
XM4  nc1  pb   ref  VSS  sg13_hv_nmos w=0.3u l=10u ng=1  ; upper nmos diode
XM5  ref  ref  nc2  VSS  sg13_hv_nmos w=0.3u l=10u ng=1  ; lower nmos diode, the comparator's replica
XM6  nc2  ref  VSS  VSS  sg13_hv_nmos w=0.3u l=10u ng=1  ; lower nmos diode, the comparator's replica

* Comparator
* x is coupled to VDDH, so OFF follows VDDH up before the chain conducts.
XM7  xc   pb   VDDH VDDH sg13_hv_pmos w=0.3u l=10u ng=1  ; 1:1 copy of the chain current
XM8  x    pb   xc   VDDH sg13_hv_pmos w=0.3u l=10u ng=1  ; 1:1 copy of the chain current
XM9  x    VDDL xm   VSS  sg13_hv_nmos w=0.4u l=10u ng=1  ; 4/3 of the replica, trip 40 mV under ref
XM10 xm   VDDL VSS  VSS  sg13_hv_nmos w=0.4u l=10u ng=1  ; 4/3 of the replica, trip 40 mV under ref
XC1  x    VDDH                   cap_cmim     w=3u   l=3u  ; 14 fF, x follows VDDH up

* Output buffer
XM11 xb   x    VSS  VSS  sg13_hv_nmos w=0.3u l=2u  ng=1  ; long, little crowbar while x is slow
XM12 xb   x    VDDH VDDH sg13_hv_pmos w=0.3u l=2u  ng=1  ; long, little crowbar while x is slow
XM13 OFF  xb   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 ; 0.2 pF of OFF load in about 10 ns
XM14 OFF  xb   VDDH VDDH sg13_hv_pmos w=1u   l=0.4u  ng=1 ; 0.2 pF of OFF load in about 10 ns
XCW1 OFF  VSS                    cparasitic C=150f         ; route to the 20 shifters

.ends botquil_vddl_sense
