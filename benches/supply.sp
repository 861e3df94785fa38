Umatrim supply tracking, a 2 percent supply step inside the range and back after each write
.include spice/umatrim.spice
.include benches/sequencer.inc

* SUPPLY
* The step goes toward the inside of 1.62 to 1.98 V, 45 us after each write request.
.param vstep = {vdd < 1.79 ? 1.02*vdd : 0.98*vdd}
Vsupply vdd 0 pwl(0 {vdd} 47u {vdd} 48u {vstep} 62u {vstep} 63u {vdd}
+ 122u {vdd} 123u {vstep} 137u {vstep} 138u {vdd}
+ 197u {vdd} 198u {vstep} 212u {vstep} 213u {vdd})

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
Vwrite write_source 0 pulse(0 {vdd} 2u 1n 1n 1u 75u)
Rwrite write_source write 1k
Rrefresh_en refresh_en 0 1k
Vtarget target_source 0 pwl(0 0.70 76u 0.70 76.001u 1.05 151u 1.05 151.001u 1.40)
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n 227u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata supply.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
