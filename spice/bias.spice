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
* xr1 and xr2 are series strings of one 23.5 um segment, drawn as such. Each segment adds
* its own head resistance, so the strings list every drawn segment.
xr1a tail r1a vss sky130_fd_pr__res_high_po w=0.35 l=23.5 $ 4 x 23.5 um, about 95 kohm, sets I_B = UT ln4 / R near 0.5 uA
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr1d r1c vss vss sky130_fd_pr__res_high_po w=0.35 l=23.5

* OUTPUTS
* The ncas step is I_B times xr2, so it is a multiple of the PTAT voltage across xr1
* and does not move with the NMOS threshold.
xp3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of xp1 for the nbias branch
xr201 ncas r201 vss sky130_fd_pr__res_high_po w=0.35 l=23.5 $ 22 x 23.5 um, 510 um rounded up to whole segments, 5.5 times xr1, about 0.25 V at I_B
xr202 r201 r202 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr203 r202 r203 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr204 r203 r204 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr205 r204 r205 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr206 r205 r206 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr207 r206 r207 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr208 r207 r208 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr209 r208 r209 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr210 r209 r210 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr211 r210 r211 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr212 r211 r212 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr213 r212 r213 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr214 r213 r214 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr215 r214 r215 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr216 r215 r216 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr217 r216 r217 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr218 r217 r218 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr219 r218 r219 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr220 r219 r220 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr221 r220 r221 vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xr222 r221 nbias vss sky130_fd_pr__res_high_po w=0.35 l=23.5
xn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias reference, W=2 L=2 as every nbias mirror

* START-UP
* xp4 sees its gate on ncas, so it is almost off once the bias runs and only has to
* beat the leakage of xn4 while the loop is dead.
xp4 sense ncas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow, under 70 nA; W=0.42 stops BSIM4 at ss
xn4 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ several times I_B, pulls sense to vss
xn5 pbias sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects by pulling pbias down

.ends
