Umatrim low trim after a supply fall: 0.70 V written at 1.98 V, VDD then falls to 1.62 V
.include benches/umatrim_ip.inc

* SUPPLY
* The row runs this at 1.98 V, and the supply then falls to the bottom of the range.
Vsupply vdd 0 pwl(0 {vdd} 38u {vdd} 48u 1.62 62u 1.62)

* WRITE REQUEST
Vwrite write_source 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
Rwrite write_source write 1k
Vtarget target_source 0 0.70
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down
tran 20n 62u 0 50n
let comp = v(xip.comp)
set wr_singlescale
set wr_vecnames
wrdata low_trim.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down
.endc
.end
