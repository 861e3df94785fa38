bias operating point at one corner

* SUPPLY
vsupply vdd 0 pwl(0 0 1u {vdd})
vbias vdd vddb 0

xbias vddb 0 nbias pbias ncas bias

* MIRROR LOADS
* The nbias copy has its drain at vdd, so drain-induced barrier lowering makes it
* read about 12% above the diode current. The pbias copy into 0 V reads within 1%.
vnmirror vdd ndrain 0
xnmirror ndrain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpmirror pdrain 0 0
xpmirror pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE LOADS
cnbias nbias 0 5f
cpbias pbias vdd 5f
cncas ncas 0 5f

* Trapezoidal integration leaves a drifting error of up to 10% in the current
* through the 0 V meter, so gear is used.
.option method=gear

.control
save v(nbias) v(pbias) v(ncas) i(vnmirror) i(vpmirror) i(vbias) @m.xbias.xn5.msky130_fd_pr__nfet_01v8[id]
tran 10n 40u
meas tran i_bias_a avg i(vnmirror) from=35u to=40u
meas tran v_nbias avg v(nbias) from=35u to=40u
meas tran v_pbias avg v(pbias) from=35u to=40u
meas tran v_ncas avg v(ncas) from=35u to=40u
meas tran i_pbias_a avg i(vpmirror) from=35u to=40u
meas tran i_supply_a avg i(vbias) from=35u to=40u
meas tran i_startup_a avg @m.xbias.xn5.msky130_fd_pr__nfet_01v8[id] from=35u to=40u
let i_bias_ua = i_bias_a*1e6
let v_ncas_over_nbias_v = v_ncas - v_nbias
let i_pbias_ua = i_pbias_a*1e6
let supply_ua = i_supply_a*1e6
let startup_pa = i_startup_a*1e12
print i_bias_ua v_nbias v_pbias v_ncas_over_nbias_v i_pbias_ua supply_ua startup_pa
.endc
.end
