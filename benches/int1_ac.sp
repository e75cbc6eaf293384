* int1_ac: loop gain of OTA1 in AZ, P1 and P2, switches frozen at the phase's DC gate levels.
* Loop broken at OTA1's input gates (ports GP/GN of the leaf cell int1, between the summing nodes XP/XN and the gates) by a
* Tian/Middlebrook double injection: a differential series voltage (Vpp, Vpn) and a differential shunt current
* (Ipp, Ipn), T = (Tv Ti - 1)/(Tv + Ti + 2). The probe carries no DC, so the operating point is the circuit's own.
* DC-setting elements (bench only, open at the frequencies measured): 1 GH from O1N to XP and O1P to XN (floating summing
* nodes in P1/P2), and 1 GH into each CMC from CMC = VBC + (output common mode - VCM), the SC CMFB's own DC law (it is capacitive).
* Loads as in the modulator: C_X = 1.33 pF from XP and from XN (sensor + pad + gain arrays, and the replica),
* rshunt 1e12 (bench option): a DC path for the nodes that only capacitors and off switches touch (Cf1's output
* plates in AZ, Cs2's plates), 1e12 ohm x 1.33 pF = 1.3 s, far below the band measured.
* int2 as the next stage (Cd2 permanent, Cs2 on O1 in P1), quantizer 20 fF on O2P/O2N.
* Prints per phase (AZ, P1, P2): pm_deg, ugf_mhz; and a0_db = OTA1's DC gain (AZ loop gain at 10 Hz, feedback factor 1).
.include ../spice/bias.sp
.include ../spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 0.9
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
* frozen phase gates (set per phase by alter)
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
* first integrator, loop broken at its gates
XI1 VDD 0 XP XN GP GN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
Vpp XP GP dc 0 ac 1
Vpn XN GN dc 0 ac 1 180
Ipp 0 GP dc 0 ac 0
Ipn 0 GN dc 0 ac 0 180
CXP XP 0 1.33p
CXN XN 0 1.33p
* second integrator as the load
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
CQP O2P 0 20f
CQN O2N 0 20f
* DC-setting elements (bench)
LDP O1N XP 1e9
LDN O1P XN 1e9
LD2P O2N SP2 1e9
LD2N O2P SN2 1e9
BH1 H1 0 V = v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM)
LH1 H1 CMC1 1e9
BH2 H2 0 V = v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM)
LH2 H2 CMC2 1e9
.option rshunt=1e12
.control
set num_threads=1
* ---- AZ: AZA, AZD high; INE, IN low; int2 idle (S1, S2 low)
op
let vdd_v = v(vdd)
set vddx = "$&vdd_v"
print v(o1p) v(o1n) v(xp) v(xn) v(o2p) v(o2n) v(cmc1) v(vbc1) v(cmc2)
print i(vdd)
alter @Ipp[acmag]=0
alter @Ipn[acmag]=0
alter @Vpp[acmag]=1
alter @Vpn[acmag]=1
ac dec 20 10 2e9
let tv = -(v(xp)-v(xn))/(v(gp)-v(gn))
alter @Vpp[acmag]=0
alter @Vpn[acmag]=0
alter @Ipp[acmag]=1
alter @Ipn[acmag]=1
ac dec 20 10 2e9
let ti = -(i(vpp)-i(vpn))/(i(vpp)-i(vpn)+2)
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0 find tdb at=10
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let a0_db = a0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo phase AZ
print a0_db
print pm_deg
print ugf_mhz
* ---- P1: INE, IN high; AZA, AZD low; int2 samples (S1, S1E high)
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
alter @Ipp[acmag]=0
alter @Ipn[acmag]=0
alter @Vpp[acmag]=1
alter @Vpn[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(xp)-v(xn))/(v(gp)-v(gn))
alter @Vpp[acmag]=0
alter @Vpn[acmag]=0
alter @Ipp[acmag]=1
alter @Ipn[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vpp)-i(vpn))/(i(vpp)-i(vpn)+2)
let tv = ac3.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo phase P1
print pm_deg
print ugf_mhz
* ---- P2: int2 integrates (S2 high, S1 and S1E low)
alter @VS1[dc]=0
alter @VS1B[dc]=$vddx
alter @VS1E[dc]=0
alter @VS1EB[dc]=$vddx
alter @VS2[dc]=$vddx
alter @VS2B[dc]=0
alter @Ipp[acmag]=0
alter @Ipn[acmag]=0
alter @Vpp[acmag]=1
alter @Vpn[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(xp)-v(xn))/(v(gp)-v(gn))
alter @Vpp[acmag]=0
alter @Vpn[acmag]=0
alter @Ipp[acmag]=1
alter @Ipn[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vpp)-i(vpn))/(i(vpp)-i(vpn)+2)
let tv = ac5.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo phase P2
print pm_deg
print ugf_mhz
.endc
.end
