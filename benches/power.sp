* power: electrode current of the channel after supply loss and power-up

.include $ROOT/spice/botquil.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* VDDH comes up over 10 us with VDDL at 0 V, then the reference. VDDL comes
* up, is stepped off in a cathodic phase at 240 us, comes back, and from
* 430 us falls at 1 V/ms through the sense threshold in a second cathodic
* phase.
VDDH   vddh  0  PWL(0 0  1u 0  11u {vdd})
VDDL   vddl  0  PWL(0 0  100u 0  101u {vddl}  240u {vddl}  241u 0  340u 0  341u {vddl}
+                   430u {vddl}  {430u + (vddl - 0.5) * 1m} 0.5)
IREF   vddh  iref  PWL(0 0  11u 0  21u 2u)
RIREF  vddh  iref  100meg

* ----------------------------------------------------------------------------
* Controls, kit buffers on VDDL
* ----------------------------------------------------------------------------
* The low side on EA closes 20 us ahead of the phase. The phase holds HI_B,
* every DAC bit, CORR_FIX and REP_1, as a cathodic first phase at code 63.
VLO    lo_src     0  PWL(0 0  120u 0  120.001u {vddl}  300u {vddl}  300.001u 0
+                       360u 0  360.001u {vddl})
RLO    lo_src     lo_in     1k
VPH    phase_src  0  PWL(0 0  140u 0  140.001u {vddl}  300u {vddl}  300.001u 0
+                       380u 0  380.001u {vddl})
RPH    phase_src  phase_in  1k

XB_ON0    dac_on0    phase_in  vddl 0 sg13g2_buf_1
XB_ON1    dac_on1    phase_in  vddl 0 sg13g2_buf_1
XB_ON2    dac_on2    phase_in  vddl 0 sg13g2_buf_1
XB_ON3    dac_on3    phase_in  vddl 0 sg13g2_buf_1
XB_ON4    dac_on4    phase_in  vddl 0 sg13g2_buf_1
XB_ON5    dac_on5    phase_in  vddl 0 sg13g2_buf_1
XB_FIX    corr_fix   phase_in  vddl 0 sg13g2_buf_1
XB_VAR    corr_var   0         vddl 0 sg13g2_buf_1
XB_HI_A   hi_a       0         vddl 0 sg13g2_buf_1
XB_HI_B   hi_b       phase_in  vddl 0 sg13g2_buf_1
XB_LO_A   lo_a       lo_in     vddl 0 sg13g2_buf_1
XB_LO_B   lo_b       0         vddl 0 sg13g2_buf_1
XB_REP1   rep_1      phase_in  vddl 0 sg13g2_buf_1
XB_REP2   rep_2      0         vddl 0 sg13g2_buf_1
XB_RST    int_rst    0         vddl 0 sg13g2_buf_1
XB_SAMP   sc_sample  0         vddl 0 sg13g2_buf_1
XB_STEP   sc_step    0         vddl 0 sg13g2_buf_1
XB_FLOAT  cf_float   0         vddl 0 sg13g2_buf_1
XB_SWAP   cf_swap    0         vddl 0 sg13g2_buf_1
XB_CLR    hold_clr   0         vddl 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Channel and electrode
* ----------------------------------------------------------------------------
XDUT   vddh vddl 0 iref ea eb dac_on0 dac_on1 dac_on2 dac_on3 dac_on4 dac_on5
+      corr_fix corr_var hi_a hi_b lo_a lo_b rep_1 rep_2 int_rst sc_sample sc_step
+      cf_float cf_swap hold_clr botquil

* Each terminal passes the kit's analog pad, core on padres. The pads'
* resistors have their bodies on sub!, which the pad library leaves local.
.global sub!
VSUB   sub!   0  0
XPADA  0 vddl 0 vddh ea_pad ea sg13g2_IOPadAnalog
XPADB  0 vddl 0 vddh eb_pad eb sg13g2_IOPadAnalog

* 10 pF of bond pad and lead on each terminal
CPA    ea_pad 0  10p
CPB    eb_pad 0  10p

