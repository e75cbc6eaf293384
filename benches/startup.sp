* startup: start-up from power-on of the bias cell and both integrators, as the top level connects them
* (spice/nyacap.sp: IBIAS into the bias diode, VBN to OTA1 in int1 and OTA2 in int2, int1's outputs into int2).
* Every node starts at 0 V (tran ... uic, no operating point). The supply (0.5 ohm, 2 nF), VCM (50 ohm, 1 nF)
* and the 10 uA into IBIAS ramp together from 0 in tr, once with tr = 100 ns and once with tr = 1 ms. The phase
* lines sit at their reset levels (as clkgen drives them while RST_N is low: AZA, INE, AZD, IN, RS high; S1, S1E,
* S2 low; each complement the other way), each through 1 kohm from the ramped supply or from VSS, so they rise
* with it as a driver's output would.
* Summing nodes: C_X = 1.33 pF on XP and on XN (sensor, pad and gain arrays; the replica), as in int1_ac.
* Prints, as name = number:
*   i_op_ua         supply current at the operating point (op at full supply)
*   i_fast_ua       supply current 100 us after the 100 ns ramp
*   i_slow_ua       the same after the 1 ms ramp
*   ratio_fast, ratio_slow   each over i_op
*   current_ratio   the worse (smaller) of the two: the row startup (>= 0.9)
* The supply current counts the 10 uA into IBIAS, which the bench draws from the supply node.
.param tr = 100n
* Supply with a bench source's 0.5 ohm and decoupling; dc is the operating point's value.
vdd vdd_s 0 dc {vdd} pwl(0 0 {tr} {vdd})
rdd vdd_s vdd 0.5
cdd vdd 0 2n
* VCM reference through 50 ohm with 1 nF (R12).
vcm vcm_s 0 dc 0.9 pwl(0 0 {tr} 0.9)
rcm vcm_s vcm 50
ccm vcm 0 1n
* Bias current into IBIAS, from the supply node, ramped with it.
ibias vdd ibias dc 10u pwl(0 0 {tr} 10u)
xbias vdd 0 ibias vbn nyacap_bias
* Phase lines at their reset levels, each through a driver's 1 kohm.
raza aza vdd 1k
razab azab 0 1k
rine ine vdd 1k
rineb ineb 0 1k
razd azd vdd 1k
razdb azdb 0 1k
rin in vdd 1k
rinb inb 0 1k
rrs rs vdd 1k
rrsb rsb 0 1k
rs1 s1 0 1k
rs1b s1b vdd 1k
rs1e s1e 0 1k
rs1eb s1eb vdd 1k
rs2 s2 0 1k
rs2b s2b vdd 1k
* First integrator: OTA1's gates on the summing nodes and its CMC node joined, as in spice/nyacap.sp.
xi1 vdd 0 xp xn xp xn o1p o1n vcm vbn cmc1 cmc1 vbc1 aza azab ine ineb azd azdb in inb rs int1
cxp xp 0 1.33p
cxn xn 0 1.33p
* Second integrator on int1's outputs; the quantizer's input load on its outputs.
xi2 vdd 0 o1p o1n o2p o2n vcm vbn s1 s1b s1e s1eb s2 s2b rs rsb azd azdb in inb int2
cqp o2p 0 20f
cqn o2n 0 20f
.include ../spice/bias.sp
.include ../spice/int2.sp
.control
set num_threads=1
* values carried across analyses (the const plot: defined before the first analysis)
let g_op = 0
let g_fast = 0
let g_slow = 0
save vdd#branch v(vdd) v(vbn) v(o1p) v(o1n) v(o2p) v(o2n) v(xi2.xc.xota.vbp)
op
let g_op = -i(vdd)
* 100 ns ramp, read 100 us after it
tran 10n 100.2u 0 1u uic
meas tran i_fast find i(vdd) at=100.1u
let g_fast = -i_fast
* 1 ms ramp, read 100 us after it
alterparam tr = 1m
reset
tran 1u 1.102m 0 5u uic
meas tran i_slow find i(vdd) at=1.1m
let g_slow = -i_slow
let i_op_ua = 1e6*g_op
let i_fast_ua = 1e6*g_fast
let i_slow_ua = 1e6*g_slow
let ratio_fast = g_fast/g_op
let ratio_slow = g_slow/g_op
* the smaller of two: min(a, b) = (a + b - |a - b|)/2
let current_ratio = (ratio_fast + ratio_slow - abs(ratio_fast - ratio_slow))/2
echo "i_op_ua = $&i_op_ua"
echo "i_fast_ua = $&i_fast_ua"
echo "i_slow_ua = $&i_slow_ua"
echo "ratio_fast = $&ratio_fast"
echo "ratio_slow = $&ratio_slow"
echo "current_ratio = $&current_ratio"
rusage all
.endc
.end
