* quantizer: StrongARM comparator, SR latch, decision-done flag (architecture section 4, R5).
* CK low: precharge (XA, XB, DA, DB to VDD), latch holds. CK high: evaluate; INP > INN pulls XA low first,
* which sets the latch: Q = 1. XA and XB each drive one inverter only, whose input load does not depend
* on the stored bit (a latch gate on XA/XB loads them by the stored state and gave ~2 mV of hysteresis).
* The inverted outputs XAN, XBN (both low in precharge) drive a NOR SR latch, the same function as the
* NAND latch on XA, XB. DONE = the two StrongARM outputs differ = OR(XAN, XBN), taken through NOR and
* three inverters: it rises two stages after Q and QB have settled (set in three stages).
* Inputs at 0.9 V common mode from OTA2, differential up to +-1 V. 33 devices.
.subckt quantizer VDD VSS INP INN CK Q QB DONE
M0 T CK VSS VSS nfet_01v8 W=2 L=0.15 nf=2 ; tail switch: ~300 uA peak at tt, resolves in ~0.5 ns
M1 DA INP T VSS nfet_01v8 W=2 L=0.18 nf=2 ; input pair: L above minimum for offset, shaped by the loop anyway
M2 DB INN T VSS nfet_01v8 W=2 L=0.18 nf=2 ; input pair, matched to M1
M3 XA XB DA VSS nfet_01v8 W=1 L=0.15 ; regeneration NMOS
M4 XB XA DB VSS nfet_01v8 W=1 L=0.15 ; regeneration NMOS
M5 XA XB VDD VDD pfet_01v8 W=1 L=0.15 ; regeneration PMOS, holds the high side at VDD
M6 XB XA VDD VDD pfet_01v8 W=1 L=0.15 ; regeneration PMOS
M7 XA CK VDD VDD pfet_01v8 W=0.5 L=0.15 ; output precharge, ~2 ns reset at ss_cold
M8 XB CK VDD VDD pfet_01v8 W=0.5 L=0.15 ; output precharge
M9 DA CK VDD VDD pfet_01v8 W=0.42 L=0.15 ; inner node precharge: no memory of the last decision
M10 DB CK VDD VDD pfet_01v8 W=0.42 L=0.15 ; inner node precharge
* Isolation inverters: the same load on XA and XB whatever the latch holds.
M11 XAN XA VSS VSS nfet_01v8 W=0.42 L=0.15 ; XA inverter
M12 XAN XA VDD VDD pfet_01v8 W=0.42 L=0.15 ; XA inverter
M13 XBN XB VSS VSS nfet_01v8 W=0.42 L=0.15 ; XB inverter, matched to M11/M12
M14 XBN XB VDD VDD pfet_01v8 W=0.42 L=0.15 ; XB inverter
* NOR SR latch: XAN high (XA low) sets Q, XBN high resets it; both low (precharge) holds.
M15 QB XAN VSS VSS nfet_01v8 W=0.42 L=0.15 ; QB = NOR(XAN, Q)
M16 QB Q VSS VSS nfet_01v8 W=0.42 L=0.15 ; latch NOR
M17 QB XAN NQ1 VDD pfet_01v8 W=0.84 L=0.15 ; latch NOR series pull-up
M18 NQ1 Q VDD VDD pfet_01v8 W=0.84 L=0.15 ; latch NOR series pull-up
M19 Q XBN VSS VSS nfet_01v8 W=0.42 L=0.15 ; Q = NOR(XBN, QB)
M20 Q QB VSS VSS nfet_01v8 W=0.42 L=0.15 ; latch NOR
M21 Q XBN NQ2 VDD pfet_01v8 W=0.84 L=0.15 ; latch NOR series pull-up
M22 NQ2 QB VDD VDD pfet_01v8 W=0.84 L=0.15 ; latch NOR series pull-up
* Decision done: DN = NOR(XAN, XBN) falls once either StrongARM output has fallen.
M23 DN XAN VSS VSS nfet_01v8 W=0.42 L=0.15 ; done NOR
M24 DN XBN VSS VSS nfet_01v8 W=0.42 L=0.15 ; done NOR
M25 DN XAN ND1 VDD pfet_01v8 W=0.84 L=0.15 ; done NOR series pull-up
M26 ND1 XBN VDD VDD pfet_01v8 W=0.84 L=0.15 ; done NOR series pull-up
M27 DD1 DN VSS VSS nfet_01v8 W=0.42 L=0.15 ; DONE delay stage: lag behind the latch
M28 DD1 DN VDD VDD pfet_01v8 W=0.42 L=0.15 ; DONE delay stage
M29 DD2 DD1 VSS VSS nfet_01v8 W=0.42 L=0.15 ; DONE delay stage
M30 DD2 DD1 VDD VDD pfet_01v8 W=0.42 L=0.15 ; DONE delay stage
M31 DONE DD2 VSS VSS nfet_01v8 W=0.42 L=0.15 ; DONE driver: a few gate loads in clkgen
M32 DONE DD2 VDD VDD pfet_01v8 W=0.84 L=0.15 ; DONE driver
Cw1 XA VSS wire 1f ; wire load estimate, StrongARM output
Cw2 XB VSS wire 1f ; wire load estimate, StrongARM output
.ends
