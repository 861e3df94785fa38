bias start-up on a supply ramp, the bias alone with the gates it feeds

* SUPPLY RAMP
vramp ramp 0 pwl(0 0 {ramp_us*1u} {vdd})
rsource ramp vdd 10

xbias vdd 0 nbias pbias ncas bias

* MIRROR LOAD
vmirror vdd drain 0
xmirror drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NBIAS GATES
* The core and the buffer, drains on a supply, stacks kept as stacks
xcas vdd nbias load 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload load nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepcas vdd nbias repload 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload repload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfineup1 vdd nbias fineup1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfineup2 fineup1 nbias fineup2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfineup3 fineup2 nbias fineup3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfineup4 fineup3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcoarseup vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpcass vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xnulls vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PBIAS GATES
* The core, the buffer and the comparator's reference stack
xfinedown1 finedown1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfinedown2 finedown2 pbias finedown1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfinedown3 finedown3 pbias finedown2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfinedown4 finedown4 pbias finedown3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfinedown5 finedown5 pbias finedown4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfinedown6 0 pbias finedown5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcoarsedown 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsrcp 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsrcn 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
xref1 ref1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 ref2 pbias ref1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 ref3 pbias ref2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 0 pbias ref3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NCAS GATES
* The buffer's folded-load cascodes
xcasln vdd ncas 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcaslp vdd ncas 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ESTIMATED WIRE LOADS
* Routing from the bias to the three blocks, as in the analog top
cnbias nbias 0 10f
cpbias pbias 0 10f
cncas ncas 0 10f

.csparam ramp_length = {ramp_us}

* Trapezoidal integration leaves a drifting error of up to 10% in the current
* through the 0 V meter, so gear is used.
.option method=gear

.control
save i(vmirror)
let ramp_end = ramp_length*1e-6
let stop = ramp_end + 20e-6
* A 4000th of the run resolves the settling time to 5 ns after the 1 us ramp and 0.26 us
* after the 1 ms one, as in the IP's start-up bench.
let step = stop/4000
tran $&step $&stop 0 $&step
let ibias = i(vmirror)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ibias
.endc
.end
