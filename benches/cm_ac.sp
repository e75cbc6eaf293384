* cm_ac: common-mode loop gain of OTA1 and OTA2 with their SC CMFB, in AZ (CMFB precharging, Cc alone senses)
* and in IN (P1: Cs in parallel with Cc), switches frozen at the phase's DC gate levels.
* Each loop is broken at its CMC node, between the CMFB's output (CMCO of int1_core / int2_core) and the OTA's sink
* gates (CMCI), by a Tian/Middlebrook double injection (series voltage Vc1/Vc2, shunt current Ic1/Ic2),
* T = (Tv Ti - 1)/(Tv + Ti + 2); a single node, so the break is exact. The probe carries no DC.
* Circuit and loads as in int1_ac: C_X = 1.33 pF on XP and XN, int2 after int1, 20 fF quantizer load.
* DC-setting elements (bench only, open at the frequencies measured): 1 GH from O1N to XP, O1P to XN, O2N to SP2, O2P to SN2,
* and 1 GH into each CMC from CMC = VBC + (output CM - VCM), the SC CMFB's own DC law; rshunt 1e12.
* Prints pm_deg and ugf_mhz for OTA1 AZ, OTA1 IN, OTA2 AZ, OTA2 IN.
.include ../spice/bias.sp
.include ../spice/int1.sp
.include ../spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 0.9
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
VAZA AZA 0 {vdd}
VAZAB AZAB 0 0
VINE INE 0 0
VINEB INEB 0 {vdd}
VAZD AZD 0 {vdd}
VAZDB AZDB 0 0
VIN IN 0 0
VINB INB 0 {vdd}
VS1 S1 0 0
VS1B S1B 0 {vdd}
VS1E S1E 0 0
VS1EB S1EB 0 {vdd}
VS2 S2 0 0
VS2B S2B 0 {vdd}
VRS RS 0 0
VRSB RSB 0 {vdd}
XI1 VDD 0 XP XN XP XN O1P O1N VCM VBN CMC1O CMC1I VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1_core
Vc1 CMC1O CMC1I dc 0 ac 0
Ic1 0 CMC1I dc 0 ac 0
CXP XP 0 1.33p
CXN XN 0 1.33p
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2O CMC2I VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
Vc2 CMC2O CMC2I dc 0 ac 0
Ic2 0 CMC2I dc 0 ac 0
CQP O2P 0 20f
CQN O2N 0 20f
LDP O1N XP 1e9
LDN O1P XN 1e9
LD2P O2N SP2 1e9
LD2N O2P SN2 1e9
BH1 H1 0 V = v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM)
LH1 H1 CMC1I 1e9
BH2 H2 0 V = v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM)
LH2 H2 CMC2I 1e9
.option rshunt=1e12
.control
set num_threads=1
op
let vdd_v = v(vdd)
set vddx = "$&vdd_v"
print v(o1p) v(o1n) v(cmc1i) v(vbc1) v(o2p) v(o2n) v(cmc2i) v(vbc2)
* ---- OTA1 CM loop, AZ
alter @Ic1[acmag]=0
alter @Vc1[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(cmc1o))/(v(cmc1i))
alter @Vc1[acmag]=0
alter @Ic1[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc1))/(i(vc1)+1)
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo OTA1 CM loop, AZ
print pm_deg
print ugf_mhz
* ---- OTA2 CM loop, AZ
alter @Vc1[acmag]=0
alter @Ic1[acmag]=0
alter @Ic2[acmag]=0
alter @Vc2[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(cmc2o))/(v(cmc2i))
alter @Vc2[acmag]=0
alter @Ic2[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc2))/(i(vc2)+1)
let tv = ac3.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo OTA2 CM loop, AZ
print pm_deg
print ugf_mhz
* ---- OTA1 CM loop, IN (P1)
alter @Vc2[acmag]=0
alter @Ic2[acmag]=0
alter @VAZA[dc]=0
alter @VAZAB[dc]=$vddx
alter @VAZD[dc]=0
alter @VAZDB[dc]=$vddx
alter @VINE[dc]=$vddx
alter @VINEB[dc]=0
alter @VIN[dc]=$vddx
alter @VINB[dc]=0
alter @VS1[dc]=$vddx
alter @VS1B[dc]=0
alter @VS1E[dc]=$vddx
alter @VS1EB[dc]=0
alter @Ic1[acmag]=0
alter @Vc1[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(cmc1o))/(v(cmc1i))
alter @Vc1[acmag]=0
alter @Ic1[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc1))/(i(vc1)+1)
let tv = ac5.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo OTA1 CM loop, IN (P1)
print pm_deg
print ugf_mhz
* ---- OTA2 CM loop, IN (P1)
alter @Vc1[acmag]=0
alter @Ic1[acmag]=0
alter @Ic2[acmag]=0
alter @Vc2[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(cmc2o))/(v(cmc2i))
alter @Vc2[acmag]=0
alter @Ic2[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc2))/(i(vc2)+1)
let tv = ac7.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo OTA2 CM loop, IN (P1)
print pm_deg
print ugf_mhz
.endc
.end
