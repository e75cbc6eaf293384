* int1_step: transient of int1 with bench-driven phases (0.5 ns edges through 100 ohm), loaded by int2.
* Electrodes as bench capacitors on XP: C+ = 360.5 fF (SP) and C- = 333.5 fF (SN), i.e. 2 x 347 fF with the 6 g
* imbalance 4.5 fF/g x 6 = 27 fF; gain capacitors CgP, CgN 70 fF each (GP, GN); pad 0.5 pF. Plates driven from
* the references through 200 ohm (reference switch and source) with 1 ns edges. XN: fixed 1.334 pF (replica).
* Sequence: reset 0-1 us; sample 1 (1-2 us): Q_FF = +1.4 V x 27 fF in P1, feedback v=0 in P2 (SN, GN VRN->VFN:
* +92 mV x 403.5 fF): x1 builds up to ~0.19 V; sample 2 (2-3 us), measured:
*   P1 (2125-2500 ns): the AZ-to-P1 change with x1 ~0.19 V held on Cf1 and the largest Q_FF (+37.8 fC),
*   P2 (2625-3000 ns): the largest feedback step, v=1 (SP, GP VRP->VFP: -92 mV x 430.5 fF).
* Writes int1_step.txt (time, x1 = V(O1P)-V(O1N), and markers m0, m1, m2 that are 1 over the measured AZ return
* (x1 = XN - XP in AZ, from AZD/AZA rising at +3 ns to AZA falling at +121 ns), P1 and P2 phases, from their start edge (INE/IN rising at +125 ns; the feedback edge at +625.5 ns) to the instant before
* the phase's own closing edges (S1E falls at +497 ns: Cs2 takes x1 there; S2 falls at +998 ns), 371.5 and
* 372 ns); `python3 -m nyameas.settle_post` prints settle_ns for each.
* int1 (the leaf cell) with GP=XP, GN=XN, CMCO=CMCI and int2_core with its ports tied as in int2; a bench DC-setting element into each CMC node sets the operating
* point (the SC CMFB is capacitive) and is off in the transient; rshunt 1e12.
.include ../spice/bias.sp
.include ../spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 0.9
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
* phase gates: bench PWL sources through 100 ohm, 0.5 ns edges
VAZA AZA_S 0 PWL(0n {vdd} 1121n {vdd} 1121.5n 0 2003n 0 2003.5n {vdd} 2121n {vdd} 2121.5n 0)
RAZA AZA_S AZA 100
VAZAB AZAB_S 0 PWL(0n 0 1121n 0 1121.5n {vdd} 2003n {vdd} 2003.5n 0 2121n 0 2121.5n {vdd})
RAZAB AZAB_S AZAB 100
VINE INE_S 0 PWL(0n {vdd} 1000n {vdd} 1000.5n 0 1125n 0 1125.5n {vdd} 2000n {vdd} 2000.5n 0 2125n 0 2125.5n {vdd})
RINE INE_S INE 100
VINEB INEB_S 0 PWL(0n 0 1000n 0 1000.5n {vdd} 1125n {vdd} 1125.5n 0 2000n 0 2000.5n {vdd} 2125n {vdd} 2125.5n 0)
RINEB INEB_S INEB 100
VAZD AZD_S 0 PWL(0n {vdd} 1123n {vdd} 1123.5n 0 2003n 0 2003.5n {vdd} 2123n {vdd} 2123.5n 0)
RAZD AZD_S AZD 100
VAZDB AZDB_S 0 PWL(0n 0 1123n 0 1123.5n {vdd} 2003n {vdd} 2003.5n 0 2123n 0 2123.5n {vdd})
RAZDB AZDB_S AZDB 100
VIN IN_S 0 PWL(0n 0 1125n 0 1125.5n {vdd} 2001.5n {vdd} 2002n 0 2125n 0 2125.5n {vdd})
RIN IN_S IN 100
VINB INB_S 0 PWL(0n {vdd} 1125n {vdd} 1125.5n 0 2001.5n 0 2002n {vdd} 2125n {vdd} 2125.5n 0)
RINB INB_S INB 100
VS1 S1_S 0 PWL(0n 0 1126n 0 1126.5n {vdd} 1499n {vdd} 1499.5n 0 2126n 0 2126.5n {vdd} 2499n {vdd} 2499.5n 0)
RS1 S1_S S1 100
VS1B S1B_S 0 PWL(0n {vdd} 1126n {vdd} 1126.5n 0 1499n 0 1499.5n {vdd} 2126n {vdd} 2126.5n 0 2499n 0 2499.5n {vdd})
RS1B S1B_S S1B 100
VS1E S1E_S 0 PWL(0n 0 1126n 0 1126.5n {vdd} 1497n {vdd} 1497.5n 0 2126n 0 2126.5n {vdd} 2497n {vdd} 2497.5n 0)
RS1E S1E_S S1E 100
VS1EB S1EB_S 0 PWL(0n {vdd} 1126n {vdd} 1126.5n 0 1497n 0 1497.5n {vdd} 2126n {vdd} 2126.5n 0 2497n 0 2497.5n {vdd})
RS1EB S1EB_S S1EB 100
VS2 S2_S 0 PWL(0n 0 1626n 0 1626.5n {vdd} 1998n {vdd} 1998.5n 0 2626n 0 2626.5n {vdd} 2998n {vdd} 2998.5n 0)
RS2 S2_S S2 100
VS2B S2B_S 0 PWL(0n {vdd} 1626n {vdd} 1626.5n 0 1998n 0 1998.5n {vdd} 2626n {vdd} 2626.5n 0 2998n 0 2998.5n {vdd})
RS2B S2B_S S2B 100
VRS RS_S 0 PWL(0n {vdd} 995n {vdd} 995.5n 0)
RRS RS_S RS 100
VRSB RSB_S 0 PWL(0n 0 995n 0 995.5n {vdd})
RRSB RSB_S RSB 100
XI1 VDD 0 XP XN XP XN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
CQP O2P 0 20f
CQN O2N 0 20f
* electrodes and gain capacitors of XP, pad
VSP SPS 0 PWL(0n 0.2 1125.5n 0.2 1126.5n 1.6 2003n 1.6 2004n 0.2 2125.5n 0.2 2126.5n 1.6 2626n 1.6 2627n 1.508)
RSP SPS SP 200
CSP SP XP 360.5f
VSN SNS 0 PWL(0n 1.6 1125.5n 1.6 1126.5n 0.2 1626n 0.2 1627n 0.292 2003n 0.292 2004n 1.6 2125.5n 1.6 2126.5n 0.2)
RSN SNS SN 200
CSN SN XP 333.5f
VGP GPS 0 PWL(0n 1.6 2003n 1.6 2004n 1.6 2626n 1.6 2627n 1.508)
RGP GPS GP 200
CGP GP XP 70f
VGN GNS 0 PWL(0n 0.2 1626n 0.2 1627n 0.292 2003n 0.292 2004n 0.2)
RGN GNS GN 200
CGN GN XP 70f
CPAD XP 0 0.5p
* replica on XN
CXN XN 0 1.334p
* measurement windows (bench markers)
VM0 M0 0 PWL(0 0 2003n 0 2003.01n 1 2120.49n 1 2120.5n 0)
VM1 M1 0 PWL(0 0 2125n 0 2125.01n 1 2496.49n 1 2496.5n 0)
VM2 M2 0 PWL(0 0 2625.5n 0 2625.51n 1 2997.49n 1 2997.5n 0)
* CMC at the operating point: a bench conductance of 1 mS to VBC + (output CM - VCM), the SC CMFB's own DC law,
* present only at time 0 (operating point), zero in the transient.
BH1 0 CMC1 I = 1m*(v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM) - v(CMC1))*(time < 1p ? 1 : 0)
BH2 0 CMC2 I = 1m*(v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM) - v(CMC2))*(time < 1p ? 1 : 0)
.option rshunt=1e12
.control
set num_threads=1
save v(o1p) v(o1n) v(m0) v(m1) v(m2) v(xp) v(xn)
tran 0.1n 3000n 0 0.25n
let x1 = v(o1p)-v(o1n)
let m0 = v(m0)
let m1 = v(m1)
let m2 = v(m2)
meas tran x1_p1_end find x1 at=2496n
meas tran x1_p2_end find x1 at=2997n
set wr_singlescale
set wr_vecnames
wrdata int1_step.txt x1 m0 m1 m2
.endc
.end
