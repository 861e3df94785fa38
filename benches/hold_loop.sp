Umatrim hold loop gain with the write source attached

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* CONTROLS, ALL SWITCHES OFF
xbufhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xinvlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_1

* LOOP GAIN METHOD
* The loop is left closed. One copy of the core gets an AC current into fg and another one
* into out, which gives the impedance matrix of the two nodes and so their admittance matrix Y.
* The input device is the only non-reciprocal element between them, so gm = Y(out,fg) - Y(fg,out)
* and its return ratio is T = -gm*Y(fg,out)/det(Yp), with Yp the reciprocal part of Y. A voltage
* break at fg is avoided because it counts the passive path through Ci as forward gain.
* fg gets its DC point through 1e10 ohm to out, in series with a level source. That path is
* open above 10 Hz and still outweighs the picoamps of junction leakage at 70 C. It is part of
* the reciprocal network, so it only lowers T below 10 Hz. It relies on the configuration's low
* gmin, because the default 1e-12 S on every junction of fg would shift the DC point.

* LOW LEVEL, OUT AT THE RESET LEVEL
xlowf vdd 0 outlowf fglowf vreplowf nbias pbias low high low high low high low high umatrim_core
xbuflowf vdd 0 outlowf voutlowf voutlowf nbias pbias ncas buffer
cloadlowf voutlowf 0 5p
rdclowf outlowf fglowf 1e10
iinjlowf 0 fglowf dc 0 ac 1
xlowo vdd 0 outlowo fglowo vreplowo nbias pbias low high low high low high low high umatrim_core
xbuflowo vdd 0 outlowo voutlowo voutlowo nbias pbias ncas buffer
cloadlowo voutlowo 0 5p
rdclowo outlowo fglowo 1e10
iinjlowo 0 outlowo dc 0 ac 1

* HIGH LEVEL, OUT AT 1.4 V
xhighf vdd 0 outhighf fghighf vrephighf nbias pbias low high low high low high low high umatrim_core
xbufhighf vdd 0 outhighf vouthighf vouthighf nbias pbias ncas buffer
cloadhighf vouthighf 0 5p
rdchighf outhighf levelhighf 1e10
blevelhighf levelhighf fghighf v=1.4-v(fghighf)
iinjhighf 0 fghighf dc 0 ac 1
xhigho vdd 0 outhigho fghigho vrephigho nbias pbias low high low high low high low high umatrim_core
xbufhigho vdd 0 outhigho vouthigho vouthigho nbias pbias ncas buffer
cloadhigho vouthigho 0 5p
rdchigho outhigho levelhigho 1e10
blevelhigho levelhigho fghigho v=1.4-v(fghigho)
iinjhigho 0 outhigho dc 0 ac 1

* SUPPLY TRACKING AT BOTH LEVELS
* Two more copies run from their own supply with an AC signal on it. Their DC path is 1e11
* ohm, which is open at 1 kHz, where the loop gain is still at its DC value.
vsupplyac vddac 0 {vdd} ac 1
xbiasac vddac 0 nbiasac pbiasac ncasac bias
xbufhighac vddac 0 0 vddac vddac highac sky130_fd_sc_hd__buf_1
xinvlowac vddac 0 0 vddac vddac lowac sky130_fd_sc_hd__inv_1
xlowv vddac 0 outlowv fglowv vreplowv nbiasac pbiasac lowac highac lowac highac lowac highac lowac highac umatrim_core
xbuflowv vddac 0 outlowv voutlowv voutlowv nbiasac pbiasac ncasac buffer
cloadlowv voutlowv 0 5p
rdclowv outlowv fglowv 1e11
xhighv vddac 0 outhighv fghighv vrephighv nbiasac pbiasac lowac highac lowac highac lowac highac lowac highac umatrim_core
xbufhighv vddac 0 outhighv vouthighv vouthighv nbiasac pbiasac ncasac buffer
cloadhighv vouthighv 0 5p
rdchighv outhighv levelhighv 1e11
blevelhighv levelhighv fghighv v=1.4-v(fghighv)

.control
save v(outlowf) v(fglowf) v(outlowo) v(fglowo) v(outhighf) v(fghighf) v(outhigho) v(fghigho) v(outlowv) v(outhighv) v(fglowv) v(fghighv)
op
print v(outlowf) v(fglowf) v(outhighf) v(fghighf) v(outlowv) v(fglowv) v(outhighv) v(fghighv)
ac dec 40 10 1g

* LOW LEVEL
let zff = v(fglowf)
let zof = v(outlowf)
let zfo = v(fglowo)
let zoo = v(outlowo)
let detz = zff*zoo - zfo*zof
let yff = zoo/detz
let yfo = -zfo/detz
let yof = -zof/detz
let yoo = zff/detz
let gmlow = yof - yfo
let tlow = -gmlow*yfo/(yff*yoo - yfo*yfo)

* HIGH LEVEL
let zff = v(fghighf)
let zof = v(outhighf)
let zfo = v(fghigho)
let zoo = v(outhigho)
let detz = zff*zoo - zfo*zof
let yff = zoo/detz
let yfo = -zfo/detz
let yof = -zof/detz
let yoo = zff/detz
let gmhigh = yof - yfo
let thigh = -gmhigh*yfo/(yff*yoo - yfo*yfo)

let tlowdb = db(tlow)
let thighdb = db(thigh)
let tlowph = 180/pi*cph(tlow)
let thighph = 180/pi*cph(thigh)
meas ac ugflow when tlowdb=0
meas ac ugfhigh when thighdb=0
meas ac phlow find tlowph at=ugflow
meas ac phhigh find thighph at=ugfhigh
meas ac dclow find tlowdb at=100
meas ac dchigh find thighdb at=100
let pmlow = 180 + phlow
let pmhigh = 180 + phhigh
let pm = min(pmlow, pmhigh)
echo "phase_margin_low_deg = $&pmlow"
echo "phase_margin_high_deg = $&pmhigh"
echo "phase_margin_deg = $&pm"

* TRACKING
let trlow = db(1 - v(outlowv))
let trhigh = db(1 - v(outhighv))
meas ac tracking_low_db find trlow at=1k
meas ac tracking_high_db find trhigh at=1k
.endc
.end
