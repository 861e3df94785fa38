Umatrim droop, 0.70 V and 1.40 V each held 100 us after its read-back
.include benches/umatrim_ip.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* WRITE REQUESTS
Vwrite write_source 0 pulse(0 {vdd} 2u 1n 1n 1u 150u)
Rwrite write_source write 1k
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
