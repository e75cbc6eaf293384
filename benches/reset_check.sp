* reset_check: the start from reset (R19), the whole modulator of the static bench over its reset interval
* (RST_N low until 0.5 us; RUN rises at about 0.64 us). In reset the frontend's clamps hold XP (= SM) and XN at
* VCM, the autozero switches join OTA1's outputs to them, and clkgen's IN (high with AZD in reset) makes both SC
* CMFBs join their OTA's outputs to VCM and CMC to VBC. Prints, as name = number:
*   xp_t0_v, xn_t0_v, o1p_t0_v, o1n_t0_v, o2p_t0_v, o2n_t0_v   the operating point at time 0 (the static run's start)
*   cmc1_t0_v, cmc2_t0_v, xd0_t0                                 CMC nodes, the sensor's x/d0 at time 0
*   dev_max_mv   the largest distance of XP, XN, O1P or O1N from VCM over 0-0.45 us (RUN low): +-30 mV asked
* Runs 0.45 us, a few seconds; with --samples N at each mismatch sample.
.param accel_g = 2
* Gain code 5 (50 fF) for C0 = 320 fF, as the static bench.
.param code0 = 1 code1 = 0 code2 = 1
.include modulator_bench.sp
.include ../spice/seq.sp
.control
set num_threads=1
set xtrtol=7
save v(sm) v(xdut.xn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.cmc1) v(xdut.xi2.cmc2) v(xout) v(vcm)
tran 5n 0.45u 0 20n
let xp_t0_v = v(sm)[0]
let xn_t0_v = v(xdut.xn)[0]
let o1p_t0_v = v(xdut.o1p)[0]
let o1n_t0_v = v(xdut.o1n)[0]
let o2p_t0_v = v(xdut.o2p)[0]
let o2n_t0_v = v(xdut.o2n)[0]
let cmc1_t0_v = v(xdut.cmc1)[0]
let cmc2_t0_v = v(xdut.xi2.cmc2)[0]
let xd0_t0 = v(xout)[0]
* distance from the VCM reference itself (0.9 V), whatever its pin's 50 ohm drop
let dxp = abs(v(sm) - 0.9)
let dxn = abs(v(xdut.xn) - 0.9)
let do1p = abs(v(xdut.o1p) - 0.9)
let do1n = abs(v(xdut.o1n) - 0.9)
let m1 = vecmax(dxp)
let m2 = vecmax(dxn)
let m3 = vecmax(do1p)
let m4 = vecmax(do1n)
* the largest of four: max(a, b) = (a + b + |a - b|)/2
let m12 = (m1 + m2 + abs(m1 - m2))/2
let m34 = (m3 + m4 + abs(m3 - m4))/2
let dev_max_mv = 1e3*(m12 + m34 + abs(m12 - m34))/2
echo "xp_t0_v = $&xp_t0_v"
echo "xn_t0_v = $&xn_t0_v"
echo "o1p_t0_v = $&o1p_t0_v"
echo "o1n_t0_v = $&o1n_t0_v"
echo "o2p_t0_v = $&o2p_t0_v"
echo "o2n_t0_v = $&o2n_t0_v"
echo "cmc1_t0_v = $&cmc1_t0_v"
echo "cmc2_t0_v = $&cmc2_t0_v"
echo "xd0_t0 = $&xd0_t0"
echo "dev_max_mv = $&dev_max_mv"
.endc
.end
