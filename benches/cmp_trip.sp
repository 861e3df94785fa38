comparator trip error on the fastest fine ramp, drawn comparator alone

* SUPPLY
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS
* Bench currents into diodes sized like the bias cell's outputs, so the figure is the
* comparator's own. The current follows the bias cell's I_B = n UT ln4 / R on a res_high_po
* of W=0.35 L=94: a current proportional to absolute temperature, scaled by that resistor's
* current at a fixed 50 mV, with kbias setting the drawn bias's 0.481 uA at tt (as in the
* buffer's own bench).
.param kbias = 0.908
vrefer refer 0 0.05
xrefer refer 0 0 sky130_fd_pr__res_high_po w=0.35 l=94
bpbias pbias 0 i = {kbias} * (temper + 273.15) / 300.15 * (-i(vrefer))
bncas vdd ncas i = {kbias} * (temper + 273.15) / 300.15 * (-i(vrefer))
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcas ncas nbias 0 sky130_fd_pr__res_high_po w=0.35 l=510
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* inp ramps through the target at 3.8 mV/us, the fastest fine rate over the corners, from a
* level held 5 mV away, up and then down.
vtarget target 0 1.05
rtarget target inn 10k
vlevel level 0 1.05
vramp ramped level pwl(0 -5m 3u -5m 5.632u 5m 8.632u 5m 11.263u -5m)
rdrive ramped inp 1k
von on 0 {vdd}
xon on 0 0 vdd vdd cmp_on sky130_fd_sc_hd__buf_1

xcomparator vdd 0 inp inn comp nbias pbias ncas cmp_on comparator

* LOAD
* The pin buffer and the two write-control gates that comp drives.
xpin comp 0 0 vdd vdd pinout sky130_fd_sc_hd__buf_1
xgateup comp 0 0 0 vdd vdd upout sky130_fd_sc_hd__and2b_1
xgatedown 0 comp 0 0 vdd vdd downout sky130_fd_sc_hd__and2_1

.control
save v(inp) v(inn) v(comp) v(half)
let rate = 3.8
let levels = vector(3)*0.35 + 0.7
let rising = vector(3)
let falling = vector(3)
let worst = 0
let index = 0
while index < 3
  let level = levels[index]
  alter vtarget dc = $&level
  alter vlevel dc = $&level
  tran 1n 11u 0 2n
  let diff = (v(inp) - v(inn))*1e3
  meas tran up find diff when v(comp)=v(half) rise=1
  meas tran down find diff when v(comp)=v(half) fall=1
  set up = "$&up"
  set down = "$&down"
  setplot const
  destroy all
  let rising[index] = $up
  let falling[index] = $down
  if abs($up) > abs(worst)
    let worst = $up
  end
  if abs($down) > abs(worst)
    let worst = $down
  end
  let index = index + 1
end

* FIGURES
let index = 0
foreach name 0v70 1v05 1v40
  let up = rising[index]
  let down = falling[index]
  echo "trip_rise_mv_$name = $&up"
  echo "trip_fall_mv_$name = $&down"
  let index = index + 1
end
echo "trip_error_mv = $&worst"
echo "fine_rate_mv_per_us = $&rate"
.endc
.end
