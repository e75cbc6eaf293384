* a made-up cell library for tests/test_agree.py (two cells the leaf uses, one it doesn't)
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
r1 A X 1
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
r1 A X 2
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
r1 A Y 3
.ends
