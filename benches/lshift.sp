* lshift: switching, static current and fail-safe of one level shifter and the supply sense

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDH comes up first with VDDL at 0 V. VDDL is later lost for 40 us while IN
* is high, then ramped down to 0.6 V and back at about 1 mV/us, slowly against
* the sense's response, to find its thresholds. IN follows VDDL because its
* buffer runs on VDDL.
VDDH   vddh  0  PWL(0 0  1u 0  2u {vdd})
VDDL   vddl  0  PWL(0 0  52u 0  53u {vddl}  130u {vddl}  131u 0  170u 0  171u {vddl}
+                   200u {vddl}  800u 0.6  1400u {vddl})
VSS    vss   0  0

* ----------------------------------------------------------------------------
* Input, a kit buffer on VDDL as in the channel
* ----------------------------------------------------------------------------
* The buffer's own edge, not the source's 1 ns one, reaches IN, as from the
* sequencer. It runs from the bench's VDDL, outside the shifter's meter.
VIN    drive 0  PWL(0 0  70u 0  70.001u {vddl}  90u {vddl}  90.001u 0
+                   110u 0  110.001u {vddl}  130u {vddl}  131u 0  170u 0  171u {vddl}
+                   200u {vddl}  800u 0.6  1400u {vddl})
RIN    drive buf_in  1k
XBUF   in  buf_in  vddl  vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test, on supplies of its own for its static current
* ----------------------------------------------------------------------------
VMH    vddh  vddh_dut  0
VML    vddl  vddl_dut  0
XDUT   vddl_dut vddh_dut vss in off out out_n  botquil_lshift
COUT   out    0  1p
COUTN  out_n  0  1p

* ----------------------------------------------------------------------------
* Supply sense and the other 19 shifters on OFF
* ----------------------------------------------------------------------------
VMS    vddh  vddh_sense  0
XSENSE vddh_sense vddl vss off  botquil_vddl_sense
XL1    vddl vddh vss vss off  load1_p  load1_n   botquil_lshift
XL2    vddl vddh vss vss off  load2_p  load2_n   botquil_lshift
XL3    vddl vddh vss vss off  load3_p  load3_n   botquil_lshift
XL4    vddl vddh vss vss off  load4_p  load4_n   botquil_lshift
XL5    vddl vddh vss vss off  load5_p  load5_n   botquil_lshift
XL6    vddl vddh vss vss off  load6_p  load6_n   botquil_lshift
XL7    vddl vddh vss vss off  load7_p  load7_n   botquil_lshift
XL8    vddl vddh vss vss off  load8_p  load8_n   botquil_lshift
XL9    vddl vddh vss vss off  load9_p  load9_n   botquil_lshift
XL10   vddl vddh vss vss off  load10_p load10_n  botquil_lshift
XL11   vddl vddh vss vss off  load11_p load11_n  botquil_lshift
XL12   vddl vddh vss vss off  load12_p load12_n  botquil_lshift
XL13   vddl vddh vss vss off  load13_p load13_n  botquil_lshift
XL14   vddl vddh vss vss off  load14_p load14_n  botquil_lshift
XL15   vddl vddh vss vss off  load15_p load15_n  botquil_lshift
XL16   vddl vddh vss vss off  load16_p load16_n  botquil_lshift
XL17   vddl vddh vss vss off  load17_p load17_n  botquil_lshift
XL18   vddl vddh vss vss off  load18_p load18_n  botquil_lshift
XL19   vddl vddh vss vss off  load19_p load19_n  botquil_lshift

* Device stress needs reltol 1e-5, since 1e-4 leaves about 0.4 mV of solver
* error at 3.6 V.
.options method=gear reltol=1e-5
.csparam high_level={vdd}
.csparam low_level={vddl}

.control
save v(in) v(out) v(out_n) v(off) v(vddl) i(vmh) i(vml) i(vms)
+ v(vddh_dut) v(vddh_sense) v(vddl_dut) v(vss)
+ v(xdut.cas) v(xdut.cas_n) v(xdut.hold) v(xdut.hold_n) v(xdut.in_n) v(xdut.out_b) v(xdut.outn_b) v(xdut.nor_p)
+ v(xsense.nc1) v(xsense.nc2) v(xsense.pb) v(xsense.pc1) v(xsense.ref) v(xsense.x) v(xsense.xb)
+ v(xsense.xc) v(xsense.xm)
* A 1 us step limit gives the delays and stress of a 2 ns one, in a tenth of the time.
tran 2n 1400u 0 1u
let half_in  = low_level / 2
let half_out = high_level / 2
* Each shifter is charged its twentieth of the shared sense.
let supply   = i(vmh) + i(vml) + i(vms) / 20

