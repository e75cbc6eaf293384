* the leaf: instantiates two kit cells
xa in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
xb out 0 0 vdd vdd out2 sky130_fd_sc_hd__clkbuf_1
