* quantizer: StrongARM comparator, NAND SR latch, decision-done flag (architecture section 4, R5).
* CK low: precharge (XA, XB, DA, DB to VDD), latch holds. CK high: evaluate; INP > INN pulls XA low first,
* which sets the latch: Q = 1. DONE = NAND(XA, XB) through two inverters, so DONE rises only after the
* latch has settled (Q and QB both change within two NAND delays; DONE takes three stages).
* Inputs at 0.9 V common mode from OTA2, differential up to +-1 V. 27 devices.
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
* NAND SR latch: XA low sets Q, XB low resets it; both high (precharge) holds.
M11 Q XA VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND Q = NAND(XA, QB)
M12 Q QB VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND
M13 Q XA N1 VSS nfet_01v8 W=0.64 L=0.15 ; latch NAND series pair (XA on top: same load on XA and XB)
M14 N1 QB VSS VSS nfet_01v8 W=0.64 L=0.15 ; latch NAND series pair
M15 QB XB VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND QB = NAND(XB, Q)
M16 QB Q VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND
M17 QB XB N2 VSS nfet_01v8 W=0.64 L=0.15 ; latch NAND series pair
M18 N2 Q VSS VSS nfet_01v8 W=0.64 L=0.15 ; latch NAND series pair
* Decision done: the two StrongARM outputs differ.
M19 DN XA VDD VDD pfet_01v8 W=0.42 L=0.15 ; DN = NAND(XA, XB): low while both are precharged
M20 DN XB VDD VDD pfet_01v8 W=0.42 L=0.15 ; done NAND
M21 DN XA N3 VSS nfet_01v8 W=0.64 L=0.15 ; done NAND series pair
M22 N3 XB VSS VSS nfet_01v8 W=0.64 L=0.15 ; done NAND series pair
M23 DNB DN VSS VSS nfet_01v8 W=0.42 L=0.15 ; delay/buffer stage 1: DONE lags the latch by one stage
M24 DNB DN VDD VDD pfet_01v8 W=0.42 L=0.15 ; delay/buffer stage 1
M25 DONE DNB VSS VSS nfet_01v8 W=0.42 L=0.15 ; DONE driver: a few gate loads in clkgen
M26 DONE DNB VDD VDD pfet_01v8 W=0.84 L=0.15 ; DONE driver
Cw1 XA VSS wire 1f ; wire load estimate, StrongARM output
Cw2 XB VSS wire 1f ; wire load estimate, StrongARM output
.ends
