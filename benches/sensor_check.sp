* sensor_check: the bench sensor model nyacap_sensor on its own (DC, AC and a switched transient)
* Figures:
*   sens_ff_per_g     (C+ - C-) per g from the DC operating points at +-accel_g, C from a 1 MHz AC run
*   c0_ff             (C+ + C-)/2 at 0 g
*   fn_hz             natural frequency: -90 deg of x/d0 against a small force drive (electrostatic,
*                     0.7 V across both gaps), fn_calc_hz the formula sqrt(k/m)/2pi, fn_soft_calc_hz
*                     the same with the electrostatic spring of the 0.7 V bias
*   xeq_ratio         x/d0 at +accel_g and no electrode bias over m a/(k d0) (1 at equilibrium)
*   xeq_bias_ppm      shift of x/d0 at +accel_g with 0.7 V across both gaps (electrostatic force), ppm of d0
*   qerr_sp_ac        charge into sp over 4 us of loop-like switching minus C+(x) V(sp,sm) change, aC
*   qerr_sn_ac        the same on sn
*   x_move_ppm        motion of x/d0 over the 4 us, ppm of d0 (the mass hardly moves at 1 MHz)
* Pads of 0.5 pF on sm, sp, sn are bench capacitors; sources through 50 ohm with 0.5 ns edges.

.param accel_g=2
* accel_g also as a source value, so that .control reads the figure the instances were given
Vag ag 0 {accel_g}
Rag ag 0 1k

.model sensmod nyacap_sensor c0=320e-15 d0=2.5e-6 mass=2e-8 sens=4.5e-15 q=0.7

* --- A: +accel_g, no bias across the gaps (all 0.9 V), AC on both electrodes for C+ and C-
Vmidr mid 0 0.9
VspA spA_s 0 0.9 ac 1
RspA spA_s spA 50
CpspA spA 0 0.5p
VaspA spA spAi 0
VsnA snA_s 0 0.9 ac 1 180
RsnA snA_s snA 50
CpsnA snA 0 0.5p
VasnA snA snAi 0
RsmA mid smA 50
CpsmA smA 0 0.5p
NsenA spAi snAi smA xA sensmod accel_g={accel_g}

* --- B: -accel_g, otherwise as A
VspB spB_s 0 0.9 ac 1
RspB spB_s spB 50
CpspB spB 0 0.5p
VaspB spB spBi 0
VsnB snB_s 0 0.9 ac 1 180
RsnB snB_s snB 50
CpsnB snB 0 0.5p
VasnB snB snBi 0
RsmB mid smB 50
CpsmB smB 0 0.5p
NsenB spBi snBi smB xB sensmod accel_g={-accel_g}

* --- Z: 0 g, for C0
VspZ spZ_s 0 0.9 ac 1
RspZ spZ_s spZ 50
VaspZ spZ spZi 0
VsnZ snZ_s 0 0.9
RsnZ snZ_s snZ 50
RsmZ mid smZ 50
NsenZ spZi snZ smZ xZ sensmod accel_g=0

* --- C: +accel_g with the electrodes switched as in the loop (AZ 0.2/1.6, P1 1.6/0.2,
*     P2 v=1: sp 1.508, v=0: sn 0.292), 2 us pattern repeated; AC on sp for f_n (0.7 V bias on the gap)
VspC spC_s 0 pwl(0 0.2 125n 0.2 125.5n 1.6 625n 1.6 625.5n 1.508 1000n 1.508 1000.5n 0.2
+ 1125n 0.2 1125.5n 1.6 2000n 1.6 2000.5n 0.2) r=0 ac 1
RspC spC_s spC 50
CpspC spC 0 0.5p
VaspC spC spCi 0
VsnC snC_s 0 pwl(0 1.6 125n 1.6 125.5n 0.2 1625n 0.2 1625.5n 0.292 2000n 0.292 2000.5n 1.6) r=0
RsnC snC_s snC 50
CpsnC snC 0 0.5p
VasnC snC snCi 0
RsmC mid smC 50
CpsmC smC 0 0.5p
NsenC spCi snCi smC xC sensmod accel_g={accel_g}
* charge meters: the ammeters' currents into 1 pF, integrated by the simulator's own method and
* steps (1 V = 1 pC), so the comparison with C(x) V is not blurred by a post-processing integral
FqspC 0 qspC VaspC 1
CqspC qspC 0 1p
RqspC qspC 0 1e15
FqsnC 0 qsnC VasnC 1
CqsnC qsnC 0 1p
RqsnC qsnC 0 1e15


