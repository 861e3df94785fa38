* IP
.include spice/umatrim.spice
.include benches/sequencer.inc
Xip vdd 0 vtarget vout clk rst_n write refresh_en busy done error
+ seq_clk seq_rst_n seq_write seq_refresh_en seq_comp
+ seq_up seq_down seq_coarse seq_reset seq_busy seq_done seq_error seq_cmp_on umatrim
Cload vout 0 5p
Cbusy busy 0 10f
Cdone done 0 10f
Cerror error 0 10f

* CLOCK AND RESET
Vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk clk_source clk 1k
Vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
Rrst_n rst_n_source rst_n 1k
