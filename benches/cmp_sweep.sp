comparator common-mode sweep from the reset level to 1.45 V

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias
vhalf half 0 {vdd/2}

* INPUTS
vcommon common 0 1.05
rtarget common inn 10k
vstep drive common 0
rdrive drive inp 1k

xcomparator vdd 0 inp inn comp nbias pbias ncas vdd comparator

* LOAD
cload comp 0 10f
xload comp 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1

.control
save v(half) v(comp) v(xcomparator.drain1) v(xcomparator.drain2) v(xcomparator.tail)
set vds_min = 10
set gain_min = 1000
set offset_max = -1
set offset_min = 1
set wrong = 0

* Trip point from the count of points below vdd/2, which never fails the way a
* crossing measure can.
foreach cm 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45
  alter vcommon dc = $cm
  dc vstep -2m 2m 4u
  let low = v(comp) lt v(half)
  let below = mean(low)*length(low)
  let trip_mv = -2 + below*4e-3
  let slope = deriv(v(comp))
  let gain = db(vecmax(slope))
  let falls = vecmin(slope) lt -1
  let ends = (low[0] eq 0) or (low[length(low)-1] eq 1)
  if falls or ends
    set wrong = 1
  end
  if $cm ge 0.7 and $cm le 1.4
    let vds = vecmin(v(xcomparator.drain1) - v(xcomparator.tail))
    if vds lt $vds_min
      set vds_min = "$&vds"
    end
    if gain lt $gain_min
      set gain_min = "$&gain"
    end
    if trip_mv gt $offset_max
      set offset_max = "$&trip_mv"
    end
    if trip_mv lt $offset_min
      set offset_min = "$&trip_mv"
    end
  end
  echo cm $cm trip_mv $&trip_mv gain_db $&gain
end

let pair_vds_min_v = $vds_min
let gain_db_min = $gain_min
let offset_shift_mv = $offset_max - $offset_min
let monotonic = 1 - $wrong
print pair_vds_min_v gain_db_min offset_shift_mv monotonic
.endc
.end
