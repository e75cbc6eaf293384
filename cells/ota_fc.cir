* ota_fc: fully differential folded-cascode OTA, NMOS LVT input pair, for both integrators of Nyacap.
* Currents from VBN (gate of the 10 uA bias diode, nfet_01v8 W=12 L=1, Vov ~0.07 V so that the mirrors need little
* headroom at 1.62 V): tail 40 uA, PMOS sources 40 uA each, NMOS sinks 20 uA each (their gate CMC is driven by the SC CMFB around VBC), four ~5 uA bias branches.
* Long L on the current sources: the gain target (>= 66 dB at 125 C) sets them, speed has a wide margin.
.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBN VBC
M1 FN INP TAIL VSS nfet_01v8_lvt W=32 L=1 nf=8 ; input pair, 20 uA each: gm/Id ~19 (near weak inversion), L 1 for ro and matching
M2 FP INN TAIL VSS nfet_01v8_lvt W=32 L=1 nf=8 ; input pair (M1's twin)
M3 TAIL VBN VSS VSS nfet_01v8 W=48 L=1 nf=8 ; tail 40 uA = 4x the bias diode (W=12 L=1)
M4 FN VBP VDD VDD pfet_01v8 W=128 L=2 nf=16 ; PMOS source 40 uA, L 2 for ro, Vov ~0.12 V
M5 FP VBP VDD VDD pfet_01v8 W=128 L=2 nf=16 ; PMOS source (M4's twin)
M6 OUTN VCP FN VDD pfet_01v8 W=30 L=1 nf=4 ; PMOS cascode 20 uA, low Vov (headroom at 1.62 V), L 1 for gm*ro
M7 OUTP VCP FP VDD pfet_01v8 W=30 L=1 nf=4 ; PMOS cascode (M6's twin)
M8 OUTN VCN SN VSS nfet_01v8 W=12 L=1 nf=2 ; NMOS cascode 20 uA, L 1 for gm*ro, wide for low Vdsat (output down to 0.65 V at ff_hot)
M9 OUTP VCN SP VSS nfet_01v8 W=12 L=1 nf=2 ; NMOS cascode (M8's twin)
M10 SN CMC VSS VSS nfet_01v8 W=8 L=1 nf=2 ; NMOS sink 20 uA, gate from the CMFB; CMC's gate load ~100 fF
M11 SP CMC VSS VSS nfet_01v8 W=8 L=1 nf=2 ; NMOS sink (M10's twin)
M12 VBP VBN VSS VSS nfet_01v8 W=6 L=1 ; 5 uA from VBN into the PMOS source diode
M13 VBP VBP VDD VDD pfet_01v8 W=16 L=2 nf=2 ; PMOS diode, 1/8 of M4: VBP for 40 uA sources
M14 VCP VBN VSS VSS nfet_01v8 W=6 L=1 ; 5 uA from VBN into the PMOS cascode-bias diode
M15 VCP VCP VDD VDD pfet_01v8 W=0.5 L=1.2 ; weak PMOS diode: VCP = VDD - Vth - ~0.35 V, leaves M4 0.24-0.31 V Vds; at ss_cold M14 is at the edge of saturation (Vds 0.09 V, 4.1 uA)
M16 VCN VBP VDD VDD pfet_01v8 W=16 L=2 nf=2 ; 5 uA (mirror of M13) into the NMOS cascode-bias diode
M17 VCN VCN VSS VSS nfet_01v8 W=0.42 L=3 ; weak NMOS diode: VCN = Vth + ~0.5 V, leaves M10 ~0.3 V Vds
M18 VBC VBP VDD VDD pfet_01v8 W=16 L=2 nf=2 ; 5 uA (mirror of M13) into the VBC diode
M19 VBC VBC VSS VSS nfet_01v8 W=2 L=1 ; VBC diode, 1/4 of M10 at 5 uA: nominal CMC for 20 uA sinks
.ends
