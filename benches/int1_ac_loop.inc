* int1_ac_loop.inc: the part of the int1_ac decks that does not depend on OTA1's load (benches/int1_ac.sp,
* int2 on transistors, signoff/nyacap.toml; benches/int1_alone_ac.sp, int1 alone, signoff/int1.toml): supplies
* and bias, the frozen phase gates, int1 with its loop broken at OTA1's gates (GP/GN) by the Tian/Middlebrook
* probes, C_X = 1.33 pF on XP and XN, int1's DC-setting elements, rshunt, and the measurement of the loop gain
* in each switch state of the three phases (pm_deg, ugf_mhz, and a0_db in AZ): AZ with both autozero switches
* closed, AZ's last step with the small switch alone (AZA low, AZAL high: the state in which the autozero value is
* taken), P1 and P2. The deck that includes it adds the load on O1P/O1N and
* any DC-setting elements of that load; the S1, S1E and S2 gates that it sets per phase drive int2's switches.
.include ../spice/bias.sp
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
* AZAL is made inside int1 from AZA by its four-inverter delay chain (AZA -> AZL1 -> AZL2 -> AZALB -> AZAL). The
* source on the chain's internal node AZL2 holds the level that AZA gives it in every state (high in AZ, low in P1/P2)
* and, for AZ's last step, holds it high with AZA low: the small switch alone closes OTA1's loop. It only fights
* the second long-channel inverter (W 0.42, L 3), whose current flows into the source; both netlists of int1
* (schematic and extracted) name the node azl2.
VAZL2 XI1.AZL2 0 {vdd}
* first integrator, loop broken at its gates
XI1 VDD 0 XP XN GP GN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
Vpp XP GP dc 0 ac 1
Vpn XN GN dc 0 ac 1 180
Ipp 0 GP dc 0 ac 0
Ipn 0 GN dc 0 ac 0 180
CXP XP 0 1.33p
CXN XN 0 1.33p
* DC-setting elements of int1 (bench): the floating summing nodes in P1/P2 and the capacitive CMFB's DC law
LDP O1N XP 1e9
LDN O1P XN 1e9
BH1 H1 0 V = v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM)
LH1 H1 CMC1 1e9
.option rshunt=1e12
.control
set num_threads=1
* ---- AZ: AZA, AZD high; INE, IN low; int2 idle (S1, S2 low)
op
let vdd_v = v(vdd)
set vddx = "$&vdd_v"
print v(o1p) v(o1n) v(xp) v(xn) v(cmc1) v(vbc1)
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
* ---- AZ, last step: the wide switch open (AZA low), the small switch alone (AZAL high) closes the loop; AZD high
alter @VAZA[dc]=0
alter @VAZAB[dc]=$vddx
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
echo phase AZ_small
print pm_deg
print ugf_mhz
* ---- P1: INE, IN high; AZA, AZD low (AZL2 with them); int2 samples (S1, S1E high)
alter @VAZL2[dc]=0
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
let tv = ac5.tv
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
let tv = ac7.tv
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
