* correction_noise: correction current noise in hold, estimated from .noise

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDH    vddh   0      {vdd}
IREF    vddh   iref   2u
RIREF   vddh   iref   100meg
XBIAS   vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias
XARRAY  0 vb vb bits bits bits bits bits bits botquil_dac_array
VBITS   bits   0      0.5

* ----------------------------------------------------------------------------
* Controls: hold, second phase at code 63
* ----------------------------------------------------------------------------
* Cs floats in hold with its plates on junctions alone, which leaves the
* operating point singular. SAMPLE parks it on the integrators instead,
* behind the open step switches, so SUM sees the same devices.
VSAMPLE sample 0      {vdd}
VSTEP   step   0      0
VFLOAT  float  0      0
VSWAP   swap   0      0
VCLR    clr    0      0
VON     on     0      {vdd}
VFIX    fix    0      0
VVAR    var    0      {vdd}

* ----------------------------------------------------------------------------
* Amplifier, Cf and the loads on VCTRL
* ----------------------------------------------------------------------------
XAMP    vddh 0 vmid sum vctrl ibamp botquil_erramp
XSCINT  vddh 0 vint vint vmid sum vctrl sample step float swap clr botquil_scint
VINT    vint   0      1.3
XREP    vddh 0 repout vb vcas vctrl vmid ibcor on on on on on on fix var botquil_replica
VREP    repout 0      1.3

* Cf passes no DC, so a huge inductor sets the operating point with VCTRL at
* the amplifier's follower level. It resonates with Cf near 7 mHz, far below
* the sweep.
LDC     vctrl  sum    1e15


* Wire loads
XCW1    vctrl  0      cparasitic c=60f
XCW2    sink   0      cparasitic c=80f
XCW3    vmid   0      cparasitic c=60f
XCW5    vcas   0      cparasitic c=60f

* ----------------------------------------------------------------------------
* Correction sink, output held near its level at full scale
* ----------------------------------------------------------------------------
XCSINK  vddh 0 sink vctrl vmid ibcor vcas fix var botquil_csink
VSINK   sink   0      dc 2.0 ac 1

* The noise output must be a voltage, so a noiseless transresistance of
* 1 V/A turns the sink current into one.
HSENSE  isense 0      VSINK 1

.control
set num_threads=1
set noaskquit

let period = 200e-6
let pair   = 4e-3

* Operating point
* ngspice's fallback to a transient operating point is switched off, so an
* operating point that fails ends the run.
optran 1 1 1 0 1u 0
op
let vctrl_offset_mv = 1e3*(v(vctrl) - v(vmid))
let i_corr_dc_ua = -1e6*i(vsink)
set offset_s = $&vctrl_offset_mv
set dc_s     = $&i_corr_dc_ua

* ----------------------------------------------------------------------------
* Correction current
* ----------------------------------------------------------------------------
noise v(isense) vsink dec 50 1 10meg
setplot noise1
let freq = real(frequency)
let spectrum = real(onoise_spectrum)^2
let points = length(freq)

* Spot noise at the sweep point nearest 1 kHz
let index = 0
let best = 0
let best_error = 1e9
while index < points
  let error = abs(log10(freq[index]/1e3))
  if error < best_error
    let best_error = error
    let best = index
  end
  let index = index + 1
end
let i_corr_noise_pa_rthz_1k = 1e12*sqrt(spectrum[best])

* Charge of one phase over the whole sweep
* One phase's charge is the current integrated over T, so its variance is
* the spectrum weighted by (sin(pi f T)/(pi f))^2. Above 1/T the sweep
* cannot follow the nulls of that weight, so sin^2 is replaced by its mean,
* which changes the white-noise result by under 0.5 %. Flicker noise and the
* leakage noise integrated on Cf rise towards 1 Hz, so the figure grows if
* the sweep starts lower.
let corner_freq = 1/period
let phase = pi*freq*period
let weight_exact = (sin(phase)/(pi*freq))^2
let weight_mean  = 0.5/(pi*freq)^2
let below = freq lt corner_freq
let weight = below*weight_exact + (1 - below)*weight_mean
let weighted = spectrum*weight
let step_freq = freq[1,points-1] - freq[0,points-2]
let trapezoid = 0.5*(weighted[1,points-1] + weighted[0,points-2])*step_freq
let charge_var = mean(trapezoid)*length(trapezoid)
let corr_charge_noise_fc = 1e15*sqrt(charge_var)
let corr_noise_na_rms = 1e9*sqrt(charge_var)/pair

set spot_s   = $&i_corr_noise_pa_rthz_1k
set charge_s = $&corr_charge_noise_fc
set equiv_s  = $&corr_noise_na_rms

* ----------------------------------------------------------------------------
* Amplifier output
* ----------------------------------------------------------------------------
noise v(vctrl) vsink dec 50 1 10meg
let vctrl_noise_uv_rms = 1e6*onoise_total

echo "corr_charge_noise_fc = $charge_s"
echo "corr_noise_na_rms = $equiv_s"
echo "vctrl_noise_uv_rms = $&vctrl_noise_uv_rms"
echo "i_corr_noise_pa_rthz_1k = $spot_s"
echo "vctrl_offset_mv = $offset_s"
echo "i_corr_dc_ua = $dc_s"
.endc

.end
