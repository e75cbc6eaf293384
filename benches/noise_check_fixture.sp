* noise_check fixture: the first integrator in its circuit with zero input, and the noise sources that the
* transient check injects (review finding R21; architecture section 6). Included by benches/noise_check_tran.sp
* (the real phase sequence) and benches/noise_check_ac.sp (fixed switch states: .noise and .ac), so that both
* simulate one circuit. nyameas.noise_check writes the .params below before each run.
*
* Circuit (as in spice/nyacap.sp, with the summing nodes' electrodes held still):
*   int1 (the leaf cell; extracted when its layout key is set) with OTA1's gates GP, GN apart from the summing
*   nodes XP, XN: the OTA's noise source sits between them. CMCO = CMCI = CMC1 as one level up.
*   int2_core as int1's load, its ports tied as in int2 (GP2 = SP2, GN2 = SN2, CMCO = CMCI = CMC2). Open loop,
*   int2 would integrate x1 without bound, so its reset RS / RSB is the autozero's AZD / AZDB: Cf2 is cleared in
*   slot 0, while int2 is idle and int1's outputs sit at their autozero level; int2 samples and integrates as in
*   the circuit in P1 and P2, where it loads int1.
*   The quantizer on int2's outputs (its load, and clkgen's Q, QB, DONE in the transient).
*   Summing nodes: nc_load, one instance on XP, XN: the front end (spice/frontend.sp: gain arrays, replica, its
*   switches and wire loads) with its phase pins held in the autozero state (SP at VRN, SN at VRP, every array
*   plate at VRP or VRN, gain code 5), the sensor at rest as two bench capacitors C0 (the bench sensor's 320 fF,
*   benches/modulator_bench.sp) to SP and SN, and the pads (0.5 pF on SM = XP, SP, SN). No electrode moves:
*   no signal charge and no feedback charge reaches the summing nodes.
*   Wire loads of int1's and int2's outputs as spice/nyacap.sp.
*
* Injected noise (ngspice's devices are silent in a transient): trrandom sources, Gaussian, a new value every
* nc_ts = 1 ns (held: one-sided density 2 sigma^2 ts sinc^2(f ts)), sigma from the densities of the .noise runs.
* Their grid starts at nc_td = 0.37 ns, clear of the bench clock's edges (0, 0.2, 0.5, 0.7 ns in every 125 ns): with
* nc_td = 0 a trrandom step and the clock's first edge fell at 10 ns together, and the first run stopped there with
* "timestep too small".
*   VROTA   OTA1's input-referred density, differential: GP = XP + e/2, GN = XN - e/2 (noiseless VCVS)
*   VRAZP/N the autozero switches' channel noise, a current across each (O1N-XP, O1P-XN), times its on-ness
*   VRCFP/N the Cf1 switches' channel noise, a current across each (FP-O1N, FN-O1P), times its on-ness
* On-ness of a transmission gate: (V(gate) - V(gate complement))/VDD clipped to 0..1, from the phase nodes the
* including deck defines (AZA, AZAB, INE, INEB). FP and FN are int1's own nets (xi1.fp, xi1.fn), named as in its
* schematic; nyameas.noise_check refuses a netlist of int1 without them. Each source has ac 0: the fixed-state deck
* makes each in turn the input of its own .noise run.
.include ../spice/bias.sp
.include ../spice/int2.sp
.include ../spice/frontend.sp

.param nc_ts = 1n nc_td = 0.37n
.param sig_ota = 0 sig_azp = 0 sig_azn = 0 sig_cfp = 0 sig_cfn = 0

* Supply, common mode and bias (bench): as benches/modulator_bench.sp.
vdd vdd_s 0 {vdd}
rdd vdd_s VDD 0.5
cdd VDD 0 2n
vcm vcm_s 0 0.9
rcm vcm_s VCM 50
ccm VCM 0 1n
ibias VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias

* First integrator, OTA1's gates through the noise source.
XI1 VDD 0 XP XN GP GN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
* Second integrator (its reset on AZD, see above) and the quantizer.
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B AZD AZDB AZD AZDB IN INB int2_core
XQ VDD 0 O2P O2N CKC Q QB DONE quantizer
cw_o1p O1P 0 3f
cw_o1n O1N 0 3f
cw_o2p O2P 0 3f
cw_o2n O2N 0 3f

* Summing-node loads.
XL VDD 0 XP XN VCM nc_load
.subckt nc_load VDD VSS XP XN VCM
.param c0 = 320e-15 cpad = 0.5p
* references, each 50 ohm with 1 nF decoupling (R12)
vrp vrp_s VSS 1.6
rrp vrp_s VRP 50
crp VRP VSS 1n
vrn vrn_s VSS 0.2
rrn vrn_s VRN 50
crn VRN VSS 1n
vfp vfp_s VSS 1.508
rfp vfp_s VFP 50
cfp VFP VSS 1n
vfn vfn_s VSS 0.292
rfn vfn_s VFN 50
cfn VFN VSS 1n
* front end, phase pins in the autozero state through 1 kohm: AZD on (SP to VRN), AZDB low (SN to VRP), SPRPB and
* SPFPB high, SNRN and SNFN low (those switches open), F1 low / F1B high (CgP at VRP), F0 low / F0B high (CgN at
* VRN); gain code 5; RSB high (the reset clamps on XP and XN off, as after reset).
vhi HI VSS {vdd}
rg0 HI G0 1k
rg1 VSS G1 1k
rg2 HI G2 1k
raz HI AZDF 1k
razb VSS AZDBF 1k
rsp HI SPRPBF 1k
rsf HI SPFPBF 1k
rsn VSS SNRNF 1k
rsg VSS SNFNF 1k
rf1 VSS F1F 1k
rf1b HI F1BF 1k
rf0 VSS F0F 1k
rf0b HI F0BF 1k
rrsb HI RSBF 1k
XFE VDD VSS XP XN SP SN VRP VRN VFP VFN G0 G1 G2 AZDF AZDBF SPRPBF SPFPBF SNRNF SNFNF F1F F1BF F0F F0BF VCM RSBF
+ frontend
* sensor at rest and pads
csp SP XP {c0}
csn SN XP {c0}
cpsm XP VSS {cpad}
cpsp SP VSS {cpad}
cpsn SN VSS {cpad}
.ends nc_load

* Injected noise.
VROTA ROTA 0 dc 0 ac 0 trrandom(2 {nc_ts} {nc_td} {sig_ota} 0)
ERP GP XP ROTA 0 0.5
ERN GN XN ROTA 0 -0.5
VRAZP RAZP 0 dc 0 ac 0 trrandom(2 {nc_ts} {nc_td} {sig_azp} 0)
VRAZN RAZN 0 dc 0 ac 0 trrandom(2 {nc_ts} {nc_td} {sig_azn} 0)
VRCFP RCFP 0 dc 0 ac 0 trrandom(2 {nc_ts} {nc_td} {sig_cfp} 0)
VRCFN RCFN 0 dc 0 ac 0 trrandom(2 {nc_ts} {nc_td} {sig_cfn} 0)
BONAZ ONAZ 0 V = max(0, min(1, (v(AZA) - v(AZAB))/v(VDD)))
BONCF ONCF 0 V = max(0, min(1, (v(INE) - v(INEB))/v(VDD)))
BIAZP O1N XP I = v(RAZP)*v(ONAZ)
BIAZN O1P XN I = v(RAZN)*v(ONAZ)
BICFP xi1.fp O1N I = v(RCFP)*v(ONCF)
BICFN xi1.fn O1P I = v(RCFN)*v(ONCF)
