.subckt comparator vdd vss inp inn comp nbias pbias ncas

* INPUT PAIR
xtaila tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=2 nbias copies, two give 2 I_B
xtailb tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 drain1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 32 um2 each for offset, lvt and weak inversion for gm
xin2 drain2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* FOLDING SOURCES AND CASCODES
xsrc1a drain1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=2 pbias copies, two give 2 I_B per side
xsrc1b drain1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2a drain2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2b drain2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas1 fold1 pcas drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folds I_B per side, short for a small drain capacitance
xcas2 fold2 pcas drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long diode puts pcas near 0.4 V at 1.62 V, so each source keeps about 0.3 V
xpcsink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of I_B is enough for a gate bias

* FIRST-STAGE LOAD
* Each side has a diode, a copy gated by its own node and a copy gated by the
* other node, so the common mode sees three diodes and the difference sees one.
xndio1 fold1 fold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, own and cross copies give a gain near 3
xnown1 fold1 fold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncross1 fold1 fold2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndio2 fold2 fold2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnown2 fold2 fold2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncross2 fold2 fold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xs2aa mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short devices keep the first-stage node light
xs2ab mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ac mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ba mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bb mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bc mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short units, diode 1 to own 2 and cross 2 for a gain near 5
xpown1a mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpown1b mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcross1a mir mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcross1b mir mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio2 mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpown2a mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpown2b mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcross2a mid mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcross2b mid mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THIRD STAGE
xs3aa gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the second-stage load
xs3ab gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ac gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ba out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bb out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bc out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdio1 gref gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short units, same ratio as the second stage
xgown1a gref gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgown1b gref gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcross1a gref out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcross1b gref out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdio2 out1 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgown2a out1 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgown2b out1 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcross2a out1 gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcross2b out1 gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN STAGE
xcs1a gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the third-stage load, so the mirror stage sits at its own balance
xcs1b gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1c gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1d gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1e gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1f gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2a out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2b out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2c out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2d out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2e out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2f out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsm1 gain gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, out2 must slew quickly
xcsm2 out2 gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
xinvp comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size on the slewing node
xinvn comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
cw1 tail vss 2f
cw2 drain1 vss 2f
cw3 drain2 vss 2f
cw4 fold1 vss 3f
cw5 fold2 vss 3f
cw6 mid vss 2f
cw7 mir vss 2f
cw8 out1 vss 2f
cw9 gref vss 2f
cw10 gain vss 1f
cw11 out2 vss 2f
cw12 pcas vss 2f
.ends
