.subckt buffer vdd vss inp inn out nbias pbias ncas

* INPUT PAIR AND TAIL
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 1.4 I_B, sets GBW where only this pair conducts
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide for low Vgs, so it still carries a third of its current at 0.34 V
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xinp

* LOW-INPUT PAIR
* Below about 0.45 V the NMOS pair starves, so this pair holds the loop there. Its drains
* sum straight into the folded load.
* The offset step where the pairs hand over scales with the NMOS pair's share of the input
* gm and with the load current per unit of input gm, so both pairs are large and the loads
* are long. A larger ptail lowers the step further but spreads the GBW and costs ff margin.
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.6 I_B
xpinp first inp ptail ptail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, well on the source to lower Vsg
xpinn fold inn ptail ptail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xpinp

* FOLDING SOURCES AND CASCODES
xsrcp dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 1.2 times the tail, long for matching
xsrcn dn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=8 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matches xsrcp
xcasp first pcas dp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, so dp carries little capacitance
xcasn fold pcas dn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcasp

* CASCODE GATE BIAS
xpcasd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ strong inversion, so pcas sits about 0.35 V below a cascode diode
xpcass pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about I_B/5, only sets a gate

* FOLDED LOAD
* The cascodes keep the mirror's drains equal as VDD moves V(first), so the systematic
* offset stays off the supply-tracking figure.
xloadn foldb fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm/I for matching, small gates for the mirror pole
xloadp firstb fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xloadn
xcasln fold ncas foldb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low Vgs, so xloadn keeps about 0.25 V across it
xcaslp first ncas firstb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcasln

* OUTPUT STAGE
xdrive out first vdd vdd sky130_fd_pr__pfet_01v8 w=18.3 l=0.5 ad=5.31 as=5.31 pd=37.18 ps=37.18 $ same current density as the first cut, and the output reaches VDD - 0.15 V
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ about 6 I_B, for 0.45 V/us falling into 5 pF and Cc at the slowest bias

* COMPENSATION
* A fixed-gate nulling device moved Rz by 9x over corners and lost all margin at fs, so
* xnull takes its gate from a replica branch that tracks the bias current.
xnull first gnull zero vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=1.05 ad=0.13 as=0.13 pd=1.48 ps=1.48 $ triode, Rz near (1 + CL/Cc)/gm of xdrive, so the zero sits on the output pole
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.85 pF, bottom plate on the driven output

* NULLING GATE BIAS
xnullr gnull rep vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ wide, out of the narrow-width bins, so rep follows V(first) over process and Rz times gm stays at 7.4 to 9.8
xnullb gnull gnull rep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W ratio to xnull sets Rz times gm of xdrive
xnulls rep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.4 I_B

.ends buffer
