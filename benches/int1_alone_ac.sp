* int1_alone_ac: the int1_ac deck for the drawn first integrator alone (signoff/int1.toml): the same loop break,
* phases, probes and measurements as benches/int1_ac.sp, with OTA1 seeing the load that int2's input network presents
* when OTA2 holds its virtual ground: Cd2 (2 x 50 fF kit MIM a side, cross-coupled from O1N to SN2 and O1P to SP2) and
* Cs2 (50 fF a side) on its S1/S1E/S2 switches, with int2's summing nodes SP2/SN2 held at VCM. OTA2 itself (ota_fc,
* cmfb_sc) is not drawn, so it stays out of this configuration; the int1_ac row of signoff/nyacap.toml runs the same
* loop break with int2 on transistors and the same extracted int1. Switch and capacitor sizes as in spice/int2.sp.
* Loads as in the modulator: C_X = 1.33 pF from XP and from XN; rshunt 1e12 as in int1_ac.
* Prints per phase (AZ, P1, P2): pm_deg, ugf_mhz; and a0_db = OTA1's DC gain (AZ loop gain at 10 Hz, feedback factor 1).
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
* first integrator, loop broken at its gates
XI1 VDD 0 XP XN GP GN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
Vpp XP GP dc 0 ac 1
Vpn XN GN dc 0 ac 1 180
Ipp 0 GP dc 0 ac 0
Ipn 0 GN dc 0 ac 0 180
CXP XP 0 1.33p
CXN XN 0 1.33p
* int2's input network as the load, its summing nodes held at VCM (OTA2's virtual ground)
VSP2 SP2 0 0.9
VSN2 SN2 0 0.9
XCD1 SN2 O1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD2 SN2 O1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD3 SP2 O1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD4 SP2 O1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCSP BP AP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCSN BN AN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMS1NP AP S1 O1P 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1PP AP S1B O1P VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1NN AN S1 O1N 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1PN AN S1B O1N VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1EP BP S1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1EN BN S1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2AP AP S2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2AN AN S2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2BP BP S2B SN2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2BN BN S2B SP2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* DC-setting elements (bench)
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
