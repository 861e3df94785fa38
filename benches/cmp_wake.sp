comparator wake from power-down, near the trip

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vcomp vdd vddc 0
xbias vdd 0 nbias pbias ncas bias
vhalf half 0 {vdd/2}

* INPUTS
vtarget target 0 1.05
rtarget target inn 10k
vstep drive target 0
rdrive drive inp 1k

* POWER-DOWN CONTROL
* The comparator sleeps 2 us from its off operating point, wakes for 3 us and sleeps again.
vsleep sleep 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
xon sleep 0 0 vdd vdd cmp_on sky130_fd_sc_hd__buf_1

xcomparator vddc 0 inp inn comp nbias pbias ncas cmp_on comparator

* LOAD
cload comp 0 10f
xload comp 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1

.control
save v(half) v(comp) v(cmp_on) i(vcomp)

* TRIP POINT
* From the count of sweep points below vdd/2, which never fails the way a crossing
* measure can.
dc vstep -4m 4m 0.05m
let low = v(comp) lt v(half)
let below = mean(low)*length(low)
let trip = -4e-3 + below*0.05e-3
set trip = "$&trip"

* WAKE
* Each case holds the input 2 mV or 0.5 mV from the trip. The wake time runs from the
* cmp_on edge to the last moment comp is on the wrong side before it sleeps again.
set wake_max = 0
foreach delta 2e-3 -2e-3 0.5e-3 -0.5e-3
  let level = $trip + $delta
  alter vstep dc = $&level
  tran 1n 9u 0 2n
  let on = (time gt 2.0005u) and (time lt 5u)
  if $delta gt 0
    let wrong = on and (v(comp) lt v(half))
  else
    let wrong = on and (v(comp) gt v(half))
  end
  let last = vecmax(wrong*time)
  let wake = (last - 2.0005u + abs(last - 2.0005u))/2*1e6
  echo case $delta wake_us $&wake
  if wake gt $wake_max
    set wake_max = "$&wake"
  end
  destroy
end

setplot const
let trip_mv = $trip*1e3
let wake_us = $wake_max
print trip_mv wake_us
.endc
.end
