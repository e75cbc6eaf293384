* The whole-modulator bench fixture, included by benches/static.sp, benches/power.sp and the speed and
* kit-cell decks: supply and references through real source impedances, the 8 MHz clock and reset with
* real edges, the gain code, the bench sensor with its pads, and the IP. accel_g and the code bits are
* .params of the deck. The sensor's rest capacitance, the pads and an acceleration step are .params
* below with the values every CI deck simulates (C0 320 fF, pads 0.5 pF, no step); the sweep decks
* (benches/sweep_*.sp) set them again after this include (a later .param wins). The deck also includes the sequencer it runs: spice/seq.sp (event-driven, every
* whole-circuit run; the deck then sets xtrtol=7, R16) or spice/seq_kit.sp (kit cells on transistors).
.include ../spice/nyacap.sp

* Simulator settings for the 400-sample whole-circuit runs (run time, R6): KLU for the ~600-device
* matrix, device bypass for the idle logic, vntol 100 uV (0.13 fC on the 1.3 pF summing node, two
* orders below the 12.6 fC signal charge at 2 g). Step control (chgtol, trtol) stays at ngspice's
* defaults: looser values let the steps straddle the sequencer's clock edges, and its flops then took
* wrong states (doc/design_notes.md).
.options klu bypass=1 vntol=1e-4

* Supply: bench source with 0.5 ohm and decoupling. IBIAS is fed from the same supply node.
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.5
cdd vdd 0 2n
* References, each <= 50 ohm with 1 nF decoupling (R12). r_ref: the source impedance of VRP, VRN, VFP and VFN
* (50 ohm in every CI deck; the reference-impedance sweep sets it again after this include).
.param r_ref = 50
vrp vrp_s 0 1.6
rrp vrp_s vrp {r_ref}
crp vrp 0 1n
vrn vrn_s 0 0.2
rrn vrn_s vrn {r_ref}
crn vrn 0 1n
vfp vfp_s 0 1.508
rfp vfp_s vfp {r_ref}
cfp vfp 0 1n
vfn vfn_s 0 0.292
rfn vfn_s vfn {r_ref}
cfn vfn 0 1n
vcm vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 1n
* Bias current into IBIAS (10 uA).
ibias vdd ibias 10u
* 8 MHz clock with 0.2 ns edges (a clock buffer's) through 50 ohm; reset low for the first 0.5 us (R11).
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 62.3n 125n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrst rst_s rst_n 50
* Static gain code through 1 kohm.
vg0 g0_s 0 {code0*vdd}
rg0 g0_s gain0 1k
vg1 g1_s 0 {code1*vdd}
rg1 g1_s gain1 1k
vg2 g2_s 0 {code2*vdd}
rg2 g2_s gain2 1k

* Sensor and pads: sen_c0 the rest capacitance a side, pad_c each pad; accel2_g from t_step_us on
* (t_step_us = 0: no step, acceleration accel_g throughout). sen_c0 is written 320e-15, not 320f: numparam's
* value of 320f differs from the model's default by one unit in the last place, and that alone changed the
* whole-circuit run's step sequence (doc/design_notes.md, datasheet sweeps, item 1).
.param sen_c0 = 320e-15 pad_c = 0.5p accel2_g = 0 t_step_us = 0
* The sensor: C0 = 320 fF a side, 4.5 fF/g, started at its mechanical equilibrium (operating point).
nsen sp sn sm xout nyacap_sensor_model accel_g={accel_g} accel2_g={accel2_g} t_step_us={t_step_us}
.model nyacap_sensor_model nyacap_sensor c0={sen_c0}
* Pads of 0.5 pF on SM, SP, SN.
cpsm sm 0 {pad_c}
cpsp sp 0 {pad_c}
cpsn sn 0 {pad_c}
* Load on BS: the input of a decimation filter's first flop (~5 fF).
cbs bs 0 5f

xdut vdd 0 sm sp sn vrp vrn vfp vfn vcm ibias clk rst_n gain0 gain1 gain2 bs nyacap
