* model_noise: noise of OTA1 and OTA2 in their loop configurations for the real-number model (nyameas.model_params).
* ngspice has no periodic noise analysis: these are .noise runs at fixed switch states, integrated over
* 100 kHz - 10 GHz (the autozero and the integration phases remove what lies below about the 1 MHz sample rate:
* offset and 1/f noise are sampled in AZ and subtracted in P1). An estimate, as the specification says.
*   vn_az_v   rms V(XP) - V(XN) in AZ: OTA1 in unity gain through its AZ switches, each summing node on C_X
*             (1.33 pF); the voltage the autozero samples onto C_X (its kT/C with OTA1's excess noise)
*   vn_p2_v   rms V(O1P) - V(O1N) in P2: OTA1 integrating on Cf1 with C_X at its inputs, int2 as its load
*   vn_y_v    rms V(O2P) - V(O2N) in the decision slot: OTA2 with Cf2 and Cd2, int1 in P2 as its source
* int1 and int2_core as in benches/sign_check.sp; GP = XP, GN = XN, CMCO = CMCI; the CMC bench conductance (the SC
* CMFB's DC law, common mode only) as in the other decks. Sensor, pad and arrays on XP as a 1.33 pF bench
* capacitor to ground (the reference switches are closed in every phase), the replica likewise on XN.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 dc 0.9 ac 1
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
* Gate drives: V(VDD) times a control level (1 on, 0 off), so that .control switches the phase with alter.
* AZ state first (AZA, AZD on; INE, IN off); int2 between phases (S1, S1E, S2, RS off).
VCAZ CAZ 0 1
VCIN CIN 0 0
BAZA AZA 0 V = v(VDD)*v(CAZ)
BAZAB AZAB 0 V = v(VDD)*(1 - v(CAZ))
BAZD AZD 0 V = v(VDD)*v(CAZ)
BAZDB AZDB 0 V = v(VDD)*(1 - v(CAZ))
BINE INE 0 V = v(VDD)*v(CIN)
BINEB INEB 0 V = v(VDD)*(1 - v(CIN))
BIN IN 0 V = v(VDD)*v(CIN)
BINB INB 0 V = v(VDD)*(1 - v(CIN))
VRS RS 0 0
VRSB RSB VDD 0
VS1 S1 0 0
VS1B S1B VDD 0
VS1E S1E 0 0
VS1EB S1EB VDD 0
VS2 S2 0 0
VS2B S2B VDD 0
XI1 VDD 0 XP XN XP XN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
CQP O2P 0 20f
CQN O2N 0 20f
CXP XP 0 1.33p
CXN XN 0 1.33p
BH1 0 CMC1 I = 1m*(v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM) - v(CMC1))
BH2 0 CMC2 I = 1m*(v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM) - v(CMC2))
.option rshunt=1e12
.control
set num_threads=1
noise v(xp,xn) vcm dec 10 100k 10g
setplot noise2
let vn_az_v = onoise_total
print vn_az_v
* P2: AZ off, IN on (int1 integrating on Cf1)
alter vcaz dc = 0
alter vcin dc = 1
noise v(o1p,o1n) vcm dec 10 100k 10g
setplot noise4
let vn_p2_v = onoise_total
print vn_p2_v
noise v(o2p,o2n) vcm dec 10 100k 10g
setplot noise6
let vn_y_v = onoise_total
print vn_y_v
.endc
.end
