Umatrim drawn core alone: supply tracking, pedestals and droop in hold

* SUPPLY
* VDD steps by 2% toward the middle of 1.62 to 1.98 V and back.
.param vstep = {vdd > 1.9 ? -0.02*vdd : 0.02*vdd}
vsupply vdd 0 pwl(0 {vdd} 122u {vdd} 122.1u {vdd+vstep} 132u {vdd+vstep} 132.1u {vdd})
vcoresense vdd vddcore 0

* BIAS
* Bench currents into diodes sized like the bias cell's outputs, so the figure is the core's
* own and does not carry the bias cell's supply dependence.
inbias vdd nbias 0.5u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipbias pbias 0 0.5u
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
vreset resetin 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vup upin 0 pwl(0 0 1.5u 0 1.501u {vdd} 8u {vdd} 8.001u 0)
vdown downin 0 pwl(0 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0)
vcoarse coarsein 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
xbufreset resetin 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
xinvreset reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1
xbufup upin 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
xinvup up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
xbufdown downin 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
xinvdown down 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_1
xbufcoarse coarsein 0 0 vdd vdd coarse sky130_fd_sc_hd__buf_1
xinvcoarse coarse 0 0 vdd vdd coarse_b sky130_fd_sc_hd__inv_1

* CORE
xcore vddcore 0 out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b umatrim_core

* BUFFER INPUT LOAD
* The buffer's two input gates on out, each at its own tail current.
xloadn vdd out loadtailn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
iloadn loadtailn 0 0.375u
xloadp 0 out loadtailp loadtailp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iloadp vdd loadtailp 0.25u

.control
save v(out) v(fg) v(vdd) i(vcoresense)
tran 5n 142u 0 50n

* PEDESTALS AND RECOVERY
* Each ramp is extrapolated to its turn-off and compared with out 2 us later. fg returns to
* VDD - Vsg once the current stops and carries out with it, so its rise is the recovery.
meas tran upramp1 find v(out) at=7u
meas tran upramp2 find v(out) at=7.9u
meas tran upsettled find v(out) at=10u
meas tran upfgramp find v(fg) at=7.9u
meas tran upfgsettled find v(fg) at=10u
let upstep = upsettled - (upramp2 + (upramp2 - upramp1)*0.1/0.9)
let uprecovery = upfgsettled - upfgramp
let pedestal_up_mv = (upstep - uprecovery)*1e3
let recovery_up_mv = uprecovery*1e3
meas tran downramp1 find v(out) at=15u
meas tran downramp2 find v(out) at=15.9u
meas tran downsettled find v(out) at=18u
meas tran downfgramp find v(fg) at=15.9u
meas tran downfgsettled find v(fg) at=18u
let downstep = downsettled - (downramp2 + (downramp2 - downramp1)*0.1/0.9)
let downrecovery = downfgsettled - downfgramp
let pedestal_down_mv = (downstep - downrecovery)*1e3
let recovery_down_mv = downrecovery*1e3
echo "pedestal_up_mv = $&pedestal_up_mv"
echo "recovery_up_mv = $&recovery_up_mv"
echo "pedestal_down_mv = $&pedestal_down_mv"
echo "recovery_down_mv = $&recovery_down_mv"

* DROOP
meas tran hold1 find v(out) at=20u
meas tran hold2 find v(out) at=120u
let droop_mv = abs(hold2 - hold1)*1e3
echo "droop_mv = $&droop_mv"

* SUPPLY CURRENT IN HOLD
meas tran corecurrent avg i(vcoresense) from=20u to=120u
let core_ua = corecurrent*1e6
echo "core_supply_ua = $&core_ua"

* SUPPLY TRACKING
* The step and its return are taken over equal times, so a steady droop cancels.
let headroom = v(vdd) - v(out)
meas tran before find headroom at=121.9u
meas tran during find headroom at=131.9u
meas tran after find headroom at=141.9u
meas tran vddbefore find v(vdd) at=121.9u
meas tran vddduring find v(vdd) at=131.9u
let gain = ((during - before) - (after - during))/2/(vddduring - vddbefore)
let tracking_db = 20*log10(max(abs(gain), 1e-6))
echo "tracking_db = $&tracking_db"
echo "tracking_ratio = $&gain"
.endc
.end
