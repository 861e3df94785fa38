Umatrim output noise of the hold cell and buffer, an estimate from .noise
* ngspice has no periodic noise analysis, so the hold state is taken as a DC point.
* fg's junctions and gate leak more than a 1e15 ohm path across Ci carries near the held level,
* and a smaller resistor adds its own noise, so a servo sets that point instead: it drives fg
* from out minus the held level through an inductor, which is a short at DC and open at every
* analysis frequency (1e15 H is 6e16 ohm at 10 Hz).

* SUPPLY
Vsupply vdd 0 {vdd}

* BLOCKS
Xbias vdd 0 nbias pbias ncas bias
Xcore vdd 0 out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b
+ umatrim_core
Xbuffer vdd 0 out vout vout nbias pbias ncas buffer
Xcomparator vdd 0 vout vtarget comp nbias pbias ncas vdd comparator
Cload vout 0 5p
* The held level that the estimate is meant for, which the target names too
.param held_level=1.05
Vtarget vtarget 0 dc {held_level} ac 1

* DC SERVO ON FG
Vheld held 0 {held_level}
* fgset = held + 1e3 (out - held) puts out within (V(fg) - 1.05 V)/1e3 of the held level, and
* the servo's current into fg stays under 0.02% of Ci's at 10 Hz. A gain of 1e4 does not
* converge to an operating point at tt.
Eservo fgset held out held 1e3
Lservo fgset fg 1e15

* HOLD STATE CONTROLS
Vlow low_source 0 0
Rlow low_source low 1k
Xup low 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
Xdown low 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
Xcoarse low 0 0 vdd vdd coarse sky130_fd_sc_hd__buf_1
Xreset low 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
Xup_b up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_1
Xdown_b down 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_1
Xcoarse_b coarse 0 0 vdd vdd coarse_b sky130_fd_sc_hd__inv_1
Xreset_b reset 0 0 vdd vdd reset_b sky130_fd_sc_hd__inv_1

.control
* The operating point that .noise linearises about: out must sit at the held level.
op
let out_v = v(out)
let level_error_mv = abs(v(out) - v(held)) * 1e3
echo "out_v = $&out_v"
echo "level_error_mv = $&level_error_mv"
noise v(vout) Vtarget dec 20 10 100k 1
setplot noise2
let output_uv = onoise_total * 1e6
echo "output_uv = $&output_uv"
.endc
.end
