* cf_array: Cf1 of the first integrator, 400 fF a side as four 100 fF kit MIM units per side (separate instances,
* one mismatch draw each). Placement (common centroid, 2 x 4): row 1 A1 B1 B2 A2, row 2 B3 A3 A4 B4, with A = XP-FP, B = XN-FN.
* Top plates (c0) on the summing nodes XP, XN; bottom plates (met3, the one with substrate parasitics) on FP, FN,
* which the OTA outputs drive in P1 and P2.
.subckt cf_array XP FP XN FN VSS
C1 XP FP cap_mim_m3_1 W=7.07 L=7.07 ; A1 100 fF
C2 XN FN cap_mim_m3_1 W=7.07 L=7.07 ; B1 100 fF
C3 XN FN cap_mim_m3_1 W=7.07 L=7.07 ; B2 100 fF
C4 XP FP cap_mim_m3_1 W=7.07 L=7.07 ; A2 100 fF
C5 XN FN cap_mim_m3_1 W=7.07 L=7.07 ; B3 100 fF
C6 XP FP cap_mim_m3_1 W=7.07 L=7.07 ; A3 100 fF
C7 XP FP cap_mim_m3_1 W=7.07 L=7.07 ; A4 100 fF
C8 XN FN cap_mim_m3_1 W=7.07 L=7.07 ; B4 100 fF
Cw1 FP VSS wire 8f ; bottom-plate parasitic of four units (~2 %) and routing
Cw2 FN VSS wire 8f ; bottom-plate parasitic of four units (~2 %) and routing
Cw3 XP VSS wire 2f ; summing-node routing inside the array
Cw4 XN VSS wire 2f ; summing-node routing inside the array
.ends
