* model_dc: DC gain and output swing of OTA1 (in int1, P1 configuration) and OTA2 (in int2, P1 configuration),
* for the real-number model (nyameas.model_params). Each OTA's input gates (int1's GP/GN, int2_core's GP2/GN2)
* are driven from the bench with the summing nodes loaded as in the loop and left at DC through rshunt.
*   a0_db, a02_db        |V(OxP) - V(OxN)| / |V(GP) - V(GN)| at 1 Hz, around the operating point
*   swing1_v, swing2_v   the smaller |V(OxP) - V(OxN)| with the input 50 mV each way (the OTA saturated)
* Phase gates at DC: AZ off, IN on (int1); S1, S1E on, S2 and RS off (int2). CMC: the bench conductance of the
* other decks (the SC CMFB's DC law, CM only; it adds no differential gain). rshunt 1e12.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 0.9
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
VAZA AZA 0 0
VAZAB AZAB 0 {vdd}
VINE INE 0 {vdd}
VINEB INEB 0 0
VAZD AZD 0 0
VAZDB AZDB 0 {vdd}
VIN IN 0 {vdd}
VINB INB 0 0
VRS RS 0 0
VRSB RSB 0 {vdd}
VS1 S1 0 {vdd}
VS1B S1B 0 0
VS1E S1E 0 {vdd}
VS1EB S1EB 0 0
VS2 S2 0 0
VS2B S2B 0 {vdd}
* OTA1 inputs (GP, GN) and OTA2 inputs (GP2, GN2) from the bench
VGP GP 0 dc 0.9 ac 0.5
VGN GN 0 dc 0.9 ac 0.5 180
VGP2 GP2 0 dc 0.9 ac 0.5
VGN2 GN2 0 dc 0.9 ac 0.5 180
XI1 VDD 0 XP XN GP GN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
XI2 VDD 0 O1P O1N SP2 SN2 GP2 GN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
CQP O2P 0 20f
CQN O2N 0 20f
CXP XP 0 1.33p
CXN XN 0 1.33p
BH1 0 CMC1 I = 1m*(v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM) - v(CMC1))
BH2 0 CMC2 I = 1m*(v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM) - v(CMC2))
.option rshunt=1e12
.control
set num_threads=1
op
print v(o1p)-v(o1n) v(o2p)-v(o2n)
ac lin 1 1 1
let a0_db = db(mag(v(o1p)-v(o1n)))
let a02_db = db(mag(v(o2p)-v(o2n)))
print a0_db a02_db
dc VGP 0.875 0.925 0.05
let s1 = v(o1p)-v(o1n)
let swing1_v = min(abs(s1[0]), abs(s1[1]))
print swing1_v
dc VGP2 0.875 0.925 0.05
let s2 = v(o2p)-v(o2n)
let swing2_v = min(abs(s2[0]), abs(s2[1]))
print swing2_v
.endc
.end
