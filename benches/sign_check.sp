* sign_check: R2 open-loop sign check of int1 + int2, no feedback.
* After reset (0-1 us), one sample: AZ, then in P1 a positive charge of +28 fC is put into XP (bench 20 fF from QS,
* QS steps 0 -> 1.4 V at the P1 edge; XN carries a matching 20 fF to a fixed node), decision slot, P2 with no charge.
* Expected with Cs2/Cf2 = k = 0.5 and Cd2 = 2 Cs2 cross-coupled: x1 = V(O1P)-V(O1N) rises by Q/Cf1 in P1,
* y = V(O2P)-V(O2N) rises by 2 k dx1 in P1 (direct path) and by k x1 in P2 (Cs2).
* Prints dy_p1_units = dy(P1) / (dx1(P1) k)  (~ +2) and dx2_p2_units = dy(P2) / (x1(end of P1) k)  (~ +1).
* int1 (the leaf cell) with GP=XP, GN=XN, CMCO=CMCI and int2_core with its ports tied as in int2; a bench DC-setting element into each CMC node sets the operating
* point (the SC CMFB is capacitive) and is off in the transient; rshunt 1e12.
.include ../spice/bias.sp
.include ../spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 0.9
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
* phase gates: bench PWL sources through 100 ohm, 0.5 ns edges
VAZA AZA_S 0 PWL(0n {vdd} 1121n {vdd} 1121.5n 0)
RAZA AZA_S AZA 100
VAZAB AZAB_S 0 PWL(0n 0 1121n 0 1121.5n {vdd})
RAZAB AZAB_S AZAB 100
VINE INE_S 0 PWL(0n {vdd} 1000n {vdd} 1000.5n 0 1125n 0 1125.5n {vdd})
RINE INE_S INE 100
VINEB INEB_S 0 PWL(0n 0 1000n 0 1000.5n {vdd} 1125n {vdd} 1125.5n 0)
RINEB INEB_S INEB 100
VAZD AZD_S 0 PWL(0n {vdd} 1123n {vdd} 1123.5n 0)
RAZD AZD_S AZD 100
VAZDB AZDB_S 0 PWL(0n 0 1123n 0 1123.5n {vdd})
RAZDB AZDB_S AZDB 100
VIN IN_S 0 PWL(0n 0 1125n 0 1125.5n {vdd})
RIN IN_S IN 100
VINB INB_S 0 PWL(0n {vdd} 1125n {vdd} 1125.5n 0)
RINB INB_S INB 100
VS1 S1_S 0 PWL(0n 0 1126n 0 1126.5n {vdd} 1499n {vdd} 1499.5n 0)
RS1 S1_S S1 100
VS1B S1B_S 0 PWL(0n {vdd} 1126n {vdd} 1126.5n 0 1499n 0 1499.5n {vdd})
RS1B S1B_S S1B 100
VS1E S1E_S 0 PWL(0n 0 1126n 0 1126.5n {vdd} 1497n {vdd} 1497.5n 0)
RS1E S1E_S S1E 100
VS1EB S1EB_S 0 PWL(0n {vdd} 1126n {vdd} 1126.5n 0 1497n 0 1497.5n {vdd})
RS1EB S1EB_S S1EB 100
VS2 S2_S 0 PWL(0n 0 1626n 0 1626.5n {vdd} 1998n {vdd} 1998.5n 0)
RS2 S2_S S2 100
VS2B S2B_S 0 PWL(0n {vdd} 1626n {vdd} 1626.5n 0 1998n 0 1998.5n {vdd})
RS2B S2B_S S2B 100
VRS RS_S 0 PWL(0n {vdd} 995n {vdd} 995.5n 0)
RRS RS_S RS 100
VRSB RSB_S 0 PWL(0n 0 995n 0 995.5n {vdd})
RRSB RSB_S RSB 100
XI1 VDD 0 XP XN XP XN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
CQP O2P 0 20f
CQN O2N 0 20f
* summing-node load: C_X 1.33 pF each side (1.31 pF fixed + 20 fF charge-step capacitor)
CXP XP 0 1.31p
CXN XN 0 1.31p
VQ QS 0 PWL(0n 0 1126n 0 1127n 1.4)
RQ QS QD 100
CQ QD XP 20f
CQR XN 0 20f
* CMC at the operating point: a bench conductance of 1 mS to VBC + (output CM - VCM), the SC CMFB's own DC law,
* present only at time 0 (operating point), zero in the transient.
BH1 0 CMC1 I = 1m*(v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM) - v(CMC1))*(time < 1p ? 1 : 0)
BH2 0 CMC2 I = 1m*(v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM) - v(CMC2))*(time < 1p ? 1 : 0)
.option rshunt=1e12
.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(xp) v(xn)
tran 0.2n 2000n 0 0.5n
let x1 = v(o1p)-v(o1n)
let y = v(o2p)-v(o2n)
meas tran x1_az find x1 at=1118n
meas tran x1_p1 find x1 at=1495n
meas tran y_az find y at=1118n
meas tran y_p1 find y at=1495n
meas tran y_p2 find y at=1995n
let k = 0.5
let dy_p1_units = (y_p1 - y_az)/((x1_p1 - x1_az)*k)
let dx2_p2_units = (y_p2 - y_p1)/(x1_p1*k)
let dx1_p1_mv = 1000*(x1_p1 - x1_az)
print dx1_p1_mv
print dy_p1_units
print dx2_p2_units
.endc
.end
