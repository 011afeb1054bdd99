* ============================================================================
* botquil_lshift.spice  Fail-safe 1.2 V to 3.3 V level shifter
* ============================================================================
.subckt botquil_lshift VDDL VDDH VSS IN OFF OUT OUT_N

* Input inverter
XM1  in_n    IN      VDDL   VDDL sg13_lv_pmos w=0.3u l=1u    ng=1 ; long against leakage at 85 C
XM2  in_n    IN      VSS    VSS  sg13_lv_nmos w=0.3u l=1u    ng=1 ; long against leakage at 85 C
XC1  in_n    VSS                 cap_cmim     w=3u   l=3u         ; 14 fF damps feed-through under VSS

* Latch
* The latch nodes carry their own capacitors. Without them the swing of one node
* couples through the pmos gate into the other, undriven for a moment, and
* kicks it about 0.5 V under VSS.
* XM3 and XM4 hang under cascodes gated by VDDH, so their drains stay under
* about VDDH - 0.9 V and a gate kicked under VSS by the input edge never faces
* a latch node at VDDH. A cascode gated by VDDL floats its lower node when
* VDDL is lost, and the falling gate kicked that node 0.2 V under VSS.
XM3  cas_n   IN      VSS    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ; beats XM5 at 1.08 V gate drive
XM4  cas     in_n    VSS    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ; beats XM6 at 1.08 V gate drive
XM18 hold_n  VDDH    cas_n  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ; full gate drive, as wide as XM3
XM19 hold    VDDH    cas    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ; full gate drive, as wide as XM4
XM5  hold_n  hold    VDDH   VDDH sg13_hv_pmos w=0.3u l=2u    ng=1 ; weak so a 1.08 V input flips it
XM6  hold    hold_n  VDDH   VDDH sg13_hv_pmos w=0.3u l=2u    ng=1 ; weak so a 1.08 V input flips it
XC2  hold    VSS                 cap_cmim     w=8u   l=8u         ; 96 fF holds the kick to 30 mV
XC3  hold_n  VSS                 cap_cmim     w=8u   l=8u         ; 96 fF holds the kick to 30 mV

* Output drivers
XM7  out_b   hold    VSS    VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 ; small, drives one 6 fF driver
XM8  out_b   hold    VDDH   VDDH sg13_hv_pmos w=0.6u l=0.4u  ng=1 ; small, drives one 6 fF driver
XM9  OUT     out_b   VSS    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ; 1 pF edge in about 10 ns
XM10 OUT     out_b   VDDH   VDDH sg13_hv_pmos w=2u   l=0.4u  ng=1 ; 1 pF edge in about 10 ns
XM11 outn_b  hold_n  VSS    VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 ; small, drives one 6 fF driver
XM12 outn_b  hold_n  nor_p  VDDH sg13_hv_pmos w=0.3u l=0.4u  ng=1 ; half of XM8, so OFF kicks hold_n less
XM13 OUT_N   outn_b  VSS    VSS  sg13_hv_nmos w=1u   l=0.45u ng=1 ; 1 pF edge in about 10 ns
XM14 OUT_N   outn_b  VDDH   VDDH sg13_hv_pmos w=2u   l=0.4u  ng=1 ; 1 pF edge in about 10 ns

* Off state
* With OFF high the latch is pulled to OUT low, and outn_b is a NOR of hold_n
* and OFF. The NOR is needed because IN at 0.8 to 1 V still flips hold_n
* against XM5, which would close a high side while OFF is asserted.
XM15 hold    OFF     VSS    VSS  sg13_hv_nmos w=0.3u l=1u    ng=1 ; full gate drive beats XM6
XM16 nor_p   OFF     VDDH   VDDH sg13_hv_pmos w=0.6u l=0.4u  ng=1 ; twice XM12, keeps its edge
XM17 outn_b  OFF     VSS    VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1 ; holds OUT_N high while OFF
.ends botquil_lshift
