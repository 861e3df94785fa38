Umatrim one write of 1.05 V under mismatch
.include benches/umatrim_ip.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* WRITE REQUESTS
Vwrite write_source 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
Rwrite write_source write 1k
Vtarget target_source 0 1.05
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n 38u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