.control
set num_threads=1
* constants of the model card (same values as sensmod)
let ms = 2e-8
let g0 = 9.80665
let d0 = 2.5e-6
let c0 = 320e-15
let sens = 4.5e-15
let kk = 2*c0*ms*g0/(d0*sens)
op
let accel_g = v(ag)
set ag_val = "$&accel_g"
let xa = v(xa)
let xb = v(xb)
let xc = v(xc)
let xideal = ms*accel_g*g0/(kk*d0)
let xeq_ratio = xa/xideal
let xeq_bias_ppm = (xc - xa)*1e6
let xeq_2g = xa
print xeq_2g xeq_ratio xeq_bias_ppm
* capacitance from the closed-form C(x) at the operating point (cross-checked by AC below)
let cpa = c0/(1-xa)
let cna = c0/(1+xa)
let cpb = c0/(1-xb)
let cnb = c0/(1+xb)
let sens_op_ff_per_g = ((cpa-cna)-(cpb-cnb))/(2*accel_g)*1e15
print sens_op_ff_per_g

ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cpA = imag(i(vaspa)/(v(spa)-v(sma)))/w
let cnA = imag(i(vasna)/(v(sna)-v(sma)))/w
let cpB = imag(i(vaspb)/(v(spb)-v(smb)))/w
let cnB = imag(i(vasnb)/(v(snb)-v(smb)))/w
let cpZ = imag(i(vaspz)/(v(spz)-v(smz)))/w
let dca = cpA - cnA
let dcb = cpB - cnB
let accel_g = $ag_val
let sens_ff_per_g = real((dca - dcb)/(2*accel_g))*1e15
let c0_ff = real(cpZ)*1e15
let cp_2g_ff = real(cpA)*1e15
let cn_2g_ff = real(cnA)*1e15
print sens_ff_per_g c0_ff cp_2g_ff cn_2g_ff

ac dec 50 100 100k
* the sp gap is biased at -0.7 V (sp 0.2, sm 0.9), so the force falls as V(sp) rises: sign turned
let h = -v(xc)/(v(spc)-v(smc))
let ph = cph(h)
meas ac fn_hz when ph=-1.5707963
let fn_calc_hz = sqrt(kk/ms)/(2*pi)
* with 0.7 V across both gaps the electrostatic spring 2 x V^2 C0/d0^2 softens k
let fn_soft_calc_hz = sqrt((kk - 2*0.49*c0/(d0*d0))/ms)/(2*pi)
print fn_calc_hz fn_soft_calc_hz

tran 0.5n 4u 0 2n
let qsp = (v(qspc) - v(qspc)[0])*1e-12
let qsn = (v(qsnc) - v(qsnc)[0])*1e-12
let cpc = c0/(1-v(xc))
let cnc = c0/(1+v(xc))
let qpsp = cpc*(v(spc)-v(smc)) - cpc[0]*(v(spc)[0]-v(smc)[0])
let qpsn = cnc*(v(snc)-v(smc)) - cnc[0]*(v(snc)[0]-v(smc)[0])
let esp = (qsp - qpsp)*1e18
let esn = (qsn - qpsn)*1e18
meas tran qerr_sp_ac find esp at=3.9u
meas tran qerr_sn_ac find esn at=3.9u
meas tran qsp_max_ac max esp
meas tran qsp_min_ac min esp
meas tran xc_start find v(xc) at=0
meas tran xc_end find v(xc) at=3.9u
let x_move_ppm = (xc_end - xc_start)*1e6
print x_move_ppm
.endc
.end
