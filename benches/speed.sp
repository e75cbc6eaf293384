* speed: the static deck (benches/static.sp, event-driven sequencer of spice/seq.sp) cut to a run
* length tstop_us (default 26 us, the span on which the run-time budget is measured, R16), ending with
* rusage all. make speed runs it beside benches/speed_kit.sp (the same deck with the kit-cell
* sequencer) at the same time and compares CPU time, time points and iterations. Same circuit, options,
* saved vectors and time-0 figures as static.sp; no bitstream measurement.
.param accel_g = 2
* Gain code 5 (50 fF) for C0 = 320 fF (architecture section 2).
.param code0 = 1 code1 = 0 code2 = 1
.param tstop_us = 26
.csparam tstop = {tstop_us*1e-6}
.include modulator_bench.sp
.include ../spice/seq.sp

.control
set num_threads=1
* One XSPICE device sets trtol to 1 for the whole circuit; restore ngspice's 7 (R16).
set xtrtol=7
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
.endc
.end
