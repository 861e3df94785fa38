Umatrim buffer loop gain into 5 pF and the comparator input

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* OUTPUT AT 0.5 V
vsensebottom vdd vddbottom 0
vinbottom inbottom 0 0.5
rinbottom inbottom inpbottom 33k
xbottom vddbottom 0 inpbottom innbottom outbottom nbias pbias ncas buffer
vinjbottom innbottom outbottom dc 0 ac 1
cloadbottom outbottom 0 5p
vtargetbottom targetbottom 0 0.52
rtargetbottom targetbottom vtbottom 10k
xcompbottom vdd 0 outbottom vtbottom compbottom nbias pbias ncas vdd comparator $ held 20 mV off its trip

* OUTPUT AT 0.7 V
vsenselow vdd vddlow 0
vinlow inlow 0 0.7
rinlow inlow inplow 33k $ hold output, about 1/gm of its input at 1 uA
xlow vddlow 0 inplow innlow outlow nbias pbias ncas buffer
* The loop is broken by series voltage injection (Middlebrook). The source sits between
* out and inn and keeps the DC point exactly, and inn is only a gate, so T = -v(out)/v(inn).
vinjlow innlow outlow dc 0 ac 1
cloadlow outlow 0 5p
vtargetlow targetlow 0 0.72
rtargetlow targetlow vtlow 10k
xcomplow vdd 0 outlow vtlow complow nbias pbias ncas vdd comparator $ held 20 mV off its trip

* OUTPUT AT 1.4 V
vsensehigh vdd vddhigh 0
vinhigh inhigh 0 1.4
rinhigh inhigh inphigh 33k
xhigh vddhigh 0 inphigh innhigh outhigh nbias pbias ncas buffer
vinjhigh innhigh outhigh dc 0 ac 1
cloadhigh outhigh 0 5p
vtargethigh targethigh 0 1.42
rtargethigh targethigh vthigh 10k
xcomphigh vdd 0 outhigh vthigh comphigh nbias pbias ncas vdd comparator $ held 20 mV off its trip

.control
save v(outbottom) v(innbottom) i(vsensebottom) v(outlow) v(innlow) v(outhigh) v(innhigh) i(vsenselow) i(vsensehigh)

* OPERATING POINT
op
let ibottom = i(vsensebottom)*1e6
let ilow = i(vsenselow)*1e6
let ihigh = i(vsensehigh)*1e6
let supply = max(ibottom, max(ilow, ihigh))
let outbottomv = v(outbottom)
let outlowv = v(outlow)
let outhighv = v(outhigh)
echo "supply_ua = $&supply"
echo "supply_bottom_ua = $&ibottom"
echo "supply_low_ua = $&ilow"
echo "supply_high_ua = $&ihigh"
echo "out_bottom_v = $&outbottomv"
echo "out_low_v = $&outlowv"
echo "out_high_v = $&outhighv"

* LOOP GAIN
ac dec 40 0.1 1g
let tbottom = -v(outbottom)/v(innbottom)
let tlow = -v(outlow)/v(innlow)
let thigh = -v(outhigh)/v(innhigh)
let magbottom = db(tbottom)
let maglow = db(tlow)
let maghigh = db(thigh)
let phbottom = 180/pi*cph(tbottom)
let phlow = 180/pi*cph(tlow)
let phhigh = 180/pi*cph(thigh)
meas ac ugfbottom when magbottom=0 fall=1
meas ac ugflow when maglow=0 fall=1
meas ac ugfhigh when maghigh=0 fall=1
meas ac phasebottom find phbottom at=ugfbottom
meas ac phaselow find phlow at=ugflow
meas ac phasehigh find phhigh at=ugfhigh
let pmbottom = 180 + phasebottom
let pmlow = 180 + phaselow
let pmhigh = 180 + phasehigh
let pm = min(pmbottom, min(pmlow, pmhigh))
let ugf = min(ugfbottom, min(ugflow, ugfhigh))/1e6
let gain = min(magbottom[0], min(maglow[0], maghigh[0]))
echo "phase_margin_deg = $&pm"
echo "phase_margin_bottom_deg = $&pmbottom"
echo "phase_margin_low_deg = $&pmlow"
echo "phase_margin_high_deg = $&pmhigh"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&gain"
.endc
.end
