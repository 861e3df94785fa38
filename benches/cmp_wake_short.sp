comparator wake from power-down, 0.5 mV above its trip, without the trip search

* The trip search of cmp_wake is a DC sweep that needs gmin stepping at every point on the
* extracted comparator and takes tens of minutes a corner. It found the trip within 0.05 mV of
* the target at every corner, and on the extracted comparator its case 0.5 mV above the trip
* set the wake time, so this deck takes that case alone, 0.5 mV above the target.

vsupply vdd 0 {vdd}
vcomp vdd vddc 0
xbias vdd 0 nbias pbias ncas bias
vhalf half 0 {vdd/2}

vtarget target 0 1.05
rtarget target inn 10k
vstep drive target 0.5m
rdrive drive inp 1k

vsleep sleep 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
xon sleep 0 0 vdd vdd cmp_on sky130_fd_sc_hd__buf_1

xcomparator vddc 0 inp inn comp nbias pbias ncas cmp_on comparator

cload comp 0 10f
xload comp 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1

.control
save v(half) v(comp) v(cmp_on)
tran 1n 6u 0 2n
meas tran trise when v(comp)=v(half) rise=1 from=2u
let wake_us = (trise - 2.0005u)*1e6
print wake_us
.endc
.end
