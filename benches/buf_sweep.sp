Umatrim buffer follower range, steps and ramp lag

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* INPUT
vin in 0 dc 1.4 ac 1 pwl(0 1.4 5u 1.4 5.01u 0.55 15u 0.55 15.01u 1.4 25u 1.4)
rin in inp 33k $ hold output, about 1/gm of its input at 1 uA

* BUFFER IN UNITY GAIN
xdut vdd 0 inp out out nbias pbias ncas buffer
cload out 0 5p
vtarget target 0 1.05
rtarget target vtarget 10k
xcomp vdd 0 out vtarget comp nbias pbias ncas vdd comparator

* SUPPLY TRACKING
* These inputs ride on vdd, as the hold output does, so a VDD sweep reads the change in
* follower error per volt of supply.
vtrklow intrklow vdd dc {0.7-vdd}
xtrklow vdd 0 intrklow outtrklow outtrklow nbias pbias ncas buffer
ctrklow outtrklow 0 5p
vtrkhigh intrkhigh vdd dc {1.4-vdd}
xtrkhigh vdd 0 intrkhigh outtrkhigh outtrkhigh nbias pbias ncas buffer
ctrkhigh outtrkhigh 0 5p

.control
save v(inp) v(out) v(xdut.dp) v(xdut.dn) v(xdut.tail) v(vdd) v(intrklow) v(outtrklow) v(intrkhigh) v(outtrkhigh)

* STEPS
* Slew is timed between 20% and 80% of the 0.85 V step.
tran 2n 25u
meas tran tfall when v(out)=0.70 fall=1
meas tran tf80 when v(out)=1.23 fall=1
meas tran tf20 when v(out)=0.72 fall=1
meas tran trise when v(out)=1.25 rise=1
meas tran tr20 when v(out)=0.72 rise=1
meas tran tr80 when v(out)=1.23 rise=1
let fall = (tfall-5u)*1e6
let rise = (trise-15u)*1e6
let slewfall = 0.51/(tf20-tf80)/1e6
let slewrise = 0.51/(tr80-tr20)/1e6
let slew = min(slewfall, slewrise)
echo "fall_to_0v7_us = $&fall"
echo "rise_to_1v25_us = $&rise"
echo "slew_fall_v_per_us = $&slewfall"
echo "slew_rise_v_per_us = $&slewrise"
echo "slew_v_per_us = $&slew"

* FOLLOWER ERROR
dc vin 0.45 1.45 0.005
let err = abs(v(out)-v(inp))*1e3
let vdsp = v(xdut.dp)-v(xdut.tail)
let vdsn = v(xdut.dn)-v(xdut.tail)
meas dc followerr max err from=0.7 to=1.4
meas dc widerr max err from=0.45 to=1.45
meas dc vdspmin min vdsp from=0.45 to=1.45
meas dc vdsnmin min vdsn from=0.45 to=1.45
let vdsmin = min(vdspmin, vdsnmin)
echo "follow_error_mv = $&followerr"
echo "follow_error_wide_mv = $&widerr"
echo "pair_vds_min_v = $&vdsmin"

* SUPPLY TRACKING
op
let vnominal = v(vdd)
let vlower = 0.98*vnominal
dc vsupply $&vlower $&vnominal 0.002
let errlow = v(outtrklow)-v(intrklow)
let errhigh = v(outtrkhigh)-v(intrkhigh)
let last = length(errlow) - 1
let span = v(vdd)[last] - v(vdd)[0]
let trklow = db(abs(errlow[last]-errlow[0])/span)
let trkhigh = db(abs(errhigh[last]-errhigh[0])/span)
let trk = max(trklow, trkhigh)
echo "supply_tracking_db = $&trk"

* RAMP LAG
* The lag on a slow ramp is the closed-loop group delay at low frequency, taken at 1 V.
alter vin dc = 1.0
ac lin 1 1k 1k
let lag = -cph(v(out)/v(inp))/(2*pi*frequency)*1e9
let lagns = mean(lag)
echo "lag_ns = $&lagns"
.endc
.end
