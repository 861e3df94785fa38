Umatrim write pattern, each from reset, read 5 us after done, refresh on at full scale
* The host turns refresh on for the slot of the 1.40 V write, so its hold runs the clock and the
* refresh timer as in service and gives the holding current. That write drives every phase-line
* state, so the replay of the routed sequencer takes it first. The timer's 1.02 ms period is
* longer than the run, so no refresh comes. The other holds stop the clock.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/umatrim_seq.vvp"]
.include benches/ip.inc
Vrefresh_en refresh_en_source 0 pwl(0 0 330u 0 330.001u {vdd} 377.8u {vdd} 377.801u 0)
Rrefresh_en refresh_en_source refresh_en 1k

* SUPPLY
Vsupply vdd 0 {vdd}

* WRITE REQUESTS
* A 47 us slot leaves room for a write at the 40 us limit and its read 5 us after done.
Vwrite write_source 0 pulse(0 {vdd} 2u 1n 1n 1u 47u)
Rwrite write_source write 1k

* TARGETS
* Eight rising targets, then 1.40 V down to 0.70 V, each set 1 us ahead of its write.
Vtarget target_source 0 pwl(0 0.70 48u 0.70 48.001u 0.80 95u 0.80 95.001u 0.90 142u 0.90
+ 142.001u 1.00 189u 1.00 189.001u 1.10 236u 1.10 236.001u 1.20 283u 1.20 283.001u 1.30
+ 330u 1.30 330.001u 1.40 377u 1.40 377.001u 0.70)
Rtarget target_source vtarget 10k

.control
save vdd vout vtarget write done error busy xip.comp seq_reset seq_coarse seq_up seq_down seq_cmp_on vsupply#branch
* The sequencer's own inputs, which the netlist replay drives
save seq_clk seq_rst_n seq_write seq_refresh_en seq_comp
* A 50 ns step ceiling runs three times faster than a 2 ns one and moved a 1.05 V write by 0.014 mV at tt.
tran 20n 425u 0 50n
let comp = v(xip.comp)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata write.txt vdd vout vtarget write done error busy comp seq_reset seq_coarse seq_up seq_down idd seq_clk seq_rst_n seq_write seq_refresh_en seq_comp seq_cmp_on
.endc
.end
