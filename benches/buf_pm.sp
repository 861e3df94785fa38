Umatrim drawn buffer alone: loop gain into 5 pF and the comparator input

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS CURRENT
* The bias cell sets I_B = n UT ln4 / R on a res_high_po of W=0.35 L=94. The bench takes a
* current proportional to absolute temperature and scales it by the current of the same
* resistor at a fixed 50 mV, so I_B keeps the resistor's corner and temperature coefficient.
* kbias sets 0.481 uA at tt, the drawn bias cell's pbias mirror current in its bias_op bench.
* Calibrated so on the bias before its resistors were drawn as segments, the current stayed
* within 0.5% of that mirror at ss, ff, sf, fs and sf at 1.98 V and 70 C.
.param kbias = 0.908
vrefer refer 0 0.05
xrefer refer 0 0 sky130_fd_pr__res_high_po w=0.35 l=94
bpbias pbias 0 i = {kbias} * (temper + 273.15) / 300.15 * (-i(vrefer))
bncas vdd ncas i = {kbias} * (temper + 273.15) / 300.15 * (-i(vrefer))

* BIAS DIODES
* Sized like the bias cell's outputs: the pbias diode, and the nbias diode under the ncas resistor.
vsensebias vdd vddbias 0
xpbias pbias pbias vddbias vddbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas ncas nbias 0 sky130_fd_pr__res_high_po w=0.35 l=510
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT AT 0.5 V
vsensebottom vdd vddbottom 0
vinbottom inbottom 0 0.5
rinbottom inbottom inpbottom 33k
xbottom vddbottom 0 inpbottom innbottom outbottom nbias pbias ncas buffer
vinjbottom innbottom outbottom dc 0 ac 1
cloadbottom outbottom 0 5p
vtargetbottom vtbottom 0 0.52
xcmpbottoma outbottom tailbottom vdd 0 cmp_pair
xcmpbottomb vtbottom tailbottom vdd 0 cmp_pair
xtailbottom tailbottom nbias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT AT 0.7 V
* The loop is broken by series voltage injection between out and inn, which keeps the DC point,
* and inn is only a gate, so T = -v(out)/v(inn).
vsenselow vdd vddlow 0
vinlow inlow 0 0.7
rinlow inlow inplow 33k
xlow vddlow 0 inplow innlow outlow nbias pbias ncas buffer
vinjlow innlow outlow dc 0 ac 1
cloadlow outlow 0 5p
vtargetlow vtlow 0 0.72
xcmplowa outlow taillow vdd 0 cmp_pair
xcmplowb vtlow taillow vdd 0 cmp_pair
xtaillow taillow nbias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT AT 1.4 V
vsensehigh vdd vddhigh 0
vinhigh inhigh 0 1.4
rinhigh inhigh inphigh 33k
xhigh vddhigh 0 inphigh innhigh outhigh nbias pbias ncas buffer
vinjhigh innhigh outhigh dc 0 ac 1
cloadhigh outhigh 0 5p
vtargethigh vthigh 0 1.42
xcmphigha outhigh tailhigh vdd 0 cmp_pair
xcmphighb vthigh tailhigh vdd 0 cmp_pair
xtailhigh tailhigh nbias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* COMPARATOR INPUT
* The comparator's input pair (W=40 L=2 a side, drawn as two halves) with its drains at VDD and
* a tail three nbias units wide (W=6 L=2), as the comparator's 3 I_B. The other gate sits 20 mV above out,
* as at the end of a write.
.subckt cmp_pair gate tail drain vss
xhalfa drain gate tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhalfb drain gate tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends cmp_pair

.control
save v(outbottom) v(innbottom) v(outlow) v(innlow) v(outhigh) v(innhigh) i(vsensebottom) i(vsenselow) i(vsensehigh) i(vsensebias)

* OPERATING POINT
op
let ibottom = i(vsensebottom)*1e6
let ilow = i(vsenselow)*1e6
let ihigh = i(vsensehigh)*1e6
let supply = max(ibottom, max(ilow, ihigh))
let ibias = i(vsensebias)*1e6
echo "supply_ua = $&supply"
echo "supply_bottom_ua = $&ibottom"
echo "supply_low_ua = $&ilow"
echo "supply_high_ua = $&ihigh"
echo "i_bias_ua = $&ibias"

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
echo "phase_margin_deg = $&pm"
echo "phase_margin_bottom_deg = $&pmbottom"
echo "phase_margin_low_deg = $&pmlow"
echo "phase_margin_high_deg = $&pmhigh"
echo "ugf_mhz = $&ugf"
.endc
.end