* Delay, both outputs
meas tran in_rise   when v(in)=half_in      rise=1 from=60u
meas tran out_rise  when v(out)=half_out    rise=1 from=60u
meas tran outn_fall when v(out_n)=half_out  fall=1 from=60u
meas tran in_fall   when v(in)=half_in      fall=1 from=80u
meas tran out_fall  when v(out)=half_out    fall=1 from=80u
meas tran outn_rise when v(out_n)=half_out  rise=1 from=80u
let delay_rise_ns = 1e9 * (max(out_rise, outn_fall) - in_rise)
let delay_fall_ns = 1e9 * (max(out_fall, outn_rise) - in_fall)

* Static current and output levels
meas tran current_high avg supply  from=85u  to=89u
meas tran current_low  avg supply  from=105u to=109u
meas tran out_high     find v(out)   at=89u
meas tran outn_low     find v(out_n) at=89u
meas tran out_low      find v(out)   at=109u
meas tran outn_high    find v(out_n) at=109u
let static_na_high = 1e9 * current_high
let static_na_low  = 1e9 * current_low
let rail_error_mv  = 1e3 * max(max(high_level - out_high, outn_low), max(out_low, high_level - outn_high))

* Sense current with VDDL present and absent
meas tran sense_on   avg i(vms)  from=85u  to=89u
meas tran sense_off  avg i(vms)  from=160u to=169u
let sense_static_na     = 1e9 * sense_on
let sense_static_off_na = 1e9 * sense_off

* Fail-safe
meas tran safe_fall       when v(out)=0.3 fall=1 from=130u
meas tran powerup_off_v   find v(off)   at=3u
meas tran powerup_out_v   find v(out)   at=52u
meas tran powerup_outn_v  find v(out_n) at=52u
meas tran failsafe_out_v  find v(out)   at=169u
meas tran failsafe_outn_v find v(out_n) at=169u
meas tran return_out_v    find v(out)   at=190u
let failsafe_us = 1e6 * (safe_fall - 130u)

* Sense thresholds on the slow ramp, and the outputs in between
meas tran off_rise_t when v(off)=half_out rise=1 from=200u
meas tran off_fall_t when v(off)=half_out fall=1 from=800u
meas tran vddl_falling find v(vddl) when v(off)=half_out rise=1 from=200u
meas tran vddl_rising  find v(vddl) when v(off)=half_out fall=1 from=800u
let sense_threshold_v = vddl_falling
let sense_release_v   = vddl_rising
let window_start = off_rise_t + 2u
let window_end   = off_fall_t - 2u
meas tran window_out_v  max v(out)   from=$&window_start to=$&window_end
meas tran window_outn_v min v(out_n) from=$&window_start to=$&window_end

* Device stress, from the post script
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(in) v(off) v(out) v(out_n) v(vddh_dut) v(vddh_sense) v(vddl) v(vddl_dut) v(vss)
+ v(xdut.cas) v(xdut.cas_n) v(xdut.hold) v(xdut.hold_n) v(xdut.in_n) v(xdut.nor_p) v(xdut.out_b) v(xdut.outn_b)
+ v(xsense.nc1) v(xsense.nc2) v(xsense.pb) v(xsense.pc1) v(xsense.ref) v(xsense.x) v(xsense.xb)
+ v(xsense.xc) v(xsense.xm)

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "static_na_high = $&static_na_high"
echo "static_na_low = $&static_na_low"
echo "rail_error_mv = $&rail_error_mv"
echo "sense_static_na = $&sense_static_na"
echo "sense_static_off_na = $&sense_static_off_na"
echo "failsafe_us = $&failsafe_us"
echo "powerup_off_v = $&powerup_off_v"
echo "powerup_out_v = $&powerup_out_v"
echo "powerup_outn_v = $&powerup_outn_v"
echo "failsafe_out_v = $&failsafe_out_v"
echo "failsafe_outn_v = $&failsafe_outn_v"
echo "return_out_v = $&return_out_v"
echo "sense_threshold_v = $&sense_threshold_v"
echo "sense_release_v = $&sense_release_v"
echo "window_out_v = $&window_out_v"
echo "window_outn_v = $&window_outn_v"
.endc

.end
