bias start-up on a supply ramp

* SUPPLY RAMP
vramp ramp 0 pwl(0 0 {ramp_us*1u} {vdd})
rsource ramp vdd 10

xbias vdd 0 nbias pbias ncas bias

* MIRROR LOAD
vmirror vdd drain 0
xmirror drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOADS
* Every block that the bias feeds hangs on it, with its write controls at rest.
xcore vdd 0 out fg vrep nbias pbias 0 vdd 0 vdd 0 vdd 0 vdd umatrim_core
xbuffer vdd 0 out vout vout nbias pbias ncas buffer
cload vout 0 5p
xcomparator vdd 0 vout vtarget comp nbias pbias ncas vdd comparator
vtargetsource targetsource 0 pwl(0 0 {ramp_us*1u} 1.05)
rtarget targetsource vtarget 10k
xcomp comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOADS
cnbias nbias 0 10f
cpbias pbias vdd 10f
cncas ncas 0 10f

.csparam ramp_length = {ramp_us}

* Trapezoidal integration leaves a drifting error of up to 10% in the current
* through the 0 V meter, so gear is used.
.option method=gear

.control
save i(vmirror)
let ramp_end = ramp_length*1e-6
let stop = ramp_end + 20e-6
* A step of a 4000th of the run resolves the settling time to 5 ns after the 1 us ramp and
* 0.26 us after the 1 ms one. A 20000th moved no figure by more than 0.003 us and took 2.7 times
* as long.
let step = stop/4000
tran $&step $&stop 0 $&step
let ibias = i(vmirror)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ibias
.endc
.end
