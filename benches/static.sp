* static: the whole Nyacap modulator on transistors with the bench sensor, 400 samples from reset
* at a constant acceleration accel_g (signoff sets it from the row; +-2 g); the sequencer is the
* synthesised gate netlist event-driven with kit cells at its boundary (spice/seq.sp, R14). The
* bitstream BS, the sensor's own x/d0 and the sequencer's P2 are written to static.txt;
* python3 -m nyameas.static_post (the post step) takes the sinc^2-weighted mean of y = 2 BS - 1 over
* samples 41-400 against G x/d0 over the same samples and prints err_fs_pct and the measured gain, and
* refuses a run whose P2 edges are not one sample apart (slot errors). The run goes on 3 us past
* sample 400.
* Also printed (recorded, not judged), as name = number:
*   at time 0, the operating point (R15: the start is reset and mechanical equilibrium):
*     az_n_t0_v, run_t0_v (sequencer outputs, 0 in reset), xp_t0_v (XP = SM: VCM within +-30 mV, held there
*     in reset by the frontend's clamps and the CMFBs, R19), cmc1_t0_v, cmc2_t0_v (the CMC nodes of int1 and
*     int2, held at their VBC in reset), xd0_t0 (the sensor's x/d0, its equilibrium with the mass at VCM)
*   xcm_min_v, xcm_max_v: the summing nodes' common mode (V(XP) + V(XN))/2, least and most over the
*     whole run (R13: Cf1's common mode must not walk)
.param accel_g = 2
* Gain code 5 (50 fF) for C0 = 320 fF (architecture section 2).
.param code0 = 1 code1 = 0 code2 = 1
.include modulator_bench.sp
.include ../spice/seq.sp

.control
set num_threads=1
* One XSPICE device sets trtol to 1 for the whole circuit; restore ngspice's 7 (R16).
set xtrtol=7
save v(bs) v(xout) v(xdut.p2) v(sm) v(xdut.xn) v(xdut.az_n) v(xdut.run) v(xdut.cmc1) v(xdut.xi2.cmc2)
tran 25n 403.6u 0 20n
* CPU time, time points and iterations in the run log (the CI time budget, R6, R16).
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
