* A small int1 for tests/test_noise_check.py with the autozero in two steps: as noise_check_int1.spice, plus a
* small transmission gate in parallel with each autozero switch on AZAL/AZALB and the chain that makes them from
* AZA (four inverters; the last two written with a VSS-first channel).
.subckt int1 VDD VSS XP XN GP GN O1P O1N VCM VBN CMCO CMCI VBC AZA AZAB INE INEB AZD AZDB IN INB RS
XOTA VDD VSS GP GN O1P O1N CMCI VBN VBC ota_t
XCM VDD VSS O1P O1N CMCO VCM VBC AZD AZDB IN INB RS cm_t
XMAZP O1N AZA XP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
+ nf=1 m=1
XMAPP O1N AZAB XP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 m=1
XMAZN XN AZA O1P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 m=1
XMAPN XN AZAB O1P VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 m=1
XMSZP O1N AZAL XP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMSPP XP AZALB O1N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=1
XMSZN O1P AZAL XN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMSPN XN AZALB O1P VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=1
XMLP1 AZL1 AZA VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=0.42 nf=1 m=1
XMLN1 AZL1 AZA VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 m=1
XMLP2 AZL2 AZL1 VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=0.42 nf=1 m=1
XMLN2 AZL2 AZL1 VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 m=1
XMLP3 AZALB AZL2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMLN3 VSS AZL2 AZALB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMLP4 AZAL AZALB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMLN4 VSS AZALB AZAL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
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
