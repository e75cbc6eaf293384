* int1: first integrator of Nyacap. OTA1 (ota_fc) with SC CMFB, Cf1 = 400 fF a side (cf_array), autozero switches,
* Cf1 connect switches and the bleed capacitors of the summing nodes (R13).
*   AZ (AZA): O1N -> XP, O1P -> XN; Cf1 floats at its output plates FP/FN and holds x1; XP/XN take OTA1's offset.
*   P1..P2 (INE): FP -> O1N, FN -> O1P: a charge Q into XP raises x1 = V(O1P)-V(O1N) by Q/Cf1.
*   Reset (AZA and INE high): Cf1 shorted; RS holds the CMFB's CMC node at VBC.
* Bleed capacitors (40 fF, ~3 % of C_X): to VCM in AZD, on XP/XN in IN; they pull the summing nodes' common mode
* towards VCM (Cf1's common-mode charge has no other way back), differential error Cr x Vos.
* Leaf cells: build/cells/{ota_fc,cmfb_sc,cf_array}.spice. Transistors here are kit devices with junction areas
* (ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for one finger).
.subckt int1 VDD VSS XP XN O1P O1N VCM VBN AZA AZAB INE INEB AZD AZDB IN INB RS
XC VDD VSS XP XN XP XN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1_core
.ends int1

* int1_core: int1 with OTA1's input gates (GP, GN) and its CMC node (CMCO from the CMFB, CMCI to the OTA's sinks)
* brought out, so that the benches can break OTA1's differential and common-mode loops (int1 ties GP=XP, GN=XN,
* CMCI=CMCO). VBC: the CMFB's reference, out for the benches.
.subckt int1_core VDD VSS XP XN GP GN O1P O1N VCM VBN CMCO CMCI VBC AZA AZAB INE INEB AZD AZDB IN INB RS
XOTA VDD VSS GP GN O1P O1N CMCI VBN VBC ota_fc
XCM VDD VSS O1P O1N CMCO VCM VBC AZD AZDB IN INB RS cmfb_sc
XCF XP FP XN FN VSS cf_array
* Autozero switches, inside OTA1's loop in AZ (R7): transmission gates, since at ss_cold (1.62 V, -40 C) an LVT
* NMOS alone at 0.9 V is below threshold (~20 kohm at W=4). LVT NMOS W=4 L=0.15 + LVT PMOS W=6 L=0.35:
* ~4 kohm at ss_cold, ~0.5 kohm at tt.
XMAZP O1N AZA XP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMAPP O1N AZAB XP VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
XMAZN O1P AZA XN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMAPN O1P AZAB XN VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
* Half-size dummies on the summing nodes (drain = source, complementary gates): take back the channel charge that
* the gates leave on XP/XN when AZA falls (the summing-node side gets about half of it).
XMDP XP AZAB XP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMDPP XP AZA XP VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMDN XN AZAB XN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMDPN XN AZA XN VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
* Cf1 connect switches: transmission gates (O1 swings 0.75-1.05 V in use, up to +-0.25 V at overload).
* LVT NMOS W=2 L=0.15 with LVT PMOS W=4 L=0.35 (its minimum L): in series with Cf1 (pole well above 100 MHz).
XMINP FP INE O1N VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIPP FP INEB O1N VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMINN FN INE O1P VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIPN FN INEB O1P VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* Bleed capacitors: 40 fF kit MIM (W=L=4.47), bottom plate to VSS; top plate BLP/BLN switched by small LVT PMOS
* (W=1 L=0.35; an LVT NMOS at 0.9 V is below threshold at ss_cold and made a 60 ns tail): to VCM in AZD (gate
* AZDB), to the summing node in IN (gate INB).
XCBP BLP VSS sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47 MF=1 m=1
XCBN BLN VSS sky130_fd_pr__cap_mim_m3_1 W=4.47 L=4.47 MF=1 m=1
XMBRP BLP AZDB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMBRN BLN AZDB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMBIP BLP INB XP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMBIN BLN INB XN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* Wire loads (estimates): output routing to int2 and the CMFB.
CW1 O1P VSS 5f
CW2 O1N VSS 5f
.ends int1_core
