* sweep_overload: overload and recovery of the whole Nyacap modulator on transistors (make overload,
* not a sign-off bench). The static fixture (benches/modulator_bench.sp, event-driven sequencer) with the
* bench sensor at 6 g from reset, then a step to 2 g: the sensor's acceleration ramps from accel_g to
* accel2_g over 0.5 us from t_step_us = 300.5 us (about sample 300), and the run goes on to 703.6 us
* (about 400 samples at 2 g). The bitstream, the sensor's x/d0, the sequencer's P2 and both integrators'
* differential outputs (x1 = O1P - O1N, x2 = O2P - O2N) and OTA1's single-ended outputs are written to
* overload.txt; python3 -m nyameas.sweep_overload prints the figures (see its header). Gain code 5,
* C0 = 320 fF, pads 0.5 pF: the CI sensor.
.param accel_g = 6
.param code0 = 1 code1 = 0 code2 = 1
.include modulator_bench.sp
.include ../spice/seq.sp
* After the fixture's defaults (a later .param wins): the step to 2 g. The post step's --t-step-us is
* this t_step_us.
.param accel2_g = 2 t_step_us = 300.5

.control
set num_threads=1
* One XSPICE device sets trtol to 1 for the whole circuit; restore ngspice's 7 (R16).
set xtrtol=7
save v(bs) v(xout) v(xdut.p2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 25n 703.6u 0 20n
rusage all
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
linearize v(bs) v(xout) v(xdut.p2) x1 x2 o1p o1n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(bs) v(xout) v(xdut.p2) x1 x2 o1p o1n
.endc
.end
