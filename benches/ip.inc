* IP
.include spice/umatrim.spice
.include benches/sequencer.inc
Xip vdd 0 vtarget vout clk rst_n write refresh_en busy done error
+ seq_clk seq_rst_n seq_write seq_refresh_en seq_comp
+ seq_up seq_down seq_coarse seq_reset seq_busy seq_done seq_error seq_cmp_on umatrim
Cload vout 0 5p
Cbusy busy 0 10f
Cdone done 0 10f
Cerror error 0 10f

* RESET
Vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
Rrst_n rst_n_source rst_n 1k

* HOST CLOCK
* The host runs the clock through reset, while refresh_en is high, and from a write request
* until 2.5 us after busy falls, and stops it otherwise, as the IP allows. A free-running
* clock source costs about 40 time points a cycle through every hold, so stopping it makes
* the benches several times quicker to simulate. The clock is made in event logic, which
* costs no analog time point while it is stopped, and it starts and stops only while low, so
* no cycle is cut short. The sequencer's RTL needs clock edges in reset to leave its unknown
* state.
Vhost_on host_on 0 pwl(0 0 10n 0 11n {vdd})
.model host_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model host_ring d_nand(rise_delay=125n fall_delay=125n)
.model host_inverter d_inverter(rise_delay=1n fall_delay=1n)
.model host_or d_or(rise_delay=1n fall_delay=1n)
.model host_late d_buffer(rise_delay=1n fall_delay=2.5u)
.model host_sync d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
.model host_and d_and(rise_delay=1n fall_delay=1n)
.model host_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
Ahost_in [host_on rst_n write refresh_en busy]
+ [d_host_on d_host_rst_n d_host_write d_host_refresh_en d_host_busy] host_in
Ahost_ring [d_host_on d_host_ring] d_host_ring host_ring
Ahost_ring_b d_host_ring d_host_ring_b host_inverter
Ahost_off d_host_on d_host_off host_inverter
Ahost_rst d_host_rst_n d_host_rst host_inverter
Ahost_want [d_host_rst d_host_write d_host_refresh_en d_host_busy] d_host_want host_or
Ahost_late d_host_want d_host_run host_late
Ahost_sync d_host_run d_host_ring_b null d_host_off d_host_run_sync null host_sync
Ahost_gate [d_host_ring d_host_run_sync] d_host_clk host_and
Ahost_out [d_host_clk] [clk_source] host_out
Rclk clk_source clk 1k
