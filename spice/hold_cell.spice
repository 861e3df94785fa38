.subckt hold_cell vdd vss fg out vrep nbias reset reset_b

* INPUT AND LOAD
xin out fg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L = 20 for weak inversion, 80 um2 for flicker noise
* The load's finite output resistance sets the loop gain T, and Cp against Ci nulls 1/T so
* that VDD - out stays fixed as VDD moves. A true cascode left -Cpg/Ci alone, which no Cp
* to ground can null, and a bare L = 2 load moved T twice as far over the output range.
xcas out nbias load vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ self-cascode on nbias, about 2.6 I_B through the pair
xload load nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bottom of the self-cascode

* STORAGE CAPACITOR
xci1 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ 0.5 pF unit, four make Ci = 2 pF
xci2 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ unit
xci3 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ unit
xci4 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ unit

* SUPPLY NULLING
* Cp sets (Cp + Cpg)/Ci equal to 1/T at the middle of the output range, from the extracted core without
* it (+0.0004 to +0.0012 at the locked corners) and the bias cell's own supply term (about +0.001).
xcp fg vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ about 3.3 fF, top plate on fg

* RESET T-SWITCH
xrsto out reset mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT and wide, since its source sits at V(fg) near 1.05 V with body effect at fs
xrstf mid reset fg vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LVT for the same reason, W kept small for Cpg
xrstd fg reset_b fg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of xrstf, takes back its channel charge
xrstc mid reset_b vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, carries no current
.ends hold_cell
