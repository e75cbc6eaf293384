* static: the whole Nyacap modulator on transistors with the bench sensor, 400 samples from reset
* at a constant acceleration accel_g (signoff sets it from the row; +-2 g). The bitstream BS, the
* sensor's own x/d0 and the sequencer's P2 are written to static.txt; python3 -m nyameas.static_post
* (the post step) takes the sinc^2-weighted mean of y = 2 BS - 1 over samples 41-400 against
* G x/d0 over the same samples and prints err_fs_pct and the measured gain. The run goes on 3 us past
* sample 400, so that a slot the simulated sequencer drops (slot_errors) does not leave fewer than 400.
.param accel_g = 2
* Gain code 5 (50 fF) for C0 = 320 fF (architecture section 2).
.param code0 = 1 code1 = 0 code2 = 1
.include modulator_bench.sp

.control
set num_threads=1
save v(bs) v(xout) v(xdut.p2)
tran 25n 403.6u 0 20n
linearize v(bs) v(xout) v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(bs) v(xout) v(xdut.p2)
.endc
.end
