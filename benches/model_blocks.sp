* model_blocks: sink, correction characteristic, replica and integrators for the loop model

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Sink, correction and replica
* ----------------------------------------------------------------------------
XBIAS  vddh 0 iref vb vcas vmid vrst ibamp ibcor botquil_bias
VAMP   ibamp 0  1.0
XARRAY 0 vb vb b0 b1 b2 b3 b4 b5 botquil_dac_array
XCAS   vddh 0 b0 b1 b2 b3 b4 b5 sinkd vcas on on on on on on botquil_dac_cas
XCOR   vddh 0 sinkc vctrl vmid ibcor vcas fix var botquil_csink
XREP   vddh 0 rep vb vcas vctrl vmid ibcor on on on on on on fix var botquil_replica
XINT   vddh 0 rin v1 v2 vrst rep1 rep2 rst botquil_integ

* Sink nodes near their level at full scale into the electrode. The replica
* is measured through an ammeter into its own integrators, parked at VRST at
* the operating points.
VSD    sinkd 0  2.0
VSC    sinkc 0  2.0
VRD    rep   rin  0
IAC1   0     v1   dc 0 ac 0
IAC2   0     v2   dc 0 ac 0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
VON    on    0  {vdd}
VFIX   fix   0  {vdd}
VVAR   var   0  0
VCT    vctrl 0  1.6
VRST   rst   0  {vdd}
VR1    rep1  0  0
VR2    rep2  0  0

.options method=gear reltol=1e-4
.control
set num_threads=1

* Every figure is kept in a string variable, since each analysis opens a new
* plot and the vectors of the last one are out of reach.

* first phase: DAC, fixed correction and its replica
op
set vdd_s  = $&v(vddh)
set vmid_s = $&v(vmid)
set dac_s  = $&i(VSD)
set fix_s  = $&i(VSC)
set repf_s = $&i(VRD)
set vreset_s = $&v(v1)

* DAC copy alone
alter VFIX dc=0
op
set repd_s = $&i(VRD)

* second phase: the correction characteristic, sink and replica
alter VVAR dc=$vdd_s
let vlow  = $vmid_s - 1.2
let vhigh = $vmid_s + 1.205
set vlow_s  = $&vlow
set vhigh_s = $&vhigh
dc VCT $vlow_s $vhigh_s 0.1
let corr_v   = v(vctrl) - $vmid_s
let corr_i   = -i(VSC)
let corr_rep = i(VRD) - $repd_s
let n_points = length(corr_v)
echo "corr_points = $&n_points"
let k = 0
while k < n_points
  set kk = $&k
  let point_v   = corr_v[k]
  let point_i   = corr_i[k]
  let point_rep = corr_rep[k]
  echo "corr_v_$kk = $&point_v"
  echo "corr_i_$kk = $&point_i"
  echo "corr_rep_$kk = $&point_rep"
  let k = k + 1
end

* Integrators: capacitance of each, from a 1 kHz test current with the
* reset and steering open, as the SC step sees them in hold
alter VFIX dc=$vdd_s
alter VVAR dc=0
alter VCT dc=$vmid_s
alter VRST dc=0
alter IAC1 acmag=1
ac lin 1 1k 1k
let c1_s = imag(1/v(v1))/(2*pi*1000)
set c1_s = $&c1_s
alter IAC1 acmag=0
alter IAC2 acmag=1
ac lin 1 1k 1k
let c2_s = imag(1/v(v2))/(2*pi*1000)
set c2_s = $&c2_s

let i_dac  = -$dac_s
let i_fix  = -$fix_s
let r_dac  = i_dac/$repd_s
let rep_fix = $repf_s - $repd_s
let c1     = $c1_s
let c2     = $c2_s
let v_int  = $vreset_s + $repf_s*200e-6/c1
echo "vmid = $vmid_s"
echo "i_dac = $&i_dac"
echo "i_fix = $&i_fix"
echo "rep_dac = $repd_s"
echo "rep_fix = $&rep_fix"
echo "r_dac = $&r_dac"
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "v_reset = $vreset_s"
echo "v_int = $&v_int"
echo botquil_run_complete
.endc
.end
