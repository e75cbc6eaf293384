# nyacap_seq timing constraints: 8 MHz slot clock. Read by the flow (flow/config.mk) and by the
# sign-off timing of the routed design (flow/sta.tcl).
current_design nyacap_seq

# CLK: the 8 MHz slot clock, 125 ns (architecture section 2).
create_clock -name clk -period 125.0 [get_ports CLK]

# CLK and RST_N arrive through kit input buffers (spice/seq.sp's boundary): drive like a buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RST_N}]

# RST_N comes from the system's controller, which changes it between 10 ns and 116 ns after a rising
# CLK edge (the benches release it 9 ns before an edge). It clears the synchroniser's flops at once;
# its release is timed as recovery (max) and removal (min) at those flops.
set_input_delay -clock clk -max 116.0 [get_ports RST_N]
set_input_delay -clock clk -min  10.0 [get_ports RST_N]

# Outputs drive the clock generator (clkgen): its input gates and the wire to it, 10 fF. clkgen builds
# the non-overlapping phases from them and needs them settled 20 ns after the edge (its non-overlap
# delays and the analog phase of 125 ns - 20 ns); no hold need beyond the edge itself (min 0).
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]
