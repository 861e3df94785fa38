Umatrim core write rates through the real switches

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pbias ncas bias

* CONTROLS
vreset resetin 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vup upin 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u {vdd} 29u {vdd} 29.001u 0)
vdown downin 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 30u 0 30.001u {vdd} 50u {vdd} 50.001u 0)
vcoarse coarsein 0 pwl(0 0 2.5u 0 2.501u {vdd} 8.5u {vdd} 8.501u 0)
xbufreset resetin 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
xinvreset reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1
xbufup upin 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
xinvup up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
xbufdown downin 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
xinvdown down 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_1
xbufcoarse coarsein 0 0 vdd vdd coarse sky130_fd_sc_hd__buf_1
xinvcoarse coarse 0 0 vdd vdd coarse_b sky130_fd_sc_hd__inv_1

* CORE UNDER TEST AND BUFFER LOAD
xcore vdd 0 out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b umatrim_core
xbuffer vdd 0 out vout vout nbias pbias ncas buffer
cload vout 0 5p

* STATIC LEVELS FOR THE CURRENT PROBES
xbufhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xinvlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_1

* CURRENT PROBES
* Each copy holds fg at its own vrep through an ammeter, with one current switched in.
xcoarseup vdd 0 outcu fgcu vrepcu nbias pbias high low low high high low low high umatrim_core
vcoarseup fgcu vrepcu 0
xcoarsedown vdd 0 outcd fgcd vrepcd nbias pbias low high high low high low low high umatrim_core
vcoarsedown vrepcd fgcd 0
xfineup vdd 0 outfu fgfu vrepfu nbias pbias high low low high low high low high umatrim_core
vfineup fgfu vrepfu 0
xfinedown vdd 0 outfd fgfd vrepfd nbias pbias low high high low low high low high umatrim_core
vfinedown vrepfd fgfd 0

* CAPACITOR PROBE
* A copy of Ci on a 1 V/us ramp gives its value at this corner.
vramp ramp 0 pwl(0 0 1u 1)
vcap ramp capin 0
xcap1 capin 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
xcap2 capin 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
xcap3 capin 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
xcap4 capin 0 sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62

.control
save v(out) v(fg) v(vrep) i(vcap) i(vcoarseup) i(vcoarsedown) i(vfineup) i(vfinedown)
op
let icu = -i(vcoarseup)
let icd = -i(vcoarsedown)
let ifu = -i(vfineup)
let ifd = -i(vfinedown)
print icu icd ifu ifd v(out) v(fg) v(vrep)
tran 2n 51u 0 20n
meas tran capcurrent avg i(vcap) from=0.2u to=0.8u
let ci = capcurrent/1e6
meas tran cu1 find v(out) at=3.5u
meas tran cu2 find v(out) at=4.8u
meas tran cd1 find v(out) at=6.5u
meas tran cd2 find v(out) at=7.8u
meas tran fu1 find v(out) at=12u
meas tran fu2 find v(out) at=28u
meas tran fd1 find v(out) at=33u
meas tran fd2 find v(out) at=49u
let rate_cu = (cu2 - cu1)/1.3
let rate_cd = (cd1 - cd2)/1.3
let rate_fu = (fu2 - fu1)/16
let rate_fd = (fd1 - fd2)/16
let ideal_cu = op1.icu/ci*1e-6
let ideal_cd = op1.icd/ci*1e-6
let ideal_fu = op1.ifu/ci*1e-6
let ideal_fd = op1.ifd/ci*1e-6
let ratio_cu = rate_cu/ideal_cu
let ratio_cd = rate_cd/ideal_cd
let ratio_fu = rate_fu/ideal_fu
let ratio_fd = rate_fd/ideal_fd
let ci_pf = ci*1e12
let i_cu = op1.icu*1e9
let i_cd = op1.icd*1e9
let i_fu = op1.ifu*1e9
let i_fd = op1.ifd*1e9
echo "ci_pf = $&ci_pf"
echo "current_coarse_up_na = $&i_cu"
echo "current_coarse_down_na = $&i_cd"
echo "current_fine_up_na = $&i_fu"
echo "current_fine_down_na = $&i_fd"
echo "rate_coarse_up_v_per_us = $&rate_cu"
echo "rate_coarse_down_v_per_us = $&rate_cd"
echo "rate_fine_up_v_per_us = $&rate_fu"
echo "rate_fine_down_v_per_us = $&rate_fd"
echo "ideal_coarse_up_v_per_us = $&ideal_cu"
echo "ideal_coarse_down_v_per_us = $&ideal_cd"
echo "ideal_fine_up_v_per_us = $&ideal_fu"
echo "ideal_fine_down_v_per_us = $&ideal_fd"
echo "ratio_coarse_up = $&ratio_cu"
echo "ratio_coarse_down = $&ratio_cd"
echo "ratio_fine_up = $&ratio_fu"
echo "ratio_fine_down = $&ratio_fd"
.endc
.end
