* int2_ac: loop gain of OTA2 in its phases, switches frozen at the phase's DC gate levels.
*   P1: Cs2 on O1 and VCM (S1, S1E), Cd2 and Cf2 on the summing nodes; P2: Cs2 on the summing nodes (S2).
* Loop broken at OTA2's input gates (GP2/GN2 of int2_core, between the summing nodes SP2/SN2 and the gates) by a
* Tian/Middlebrook double injection: differential series voltage (Vpp, Vpn) and differential shunt current
* (Ipp, Ipn), T = (Tv Ti - 1)/(Tv + Ti + 2). The probe carries no DC.
* Load: the quantizer's input, bench 20 fF on O2P and O2N. O1P/O1N (OTA1's outputs, closed loop) from the bench
* at 0.9 V through 100 ohm.
* DC-setting elements (bench only, open at the frequencies measured): 1 GH from O2N to SP2 and O2P to SN2 (floating summing
* nodes), 1 GH into CMC from CMC = VBC + (output common mode - VCM), the SC CMFB's own DC law; rshunt 1e12 for
* nodes that only capacitors and off switches touch.
* Prints per phase (P1, P2): pm_deg, ugf_mhz.
.include ../spice/bias.sp
.include ../spice/int2.sp
VDD VDD 0 {vdd}
VCM VCM 0 0.9
IB VDD IBIAS 10u
XB VDD 0 IBIAS VBN nyacap_bias
VO1 O1S 0 0.9
RO1P O1S O1P 100
RO1N O1S O1N 100
VS1 S1 0 {vdd}
VS1B S1B 0 0
VS1E S1E 0 {vdd}
VS1EB S1EB 0 0
VS2 S2 0 0
VS2B S2B 0 {vdd}
VRS RS 0 0
VRSB RSB 0 {vdd}
VAZD AZD 0 0
VAZDB AZDB 0 {vdd}
VIN IN 0 {vdd}
VINB INB 0 0
XI2 VDD 0 O1P O1N SP2 SN2 GP2 GN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
Vpp SP2 GP2 dc 0 ac 1
Vpn SN2 GN2 dc 0 ac 1 180
Ipp 0 GP2 dc 0 ac 0
Ipn 0 GN2 dc 0 ac 0 180
CQP O2P 0 20f
CQN O2N 0 20f
LD2P O2N SP2 1e9
LD2N O2P SN2 1e9
BH2 H2 0 V = v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM)
LH2 H2 CMC2 1e9
.option rshunt=1e12
.control
set num_threads=1
op
let vdd_v = v(vdd)
set vddx = "$&vdd_v"
print v(o2p) v(o2n) v(sp2) v(sn2) v(cmc2) v(vbc2)
print i(vdd)
* ---- phase P1
alter @Ipp[acmag]=0
alter @Ipn[acmag]=0
alter @Vpp[acmag]=1
alter @Vpn[acmag]=1
ac dec 20 1e3 2e9
let tv = -(v(sp2)-v(sn2))/(v(gp2)-v(gn2))
alter @Vpp[acmag]=0
alter @Vpn[acmag]=0
alter @Ipp[acmag]=1
alter @Ipn[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vpp)-i(vpn))/(i(vpp)-i(vpn)+2)
let tv = ac1.tv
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
* ---- phase P2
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
let tv = -(v(sp2)-v(sn2))/(v(gp2)-v(gn2))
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
echo phase P2
print pm_deg
print ugf_mhz
.endc
.end
