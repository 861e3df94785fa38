Umatrim core pedestal, droop and supply tracking in hold

* SUPPLY AND BIAS
* VDD steps by 2% toward the middle of 1.62 to 1.98 V and back.
.param vstep = {vdd > 1.9 ? -0.02*vdd : 0.02*vdd}
vsupply vdd 0 pwl(0 {vdd} 112u {vdd} 112.1u {vdd+vstep} 122u {vdd+vstep} 122.1u {vdd})
xbias vdd 0 nbias pbias ncas bias

* CONTROLS
vreset resetin 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vup upin 0 pwl(0 0 1.5u 0 1.501u {vdd} 8u {vdd} 8.001u 0)
vcoarse coarsein 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
xbufreset resetin 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
xinvreset reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1
xbufup upin 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
xinvup up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
xbufcoarse coarsein 0 0 vdd vdd coarse sky130_fd_sc_hd__buf_1
xinvcoarse coarse 0 0 vdd vdd coarse_b sky130_fd_sc_hd__inv_1
xinvlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_1
xbufhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1

* CORE AND BUFFER LOAD
vcoresense vdd vddcore 0
xcore vddcore 0 out fg vrep nbias pbias up up_b low high coarse coarse_b reset reset_b umatrim_core
xbuffer vdd 0 out vout vout nbias pbias ncas buffer
cload vout 0 5p


.control
save v(out) v(fg) v(vdd) i(vcoresense)
tran 5n 132u 0 50n

* PEDESTAL AND RECOVERY AT UP TURN-OFF
meas tran ramp1 find v(out) at=7u
meas tran ramp2 find v(out) at=7.9u
meas tran settled find v(out) at=10u
meas tran fgramp find v(fg) at=7.9u
meas tran fgsettled find v(fg) at=10u
let extrapolated = ramp2 + (ramp2 - ramp1)*0.1/0.9
let step = settled - extrapolated
* fg returns to VDD - Vsg once the current stops, and its rise carries out with it, so it is
* the recovery. The rest of the step is charge injected into Ci.
let recovery = fgsettled - fgramp
let pedestal = step - recovery
let pedestal_mv = pedestal*1e3
let recovery_mv = recovery*1e3
echo "pedestal_mv = $&pedestal_mv"
echo "recovery_mv = $&recovery_mv"

* DROOP
meas tran hold1 find v(out) at=10u
meas tran hold2 find v(out) at=110u
let droop_mv = abs(hold2 - hold1)*1e3
echo "droop_100us_mv = $&droop_mv"

* SUPPLY CURRENT IN HOLD
meas tran corecurrent avg i(vcoresense) from=20u to=100u
let core_ua = corecurrent*1e6
echo "core_supply_ua = $&core_ua"

* SUPPLY TRACKING
let headroom = v(vdd) - v(out)
meas tran before find headroom at=111.9u
meas tran during find headroom at=121.9u
meas tran after find headroom at=131.9u
meas tran vddbefore find v(vdd) at=111.9u
meas tran vddduring find v(vdd) at=121.9u
let gain = ((during - before) - (after - during))/2/(vddduring - vddbefore)
let tracking_db = 20*log10(max(abs(gain), 1e-6))
echo "tracking_db = $&tracking_db"
.endc
.end
