* dac_array_lin: static linearity of the drawn DAC unit array

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
IREF   vddh vb  2u
RIREF  vddh vb  100meg

* ----------------------------------------------------------------------------
* Array, its reference unit as the diode on VB
* ----------------------------------------------------------------------------
* The bit drains are held at the level that their cascodes leave them at code
* 63. An off bit's cascode opens and its units carry nothing, so a code's
* current is the sum of its bits' currents.
XARRAY 0 vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
VB0    b0 0  {vbit}
VB1    b1 0  {vbit}
VB2    b2 0  {vbit}
VB3    b3 0  {vbit}
VB4    b4 0  {vbit}
VB5    b5 0  {vbit}

.param vbit = 0.5

.control
set num_threads=1
op
let bit = vector(6)
let bit[0] = -i(VB0)
let bit[1] = -i(VB1)
let bit[2] = -i(VB2)
let bit[3] = -i(VB3)
let bit[4] = -i(VB4)
let bit[5] = -i(VB5)

let current = vector(64)
let code = 0
while code < 64
  let k = 0
  let total = 0
  while k < 6
    let total = total + (floor(code/2^k) - 2*floor(code/2^(k+1)))*bit[k]
    let k = k + 1
  end
  let current[code] = total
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

* Per-code data for the datasheet's plot. wrdata writes as many rows as its
* plot's scale holds, one after op, so each vector gets a plot with a code scale.
set oplot = $curplot
setplot new
let code = vector(64)
setscale code
let inl = {$oplot}.inl
wrdata dac_inl.txt inl
let dcode = vector(63)
setscale dcode
let steps = {$oplot}.steps
wrdata dac_dnl.txt steps
.endc
.end
