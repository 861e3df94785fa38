.subckt hold_cell vdd vss fg out vrep nbias ncas reset reset_b

* INPUT AND LOAD
xin out fg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L = 20 for weak inversion at 2 uA, 80 um2 for flicker noise
xcas out ncas load vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the density of the source, so the source keeps its Vds
xload load nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 I_B = 2 uA, so I_fine/gm stays under 0.25 mV at 70 C

* STORAGE CAPACITOR
xci1 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ 0.5 pF unit, four make Ci = 2 pF
xci2 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ unit
xci3 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ unit
xci4 fg out sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62 $ unit

* RESET T-SWITCH
xrsto out reset mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT and wide, since its source sits at V(fg) near 1.05 V with body effect at fs
xrstf mid reset fg vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ LVT for the same reason, W kept small for Cpg
xrstd fg reset_b fg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of xrstf, takes back its channel charge
xrstc mid reset_b vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp only, carries no current

* WIRE LOADS
cwbottom out vss 22f $ Ci bottom plate to substrate, about 1100 um2 of metal3
cwload load vss 1f
cwmid mid vss 1f
.ends hold_cell
