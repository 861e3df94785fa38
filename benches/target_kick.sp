Umatrim target kick, vtarget stepped 0.70 to 1.40 to 0.70 V while 0.70 V is held
.include benches/umatrim_ip.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* WRITE REQUEST
Vwrite write_source 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
Rwrite write_source write 1k

* TARGET STEPS
* The write ends by 30 us at every corner, so the steps come well after its read-back.
Vtarget target_source 0 pwl(0 0.70 40u 0.70 40.001u 1.40 50u 1.40 50.001u 0.70)
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n 60u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata target_kick.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
