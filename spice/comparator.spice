.subckt comparator vdd vss inp inn comp nbias pbias ncas cmp_on

* INPUT PAIR
xtaila tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=2 units on the local reference, 3 give 3 I_B
xtailb tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailc tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 drain1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 80 um2 each for offset, weak inversion for gm
xin2 drain2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* TAIL REFERENCE
* The tail copies pbias through its own nfet diode stacks rather than nbias. The fold
* current is the small difference of the sources and the tail, and the bias cell's
* single nbias reference devices starved it in some mismatch samples.
xtrefpa1 trefpa1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_B/4 per stack, as the folding sources
xtrefpa2 trefpa2 pbias trefpa1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefpa3 trefpa3 pbias trefpa2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefpa4 tref pbias trefpa3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefpb1 trefpb1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefpb2 trefpb2 pbias trefpb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefpb3 trefpb3 pbias trefpb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefpb4 tref pbias trefpb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefna1 tref tref trefna1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a stack of 4 at I_B/4 sets I_B in each single tail unit
xtrefna2 trefna1 tref trefna2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefna3 trefna2 tref trefna3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefna4 trefna3 tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefnb1 tref tref trefnb1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefnb2 trefnb1 tref trefnb2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefnb3 trefnb2 tref trefnb3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrefnb4 trefnb3 tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLDING SOURCES
* Each side has 7 stacks of 4 pbias units in series, 7/4 I_B in all. The units
* equal the bias reference, so the fold current keeps its ratio to the tail.
xsrc1a1 src1a1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 112 um2 per side for offset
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
xsrc1f1 src1f1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1f2 src1f2 pbias src1f1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1f3 src1f3 pbias src1f2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1f4 drain1 pbias src1f3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1g1 src1g1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1g2 src1g2 pbias src1g1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1g3 src1g3 pbias src1g2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc1g4 drain1 pbias src1g3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xsrc2f1 src2f1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2f2 src2f2 pbias src2f1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2f3 src2f3 pbias src2f2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2f4 drain2 pbias src2f3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2g1 src2g1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2g2 src2g2 pbias src2g1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2g3 src2g3 pbias src2g2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc2g4 drain2 pbias src2g3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODES
xcas1 fold1 pcas drain1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate capacitance loads the drain node
xcas2 fold2 pcas drain2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=8 at I_B/4 for the Vsg of L=16 at I_B/2, pcas near 0.4 V at 1.62 V
xpcsink1 pcas nbias pcsink1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 in series give I_B/4
xpcsink2 pcsink1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST-STAGE LOAD
xndio1 fold1 fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1 L=2, so each second-stage unit copies twice the fold current
xndio2 fold2 fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
xs2aa mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than the later stages for offset
xs2ab mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ac mir fold2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ba mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bb mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bc mid fold1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdio1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ 2 own and 1 cross-coupled unit, a gain near 3 on little capacitance
xpown1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpcross1 mir mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpdio2 mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpown2 mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpcross2 mid mir vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08

* THIRD STAGE
xs3aa gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ab gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ac gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ad gref mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ba out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bb out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bc out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bd out1 mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdio1 gref gref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow loads at high density keep the node fast
xgown1 gref gref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgcross1 gref out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgdio2 out1 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgown2 out1 out1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgcross2 out1 gref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GAIN STAGE
* A tailed pair bounds the current when the third stage is driven to one side. Its tail
* collapses whenever out2 is low, so it has its own reference, because on nbias the kick
* at each edge moved vout through the hold cell and kept comp toggling after done.
xgtaila gtail gbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units on the local reference give 2 I_B
xgtailb gtail gbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasp1 gbiasp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stack of 4 pbias units, I_B/4
xgbiasp2 gbiasp2 pbias gbiasp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasp3 gbiasp3 pbias gbiasp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasp4 gbias pbias gbiasp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasn1 gbias gbias gbiasn1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasn2 gbiasn1 gbias gbiasn2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasn3 gbiasn2 gbias gbiasn3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbiasn4 gbiasn3 gbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgin1 gain gref gtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the tail keeps its Vds below gref and out1 at ss
xgin2 out2 out1 gtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgload1 gain gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, out2 must slew quickly
xgload2 out2 gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTER
xinvp comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size on the slewing node
xinvn comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
cw13 gtail vss 2f
cw14 tref vss 2f
cw15 gbias vss 2f
.ends
