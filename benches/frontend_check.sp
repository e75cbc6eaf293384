* frontend_check: electrode settling of the front end over two loop samples (v=1, then v=0)
* The frontend's phase gates come from bench PWL sources (100 ohm, 0.5 ns edges) in the clkgen's
* order: AZD and IN never overlap (2 ns gaps), F1 (F0) set in P2 and reset after AZD rises,
* electrode gates as NAND(IN, F1B) etc. with 1 ns between the opening and the closing switch.
* Loads: the sensor model (accel_g) with 0.5 pF pads on SP, SN, SM; SM tied to XP, which a bench source
* holds at VCM through 50 ohm (OTA1's summing node stand-in); references through 50 ohm with 10 nF.
* Gain code 5. Figures (time from the switching edge until the electrode stays within 0.1 % of the
* step of its ideal reference value; err at 100 ns in ppm of the step). The settling time is the last
* crossing of the 0.1 % band in either direction, and the whole window when the error is outside the band
* at the window's end: an error that falls through the band and leaves it again (a static offset above
* 0.1 %) is not settled (doc/design_notes.md, front end, item 8).
*   sp_settle_ns   SP, P1 step VRN -> VRP (1.4 V)      sp_p2_settle_ns  SP, P2 v=1 step VRP -> VFP (92 mV)
*   sn_settle_ns   SN, P1 step VRP -> VRN (1.4 V)      sn_p2_settle_ns  SN, P2 v=0 step VRN -> VFN (92 mV)
*   sp_az_settle_ns SP, AZ return VFP -> VRN (1.308 V, within slot 0's 125 ns)
*   gp0_p2_settle_ns selected CgP bit 0 plate, VRP -> VFP; gp1_stays_uv: unselected bit 1, end of P2
*                  against end of P1 (uV; F1's edge couples a ~10 mV glitch that settles within ns)
* The err at 100 ns is mostly the bench reference's own recovery (10 nF through 50 ohm, tau 500 ns,
* droop = C_electrode x step / 10 nF): ~70 ppm of the step, the same for 1.4 V and 92 mV steps;
* sp_pin_err100_ppm is SP against the VRP pin itself.

.param accel_g=2
.param vrp=1.6 vrn=0.2 vfp=1.508 vfn=0.292 vcm=0.9

Vdd vdd 0 {vdd}
* references: 50 ohm and 10 nF decoupling at the pin
Vrp vrp_s 0 {vrp}
Rrp vrp_s vrp 50
Crp vrp 0 10n
Vrn vrn_s 0 {vrn}
Rrn vrn_s vrn 50
Crn vrn 0 10n
Vfp vfp_s 0 {vfp}
Rfp vfp_s vfp 50
Cfp vfp 0 10n
Vfn vfn_s 0 {vfn}
Rfn vfn_s vfn 50
Cfn vfn 0 10n
Vcm vcm_s 0 {vcm}
Rxp vcm_s xp 50
Rxn vcm_s xn 50

* sensor and pads (bench)
.model sensmod nyacap_sensor c0=320e-15 d0=2.5e-6 mass=2e-8 sens=4.5e-15 q=0.7
Nsen sp sn xp xout sensmod accel_g={accel_g}
Cpsp sp 0 0.5p
Cpsn sn 0 0.5p
Cpsm xp 0 0.5p

* gain code 5 = 101 (static)
Vg0 g0_s 0 {vdd}
Rg0 g0_s gain0 100
Vg1 g1_s 0 0
Rg1 g1_s gain1 100
Vg2 g2_s 0 {vdd}
Rg2 g2_s gain2 100

* phase gates over two samples (2 us repeated): sample 1 v=1 (F1), sample 2 v=0 (F0)
* AZD high 0-125 ns and 1000-1125 ns; IN 127-998 ns and 1127-1998 ns
Vazd azd_s 0 pwl(0 {vdd} 125n {vdd} 125.5n 0 1000n 0 1000.5n {vdd} 1125n {vdd} 1125.5n 0 2000n 0 2000.5n {vdd}) r=0
Razd azd_s azd 100
Vazdb azdb_s 0 pwl(0 0 125n 0 125.5n {vdd} 1000n {vdd} 1000.5n 0 1125n 0 1125.5n {vdd} 2000n {vdd} 2000.5n 0) r=0
Razdb azdb_s azdb 100
* SPRPB = NAND(IN, F1B): low 127-631 ns (sample 1 until F1) and 1127-1998 ns
Vsprpb sprpb_s 0 pwl(0 {vdd} 127n {vdd} 127.5n 0 631n 0 631.5n {vdd} 1127n {vdd} 1127.5n 0 1998n 0 1998.5n {vdd} 2000n {vdd}) r=0
Rsprpb sprpb_s sprpb 100
* SPFPB = NAND(IN, F1): low 632-998 ns
Vspfpb spfpb_s 0 pwl(0 {vdd} 632n {vdd} 632.5n 0 998n 0 998.5n {vdd} 2000n {vdd}) r=0
Rspfpb spfpb_s spfpb 100
* SNRN = IN and F0B: high 127-998 ns and 1127-1631 ns
Vsnrn snrn_s 0 pwl(0 0 127n 0 127.5n {vdd} 998n {vdd} 998.5n 0 1127n 0 1127.5n {vdd} 1631n {vdd} 1631.5n 0 2000n 0) r=0
Rsnrn snrn_s snrn 100
* SNFN = IN and F0: high 1632-1998 ns
Vsnfn snfn_s 0 pwl(0 0 1632n 0 1632.5n {vdd} 1998n {vdd} 1998.5n 0 2000n 0) r=0
Rsnfn snfn_s snfn 100
* F1 630-1002 ns, F1B its complement 1 ns later on the closing side (never both low)
Vf1 f1_s 0 pwl(0 0 630n 0 630.5n {vdd} 1002n {vdd} 1002.5n 0 2000n 0) r=0
Rf1 f1_s f1 100
Vf1b f1b_s 0 pwl(0 {vdd} 631n {vdd} 631.5n 0 1001n 0 1001.5n {vdd} 2000n {vdd}) r=0
Rf1b f1b_s f1b 100
* F0 1631-2002 ns (wraps into the next period's AZ), F0B complement (never both high)
Vf0 f0_s 0 pwl(0 0 1631n 0 1631.5n {vdd} 2000n {vdd}) r=0
Rf0 f0_s f0 100
Vf0b f0b_s 0 pwl(0 {vdd} 1630n {vdd} 1630.5n 0 2000n 0) r=0
Rf0b f0b_s f0b 100

* the summing nodes' reset clamps (R19) stay off: RSB at VDD through 100 ohm; their VCM through 50 ohm
Vrsb rsb_s 0 {vdd}
Rrsb rsb_s rsb 100
Rcm vcm_s vcm 50

Xfe vdd 0 xp xn sp sn vrp vrn vfp vfn gain0 gain1 gain2 azd azdb sprpb spfpb snrn snfn f1 f1b f0 f0b vcm rsb frontend
.include ../spice/frontend.sp

.control
set num_threads=1
tran 0.05n 2.1u 0 0.5n
let vrp0 = 1.6
let vrn0 = 0.2
let vfp0 = 1.508
let vfn0 = 0.292
* P1 on SP: 1.4 V step at 127.5 ns towards VRP
let esp1 = abs(v(sp) - vrp0)/1.4
meas tran tsp1 when esp1=1e-3 cross=last from=127n to=620n
meas tran esp1_end find esp1 at=620n
let esp1_in = esp1_end lt 1e-3
let sp_settle_ns = (esp1_in*tsp1 + (1 - esp1_in)*620e-9 - 127.25e-9)*1e9
meas tran sp_err100 find esp1 at=227.5n
let sp_err100_ppm = sp_err100*1e6
* the same against the VRP pin (after the bench's 50 ohm): the switch's own residual
let esp1p = abs(v(sp) - v(vrp))/1.4
meas tran sp_pin_err100 find esp1p at=227.5n
let sp_pin_err100_ppm = sp_pin_err100*1e6
* P2 v=1 on SP: 92 mV step at 632.5 ns towards VFP
let esp2 = abs(v(sp) - vfp0)/0.092
meas tran tsp2 when esp2=1e-3 cross=last from=632n to=995n
meas tran esp2_end find esp2 at=995n
let esp2_in = esp2_end lt 1e-3
let sp_p2_settle_ns = (esp2_in*tsp2 + (1 - esp2_in)*995e-9 - 632.25e-9)*1e9
meas tran sp_p2_err100 find esp2 at=732.5n
let sp_p2_err100_ppm = sp_p2_err100*1e6
* AZ return on SP: VFP -> VRN at 1000.5 ns
let esp3 = abs(v(sp) - vrn0)/1.308
meas tran tsp3 when esp3=1e-3 cross=last from=1000n to=1124n
meas tran esp3_end find esp3 at=1124n
let esp3_in = esp3_end lt 1e-3
let sp_az_settle_ns = (esp3_in*tsp3 + (1 - esp3_in)*1124e-9 - 1000.25e-9)*1e9
* P1 on SN: 1.4 V step at 127.5 ns towards VRN
let esn1 = abs(v(sn) - vrn0)/1.4
meas tran tsn1 when esn1=1e-3 cross=last from=127n to=620n
meas tran esn1_end find esn1 at=620n
let esn1_in = esn1_end lt 1e-3
let sn_settle_ns = (esn1_in*tsn1 + (1 - esn1_in)*620e-9 - 127.25e-9)*1e9
meas tran sn_err100 find esn1 at=227.5n
let sn_err100_ppm = sn_err100*1e6
* P2 v=0 on SN: 92 mV step at 1632.5 ns towards VFN
let esn2 = abs(v(sn) - vfn0)/0.092
meas tran tsn2 when esn2=1e-3 cross=last from=1632n to=1995n
meas tran esn2_end find esn2 at=1995n
let esn2_in = esn2_end lt 1e-3
let sn_p2_settle_ns = (esn2_in*tsn2 + (1 - esn2_in)*1995e-9 - 1632.25e-9)*1e9
meas tran sn_p2_err100 find esn2 at=1732.5n
let sn_p2_err100_ppm = sn_p2_err100*1e6
* selected CgP bit 0 plate (VRP -> VFP at F1B fall, 631.5 ns); unselected bit 1 stays at VRP
let egp0 = abs(v(xfe.gp0) - vfp0)/0.092
meas tran tgp0 when egp0=1e-3 cross=last from=631n to=995n
meas tran egp0_end find egp0 at=995n
let egp0_in = egp0_end lt 1e-3
let gp0_p2_settle_ns = (egp0_in*tgp0 + (1 - egp0_in)*995e-9 - 631.25e-9)*1e9
meas tran gp1a find v(xfe.gp1) at=620n
meas tran gp1b find v(xfe.gp1) at=990n
let gp1_stays_uv = abs(gp1b - gp1a)*1e6
print sp_settle_ns sp_err100_ppm sp_pin_err100_ppm sp_p2_settle_ns sp_p2_err100_ppm sp_az_settle_ns
print sn_settle_ns sn_err100_ppm sn_p2_settle_ns sn_p2_err100_ppm
print gp0_p2_settle_ns gp1_stays_uv
.endc
.end
