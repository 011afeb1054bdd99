* dac_lin: static linearity of the current DAC

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Array, cascodes and bias
* ----------------------------------------------------------------------------
XBIAS  vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias
XAMP   vddh 0 vmid amp_out amp_out ibamp botquil_erramp      ; IBAMP's own load, as a follower
XARRAY 0 vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS   vddh 0 b0 b1 b2 b3 b4 b5 sink vcas on0 on1 on2 on3 on4 on5 botquil_dac_cas
VSINK  sink 0  1.5

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
VON0   on0 0  0
VON1   on1 0  0
VON2   on2 0  0
VON3   on3 0  0
VON4   on4 0  0
VON5   on5 0  0

.control
optran 1 1 1 0 1u 0
set num_threads=1
op
set vdd_s = $&v(vddh)

* Results live in a plot of their own, because every op opens a new one.
setplot new
set results = $curplot
let current = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = (floor(code/2^bit) - 2*floor(code/2^(bit+1)))*$vdd_s
    set level_s = $&level
    set bit_s = $&bit
    alter VON$bit_s dc=$level_s
    let bit = bit + 1
  end
  op
  set sink_s = $&i(VSINK)
  setplot $results
  let current[code] = -$sink_s
  let code = code + 1
end

* endpoint fit
let lsb = (current[63] - current[0])/63
let ideal = current[0] + lsb*vector(64)
let inl = (current - ideal)/lsb
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = (current[k+1] - current[k])/lsb - 1
  let k = k + 1
end
let inl_max = vecmax(abs(inl))
let dnl_max = vecmax(abs(steps))
let lsb_ua = lsb*1e6
let fs_ua = current[63]*1e6
echo "inl_lsb = $&inl_max"
echo "dnl_lsb = $&dnl_max"
echo "lsb_ua = $&lsb_ua"
echo "fs_ua = $&fs_ua"
.endc
.end
