* IP WITH REFRESH OFF
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/umatrim_seq.vvp"]
.include benches/ip.inc
Rrefresh_en refresh_en 0 1k
