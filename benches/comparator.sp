comparator gain, offset, ramp lag and current on and off at 1.05 V

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vcomp vdd vddc 0
xbias vdd 0 nbias pbias ncas bias

* INPUTS
vtarget target 0 1.05
rtarget target inn 10k
vstep step 0 0
vramp ramp step pwl(0 -5m 2u -5m 5.333u 5m 7.333u 5m 10.667u -5m 12.667u -5m 12.668u -50m 14.667u -50m 15.667u 50m 17.667u 50m 18.667u -50m 20.667u -50m)
vcommon drive ramp 1.05
rdrive drive inp 1k

* POWER-DOWN CONTROL
vsleep sleep 0 {vdd}
xon sleep 0 0 vdd vdd cmp_on sky130_fd_sc_hd__buf_1

xcomparator vddc 0 inp inn comp nbias pbias ncas cmp_on comparator

* LOAD
cload comp 0 10f
xload comp 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1

vhalf half 0 {vdd/2}

.control
save v(half) v(inp) v(inn) v(comp) i(vcomp) v(xcomparator.out1) v(xcomparator.mid)

* DC TRANSFER
dc vstep 0 10m 5u
let diff = v(inp) - v(inn)
meas dc trip when v(comp)=v(half) cross=1
let offset_mv = (trip - 5m)*1e3
let slope = deriv(v(comp))
let gain_db = db(vecmax(abs(slope)))
print offset_mv gain_db

* RAMPS
* Each ramp starts from a held level 5 mV (fine) or 50 mV (coarse) away, so
* every stage begins saturated as in a write.
tran 1n 20.667u 0 2n
let diff = v(inp) - v(inn)
meas tran in_up_fine when diff=0 rise=1
meas tran out_up_fine when v(comp)=v(half) rise=1
meas tran in_down_fine when diff=0 fall=1
meas tran out_down_fine when v(comp)=v(half) fall=1
meas tran in_up_coarse when diff=0 rise=2
meas tran out_up_coarse when v(comp)=v(half) rise=2
meas tran in_down_coarse when diff=0 fall=2
meas tran out_down_coarse when v(comp)=v(half) fall=2
meas tran i_low avg i(vcomp) from=0.5u to=2u
meas tran i_high avg i(vcomp) from=6u to=7.3u
let lag_rise_fine_ns = (out_up_fine - in_up_fine)*1e9
let lag_fall_fine_ns = (out_down_fine - in_down_fine)*1e9
let lag_rise_coarse_ns = (out_up_coarse - in_up_coarse)*1e9
let lag_fall_coarse_ns = (out_down_coarse - in_down_coarse)*1e9
let supply_ua = (i_low + i_high + abs(i_low - i_high))/2*1e6
let lag_fine_ns = (lag_rise_fine_ns + lag_fall_fine_ns + abs(lag_rise_fine_ns - lag_fall_fine_ns))/2
let lag_coarse_ns = (lag_rise_coarse_ns + lag_fall_coarse_ns + abs(lag_rise_coarse_ns - lag_fall_coarse_ns))/2
print lag_fine_ns lag_coarse_ns lag_rise_fine_ns lag_fall_fine_ns lag_rise_coarse_ns lag_fall_coarse_ns supply_ua

* CURRENT WHILE OFF
* Taken 10 us after cmp_on falls, as the holding current is. The comparator turns off over a
* few microseconds, so that its tail does not kick vout.
let vsupply = 2*v(half)[0]
alter @vsleep[pwl] = [ 0 $&vsupply 1u $&vsupply 1.001u 0 ]
tran 1n 12u 0 10n
meas tran i_off avg i(vcomp) from=11u to=12u
let supply_off_ua = abs(i_off)*1e6
print supply_off_ua
.endc
.end
