* integ_pm: error amplifier loop gain in step, hold and follower feedback

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDH    vddh   0      {vdd}
IREF    vddh   iref   2u
RIREF   vddh   iref   100meg
XBIAS   vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias

* The array's reference unit is the bias diode on VB. The bit drains sit at
* the level that their cascodes leave them.
XARRAY  0 vb vb bits bits bits bits bits bits botquil_dac_array
VBITS   bits   0      0.5

* ----------------------------------------------------------------------------
* Controls, held at DC and set per configuration
* ----------------------------------------------------------------------------
VSAMPLE sample 0      0
VSTEP   step   0      0
VFLOAT  float  0      0
VSWAP   swap   0      0
VCLR    clr    0      0

* Second phase at code 63: VAR connects VCTRL to the input pair of the
* correction sink and of its replica, the larger of the two loads.
VON     on     0      {vdd}
VFIX    fix    0      0
VVAR    var    0      {vdd}

* ----------------------------------------------------------------------------
* Amplifier, SC integrator and loads
* ----------------------------------------------------------------------------
XAMP    vddh 0 vmid sum ampout ibamp botquil_erramp
XSCINT  vddh 0 v1 v2 vmid sum vctrl sample step float swap clr botquil_scint

XCSINK  vddh 0 sink vctrl vmid ibcor vcas fix var botquil_csink
VSINK   sink   0      1.5
XREP    vddh 0 repout vb vcas vctrl vmid ibcor on on on on on on fix var botquil_replica
VREP    repout 0      1.3
XCWIRE  vctrl  0      cparasitic c=100f

* The 30 pF integrators are AC shorts here, so the replica output sees a
* source at their level.
XC1     v1     0      cap_cmim w=141.4u l=141.4u
XC2     v2     0      cap_cmim w=141.4u l=141.4u
RV1     v1     vint   1g
RV2     v2     vint   1g
VINT    vint   0      1.3

* Cf and Cs pass no DC, so a huge inductor closes the loop for the operating
* point only. It resonates with Cf well below the first frequency swept.
LDC     vctrl  sum    1e15

* In hold Cs floats on junctions alone, and so does Cf while CF_FLOAT opens
* it, which leaves the operating point singular. Hold and follower therefore
* park Cs on the integrators through SAMPLE, behind the open step switches,
* and the follower is the one that HOLD_CLR makes, which keeps Cf across it. SUM and
* OUT see the same devices as in the channel's hold and CF_FLOAT.

* ----------------------------------------------------------------------------
* Loop probe
* ----------------------------------------------------------------------------
* Middlebrook double injection at the amplifier output, where the loop has
* no single high-impedance point: Tv from a series voltage source, Ti from a
* shunt current source, T = (Tv*Ti - 1)/(Tv + Ti + 2).
VINJ    probe  ampout dc 0 ac 1
IINJ    0      probe  dc 0 ac 0
VSENSE  probe  vctrl  0

.control
set noaskquit
optran 1 1 1 0 1u 0
let vhigh = @vddh[dc]
let pm_all = vector(3)

* step, hold, follower
let config = 0
while config < 3
  alter vsample dc = 0
  alter vstep   dc = 0
  alter vfloat  dc = 0
  alter vswap   dc = 0
  alter vclr    dc = 0
  if config = 0
    alter vstep dc = $&vhigh
  end
  if config > 0
    alter vsample dc = $&vhigh
  end
  if config = 2
    alter vclr dc = $&vhigh
  end

  alter vinj  acmag = 1
  alter iinj  acmag = 0
  ac dec 40 0.1 1g
  let tv_run = -v(ampout)/v(probe)
  set voltplot = $curplot

  alter vinj  acmag = 0
  alter iinj  acmag = 1
  ac dec 40 0.1 1g
  let ti_run = i(vinj)/i(vsense)
  let tv_run = {$voltplot}.tv_run
  let loop = (tv_run*ti_run - 1)/(tv_run + ti_run + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*ph(loop)
  meas ac f_cross when loop_db=0 fall=1
  meas ac ph_cross find loop_ph at=f_cross
  meas ac gain_low find loop_db at=0.1
  let margin = 180 + ph_cross
  if margin > 180
    let margin = margin - 360
  end
  let pm_all[config] = margin
  set config_s = $&config
  wrdata loop_gain_{$config_s}.txt loop_db loop_ph
  if config = 2
    let dc_gain = gain_low
  end
  let config = config + 1
end

let pm_step_deg   = pm_all[0]
let pm_hold_deg   = pm_all[1]
let pm_follow_deg = pm_all[2]
let pm_deg        = vecmin(pm_all)
let dc_gain_db    = dc_gain
echo "pm_step_deg = $&pm_step_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_follow_deg = $&pm_follow_deg"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
