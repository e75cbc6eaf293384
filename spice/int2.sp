* int2: bilinear second integrator of Nyacap. OTA2 (ota_fc) with SC CMFB.
*   Cs2 = 50 fF a side samples x1 in P1 (input plates A to O1P/O1N on S1, summing-side plates B to VCM on S1E,
*   which falls first: bottom-plate sampling) and gives its charge to Cf2 in P2 (S2: A to VCM, B to the summing nodes):
*   x2 += (Cs2/Cf2) x1, non-inverting (Cs2 from O1P feeds SN2, whose Cf2 goes to O2P).
*   Cd2 = 2 Cs2 permanently from O1N to SN2 and from O1P to SP2 (cross-coupled, R2): y = V(O2P)-V(O2N) rises by
*   2 (Cs2/Cf2) x1 at once. Cf2 = 100 fF: Cs2/Cf2 = 0.5 keeps y and x2 within +-0.3 V at 4 g (loop equations).
*   Reset (RS): Cf2 shorted.
* Every capacitor is separate 50 fF kit MIM units (W=L=5). Summing nodes: SP2 (OTA2 INP), SN2 (OTA2 INN);
* Cf2 from O2N to SP2 and from O2P to SN2.
.subckt int2 VDD VSS O1P O1N O2P O2N VCM VBN S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB
XC VDD VSS O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
.ends int2

* int2_core: int2 with its summing nodes (SP2, SN2), OTA2's input gates (GP2, GN2) and its CMC node (CMCO from
* the CMFB, CMCI to the OTA's sinks) brought out for the benches' loop breaks; int2 ties them. VBC out for the benches.
.subckt int2_core VDD VSS O1P O1N SP2 SN2 GP2 GN2 O2P O2N VCM VBN CMCO CMCI VBC S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB
XOTA VDD VSS GP2 GN2 O2P O2N CMCI VBN VBC ota_fc
XCM VDD VSS O2P O2N CMCO VCM VBC AZD AZDB IN INB RS cmfb_sc
* Cf2: 2 x 50 fF a side
XCF1 SP2 O2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCF2 SP2 O2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCF3 SN2 O2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCF4 SN2 O2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* Cd2: 2 x 50 fF a side, cross-coupled
XCD1 SN2 O1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD2 SN2 O1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD3 SP2 O1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD4 SP2 O1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* Cs2: 50 fF a side, top (c0) on the summing-side plate B
XCSP BP AP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCSN BN AN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* S1: A plates to O1P/O1N, transmission gates (O1 swings 0.65-1.15 V): LVT NMOS W=1 L=0.15 + LVT PMOS W=2 L=0.35
XMS1NP AP S1 O1P VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1PP AP S1B O1P VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1NN AN S1 O1N VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1PN AN S1B O1N VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* S1E: B plates to VCM, opens first (bottom-plate sampling). LVT PMOS W=2 L=0.35 (gate S1EB): at 0.9 V an LVT
* NMOS is below threshold at ss_cold.
XMS1EP BP S1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1EN BN S1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* S2: A plates to VCM, B plates to the summing nodes (both near 0.9 V): LVT PMOS W=2 L=0.35 (gate S2B)
XMS2AP AP S2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2AN AN S2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2BP BP S2B SN2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2BN BN S2B SP2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* RS: Cf2 shorted in reset, transmission gates (O2 may sit anywhere in its swing when reset starts)
XMRNP SP2 RS O2N VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRPP SP2 RSB O2N VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNN SN2 RS O2P VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRPN SN2 RSB O2P VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* Wire loads (estimates): output routing to the quantizer and the CMFB.
CW1 O2P VSS 5f
CW2 O2N VSS 5f
.ends int2_core
