* A small int1 for tests/test_noise_check.py: OTA1 as a child cell (two transistors), the autozero and Cf1
* transmission gates on both sides, a dummy, a CMFB child whose switch gates come through its ports, capacitors.
.subckt int1 VDD VSS XP XN GP GN O1P O1N VCM VBN CMCO CMCI VBC AZA AZAB INE INEB AZD AZDB IN INB RS
XOTA VDD VSS GP GN O1P O1N CMCI VBN VBC ota_t
XCM VDD VSS O1P O1N CMCO VCM VBC AZD AZDB IN INB RS cm_t
XMAZP O1N AZA XP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
+ nf=1 m=1
XMAPP O1N AZAB XP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 m=1
XMAZN XN AZA O1P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 m=1
XMAPN XN AZAB O1P VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 m=1
XMDP XP AZAB XP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMINP FP INE O1N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMIPP FP INEB O1N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMINN FN INE O1P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMIPN O1P INEB FN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XCFP XP FP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCFN XN FN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cw0 XP VSS 1f
.ends
.subckt ota_t VDD VSS INP INN OUTP OUTN CMC VBN VBC
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
.ends
.subckt cm_t VDD VSS OUTP OUTN CMC VCM VBC PA PAB PI PIB RS
XM1 OUTP PI TP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XM11 CMC RS VBC VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XC1 TP CMC sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
