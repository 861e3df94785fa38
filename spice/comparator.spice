* UNIT STACKS
* Four W=2 L=2 units in series from the source end (xu1) to the drain end (xu4)
.subckt comparator_pstack d g s b
xu1 n1 g s b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 n2 g n1 b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 n3 g n2 b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 d g n3 b sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt comparator_nstack d g s b
xu1 n1 g s b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 n2 g n1 b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 n3 g n2 b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 d g n3 b sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt comparator vdd vss inp inn comp nbias pbias ncas cmp_on

* INPUT PAIR
xtaila tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=2 L=2 units on the local reference, 3 give 3 I_B
xtailb tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailc tail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 drain1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 80 um2 each for offset, weak inversion for gm
xin2 drain2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* LOCAL REFERENCES
* One pbias stack feeds the tail reference through a switch, and the folding sources hang
* on a local diode fed from tref. The comparator can then be switched off without touching
* pbias, and the fold current keeps its ratio to the tail through the 8-unit feed and diode.
xref refsw pbias vdd vdd comparator_pstack $ the only stack on pbias, 4 units give I_B/4
xrefsw tref cmp_on refsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.5 for low leakage while off
* Off, the stack's current is steered into a dump stack at tref's level rather than stopped,
* because a stack whose drain jumps to VDD kicks pbias, and every block shares it.
xrefdump dump cmp_off refsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump dump dump vss vss comparator_nstack $ as the tref diode, so refsw stays put
xtrefn tref tref vss vss comparator_nstack $ a stack of 4 at I_B/4 sets I_B in each single unit
xfeeda plocal tref vss vss comparator_nstack $ 2 stacks of 4, I_B/2 into the local diode
xfeedb plocal tref vss vss comparator_nstack
xplocala plocal plocal vdd vdd comparator_pstack $ 2 stacks of 4 units, I_B/4 each as the bias reference's copies
xplocalb plocal plocal vdd vdd comparator_pstack

* FOLDING SOURCES
* Each side has 7 stacks of 4 units on plocal, 7/4 I_B in all. The units equal the
* local diode's, so the fold current keeps its ratio to the tail.
xsrc1a drain1 plocal vdd vdd comparator_pstack $ 112 um2 per side for offset
xsrc1b drain1 plocal vdd vdd comparator_pstack
xsrc1c drain1 plocal vdd vdd comparator_pstack
xsrc1d drain1 plocal vdd vdd comparator_pstack
xsrc1e drain1 plocal vdd vdd comparator_pstack
xsrc1f drain1 plocal vdd vdd comparator_pstack
xsrc1g drain1 plocal vdd vdd comparator_pstack
xsrc2a drain2 plocal vdd vdd comparator_pstack
xsrc2b drain2 plocal vdd vdd comparator_pstack
xsrc2c drain2 plocal vdd vdd comparator_pstack
xsrc2d drain2 plocal vdd vdd comparator_pstack
xsrc2e drain2 plocal vdd vdd comparator_pstack
xsrc2f drain2 plocal vdd vdd comparator_pstack
xsrc2g drain2 plocal vdd vdd comparator_pstack

* CASCODES
xcas1 fold1 pcas drain1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate capacitance loads the drain node
xcas2 fold2 pcas drain2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=16 at I_B/8, the current density of L=8 at I_B/4, so pcas stays near 0.4 V at 1.62 V
xpcsink1 pcas tref pcsink1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 in series give I_B/8, which pays for the local reference's feed
xpcsink2 pcsink1 tref pcsink2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcsink3 pcsink2 tref pcsink3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcsink4 pcsink3 tref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* collapses whenever out2 is low, so it stays off the shared nbias, where the kick at each
* edge moved vout through the hold cell and kept comp toggling after done.
xgtaila gtail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units on the local reference give 2 I_B
xgtailb gtail tref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgin1 gain gref gtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the tail keeps its Vds below gref and out1 at ss
xgin2 out2 out1 gtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgload1 gain gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, out2 must slew quickly
xgload2 out2 gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTER
xinvp comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size on the slewing node
xinvn comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN
* cmp_on low steers the feed of tref away and pulls plocal and pcas to VDD, so every current
* stops but the feed's I_B/4. The pair's tail and drains go to VDD, which keeps the pair off
* with its channel empty, so a target step meets clamped nodes only. out2 goes high, so comp
* reads low.
* The tail swings about a volt at each edge of cmp_on and pulls vout through the pair's gate
* capacitance. A fast edge kicked the held vout by 6 to 11 mV, so the tail carries 0.5 pF and a
* weak clamp, and tref falls by its own diode, pulled down only once the fold current has died
* away. The tail's capacitor is no larger because the later stages run at several times their
* current while the pair is still off at a wake, which costs charge at every write.
xonp cmp_off cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonn cmp_off cmp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowa slowa cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ four long devices charge slow over a few microseconds
xslowb slowb cmp_on slowa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowc slowc cmp_on slowb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowd slow cmp_on slowc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowreset slow cmp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF
xofftref tref slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls tref down once the fold current has died away
xoffpcas pcas cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffplocal plocal cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, the tail moves over hundreds of ns and the buffer keeps vout
xofftail tail cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the tail rises over about a microsecond
xoffdrain1 drain1 cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffdrain2 drain2 cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffout2 out2 cmp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WAKE
* plocal has about 0.65 pC to lose and tref 0.16 pC to gain, which the I_B/2 feed and the
* I_B/4 pbias stack would take several microseconds to move. The late edge of cmp_on kicks
* wake high through xwake, which pulls plocal down and tref up until tref itself reaches its
* level and discharges wake through xwakeend. A pull-down on pcas as well cost gmin stepping
* at every DC point at ss, and pcas follows tref quickly enough without it.
xlatep cmp_late cmp_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlaten cmp_late cmp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwake wake cmp_late sky130_fd_pr__cap_mim_m3_1 w=8 l=4 $ about 70 fF, several times the gates and the wiring it drives
xwakeoff wake cmp_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwakeend wake tref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwakeplocal plocal wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwaketref vdd wake tref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
