* static_kit: the static deck (benches/static.sp) with the sequencer on transistors: the synthesised
* netlist as kit cells (spice/seq_kit.sp), to check the transistor-level sequencer over a whole run
* (R18: make seq-kit, one run at a corner and mismatch seed). No XSPICE device, so ngspice keeps trtol 7.
* Run length tstop_us (default a whole static run). It prints the same time-0 figures as static.sp,
* writes static.txt the same way (make seq-kit runs the bitstream measurement on it) and ends with
* rusage all (CPU time, time points, iterations).
* Time-point marker (R18, doc/design_notes.md): ngspice leaves the end of the bench clock's 0.2 ns rising
* ramp without a time point at some edges (404 of the 3,232 of a whole run, the same edges in every
* circuit), so the ramp is crossed in one step and the kit flops took wrong slots (20 slot errors at tt,
* seed 1). vmark's ramps start where the clock's end; every ramp start is a time point, so every
* clock ramp end becomes one. It drives only its own resistor. Cost: +20 % time points.
.param accel_g = 2
* Gain code 5 (50 fF) for C0 = 320 fF (architecture section 2).
.param code0 = 1 code1 = 0 code2 = 1
.param tstop_us = 403.6
.csparam tstop = {tstop_us*1e-6}
.include modulator_bench.sp
.include ../spice/seq_kit.sp
vmark mark 0 pulse(0 1 10.2n 0.1n 0.1n 62.3n 125n)
rmark mark 0 1k

.control
set num_threads=1
save v(bs) v(xout) v(xdut.p2) v(sm) v(xdut.xn) v(xdut.az_n) v(xdut.run) v(xdut.cmc1) v(xdut.xi2.cmc2)
tran 25n $&tstop 0 20n
rusage all
let az_n_t0_v = v(xdut.az_n)[0]
let run_t0_v = v(xdut.run)[0]
let xp_t0_v = v(sm)[0]
let cmc1_t0_v = v(xdut.cmc1)[0]
let cmc2_t0_v = v(xdut.xi2.cmc2)[0]
let xd0_t0 = v(xout)[0]
let xcm = (v(sm) + v(xdut.xn))/2
let xcm_min_v = vecmin(xcm)
let xcm_max_v = vecmax(xcm)
echo "az_n_t0_v = $&az_n_t0_v"
echo "run_t0_v = $&run_t0_v"
echo "xp_t0_v = $&xp_t0_v"
echo "cmc1_t0_v = $&cmc1_t0_v"
echo "cmc2_t0_v = $&cmc2_t0_v"
echo "xd0_t0 = $&xd0_t0"
echo "xcm_min_v = $&xcm_min_v"
echo "xcm_max_v = $&xcm_max_v"
linearize v(bs) v(xout) v(xdut.p2)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(bs) v(xout) v(xdut.p2)
.endc
.end
