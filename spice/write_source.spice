.subckt write_source vdd vss fg vrep nbias pbias up up_b down down_b coarse coarse_b

* UP CURRENTS
xfineup1 sinkup nbias fineup1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series make L=68, about I_B/90, 2.75 mV/us into Ci
xfineup2 fineup1 nbias fineup2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, the models end at L=20 and W=0.42 fails at ss
xfineup3 fineup2 nbias fineup3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xfineup4 fineup3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bottom of the stack
xcoarseup coarseup nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.4 I_B, 0.1 V/us into Ci, L=8 because DIBL makes L=5 run high
xcupon coarseup coarse sinkup vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steering, nodes near V(fg) so NMOS
xcupoff coarseup coarse_b vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xcupon

* DOWN CURRENTS
xfinedown1 sourcedown pbias finedown1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series make L=102, about I_B/90, 2.75 mV/us into Ci
xfinedown2 finedown1 pbias finedown2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stacked, the models end at L=20 and W=0.42 fails at ss
xfinedown3 finedown2 pbias finedown3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xfinedown4 finedown3 pbias finedown4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xfinedown5 finedown4 pbias finedown5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
xfinedown6 finedown5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=17 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ top of the stack
xcoarsedown coarsedown pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about half the coarse-up current, so the step back lands nearer the target
xcdnon coarsedown coarse sourcedown vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ steering, a PMOS would not turn on near V(fg)
xcdnoff coarsedown coarse_b vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xcdnon

* UP T-SWITCH
xupf sinkup up fg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small for Cpg, passes 300 nA with a few mV drop
xupd fg up_b fg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of xupf, takes back its channel charge
xupc sinkup up_b vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dump path and clamp, so the source stays saturated

* DOWN T-SWITCH
xdnf sourcedown down fg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xupf
xdnd fg down_b fg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of xdnf
xdnc sourcedown down_b vrep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xupc
.ends write_source
