.subckt comparator vdd vss inp inn comp nbias pbias ncas

* INPUT PAIR
xtaila tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=2 nbias copies, 2 give 2 I_B
xtailb tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 drain1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 80 um2 each for offset, weak inversion for gm
xin2 drain2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* FOLDING SOURCES
* Each side has 5 stacks of 4 pbias units in series, 5/4 I_B in all. The units
* equal the bias reference, so the fold current keeps its ratio to the tail.
xsrc1a1 src1a1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 um2 per side for offset
xsrc1a2 src1a2 pbias src1a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1a3 src1a3 pbias src1a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1a4 drain1 pbias src1a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1b1 src1b1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1b2 src1b2 pbias src1b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1b3 src1b3 pbias src1b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1b4 drain1 pbias src1b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1c1 src1c1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1c2 src1c2 pbias src1c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1c3 src1c3 pbias src1c2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1c4 drain1 pbias src1c3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1d1 src1d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1d2 src1d2 pbias src1d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1d3 src1d3 pbias src1d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1d4 drain1 pbias src1d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1e1 src1e1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1e2 src1e2 pbias src1e1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1e3 src1e3 pbias src1e2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1e4 drain1 pbias src1e3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2a1 src2a1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2a2 src2a2 pbias src2a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2a3 src2a3 pbias src2a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2a4 drain2 pbias src2a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2b1 src2b1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2b2 src2b2 pbias src2b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2b3 src2b3 pbias src2b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2b4 drain2 pbias src2b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2c1 src2c1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2c2 src2c2 pbias src2c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2c3 src2c3 pbias src2c2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2c4 drain2 pbias src2c3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2d1 src2d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2d2 src2d2 pbias src2d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2d3 src2d3 pbias src2d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2d4 drain2 pbias src2d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2e1 src2e1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2e2 src2e2 pbias src2e1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2e3 src2e3 pbias src2e2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2e4 drain2 pbias src2e3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODES
xcas1 fold1 pcas drain1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a small drain capacitance
xcas2 fold2 pcas drain2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=8 at I_B/4 for the Vsg of L=16 at I_B/2, pcas near 0.4 V at 1.62 V
xpcsink1 pcas nbias pcsink1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 in series give I_B/4
xpcsink2 pcsink1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST-STAGE LOAD
xndio1 fold1 fold1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode units set the first-stage gain with the fold ratio
xndio2 fold2 fold2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xs2aa mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than the later stages for offset
xs2ab mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ac mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ba mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bb mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bc mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xs3aa gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ab gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ac gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ad gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ba out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bb out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bc out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bd out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdio1 gref gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xcs1a gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1b gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1c gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1d gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1e gain gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2a out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2b out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2c out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2d out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2e out2 out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsm1 gain gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, out2 must slew quickly
xcsm2 out2 gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
xinvp comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size on the slewing node
xinvn comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
cw1 tail vss 2f
cw2 drain1 vss 3f
cw3 drain2 vss 3f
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
