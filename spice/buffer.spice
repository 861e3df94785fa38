.subckt buffer vdd vss inp inn out nbias pbias ncas

* INPUT PAIR AND TAIL
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 I_B, sets GBW and rising slew with the Miller capacitor
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for low Vgs at a 0.5 V input
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xinp

* LOW-INPUT PAIR
* Below about 0.45 V the NMOS pair starves, so this pair holds the loop there. Its drains
* sum straight into the folded load.
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about I_B/2, so GBW rises little where both pairs conduct
xpinp first inp ptail ptail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, well on the source to lower Vsg
xpinn fold inn ptail ptail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpinp

* FOLDING SOURCES AND CASCODES
xsrcp dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.3 times the tail, so a slewing pair cannot pull its drain down
xsrcn dn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xsrcp
xcasp first pcas dp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its Vsg stays below the bias diode's
xcasn fold pcas dn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcasp

* CASCODE GATE BIAS
xpcasd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L = 1/16, so pcas sits about 0.3 V below a cascode diode and xsrcp gets that Vsd
xpcass pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about I_B/2, only sets a gate

* FOLDED LOAD
* The cascodes keep the mirror's drains equal as VDD moves V(first), so the systematic
* offset stays off the supply-tracking figure.
xloadn foldb fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xloadp firstb fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xloadn
xcasln fold ncas foldb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for low Vgs, so xloadn keeps about 0.3 V across it
xcaslp first ncas firstb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcasln

* OUTPUT STAGE
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for gm, and the output reaches VDD - 0.15 V
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 7 I_B, for 0.55 V/us falling into 5 pF at the slowest bias

* COMPENSATION
* A fixed-gate nulling device moved Rz by 9x over corners and lost all margin at fs, so
* xnull takes its gate from a replica branch that tracks the bias current.
xnull first gnull zero vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ triode, with the Vgs of xnullb, so Rz stays within 7.5/gm to 9.5/gm of xdrive
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=19 l=20 $ about 0.78 pF, bottom plate on the driven output

* NULLING GATE BIAS
xnullr gnull rep vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ near the current density of xdrive, so rep sits within 50 mV of V(first)
xnullb gnull gnull rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W ratio to xnull sets Rz times gm of xdrive
xnulls rep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about I_B/2

* WIRE LOADS
cwfirst first vss 3f
cwzero zero vss 2f
cwfold fold vss 2f
cwfoldb foldb vss 1f
cwfirstb firstb vss 1f
cwdp dp vss 2f
cwdn dn vss 2f
cwtail tail vss 2f
cwptail ptail vss 2f
cwpcas pcas vss 2f
cwgnull gnull vss 2f
cwrep rep vss 2f
cwout out vss 20f $ MIM bottom plate to substrate, 380 um2 of metal3
.ends buffer
