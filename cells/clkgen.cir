* clkgen: switch phases of the modulator from the sequencer's slot enables ("Nyacap architecture", section 4).
* Core: two cross-coupled NOR gates with delay chains make the non-overlapping AZ / IN pair with early phases.
*   AZAi = NOR(AZ', INi)    AZA rises after IN has fallen, falls first when AZ falls.
*   AZDi = AZAi delayed (chain D1)   AZD rises after AZA, falls after AZA (AZA lead = D1).
*   INEi = NOR(AZ, AZDi)    INE falls first when AZ rises, rises after AZD has fallen.
*   INi  = INEi delayed (chain D2)   IN falls after INE (INE lead = D2), rises after INE.
* Non-overlap AZD/IN: D1 (AZ start) and D2 (AZ end), each a pair of long-channel inverters.
* RST: AZ is high during reset (sequencer), so AZA = AZD = 1, IN = 0 and both feedback latches are
* reset by AZD; INE is forced high by RST (INE = INEi or RST), BS low, RS high.
* Feedback latches, set in P2 once DONE: F1 by Q (NOR latch), F0 by QB (NAND latch). Each latch type
* is chosen so that on every edge the switch that must open is driven from the node that moves first
* (break before make): F1 rises before F1B falls (CgP plate PMOS: VRP gate F1, VFP gate F1B), F0B falls
* before F0 rises (CgN plate NMOS: VRN gate F0B, VFN gate F0), SPRPB rises before SPFPB falls, SNRN
* falls before SNFN rises; the latch's second node moves through long-channel devices, so the make
* edge lags the break edge by ~1 ns although both drivers switch 50 fF. Output drivers: 0.65/1.3 um, 10-90 % rise 0.9 ns on 50 fF at tt, 1.15 ns at ss_cold.
.subckt clkgen VDD VSS AZ P1 STB P2 RST Q QB DONE AZA AZAB INE INEB AZD AZDB IN INB SPRPB SPFPB SNRN SNFN F1 F1B F0 F0B S1 S1B S1E S1EB S2 S2B RS RSB CKC BS
* --- input inverters
M1 AZN AZ VSS VSS nfet_01v8 W=0.42 L=0.15 ; AZ' for the AZA NOR
M2 AZN AZ VDD VDD pfet_01v8 W=0.84 L=0.15 ; AZ'
M3 P2N P2 VSS VSS nfet_01v8 W=0.42 L=0.15 ; P2' for the F1 set gate and S2
M4 P2N P2 VDD VDD pfet_01v8 W=0.84 L=0.15 ; P2'
M5 DNN DONE VSS VSS nfet_01v8 W=0.42 L=0.15 ; DONE' for the F1 set gate
M6 DNN DONE VDD VDD pfet_01v8 W=0.84 L=0.15 ; DONE'
M7 QN Q VSS VSS nfet_01v8 W=0.42 L=0.15 ; Q' for the F1 set gate and BS
M8 QN Q VDD VDD pfet_01v8 W=0.84 L=0.15 ; Q'
* --- AZAi = NOR(AZ', INi)
M9 AZAI AZN VSS VSS nfet_01v8 W=0.42 L=0.15 ; core NOR, pull-down
M10 AZAI INI VSS VSS nfet_01v8 W=0.42 L=0.15 ; core NOR, pull-down
M11 AZAI AZN NA1 VDD pfet_01v8 W=0.84 L=0.15 ; core NOR, series pull-up
M12 NA1 INI VDD VDD pfet_01v8 W=0.84 L=0.15 ; core NOR, series pull-up
* --- chain D1: AZAi -> AZDi, long-channel pair sets the AZ-start non-overlap and the AZA lead
M13 DA1 AZAI VSS VSS nfet_01v8 W=0.42 L=4 ; D1 stage 1: long L, loaded by stage 2: ~4 ns at ff_hot
M14 DA1 AZAI VDD VDD pfet_01v8 W=0.42 L=4 ; D1 stage 1
M15 DA2 DA1 VSS VSS nfet_01v8 W=0.42 L=4 ; D1 stage 2
M16 DA2 DA1 VDD VDD pfet_01v8 W=0.42 L=4 ; D1 stage 2
M17 AZDBI DA2 VSS VSS nfet_01v8 W=0.42 L=0.15 ; restores the edge: AZDB internal
M18 AZDBI DA2 VDD VDD pfet_01v8 W=0.84 L=0.15 ; restores the edge
M19 AZDI AZDBI VSS VSS nfet_01v8 W=0.42 L=0.15 ; AZD internal: INE NOR, F1 latch reset, AZDB driver
M20 AZDI AZDBI VDD VDD pfet_01v8 W=0.84 L=0.15 ; AZD internal
* --- INEi = NOR(AZ, AZDi)
M21 INEI AZ VSS VSS nfet_01v8 W=0.42 L=0.15 ; core NOR, pull-down
M22 INEI AZDI VSS VSS nfet_01v8 W=0.42 L=0.15 ; core NOR, pull-down
M23 INEI AZ NE1 VDD pfet_01v8 W=0.84 L=0.15 ; core NOR, series pull-up
M24 NE1 AZDI VDD VDD pfet_01v8 W=0.84 L=0.15 ; core NOR, series pull-up
* --- chain D2: INEi -> INi, sets the AZ-end non-overlap and the INE lead
M25 DE1 INEI VSS VSS nfet_01v8 W=0.42 L=4 ; D2 stage 1
M26 DE1 INEI VDD VDD pfet_01v8 W=0.42 L=4 ; D2 stage 1
M27 DE2 DE1 VSS VSS nfet_01v8 W=0.42 L=4 ; D2 stage 2
M28 DE2 DE1 VDD VDD pfet_01v8 W=0.42 L=4 ; D2 stage 2
M29 INBI DE2 VSS VSS nfet_01v8 W=0.42 L=0.15 ; restores the edge: IN' internal (SN drive NORs)
M30 INBI DE2 VDD VDD pfet_01v8 W=0.84 L=0.15 ; restores the edge
M31 INI INBI VSS VSS nfet_01v8 W=0.42 L=0.15 ; IN internal: AZA NOR, SP drive NANDs
M32 INI INBI VDD VDD pfet_01v8 W=0.84 L=0.15 ; IN internal
* --- phase drivers (50 fF each)
M33 AZAB AZAI VSS VSS nfet_01v8 W=0.65 L=0.15 ; AZAB driver
M34 AZAB AZAI VDD VDD pfet_01v8 W=1.3 L=0.15 ; AZAB driver
M35 AZA AZAB VSS VSS nfet_01v8 W=0.65 L=0.15 ; AZA driver
M36 AZA AZAB VDD VDD pfet_01v8 W=1.3 L=0.15 ; AZA driver
M37 INEB INEI VSS VSS nfet_01v8 W=0.65 L=0.15 ; INEB = NOR(INEi, RST) driver
M38 INEB RST VSS VSS nfet_01v8 W=0.65 L=0.15 ; INEB NOR: RST holds Cf1 connected
M39 INEB INEI NI1 VDD pfet_01v8 W=2.6 L=0.15 ; INEB NOR series pull-up, 2x for the series pair
M40 NI1 RST VDD VDD pfet_01v8 W=2.6 L=0.15 ; INEB NOR series pull-up
M41 INE INEB VSS VSS nfet_01v8 W=0.65 L=0.15 ; INE driver
M42 INE INEB VDD VDD pfet_01v8 W=1.3 L=0.15 ; INE driver
M43 AZD AZDBI VSS VSS nfet_01v8 W=0.65 L=0.15 ; AZD driver
M44 AZD AZDBI VDD VDD pfet_01v8 W=1.3 L=0.15 ; AZD driver
M45 AZDB AZDI VSS VSS nfet_01v8 W=0.65 L=0.15 ; AZDB driver
M46 AZDB AZDI VDD VDD pfet_01v8 W=1.3 L=0.15 ; AZDB driver
M47 IN INBI VSS VSS nfet_01v8 W=0.65 L=0.15 ; IN driver
M48 IN INBI VDD VDD pfet_01v8 W=1.3 L=0.15 ; IN driver
M49 INB INI VSS VSS nfet_01v8 W=0.65 L=0.15 ; INB driver
M50 INB INI VDD VDD pfet_01v8 W=1.3 L=0.15 ; INB driver
* --- int2 phases: S1E = P1, S1 = P1 delayed (S1E falls first: bottom-plate sampling), S2 = P2
M51 S1EB P1 VSS VSS nfet_01v8 W=0.65 L=0.15 ; S1EB driver
M52 S1EB P1 VDD VDD pfet_01v8 W=1.3 L=0.15 ; S1EB driver
M53 S1E S1EB VSS VSS nfet_01v8 W=0.65 L=0.15 ; S1E driver
M54 S1E S1EB VDD VDD pfet_01v8 W=1.3 L=0.15 ; S1E driver
M55 DS1 P1 VSS VSS nfet_01v8 W=0.42 L=2 ; S1 delay stage 1: sets the S1E lead
M56 DS1 P1 VDD VDD pfet_01v8 W=0.42 L=2 ; S1 delay stage 1
M57 DS2 DS1 VSS VSS nfet_01v8 W=0.42 L=2 ; S1 delay stage 2
M58 DS2 DS1 VDD VDD pfet_01v8 W=0.42 L=2 ; S1 delay stage 2
M59 S1B DS2 VSS VSS nfet_01v8 W=0.65 L=0.15 ; S1B driver
M60 S1B DS2 VDD VDD pfet_01v8 W=1.3 L=0.15 ; S1B driver
M61 S1 S1B VSS VSS nfet_01v8 W=0.65 L=0.15 ; S1 driver
M62 S1 S1B VDD VDD pfet_01v8 W=1.3 L=0.15 ; S1 driver
M63 S2 P2N VSS VSS nfet_01v8 W=0.65 L=0.15 ; S2 driver
M64 S2 P2N VDD VDD pfet_01v8 W=1.3 L=0.15 ; S2 driver
M65 S2B P2 VSS VSS nfet_01v8 W=0.65 L=0.15 ; S2B driver
M66 S2B P2 VDD VDD pfet_01v8 W=1.3 L=0.15 ; S2B driver
* --- reset, comparator clock, bitstream
M67 RSB RST VSS VSS nfet_01v8 W=0.65 L=0.15 ; RSB driver
M68 RSB RST VDD VDD pfet_01v8 W=1.3 L=0.15 ; RSB driver
M69 RS RSB VSS VSS nfet_01v8 W=0.65 L=0.15 ; RS driver
M70 RS RSB VDD VDD pfet_01v8 W=1.3 L=0.15 ; RS driver
M71 CKN STB VSS VSS nfet_01v8 W=0.42 L=0.15 ; CKC buffer stage 1
M72 CKN STB VDD VDD pfet_01v8 W=0.84 L=0.15 ; CKC buffer stage 1
M73 CKC CKN VSS VSS nfet_01v8 W=0.65 L=0.15 ; CKC driver: comparator tail and precharge gates, ~8 fF
M74 CKC CKN VDD VDD pfet_01v8 W=1.3 L=0.15 ; CKC driver
M75 BS QN VSS VSS nfet_01v8 W=0.65 L=0.15 ; BS = NOR(Q', RST) = Q and not RST
M76 BS RST VSS VSS nfet_01v8 W=0.65 L=0.15 ; BS NOR
M77 BS QN NB1 VDD pfet_01v8 W=2.6 L=0.15 ; BS NOR series pull-up
M78 NB1 RST VDD VDD pfet_01v8 W=2.6 L=0.15 ; BS NOR series pull-up
* --- F1 latch (NOR type): F1S = NOR(P2', DONE', Q') = P2 and DONE and Q; reset by AZDi
M79 F1S P2N VSS VSS nfet_01v8 W=0.42 L=0.15 ; F1 set NOR3 pull-down
M80 F1S DNN VSS VSS nfet_01v8 W=0.42 L=0.15 ; F1 set NOR3 pull-down
M81 F1S QN VSS VSS nfet_01v8 W=0.42 L=0.15 ; F1 set NOR3 pull-down
M82 F1S P2N NS1 VDD pfet_01v8 W=0.84 L=0.15 ; F1 set NOR3 series pull-up
M83 NS1 DNN NS2 VDD pfet_01v8 W=0.84 L=0.15 ; F1 set NOR3 series pull-up
M84 NS2 QN VDD VDD pfet_01v8 W=0.84 L=0.15 ; F1 set NOR3 series pull-up
M85 L1B F1S VSS VSS nfet_01v8 W=0.42 L=0.15 ; L1B = NOR(F1S, L1): F1' state, falls first on set
M86 L1B L1 VSS VSS nfet_01v8 W=0.42 L=0.15 ; latch NOR
M87 L1B F1S NL1 VDD pfet_01v8 W=0.84 L=0.15 ; latch NOR series pull-up
M88 NL1 L1 VDD VDD pfet_01v8 W=0.84 L=0.15 ; latch NOR series pull-up
M89 L1 AZDI VSS VSS nfet_01v8 W=0.42 L=0.15 ; L1 = NOR(AZDi, L1B): F1 state, falls first on reset
M90 L1 L1B VSS VSS nfet_01v8 W=0.42 L=0.15 ; latch NOR
M91 L1 AZDI NL2 VDD pfet_01v8 W=0.42 L=2 ; slow L1 rise: F1B falls, SPFPB closes ~1 ns after F1 rises, SPRPB opens
M92 NL2 L1B VDD VDD pfet_01v8 W=0.42 L=2 ; slow series pull-up (break before make on set)
M93 F1 L1B VSS VSS nfet_01v8 W=0.65 L=0.15 ; F1 driver (from the node that moves first on set)
M94 F1 L1B VDD VDD pfet_01v8 W=1.3 L=0.15 ; F1 driver
M95 F1B L1 VSS VSS nfet_01v8 W=0.65 L=0.15 ; F1B driver (from the node that moves first on reset)
M96 F1B L1 VDD VDD pfet_01v8 W=1.3 L=0.15 ; F1B driver
M97 SPRPB INI NP1 VSS nfet_01v8 W=1.3 L=0.15 ; SPRPB = NAND(IN, F1'): series pull-down, 2x
M98 NP1 L1B VSS VSS nfet_01v8 W=1.3 L=0.15 ; SPRPB NAND: rises first on F1 set (VRP opens)
M99 SPRPB INI VDD VDD pfet_01v8 W=1.3 L=0.15 ; SPRPB NAND pull-up
M100 SPRPB L1B VDD VDD pfet_01v8 W=1.3 L=0.15 ; SPRPB NAND pull-up
M101 SPFPB INI NP2 VSS nfet_01v8 W=1.3 L=0.15 ; SPFPB = NAND(IN, F1): series pull-down
M102 NP2 L1 VSS VSS nfet_01v8 W=1.3 L=0.15 ; SPFPB NAND: falls after L1 rises (VFP closes)
M103 SPFPB INI VDD VDD pfet_01v8 W=1.3 L=0.15 ; SPFPB NAND pull-up
M104 SPFPB L1 VDD VDD pfet_01v8 W=1.3 L=0.15 ; SPFPB NAND pull-up
* --- F0 latch (NAND type): F0SB = NAND(P2, DONE, QB); reset by AZDB internal
M105 F0SB P2 NT1 VSS nfet_01v8 W=0.84 L=0.15 ; F0 set NAND3 series pull-down
M106 NT1 DONE NT2 VSS nfet_01v8 W=0.84 L=0.15 ; F0 set NAND3 series pull-down
M107 NT2 QB VSS VSS nfet_01v8 W=0.84 L=0.15 ; F0 set NAND3 series pull-down
M108 F0SB P2 VDD VDD pfet_01v8 W=0.42 L=0.15 ; F0 set NAND3 pull-up
M109 F0SB DONE VDD VDD pfet_01v8 W=0.42 L=0.15 ; F0 set NAND3 pull-up
M110 F0SB QB VDD VDD pfet_01v8 W=0.42 L=0.15 ; F0 set NAND3 pull-up
M111 L0 F0SB NM1 VSS nfet_01v8 W=0.64 L=0.15 ; L0 = NAND(F0SB, L0B): F0 state, rises first on set
M112 NM1 L0B VSS VSS nfet_01v8 W=0.64 L=0.15 ; latch NAND series pull-down
M113 L0 F0SB VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND pull-up
M114 L0 L0B VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND pull-up
M115 L0B AZDBI NM2 VSS nfet_01v8 W=0.42 L=2 ; L0B = NAND(AZDB, L0): F0' state, rises first on reset; slow fall
M116 NM2 L0 VSS VSS nfet_01v8 W=0.42 L=2 ; slow series pull-down: F0, SNFN rise ~1 ns after F0B, SNRN fall
M117 L0B AZDBI VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND pull-up
M118 L0B L0 VDD VDD pfet_01v8 W=0.42 L=0.15 ; latch NAND pull-up
M119 F0B L0 VSS VSS nfet_01v8 W=0.65 L=0.15 ; F0B driver (from the node that moves first on set)
M120 F0B L0 VDD VDD pfet_01v8 W=1.3 L=0.15 ; F0B driver
M121 F0 L0B VSS VSS nfet_01v8 W=0.65 L=0.15 ; F0 driver (from the node that moves first on reset)
M122 F0 L0B VDD VDD pfet_01v8 W=1.3 L=0.15 ; F0 driver
M123 SNRN INBI VSS VSS nfet_01v8 W=0.65 L=0.15 ; SNRN = NOR(IN', L0) = IN and F0': falls first on F0 set
M124 SNRN L0 VSS VSS nfet_01v8 W=0.65 L=0.15 ; SNRN NOR pull-down
M125 SNRN INBI NN1 VDD pfet_01v8 W=2.6 L=0.15 ; SNRN NOR series pull-up
M126 NN1 L0 VDD VDD pfet_01v8 W=2.6 L=0.15 ; SNRN NOR series pull-up
M127 SNFN INBI VSS VSS nfet_01v8 W=0.65 L=0.15 ; SNFN = NOR(IN', L0B) = IN and F0: rises after L0B falls
M128 SNFN L0B VSS VSS nfet_01v8 W=0.65 L=0.15 ; SNFN NOR pull-down
M129 SNFN INBI NN2 VDD pfet_01v8 W=2.6 L=0.15 ; SNFN NOR series pull-up
M130 NN2 L0B VDD VDD pfet_01v8 W=2.6 L=0.15 ; SNFN NOR series pull-up
.ends
