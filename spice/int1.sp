* int1: first integrator of Nyacap. OTA1 (ota_fc) with SC CMFB, Cf1 = 400 fF a side (cf_array), autozero switches,
* Cf1 connect switches and the bleed capacitors of the summing nodes (R13).
*   AZ  (AZA): O1N -> XP, O1P -> XN, Cf1 floats at its output plates FP/FN and holds x1; XP/XN take OTA1's offset.
*   P1..P2 (INE): FP -> O1N, FN -> O1P: a charge Q into XP raises x1 = V(O1P)-V(O1N) by Q/Cf1.
*   Reset (AZA and INE high): Cf1 shorted.
* Bleed capacitors (40 fF, ~3 % of C_X): to VCM in AZD, on XP/XN in IN; they pull the summing nodes' common mode
* towards VCM (Cf1's common-mode charge has no other way back), differential error Cr x Vos.
* Leaf cells: build/cells/{ota_fc,cmfb_sc,cf_array}.spice. Transistors here are kit devices with junction areas
* (ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for one finger).
.subckt int1 VDD VSS XP XN O1P O1N VCM VBN AZA AZAB INE INEB AZD AZDB IN INB
XC VDD VSS XP XN XP XN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB int1_core
.ends int1

* int1_core: int1 with OTA1's input gates (GP, GN) and its CMC node (CMCO from the CMFB, CMCI to the OTA's sinks)
* brought out, so that the benches can break OTA1's differential and common-mode loops (int1 ties GP=XP, GN=XN,
* CMCI=CMCO). VBC: the CMFB's reference, out for the benches.
.subckt int1_core VDD VSS XP XN GP GN O1P O1N VCM VBN CMCO CMCI VBC AZA AZAB INE INEB AZD AZDB IN INB
XOTA VDD VSS GP GN O1P O1N CMCI VBN VBC ota_fc
XCM VDD VSS O1P O1N CMCO VCM VBC AZD AZDB IN INB cmfb_sc
XCF XP FP XN FN cf_array
* Autozero switches, inside OTA1's loop in AZ (R7): LVT NMOS W=2 L=0.15, ~1.5 kohm at ss_cold (Vgs 0.72 V).
XMAZP O1N AZA XP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMAZN O1P AZA XN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* Half-size dummies on the summing nodes (drain = source), gate on AZAB: take back the channel charge that the
* switch leaves on XP/XN when AZA falls.
XMDP XP AZAB XP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMDN XN AZAB XN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* Cf1 connect switches: transmission gates (O1 swings 0.75-1.05 V in use, up to +-0.25 V at overload).
* LVT NMOS W=2 L=0.15 with LVT PMOS W=4 L=0.35 (its minimum L): ~1 kohm, in series with Cf1 (pole ~400 MHz).
XMINP FP INE O1N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIPP FP INEB O1N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMINN FN INE O1P VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIPN FN INEB O1P VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* Bleed capacitors: 40 fF kit MIM (W=L=4.47), bottom plate to VSS; top plate BLP/BLN switched by small LVT NMOS
* (W=0.5 L=0.15: ~20 kohm at ss_cold, 1 ns with 40 fF).
XCBP BLP VSS sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47 MF=1 m=1
XCBN BLN VSS sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47 MF=1 m=1
XMBRP BLP AZD VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMBRN BLN AZD VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMBIP BLP IN XP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMBIN BLN IN XN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* Wire loads (estimates): output routing to int2 and the CMFB.
CW1 O1P VSS 5f
CW2 O1N VSS 5f
.ends int1_core
