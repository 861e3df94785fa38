Umatrim refresh from the held value, then after a 100 mV supply step, without RESET
* The sequencer is built with a refresh period of 160 cycles (40 us), in place of 4096, so
* that the refresh comes within a short run. Nothing else in it differs.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/umatrim_seq_refresh.vvp"]
.include benches/ip.inc

* SUPPLY
* The write ends by 30 us and the timer's first refresh, from the held value, by 75 us. VDD
* then steps by 100 mV toward the middle of 1.62 to 1.98 V, so vout moves with it, and the
* second refresh, at least 40 us after the first, must bring it back to the target. It was
* read by 147 us at ss, and the record ends at 155 us.
.param vstep = {vdd > 1.9 ? -0.1 : 0.1}
Vsupply vdd 0 pwl(0 {vdd} 87u {vdd} 88u {vdd+vstep})

* WRITE AND REFRESH
Vwrite write_source 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
Rwrite write_source write 1k
Vrefresh_en refresh_en_source 0 {vdd}
Rrefresh_en refresh_en_source refresh_en 1k
Vtarget target_source 0 1.00
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n 155u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata refresh.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
