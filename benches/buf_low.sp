Umatrim buffer follower error at a low input

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* INPUT
* A value written at 0.70 V on 1.98 V sits near 0.34 V once VDD has fallen to 1.62 V.
vin in 0 0.34
rin in inp 33k $ hold output, about 1/gm of its input at 1 uA

* BUFFER IN UNITY GAIN
xdut vdd 0 inp inn out nbias pbias ncas buffer
* Series voltage injection (Middlebrook) between out and inn breaks the loop for AC
* only. inn is a gate, so T = -v(out)/v(inn).
vinj inn out dc 0 ac 1
cload out 0 5p
vtarget target 0 1.05
rtarget target vtarget 10k
xcomp vdd 0 out vtarget comp nbias pbias ncas vdd comparator

.control
save v(inp) v(inn) v(out)
op
let err = (v(out)-v(inp))*1e3
echo "follow_error_0v34_mv = $&err"

* LOOP GAIN AT 0.34 V
ac dec 40 10 1g
let loop = -v(out)/v(inn)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac ugf when loopdb=0 fall=1
meas ac phaseugf find loopphase at=ugf
let margin = 180 + phaseugf
let ugfmhz = ugf/1e6
echo "phase_margin_0v34_deg = $&margin"
echo "ugf_0v34_mhz = $&ugfmhz"

* LOWEST INPUT FOLLOWED
dc vin 0 0.6 0.002
let errsweep = abs(v(out)-v(inp))*1e3
let level = v(inp)
let k = length(errsweep) - 1
let lowest = level[k]
while k ge 0
  if errsweep[k] gt 2
    break
  end
  let lowest = level[k]
  let k = k - 1
end
echo "follow_2mv_lowest_v = $&lowest"
.endc
.end
