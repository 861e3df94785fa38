.subckt umatrim_core vdd vss out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b

xhold vdd vss fg out vrep nbias reset reset_b hold_cell
xwrite vdd vss fg vrep nbias pbias up up_b down down_b coarse coarse_b write_source

* VREP REPLICA
xrep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half the hold input at half its current, so vrep sits at V(fg)
xrepcas vrep nbias repload vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the hold self-cascode
xrepload repload nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the hold load
.ends umatrim_core
