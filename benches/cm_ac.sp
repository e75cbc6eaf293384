* cm_ac: common-mode loop gain of OTA1 and OTA2 with their SC CMFB, in AZ (CMFB precharging, Cc alone senses)
* and in IN (P1: Cs in parallel with Cc), switches frozen at the phase's DC gate levels.
* Each loop is broken at its CMC node, between the CMFB's output (CMCO of int1 / int2_core) and the OTA's sink
* gates (CMCI), by a Tian/Middlebrook double injection (series voltage Vc1/Vc2, shunt current Ic1/Ic2),
* T = (Tv Ti - 1)/(Tv + Ti + 2); a single node, so the break is exact. The probe carries no DC.
* Circuit and loads as in int1_ac: C_X = 1.33 pF on XP and XN, int2 after int1, 20 fF quantizer load.
* DC-setting elements (bench only, open at the frequencies measured): 1 GH from O1N to XP, O1P to XN, O2N to SP2, O2P to SN2;
* rshunt 1e12. Each CMC node is held at DC by a bench source (VSET1, VSET2) through 1 GH, and .control sets that source,
* phase by phase, to the CMC voltage at which the SC CMFB's own DC law holds, CMC = VBC + (output CM - VCM): its first
* solution from below in a 10 mV sweep from 0.3 V to VDD - 0.5 V, 15 halvings, then two Newton steps (law residual
* below 1 uV). For a loop of the right sign this is the circuit's only operating point, the one that closing the law
* through a 1 GH element gives; a loop of the wrong sign has two more, latched ones (a bench that closes the law can
* land on one of those, where the loop has no gain left to measure), and the search keeps the one near VCM, where the loop is
* meant to work and where its sign can be read.
* dc_loop_gain = -d(VBC + output CM - VCM)/dCMC there: the loop gain through the CMFB's DC law, positive for negative
* feedback.
* pm_deg = 180 + (phase of T at its 0 dB crossing, unwrapped from 1 kHz) when dc_loop_gain > 0. A loop whose DC loop
* gain is negative (positive feedback at DC) has no stable operating point near VCM: its phase at DC is -180 deg, so
* its margin is counted from there: pm_deg = (phase at the crossing) - (phase at 1 kHz), minus the lag of T from the
* bottom of the sweep to the crossing, a negative margin (the sign comes from the DC loop, the lag from the AC sweep,
* whose switches are frozen: below it the CMFB's refresh, not Cc, closes the loop).
* Prints dc_loop_gain, pm_deg and ugf_mhz for OTA1 AZ, OTA2 AZ, OTA1 IN, OTA2 IN.
.include ../spice/bias.sp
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
XI1 VDD 0 XP XN XP XN O1P O1N VCM VBN CMC1O CMC1I VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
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
VSET1 H1 0 0.7
LH1 H1 CMC1I 1e9
VSET2 H2 0 0.7
LH2 H2 CMC2I 1e9
.option rshunt=1e12
.control
set num_threads=1
* values carried from one analysis to the next (the const plot: defined before the first analysis)
let g_a = 0
let g_b = 0
let g_m = 0
let g_fa = 0
let g_k = 0
let g_f = 0
let g_x1 = 0
let g_x2 = 0
let g_s1 = 0
let g_s2 = 0
let g_t1 = 0
let g_t2 = 0
let g_tv = 0
op
let vdd_v = v(vdd)
set vddx = "$&vdd_v"
let vhi = vdd_v - 0.5
set vhix = "$&vhi"
* CMC1: the CMFB's DC law, its first solution from below: a 10 mV sweep, 15 halvings, two Newton steps
dc VSET1 0.3 $vhix 10m
let law1 = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
meas dc xa1 when law1=0 cross=1
let g_a = xa1 - 10e-3
let g_b = xa1 + 10e-3
alter @VSET1[dc] = g_a
op
let g_fa = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
repeat 15
let g_m = (g_a + g_b)/2
alter @VSET1[dc] = g_m
op
let g_f = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
let g_k = (g_f*g_fa) gt 0
let g_a = g_k*g_m + (1 - g_k)*g_a
let g_fa = g_k*g_f + (1 - g_k)*g_fa
let g_b = g_k*g_b + (1 - g_k)*g_m
end
let g_x1 = (g_a + g_b)/2
repeat 2
alter @VSET1[dc] = g_x1
op
let g_f = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
alter @VSET1[dc] = g_x1 + 10e-6
op
let g_s1 = (v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i) - g_f)/10e-6
let g_x1 = g_x1 - g_f/g_s1
end
alter @VSET1[dc] = g_x1
let g_t1 = -(g_s1 + 1)
* CMC2: the CMFB's DC law, its first solution from below: a 10 mV sweep, 15 halvings, two Newton steps
dc VSET2 0.3 $vhix 10m
let law2 = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
meas dc xa2 when law2=0 cross=1
let g_a = xa2 - 10e-3
let g_b = xa2 + 10e-3
alter @VSET2[dc] = g_a
op
let g_fa = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
repeat 15
let g_m = (g_a + g_b)/2
alter @VSET2[dc] = g_m
op
let g_f = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
let g_k = (g_f*g_fa) gt 0
let g_a = g_k*g_m + (1 - g_k)*g_a
let g_fa = g_k*g_f + (1 - g_k)*g_fa
let g_b = g_k*g_b + (1 - g_k)*g_m
end
let g_x2 = (g_a + g_b)/2
repeat 2
alter @VSET2[dc] = g_x2
op
let g_f = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
alter @VSET2[dc] = g_x2 + 10e-6
op
let g_s2 = (v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i) - g_f)/10e-6
let g_x2 = g_x2 - g_f/g_s2
end
alter @VSET2[dc] = g_x2
let g_t2 = -(g_s2 + 1)
op
print v(o1p) v(o1n) v(cmc1i) v(vbc1) v(o2p) v(o2n) v(cmc2i) v(vbc2)
* ---- OTA1 CM loop, AZ
alter @Ic1[acmag]=0
alter @Vc1[acmag]=1
ac dec 20 1e3 2e9
let g_tv = -(v(cmc1o))/(v(cmc1i))
alter @Vc1[acmag]=0
alter @Ic1[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc1))/(i(vc1)+1)
let tv = g_tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let w = g_t1 gt 0
let pm_deg = w*(180 + phu) + (1 - w)*(phu - tph[0])
let ugf_mhz = ugf/1e6
let dc_loop_gain = g_t1
echo OTA1 CM loop, AZ
print dc_loop_gain
print pm_deg
print ugf_mhz
* ---- OTA2 CM loop, AZ
alter @Vc1[acmag]=0
alter @Ic1[acmag]=0
alter @Ic2[acmag]=0
alter @Vc2[acmag]=1
ac dec 20 1e3 2e9
let g_tv = -(v(cmc2o))/(v(cmc2i))
alter @Vc2[acmag]=0
alter @Ic2[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc2))/(i(vc2)+1)
let tv = g_tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let w = g_t2 gt 0
let pm_deg = w*(180 + phu) + (1 - w)*(phu - tph[0])
let ugf_mhz = ugf/1e6
let dc_loop_gain = g_t2
echo OTA2 CM loop, AZ
print dc_loop_gain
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
* CMC1: the CMFB's DC law, its first solution from below: a 10 mV sweep, 15 halvings, two Newton steps
dc VSET1 0.3 $vhix 10m
let law1 = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
meas dc xa1 when law1=0 cross=1
let g_a = xa1 - 10e-3
let g_b = xa1 + 10e-3
alter @VSET1[dc] = g_a
op
let g_fa = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
repeat 15
let g_m = (g_a + g_b)/2
alter @VSET1[dc] = g_m
op
let g_f = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
let g_k = (g_f*g_fa) gt 0
let g_a = g_k*g_m + (1 - g_k)*g_a
let g_fa = g_k*g_f + (1 - g_k)*g_fa
let g_b = g_k*g_b + (1 - g_k)*g_m
end
let g_x1 = (g_a + g_b)/2
repeat 2
alter @VSET1[dc] = g_x1
op
let g_f = v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i)
alter @VSET1[dc] = g_x1 + 10e-6
op
let g_s1 = (v(vbc1) + (v(o1p)+v(o1n))/2 - v(vcm) - v(cmc1i) - g_f)/10e-6
let g_x1 = g_x1 - g_f/g_s1
end
alter @VSET1[dc] = g_x1
let g_t1 = -(g_s1 + 1)
* CMC2: the CMFB's DC law, its first solution from below: a 10 mV sweep, 15 halvings, two Newton steps
dc VSET2 0.3 $vhix 10m
let law2 = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
meas dc xa2 when law2=0 cross=1
let g_a = xa2 - 10e-3
let g_b = xa2 + 10e-3
alter @VSET2[dc] = g_a
op
let g_fa = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
repeat 15
let g_m = (g_a + g_b)/2
alter @VSET2[dc] = g_m
op
let g_f = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
let g_k = (g_f*g_fa) gt 0
let g_a = g_k*g_m + (1 - g_k)*g_a
let g_fa = g_k*g_f + (1 - g_k)*g_fa
let g_b = g_k*g_b + (1 - g_k)*g_m
end
let g_x2 = (g_a + g_b)/2
repeat 2
alter @VSET2[dc] = g_x2
op
let g_f = v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i)
alter @VSET2[dc] = g_x2 + 10e-6
op
let g_s2 = (v(vbc2) + (v(o2p)+v(o2n))/2 - v(vcm) - v(cmc2i) - g_f)/10e-6
let g_x2 = g_x2 - g_f/g_s2
end
alter @VSET2[dc] = g_x2
let g_t2 = -(g_s2 + 1)
op
print v(o1p) v(o1n) v(cmc1i) v(vbc1) v(o2p) v(o2n) v(cmc2i) v(vbc2)
alter @Ic1[acmag]=0
alter @Vc1[acmag]=1
ac dec 20 1e3 2e9
let g_tv = -(v(cmc1o))/(v(cmc1i))
alter @Vc1[acmag]=0
alter @Ic1[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc1))/(i(vc1)+1)
let tv = g_tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let w = g_t1 gt 0
let pm_deg = w*(180 + phu) + (1 - w)*(phu - tph[0])
let ugf_mhz = ugf/1e6
let dc_loop_gain = g_t1
echo OTA1 CM loop, IN (P1)
print dc_loop_gain
print pm_deg
print ugf_mhz
* ---- OTA2 CM loop, IN (P1)
alter @Vc1[acmag]=0
alter @Ic1[acmag]=0
alter @Ic2[acmag]=0
alter @Vc2[acmag]=1
ac dec 20 1e3 2e9
let g_tv = -(v(cmc2o))/(v(cmc2i))
alter @Vc2[acmag]=0
alter @Ic2[acmag]=1
ac dec 20 1e3 2e9
let ti = -(i(vc2))/(i(vc2)+1)
let tv = g_tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let w = g_t2 gt 0
let pm_deg = w*(180 + phu) + (1 - w)*(phu - tph[0])
let ugf_mhz = ugf/1e6
let dc_loop_gain = g_t2
echo OTA2 CM loop, IN (P1)
print dc_loop_gain
print pm_deg
print ugf_mhz
.endc
.end
