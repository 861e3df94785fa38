.subckt umatrim_core vdd vss out fg vrep nbias pbias ncas up up_b down down_b coarse coarse_b reset reset_b

xhold vdd vss fg out vrep nbias ncas reset reset_b hold_cell
xwrite vdd vss fg vrep nbias pbias up up_b down down_b coarse coarse_b write_source

* VREP REPLICA
xrep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half the hold input at half its current, same Vsg for 1 uA less supply
xrepcas vrep ncas repload vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the hold cascode
xrepload repload nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 I_B, half the hold load

* WIRE LOADS
cwfg fg vss 2f $ fg routing under the shield, counts in Cpg
cwfgshield fg vdd 1.5f $ VDD shield between fg and the control lines
cwout out vss 3f
cwvrep vrep vss 5f
.ends umatrim_core
