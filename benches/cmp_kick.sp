comparator kick on the buffered output from target steps and cmp_on edges

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* BUFFER
vin in 0 1.05
rin in inp 33k $ hold output, about 1/gm of its input at 1 uA
xbuffer vdd 0 inp vout vout nbias pbias ncas buffer
cload vout 0 5p

* TARGET
* 0.70 to 1.40 V and back with the comparator off, then 5 mV above the output, as a refresh
* finds it, for one on and off cycle.
vtarget target 0 pwl(0 0.7 2u 0.7 2.001u 1.4 8u 1.4 8.001u 0.7 14u 0.7 14.001u 1.055)
rtarget target vtarget 10k

* POWER-DOWN CONTROL
vsleep sleep 0 pwl(0 0 20u 0 20.001u {vdd} 26u {vdd} 26.001u 0)
xon sleep 0 0 vdd vdd cmp_on sky130_fd_sc_hd__buf_1

xcomparator vdd 0 vout vtarget comp nbias pbias ncas cmp_on comparator

* LOAD
ccomp comp 0 10f
xload comp 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1

.control
save v(vout) v(comp)
tran 1n 32u 0 5n

* TARGET STEPS
* meas keeps 7 digits, so vout is taken relative to its starting level, in mV.
let move = (v(vout) - v(vout)[0])*1e3
meas tran before avg move from=1u to=1.9u
let steps = (time gt 2u) and (time lt 14u)
let kick_mv = vecmax(abs(move - before)*steps)

* CMP_ON EDGES
* Levels are averages over the last 0.9 us before each edge and before the end. The settling
* time is the last moment after the rising edge at which vout is more than 0.1 mV from its
* level before the edge.
meas tran asleep avg move from=19u to=19.9u
meas tran awake avg move from=25u to=25.9u
meas tran again avg move from=31u to=31.9u
let woken = (time gt 20u) and (time lt 26u)
let rise_kick_mv = vecmax(abs(move - asleep)*woken)
let rise_late = woken and (abs(move - asleep) gt 0.1)
let rise_last = vecmax(rise_late*time) - 20u
let rise_settle_us = (rise_last + abs(rise_last))/2*1e6
let slept = time gt 26u
let fall_kick_mv = vecmax(abs(move - awake)*slept)
let rise_move_mv = awake - asleep
let fall_move_mv = again - awake
let cycle_move_mv = again - asleep
print kick_mv rise_kick_mv rise_settle_us rise_move_mv fall_kick_mv fall_move_mv cycle_move_mv
.endc
.end