VMEB   eb_pad eb_tissue  0
RS     eb_tissue  e_mid  5k
CW     e_mid  ea_pad  100n
RW     e_mid  ea_pad  1meg

* With the default reltol and trtol the time step runs at its 2 us limit into
* the sense edge, and Newton then fails at any step after it. With trtol = 1
* the pads' diodes stop the fast corner's time step as VDDH comes up, so
* trtol is 3 with steps of 1 us at most. A failed operating point ends the
* run, instead of ngspice's fallback to a transient one.
.options method=gear gmin=1e-15 reltol=1e-4 trtol=3
.csparam high_level={vdd}

.control
optran 1 1 1 0 1u 0
save v(ea) v(eb) v(vddl) v(xdut.off) i(vmeb)

* Breakpoints through the sense edge
* A 1 us step across OFF's edge fails Newton at the slow corner (678 us), and
* no shorter retry from there converges. Points on the ramp's own line every
* 1 mV (1 us) from 0.97 V to 0.79 V of VDDL, which span the sense threshold
* at every corner, restart the step at 0.1 us each microsecond, so no step
* crosses the edge at the 1 us limit.
let ramp    = @vddl[pwl]
let pairs   = length(ramp) / 2
let t_top   = ramp[2 * pairs - 4]
let v_top   = ramp[2 * pairs - 3]
let t_end   = ramp[2 * pairs - 2]
let v_end   = ramp[2 * pairs - 1]
let points  = 181
let edge    = vector(2 * pairs + 2 * points)
let k = 0
while k < 2 * pairs - 2
  let edge[k] = ramp[k]
  let k = k + 1
end
let j = 0
while j < points
  let level = 0.97 - j * 1m
  let edge[k] = t_top + (v_top - level) / (v_top - v_end) * (t_end - t_top)
  let edge[k + 1] = level
  let k = k + 2
  let j = j + 1
end
let edge[k] = t_end
let edge[k + 1] = v_end
alter @vddl[pwl] = edge

tran 0.1u 1160u 0 1u
let iabs = abs(i(vmeb))
let half = high_level / 2

* Power-up, VDDH at its level from 11 us
meas tran i_up     avg iabs  from=31u  to=100u

* Step, VDDL off at 240 us
meas tran i_phase  avg iabs  from=200u to=240u
meas tran i_step   avg iabs  from=260u to=340u

* Ramp, from VDDL under 0.7 V, which is below the sense threshold at every
* corner. The charge counts from VDDL under 1.07 V, out of the logic's range.
meas tran t_low    when v(vddl)=0.7  fall=1 from=430u
meas tran t_out    when v(vddl)=1.07 fall=1 from=430u
meas tran vddl_off find v(vddl) when v(xdut.off)=half rise=1 from=430u
let ramp_start = t_low + 20u
let ramp_end   = t_low + 100u
meas tran i_ramp   avg iabs  from=$&ramp_start to=$&ramp_end
meas tran q_window integ iabs from=$&t_out to=$&ramp_end

let i_after_up_na    = 1e9 * i_up
let i_after_step_na  = 1e9 * i_step
let i_after_ramp_na  = 1e9 * i_ramp
let phase_ua         = 1e6 * i_phase
let window_nc        = 1e9 * q_window
let ramp_off_vddl_v  = vddl_off
let terminal_max_v   = max(vecmax(v(ea)), vecmax(v(eb)))
let terminal_min_v   = min(vecmin(v(ea)), vecmin(v(eb)))

echo "i_after_up_na = $&i_after_up_na"
echo "i_after_step_na = $&i_after_step_na"
echo "i_after_ramp_na = $&i_after_ramp_na"
echo "phase_ua = $&phase_ua"
echo "ramp_off_vddl_v = $&ramp_off_vddl_v"
echo "window_nc = $&window_nc"
echo "terminal_max_v = $&terminal_max_v"
echo "terminal_min_v = $&terminal_min_v"
.endc

.end
