* included by top.sp; includes its neighbour by a path relative to this file's folder
.include leaf.sp
a1 [x] [y] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nyacap_seq.vvp"]
