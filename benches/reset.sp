Umatrim core reset from both rails

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* CONTROLS
vreset resetin 0 pwl(0 0 0.5u 0 0.501u {vdd})
xbufreset resetin 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
xinvreset reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1
xbufhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xinvlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_1

* FG STARTS AT 0 V
xlow vdd 0 outlow fglow vreplow nbias pbias low high low high low high reset reset_b umatrim_core
xbuflow vdd 0 outlow voutlow voutlow nbias pbias ncas buffer
cloadlow voutlow 0 5p

* FG STARTS AT VDD
xhigh vdd 0 outhigh fghigh vrephigh nbias pbias low high low high low high reset reset_b umatrim_core
xbufhigh2 vdd 0 outhigh vouthigh vouthigh nbias pbias ncas buffer
cloadhigh vouthigh 0 5p

.ic v(fglow)=0 v(fghigh)={vdd}

.control
save v(outlow) v(fglow) v(outhigh) v(fghigh) v(reset)
tran 1n 4u 0 5n
* Settling is the last time |out - fg| exceeds 1 mV, so a run that never settles reads 3.5 us.
let errlow = abs(v(outlow) - v(fglow))
let errhigh = abs(v(outhigh) - v(fghigh))
let lastlow = vecmax((errlow gt 1e-3) * time)
let lasthigh = vecmax((errhigh gt 1e-3) * time)
let settlelow = (lastlow - 0.5e-6)*1e6
let settlehigh = (lasthigh - 0.5e-6)*1e6
meas tran reset_level_v find v(outlow) at=3.9u
echo "reset_settle_us_low = $&settlelow"
echo "reset_settle_us_high = $&settlehigh"
.endc
.end
