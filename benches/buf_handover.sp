Umatrim buffer offset step at the input-pair handover

* SUPPLY AND BIAS
vsupply vdd 0 1.98
xbias vdd 0 nbias pbias ncas bias

* INPUT
vin in 0 0.70
rin in inp 33k $ hold output, about 1/gm of its input at 1 uA

* BUFFER IN UNITY GAIN
xdut vdd 0 inp out out nbias pbias ncas buffer
cload out 0 5p
vtarget target 0 1.05
rtarget target vtarget 10k
xcomp vdd 0 out vtarget comp nbias pbias ncas vdd comparator

.control
save v(in) v(out)

* WRITTEN AT 0.70 V ON 1.98 V
op
let written = (v(out)-v(in))*1e3
echo "offset_written_mv = $&written"
set written = $&written

* HELD AT 0.34 V ON 1.62 V
* The same instance is moved with alter, so the run keeps one mismatch draw at both points.
alter vsupply dc = 1.62
alter vin dc = 0.34
op
let held = (v(out)-v(in))*1e3
let step = held - $written
echo "offset_held_mv = $&held"
echo "handover_mv = $&step"
.endc
.end
