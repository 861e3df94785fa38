Umatrim write pattern, each write from reset, read 5 us after done
.include benches/umatrim_ip.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* WRITE REQUESTS
Vwrite write_source 0 pulse(0 {vdd} 2u 1n 1n 1u 45u)
Rwrite write_source write 1k

* TARGETS
* Eight rising targets, then 1.40 V down to 0.70 V, each set 1 us ahead of its write.
Vtarget target_source 0 pwl(0 0.70 46u 0.70 46.001u 0.80 91u 0.80 91.001u 0.90
+ 136u 0.90 136.001u 1.00 181u 1.00 181.001u 1.10 226u 1.10 226.001u 1.20
+ 271u 1.20 271.001u 1.30 316u 1.30 316.001u 1.40 361u 1.40 361.001u 0.70)
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down vsupply#branch
* A 50 ns step ceiling runs three times faster than a 2 ns one and moved a 1.05 V write by 0.014 mV at tt.
tran 20n 407u 0 50n
let comp = v(xip.comp)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata write.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down idd
.endc
.end
