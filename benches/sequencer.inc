* Sequencer RTL in Icarus, between bridges into the kit pin buffers. The deck gives the
* d_cosim model seq_rtl, which names the build of the RTL.
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Aseq_in [seq_clk seq_rst_n seq_write seq_refresh_en seq_comp]
+ [d_clk d_rst_n d_write d_refresh_en d_comp] seq_in
Aseq [d_clk d_rst_n d_write d_refresh_en d_comp]
+ [d_up d_down d_coarse d_reset d_busy d_done d_error d_cmp_on] seq_rtl
Aseq_out [d_up d_down d_coarse d_reset d_busy d_done d_error d_cmp_on]
+ [seq_up seq_down seq_coarse seq_reset seq_busy seq_done seq_error seq_cmp_on] seq_out
