Umatrim droop, 0.70 V and 1.40 V each held 100 us after its read-back
.include spice/umatrim.spice
.include benches/sequencer.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* IP
Xip vdd 0 vtarget vout clk rst_n write refresh_en busy done error
+ seq_clk seq_rst_n seq_write seq_refresh_en seq_comp
+ seq_up seq_down seq_coarse seq_reset seq_busy seq_done seq_error umatrim
Cload vout 0 5p
Cbusy busy 0 10f
Cdone done 0 10f
Cerror error 0 10f

* CLOCK AND CONTROLS
Vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk clk_source clk 1k
Vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
Rrst_n rst_n_source rst_n 1k
Vwrite write_source 0 pulse(0 {vdd} 2u 1n 1n 1u 150u)
Rwrite write_source write 1k
Rrefresh_en refresh_en 0 1k
Vtarget target_source 0 pwl(0 0.70 151u 0.70 151.001u 1.40)
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n 302u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata droop.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
