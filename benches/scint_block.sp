* scint_block: SC integrator with error amplifier, step gain, offset and state gain

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The loop bench sets the period, the integrators' level and VMID to those of
* the channel at its corner, so that e holds the leakage of a whole period.
.param cycles = 40
.param vmidv  = 1.6
.param tc     = 20u
.param tper   = {cycles*tc}
.param tedge  = 20n
.param vcm    = 1.3
.param delta  = 40m

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDH    vddh   0      {vdd}
VMID    vmid   0      {vmidv}
IBAMP   vddh   ibamp  2u
RBAMP   vddh   ibamp  100meg

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XAMP    vddh 0 vmid sum vctrl ibamp botquil_erramp
XSCINT  vddh 0 v1 v2 vmid sum vctrl sample step float swap clr botquil_scint

XCGATE  vctrl  0      cap_cmim w=14.14u l=14.14u
XCWIRE  vctrl  0      cparasitic c=100f

* ----------------------------------------------------------------------------
* Integrators and their preset switches
* ----------------------------------------------------------------------------
XC1     v1     0      cap_cmim w=141.4u l=141.4u
XC2     v2     0      cap_cmim w=141.4u l=141.4u

XMP1N   v1     pre    set1   0     sg13_hv_nmos w=2u l=0.45u ng=1
XMP1P   v1     preb   set1   vddh  sg13_hv_pmos w=2u l=0.40u ng=1
XMP2N   v2     pre    set2   0     sg13_hv_nmos w=2u l=0.45u ng=1
XMP2P   v2     preb   set2   vddh  sg13_hv_pmos w=2u l=0.40u ng=1

* V1 - V2 per period: +delta, 0, 0, 0, -delta
VSET1   set1   0  PWL(0 {vcm+delta/2}
+                 {tper} {vcm+delta/2} {tper+tedge} {vcm}
+                 {4*tper} {vcm} {4*tper+tedge} {vcm-delta/2})
VSET2   set2   0  PWL(0 {vcm-delta/2}
+                 {tper} {vcm-delta/2} {tper+tedge} {vcm}
+                 {4*tper} {vcm} {4*tper+tedge} {vcm+delta/2})

* Preset closed in cycles 0 to 22 of every period
VPRE    pre    0  PWL(0 {vdd} {23*tc} {vdd} {23*tc+tedge} 0 {tper-tedge} 0 {tper} {vdd}) r=0
VPREB   preb   0  PWL(0 0 {23*tc} 0 {23*tc+tedge} {vdd} {tper-tedge} {vdd} {tper} 0) r=0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* STEP is also asserted in cycles 0 and 1 of the first period, under CLR, so
* that Cs starts discharged at VMID as after every later step, and no node
* floats at the operating point.
VSAMPLE csample 0  PWL(0 0 {25*tc} 0 {25*tc+tedge} {vdd} {26*tc} {vdd} {26*tc+tedge} 0 {tper} 0) r=0
VSTEP   cstep   0  PWL(0 {vdd} {2*tc} {vdd} {2*tc+tedge} 0
+   {0*tper+27*tc} 0 {0*tper+27*tc+tedge} {vdd} {0*tper+28*tc} {vdd} {0*tper+28*tc+tedge} 0
+   {1*tper+27*tc} 0 {1*tper+27*tc+tedge} {vdd} {1*tper+28*tc} {vdd} {1*tper+28*tc+tedge} 0
+   {2*tper+27*tc} 0 {2*tper+27*tc+tedge} {vdd} {2*tper+28*tc} {vdd} {2*tper+28*tc+tedge} 0
+   {3*tper+27*tc} 0 {3*tper+27*tc+tedge} {vdd} {3*tper+28*tc} {vdd} {3*tper+28*tc+tedge} 0
+   {4*tper+27*tc} 0 {4*tper+27*tc+tedge} {vdd} {4*tper+28*tc} {vdd} {4*tper+28*tc+tedge} 0
+   {5*tper+27*tc} 0 {5*tper+27*tc+tedge} {vdd} {5*tper+28*tc} {vdd} {5*tper+28*tc+tedge} 0)
VFLOAT  cfloat  0  PWL(0 0 {28*tc} 0 {28*tc+tedge} {vdd} {31*tc} {vdd} {31*tc+tedge} 0 {tper} 0) r=0
VSWAP   cswap   0  PWL(0 0 {29*tc} 0 {29*tc+tedge} {vdd} {tper+29*tc} {vdd} {tper+29*tc+tedge} 0 {2*tper} 0) r=0
VCLR    cclr    0  PWL(0 {vdd} {20*tc} {vdd} {20*tc+tedge} 0)

RSAMPLE csample sample 1k
RSTEP   cstep   step   1k
RFLOAT  cfloat  float  1k
RSWAP   cswap   swap   1k
RCLR    cclr    clr    1k

.option method=gear reltol=1e-5

.csparam tc   = {tc}
.csparam tper = {tper}
.csparam tstop = {5*tper + 25*tc}

.control
set noaskquit
tran 50n $&tstop 0 1u

* States and inputs
let v_state = vector(6)
let v_input = vector(6)
let v_ctrl  = v(vctrl) - v(vmid)
let v_diff  = v(v1) - v(v2)
let k = 0
while k < 6
  let t_probe = k*tper + 24.5*tc
  meas tran v_now find v_ctrl at=$&t_probe
  meas tran d_now find v_diff at=$&t_probe
  let v_state[k] = v_now
  let v_input[k] = d_now
  let k = k + 1
end

* Least squares for -v(k+1) = rho*v(k) + rho*a*d(k) + rho*e over five periods
let x_v = v_state[0,4]
let x_d = v_input[0,4]
let y   = -v_state[1,5]
let n   = length(y)
let s_vv = mean(x_v*x_v)*n
let s_vd = mean(x_v*x_d)*n
let s_v  = mean(x_v)*n
let s_dd = mean(x_d*x_d)*n
let s_d  = mean(x_d)*n
let r_v  = mean(x_v*y)*n
let r_d  = mean(x_d*y)*n
let r_1  = mean(y)*n
let m_11 = s_dd*n - s_d*s_d
let m_12 = s_vd*n - s_d*s_v
let m_13 = s_vd*s_d - s_dd*s_v
let det  = s_vv*m_11 - s_vd*m_12 + s_v*m_13
let x_1  = (r_v*m_11 - s_vd*(r_d*n - s_d*r_1) + s_v*(r_d*s_d - s_dd*r_1))/det
let x_2  = (s_vv*(r_d*n - s_d*r_1) - r_v*m_12 + s_v*(s_vd*r_1 - r_d*s_v))/det
let x_3  = (s_vv*(s_dd*r_1 - s_d*r_d) - s_vd*(s_vd*r_1 - s_v*r_d) + r_v*m_13)/det

let scint_rho  = x_1
let scint_a    = x_2/x_1
let scint_e_mv = 1000*x_3/x_1
echo "scint_a = $&scint_a"
echo "scint_e_mv = $&scint_e_mv"
echo "scint_rho = $&scint_rho"
echo botquil_run_complete
.endc

.end
