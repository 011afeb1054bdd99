* model_dc: sink, replica, correction, integrators and amplifier of the channel
.include $ROOT/spice/botquil.spice

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
* The channel is the first device, so a mismatch seed gives it the same draw
* here as in every other deck that places it first.
XDUT   vddh vddl 0 iref ea eb on0 on1 on2 on3 on4 on5 fix var hi_a hi_b
+      lo_a lo_b rep_1 rep_2 int_rst sample step float swap clr botquil

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VDDH   vddh 0  {vdd}
VDDL   vddl 0  {vddl}
IREF   vddh iref  2u
RIREF  vddh iref  100meg

* ----------------------------------------------------------------------------
* Electrode terminals and probes
* ----------------------------------------------------------------------------
* EA takes the sink current through the closed low side at about the level
* that full scale leaves it in the channel. The integrator probes hold C1 and
* C2 at VRST and take the replica current. The summing-node probe feeds VCTRL
* back to the amplifier's input less VSET, so the amplifier itself drives
* VCTRL to VMID + vos + VSET.
VEA    ea    0  2.0
VEB    eb    0  2.0
BP1    p1    0  V = v(xdut.vrst)
BP2    p2    0  V = v(xdut.vrst)
VP1    xdut.v1  p1  dc 0 ac 0
VP2    xdut.v2  p2  dc 0 ac 0
VSET   vset  0  0
BSUM   xdut.sum 0   V = v(xdut.vctrl) - v(vset)

* ----------------------------------------------------------------------------
* Controls, 1.2 V through 1 kOhm
* ----------------------------------------------------------------------------
* At the operating points code 63 is on and the steering open; VAR and REP_2
* have a DC part for the correction sweep. The transient then holds each
* state below for tstate and reads it at the end.
*
* State  Code  Controls
*   0     63   REP_1
*   1     63   CORR_FIX, REP_1
*   2-7   31, 15, 7, 3, 1, 0 with REP_1, one bit off at a time
*   8-9    2, 10 with REP_1
*  10     63   REP_2
.param tstate = 20u
.param tedge  = 20n

VON0   t_on0   0  PWL(0 {vddl} {7*tstate} {vddl} {7*tstate+tedge} 0 {10*tstate} 0 {10*tstate+tedge} {vddl})
VON1   t_on1   0  PWL(0 {vddl} {6*tstate} {vddl} {6*tstate+tedge} 0 {8*tstate} 0 {8*tstate+tedge} {vddl})
VON2   t_on2   0  PWL(0 {vddl} {5*tstate} {vddl} {5*tstate+tedge} 0 {10*tstate} 0 {10*tstate+tedge} {vddl})
VON3   t_on3   0  PWL(0 {vddl} {4*tstate} {vddl} {4*tstate+tedge} 0 {9*tstate} 0 {9*tstate+tedge} {vddl})
VON4   t_on4   0  PWL(0 {vddl} {3*tstate} {vddl} {3*tstate+tedge} 0 {10*tstate} 0 {10*tstate+tedge} {vddl})
VON5   t_on5   0  PWL(0 {vddl} {2*tstate} {vddl} {2*tstate+tedge} 0 {10*tstate} 0 {10*tstate+tedge} {vddl})
VFIX   t_fix   0  PWL(0 0 {1*tstate} 0 {1*tstate+tedge} {vddl} {2*tstate} {vddl} {2*tstate+tedge} 0)
VREP1  t_rep_1 0  PWL(0 0 {tedge} {vddl} {10*tstate} {vddl} {10*tstate+tedge} 0)
VREP2  t_rep_2 d_rep_2  PWL(0 0 {10*tstate} 0 {10*tstate+tedge} {vddl})
VREP2D d_rep_2 0  0
VVAR   t_var   0  0
VLOA   t_lo_a  0  {vddl}
VSTEP  t_step  0  {vddl}
VHIA   t_hi_a  0  0
VHIB   t_hi_b  0  0
VLOB   t_lo_b  0  0
VRST   t_int_rst 0  0
VSAMP  t_sample  0  0
VFLT   t_float   0  0
VSWAP  t_swap    0  0
VCLR   t_clr     0  0

* STEP is closed throughout, so the Cs plates sit at VMID and on the summing
* node and no node of the channel floats at DC.
RON0   t_on0     on0      1k
RON1   t_on1     on1      1k
RON2   t_on2     on2      1k
RON3   t_on3     on3      1k
RON4   t_on4     on4      1k
RON5   t_on5     on5      1k
RFIX   t_fix     fix      1k
RVAR   t_var     var      1k
RREP1  t_rep_1   rep_1    1k
RREP2  t_rep_2   rep_2    1k
RLOA   t_lo_a    lo_a     1k
RSTEP  t_step    step     1k
RHIA   t_hi_a    hi_a     1k
RHIB   t_hi_b    hi_b     1k
RLOB   t_lo_b    lo_b     1k
RRST   t_int_rst int_rst  1k
RSAMP  t_sample  sample   1k
RFLT   t_float   float    1k
RSWAP  t_swap    swap     1k
RCLR   t_clr     clr      1k

* A reltol of 1e-5 stops the operating point from converging. A change of
* state at an operating point flips level-shifter latches, which Newton's
* method does not follow from one point to the next, so states are changed in
* a transient.
.options method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* integrators with the steering open, capacitance from the probe current at 1 kHz
alter VP1 acmag=1
alter VP2 acmag=1
ac lin 1 1k 1k
let c1 = imag(-i(VP1))/(2*pi*1000)
let c2 = imag(-i(VP2))/(2*pi*1000)
print c1 c2
alter VP1 acmag=0
alter VP2 acmag=0

* second phase at code 63 with the amplifier driving VCTRL over its range
op
let on_level = v(vddl)
set on_s = $&on_level
alter VVAR   dc=$on_s
alter VREP2D dc=$on_s
* Each sweep starts at VSET = 0: an operating point found at -1.2 V held the
* amplifier stuck at +0.3 V with its input 1.4 V above VMID.
dc VSET 0 1.2 0.1
wrdata model_dc_up.txt v(xdut.vmid) v(xdut.vctrl) v(xdut.sum) i(VEA) i(VP2)
dc VSET 0 -1.2 -0.1
wrdata model_dc_down.txt v(xdut.vmid) v(xdut.vctrl) v(xdut.sum) i(VEA) i(VP2)
alter VVAR   dc=0
alter VREP2D dc=0

* first phase, the bits and the codes
save v(xdut.vmid) v(xdut.vrst) i(VEA) i(VP1) i(VP2)
let t_stop = 11*20u
tran 0.1u $&t_stop 0 2u
wrdata model_dc_states.txt v(xdut.vmid) v(xdut.vrst) i(VEA) i(VP1) i(VP2)
echo botquil_run_complete
.endc
.end
