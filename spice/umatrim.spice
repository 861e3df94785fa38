.subckt umatrim vdd vss vtarget vout clk rst_n write refresh_en busy done error
+ seq_clk seq_rst_n seq_write seq_refresh_en seq_comp
+ seq_up seq_down seq_coarse seq_reset seq_busy seq_done seq_error seq_cmp_on

* BLOCKS
Xbias vdd vss nbias pbias ncas bias
Xcore vdd vss out fg vrep nbias pbias up up_b down down_b coarse coarse_b reset reset_b
+ umatrim_core
Xbuffer vdd vss out vout vout nbias pbias ncas buffer
Xcomparator vdd vss vout vtarget comp nbias pbias ncas cmp_on comparator

* WRITE CONTROL
* up and down stop on comp here, a gate delay after the trip, ahead of the synchroniser.
Xseq_up seq_up vss vss vdd vdd phase_up sky130_fd_sc_hd__buf_1
Xseq_down seq_down vss vss vdd vdd phase_down sky130_fd_sc_hd__buf_1
Xseq_coarse seq_coarse vss vss vdd vdd coarse sky130_fd_sc_hd__buf_1
Xseq_reset seq_reset vss vss vdd vdd reset sky130_fd_sc_hd__buf_1
Xseq_cmp_on seq_cmp_on vss vss vdd vdd cmp_on sky130_fd_sc_hd__buf_1
Xgate_up comp phase_up vss vss vdd vdd up sky130_fd_sc_hd__and2b_1
Xgate_down phase_down comp vss vss vdd vdd down sky130_fd_sc_hd__and2_1
Xup_b up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
Xdown_b down vss vss vdd vdd down_b sky130_fd_sc_hd__inv_1
Xcoarse_b coarse vss vss vdd vdd coarse_b sky130_fd_sc_hd__inv_1
Xreset_b reset vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1

* PIN BUFFERS
Xclk clk vss vss vdd vdd seq_clk sky130_fd_sc_hd__buf_1
Xrst_n rst_n vss vss vdd vdd seq_rst_n sky130_fd_sc_hd__buf_1
Xwrite write vss vss vdd vdd seq_write sky130_fd_sc_hd__buf_1
Xrefresh_en refresh_en vss vss vdd vdd seq_refresh_en sky130_fd_sc_hd__buf_1
Xcomp comp vss vss vdd vdd seq_comp sky130_fd_sc_hd__buf_1
Xbusy seq_busy vss vss vdd vdd busy sky130_fd_sc_hd__buf_1
Xdone seq_done vss vss vdd vdd done sky130_fd_sc_hd__buf_1
Xerror seq_error vss vss vdd vdd error sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOADS
Cw_out out vss 5f
Cw_vout vout vss 10f
Cw_comp comp vss 5f
Cw_nbias nbias vss 10f
Cw_pbias pbias vss 10f
Cw_ncas ncas vss 10f
Cw_up up vss 3f
Cw_up_b up_b vss 3f
Cw_down down vss 3f
Cw_down_b down_b vss 3f
Cw_coarse coarse vss 3f
Cw_coarse_b coarse_b vss 3f
Cw_reset reset vss 3f
Cw_reset_b reset_b vss 3f
Cw_cmp_on cmp_on vss 3f
.ends umatrim
