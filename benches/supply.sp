Umatrim supply tracking, a 2 percent supply step inside the range and back after each write
.include benches/umatrim_ip.inc

* SUPPLY
* The step goes toward the inside of 1.62 to 1.98 V, 45 us after each write request.
.param vstep = {vdd < 1.79 ? 1.02*vdd : 0.98*vdd}
Vsupply vdd 0 pwl(0 {vdd} 47u {vdd} 48u {vstep} 62u {vstep} 63u {vdd}
+ 122u {vdd} 123u {vstep} 137u {vstep} 138u {vdd}
+ 197u {vdd} 198u {vstep} 212u {vstep} 213u {vdd})

* WRITE REQUESTS
Vwrite write_source 0 pulse(0 {vdd} 2u 1n 1n 1u 75u)
Rwrite write_source write 1k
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
