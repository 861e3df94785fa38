.subckt bias vdd vss nbias pbias ncas

* BETA MULTIPLIER
* Without cascodes the xn2 bank's drain sits at VDD - Vsg and its channel-length modulation
* moved I_B by 12 to 18 %/V. The cascodes on ncas bring that under 3 %/V.
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pbias reference, W=2 L=2 as every pbias mirror
xp2 unit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of xp1 into the unit branch
xn1c unit ncas unitlow vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, same size and current as xn2cas so both bottoms sit at one Vds
xn1 unitlow unit vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L = 5 keeps 0.5 uA near weak inversion
xn2a banklow unit tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xn2a to xn2d make K = 4 from copies of xn1
xn2b banklow unit tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2c banklow unit tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2d banklow unit tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2cas pbias ncas banklow vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the bank drains still as VDD moves pbias
xr1 tail vss vss sky130_fd_pr__res_high_po w=0.35 l=94 $ about 96 kohm, sets I_B = UT ln4 / R near 0.5 uA

* OUTPUTS
* The ncas step is I_B times xr2, so it is a multiple of the PTAT voltage across xr1
* and does not move with the NMOS threshold.
xp3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of xp1 for the nbias branch
xr2 ncas nbias vss sky130_fd_pr__res_high_po w=0.35 l=510 $ 5.4 times xr1, about 0.25 V at I_B
xn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias reference, W=2 L=2 as every nbias mirror

* START-UP
* xp4 sees its gate on ncas, so it is almost off once the bias runs and only has to
* beat the leakage of xn4 while the loop is dead.
xp4 sense ncas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow, under 70 nA; W=0.42 stops BSIM4 at ss
xn4 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ several times I_B, pulls sense to vss
xn5 pbias sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects by pulling pbias down

* WIRE LOADS
cw1 pbias vdd 3f
cw2 unit vss 3f
cw3 tail vss 2f
cw7 unitlow vss 2f
cw8 banklow vss 3f
cw4 ncas vss 3f
cw5 nbias vss 3f
cw6 sense vss 2f
.ends
