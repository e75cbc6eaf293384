v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1: first integrator of Nyacap, one leaf cell (drawn and extracted as one layout). OTA1 (ota_fc) with its SC CMFB (cmfb_sc),
Cf1 = 400 fF a side (cf_array), autozero switches with their dummies, Cf1 connect switches, bleed capacitors of the summing nodes.
  AZ (AZA): O1N -> XP, O1P -> XN; Cf1 floats at its output plates FP/FN and holds x1; XP/XN take OTA1's offset.
  P1..P2 (INE): FP -> O1N, FN -> O1P: a charge Q into XP raises x1 = V(O1P)-V(O1N) by Q/Cf1.
  Reset (AZA and INE high): Cf1 shorted; RS holds the CMFB's CMC node at VBC.
OTA1's input gates (GP, GN) and its CMC node (CMCO from the CMFB, CMCI to the OTA's sinks) are ports, not joined here: the level
above joins GP to XP, GN to XN and CMCO to CMCI, so that the benches can break OTA1's differential and common-mode loops.
VBC: the CMFB's reference (OTA1's VBC diode), out for the benches. No wire-load estimates: the extracted layout stands for them.
Transistors are kit devices with junction areas (ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for one finger).} -1600 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -1600 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1600 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1600 -620 0 0 {name=p3 lab=XP}
C {iopin.sym} -1600 -580 0 0 {name=p4 lab=XN}
C {iopin.sym} -1600 -540 0 0 {name=p5 lab=GP}
C {iopin.sym} -1600 -500 0 0 {name=p6 lab=GN}
C {iopin.sym} -1600 -460 0 0 {name=p7 lab=O1P}
C {iopin.sym} -1600 -420 0 0 {name=p8 lab=O1N}
C {iopin.sym} -1600 -380 0 0 {name=p9 lab=VCM}
C {iopin.sym} -1600 -340 0 0 {name=p10 lab=VBN}
C {iopin.sym} -1600 -300 0 0 {name=p11 lab=CMCO}
C {iopin.sym} -1600 -260 0 0 {name=p12 lab=CMCI}
C {iopin.sym} -1600 -220 0 0 {name=p13 lab=VBC}
C {iopin.sym} -1600 -180 0 0 {name=p14 lab=AZA}
C {iopin.sym} -1600 -140 0 0 {name=p15 lab=AZAB}
C {iopin.sym} -1600 -100 0 0 {name=p16 lab=INE}
C {iopin.sym} -1600 -60 0 0 {name=p17 lab=INEB}
C {iopin.sym} -1600 -20 0 0 {name=p18 lab=AZD}
C {iopin.sym} -1600 20 0 0 {name=p19 lab=AZDB}
C {iopin.sym} -1600 60 0 0 {name=p20 lab=IN}
C {iopin.sym} -1600 100 0 0 {name=p21 lab=INB}
C {iopin.sym} -1600 140 0 0 {name=p22 lab=RS}
T {Bleed capacitors: 40 fF kit MIM (W=L=4.47, ~3 % of C_X), bottom plate to VSS.
They pull the summing nodes' common mode towards VCM
(Cf1's common-mode charge has no other way back);
differential error Cr x Vos. Top plate BLP/BLN switched
to VCM in AZD (gate AZDB), to the summing node in IN (gate INB)
by small LVT PMOS W=1 L=0.35: an LVT NMOS at 0.9 V is below
threshold at ss_cold and made a 60 ns tail.} -1260 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -430 0 0 {name=MBRP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1060 -430 0 0 {name=MBIP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -370 0 0 {name=CBP model=cap_mim_m3_1 W=4.47 L=4.47 MF=1 spiceprefix=X}
N -1180 -460 -1180 -480 {lab=VCM}
N -1040 -460 -1040 -480 {lab=XP}
N -1180 -400 -1120 -400 {lab=BLP}
N -1120 -400 -1040 -400 {lab=BLP}
C {lab_pin.sym} -1180 -480 0 0 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -1040 -480 0 1 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} -1180 -400 0 0 {name=l3 sig_type=std_logic lab=BLP}
C {lab_pin.sym} -1220 -430 0 0 {name=l4 sig_type=std_logic lab=AZDB}
C {lab_pin.sym} -1080 -430 0 0 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} -1180 -430 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1040 -430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1120 -340 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {CBP 40 fF; MBRP to VCM in AZD, MBIP to XP in IN} -1240 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -180 0 0 {name=MBRN W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1060 -180 0 0 {name=MBIN W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -120 0 0 {name=CBN model=cap_mim_m3_1 W=4.47 L=4.47 MF=1 spiceprefix=X}
N -1180 -210 -1180 -230 {lab=VCM}
N -1040 -210 -1040 -230 {lab=XN}
N -1180 -150 -1120 -150 {lab=BLN}
N -1120 -150 -1040 -150 {lab=BLN}
C {lab_pin.sym} -1180 -230 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -1040 -230 0 1 {name=l10 sig_type=std_logic lab=XN}
C {lab_pin.sym} -1180 -150 0 0 {name=l11 sig_type=std_logic lab=BLN}
C {lab_pin.sym} -1220 -180 0 0 {name=l12 sig_type=std_logic lab=AZDB}
C {lab_pin.sym} -1080 -180 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} -1180 -180 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1040 -180 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1120 -90 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {CBN 40 fF; MBRN to VCM in AZD, MBIN to XN in IN} -1240 -70 0 0 0.15 0.15 {}
T {Autozero switches, inside OTA1's loop in AZ (R7): transmission gates, since at ss_cold (1.62 V, -40 C)
an LVT NMOS alone at 0.9 V is below threshold (~44 kohm at W=4). The autozero opens in two steps.
Wide switch (this pair, gate AZA): LVT NMOS W=8 L=0.15 + LVT PMOS W=12 L=0.35 nf=2. With the small switch below
in parallel it sets the AZ loop's pole (R with C_X in series with the C_L loads): AZ margin at ss_cold 70.1 deg,
extracted, as with the earlier 16/24 wide switch and 4/6 small one. Half its earlier size since the small switch
grew: less stripe coupling from O1N to XP (8.5 fF a side, against 11.1 at 16/24), which took the static
gain term at ff_hot from +1.64 to +1.37 %FS (extracted). Its charge when it opens goes back through the small
switch, so it has no dummies.} -880 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -440 0 0 {name=MAZP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 -440 2 0 {name=MAPP W=12 L=0.35 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -780 -470 -780 -500 {lab=O1N}
N -780 -500 -680 -500 {lab=O1N}
N -680 -500 -680 -470 {lab=O1N}
N -780 -410 -780 -380 {lab=XP}
N -780 -380 -680 -380 {lab=XP}
N -680 -380 -680 -410 {lab=XP}
C {lab_pin.sym} -780 -500 0 0 {name=l17 sig_type=std_logic lab=O1N}
C {lab_pin.sym} -780 -380 0 0 {name=l18 sig_type=std_logic lab=XP}
C {lab_pin.sym} -820 -440 0 0 {name=l19 sig_type=std_logic lab=AZA}
C {lab_pin.sym} -640 -440 0 1 {name=l20 sig_type=std_logic lab=AZAB}
C {lab_pin.sym} -780 -440 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -440 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {AZ, P side: O1N -> XP} -800 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -440 0 0 {name=MAZN W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -440 2 0 {name=MAPN W=12 L=0.35 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -480 -470 -480 -500 {lab=O1P}
N -480 -500 -380 -500 {lab=O1P}
N -380 -500 -380 -470 {lab=O1P}
N -480 -410 -480 -380 {lab=XN}
N -480 -380 -380 -380 {lab=XN}
N -380 -380 -380 -410 {lab=XN}
C {lab_pin.sym} -480 -500 0 0 {name=l23 sig_type=std_logic lab=O1P}
C {lab_pin.sym} -480 -380 0 0 {name=l24 sig_type=std_logic lab=XN}
C {lab_pin.sym} -520 -440 0 0 {name=l25 sig_type=std_logic lab=AZA}
C {lab_pin.sym} -340 -440 0 1 {name=l26 sig_type=std_logic lab=AZAB}
C {lab_pin.sym} -480 -440 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -440 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {AZ, N side: O1P -> XN} -500 -360 0 0 0.15 0.15 {}
T {Second autozero step (small switch, gate AZAL): LVT NMOS W=14 L=0.15 nf=2 + LVT PMOS W=18 L=0.35 nf=2, in parallel
with the wide one. Alone it closes OTA1's loop for the last 6-12 ns of AZ, and the autozero value is taken when it opens.
Its on-resistance with C_X in series with C_L puts a pole near the 32 MHz crossover. At ss_cold an LVT NMOS at 0.9 V
is nearly off, so the PMOS sets that pole: W=6 (~3.9 kohm) gave 47.6 deg, W=18 gives 65.4 deg (extracted, int1_pm).
The NMOS mostly sets the charge it leaves on opening: with PMOS W=18, NMOS W=4 gave a static offset of -1.7 %FS at
ff_hot, W=14 +0.6 %FS (schematic, wide switch then 16/24). AZAL is AZA delayed inside int1 (chain below): 7.9 ns at tt, 6.3 ns at ff_hot,
11.6 ns at ss_cold, always before AZD (11.2 / 8.6 / 16.0 ns after AZA), so the summing nodes float before the
front end's and the CMFB's switches move. No dummies: with half-size ones on the first, smaller switch the static
offset was worse at every corner.} -880 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -180 0 0 {name=MSZP W=14 L=0.15 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207143 nrs=0.0207143 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -210 0 1 {name=l101 sig_type=std_logic lab=O1N}
C {lab_pin.sym} -820 -180 0 0 {name=l102 sig_type=std_logic lab=AZAL}
C {lab_pin.sym} -780 -150 0 1 {name=l103 sig_type=std_logic lab=XP}
C {lab_pin.sym} -780 -180 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -180 0 0 {name=MSPP W=18 L=0.35 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -210 0 1 {name=l105 sig_type=std_logic lab=O1N}
C {lab_pin.sym} -720 -180 0 0 {name=l106 sig_type=std_logic lab=AZALB}
C {lab_pin.sym} -680 -150 0 1 {name=l107 sig_type=std_logic lab=XP}
C {lab_pin.sym} -680 -180 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {small switch, P side: O1N -> XP} -800 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -20 0 0 {name=MSZN W=14 L=0.15 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207143 nrs=0.0207143 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -50 0 1 {name=l117 sig_type=std_logic lab=O1P}
C {lab_pin.sym} -820 -20 0 0 {name=l118 sig_type=std_logic lab=AZAL}
C {lab_pin.sym} -780 10 0 1 {name=l119 sig_type=std_logic lab=XN}
C {lab_pin.sym} -780 -20 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -20 0 0 {name=MSPN W=18 L=0.35 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -50 0 1 {name=l121 sig_type=std_logic lab=O1P}
C {lab_pin.sym} -720 -20 0 0 {name=l122 sig_type=std_logic lab=AZALB}
C {lab_pin.sym} -680 10 0 1 {name=l123 sig_type=std_logic lab=XN}
C {lab_pin.sym} -680 -20 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {small switch, N side: O1P -> XN} -800 50 0 0 0.15 0.15 {}
T {AZAL chain: AZA -> two long-channel inverters (W=0.42 L=3, each loading the next; clkgen's D1 is the same pair
at L=4, so the chain tracks D1 over the corners and ends 2.8 ns before AZD at ff_hot, where D1 is shortest) -> two
restoring inverters (NMOS 0.65 / PMOS 1.3 at L=0.15) giving AZALB and AZAL. At L=2 the lag was 3.6 ns at tt
and the wide switch's step was not yet taken back (static offset +0.9 %FS at tt with dummies).} -880 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 220 0 0 {name=MLP1 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 190 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 220 0 0 {name=l134 sig_type=std_logic lab=AZA}
C {lab_pin.sym} -780 250 0 1 {name=l135 sig_type=std_logic lab=AZL1}
C {lab_pin.sym} -780 220 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 320 0 0 {name=MLN1 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 290 0 1 {name=l137 sig_type=std_logic lab=AZL1}
C {lab_pin.sym} -820 320 0 0 {name=l138 sig_type=std_logic lab=AZA}
C {lab_pin.sym} -780 350 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 320 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -640 220 0 0 {name=MLP2 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 190 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -660 220 0 0 {name=l142 sig_type=std_logic lab=AZL1}
C {lab_pin.sym} -620 250 0 1 {name=l143 sig_type=std_logic lab=AZL2}
C {lab_pin.sym} -620 220 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -640 320 0 0 {name=MLN2 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 290 0 1 {name=l145 sig_type=std_logic lab=AZL2}
C {lab_pin.sym} -660 320 0 0 {name=l146 sig_type=std_logic lab=AZL1}
C {lab_pin.sym} -620 350 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 320 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -480 220 0 0 {name=MLP3 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223077 nrs=0.223077 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 190 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 220 0 0 {name=l150 sig_type=std_logic lab=AZL2}
C {lab_pin.sym} -460 250 0 1 {name=l151 sig_type=std_logic lab=AZALB}
C {lab_pin.sym} -460 220 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -480 320 0 0 {name=MLN3 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446154 nrs=0.446154 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 290 0 1 {name=l153 sig_type=std_logic lab=AZALB}
C {lab_pin.sym} -500 320 0 0 {name=l154 sig_type=std_logic lab=AZL2}
C {lab_pin.sym} -460 350 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 320 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -320 220 0 0 {name=MLP4 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223077 nrs=0.223077 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 190 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 220 0 0 {name=l158 sig_type=std_logic lab=AZALB}
C {lab_pin.sym} -300 250 0 1 {name=l159 sig_type=std_logic lab=AZAL}
C {lab_pin.sym} -300 220 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -320 320 0 0 {name=MLN4 W=0.65 L=0.15 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446154 nrs=0.446154 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 290 0 1 {name=l161 sig_type=std_logic lab=AZAL}
C {lab_pin.sym} -340 320 0 0 {name=l162 sig_type=std_logic lab=AZALB}
C {lab_pin.sym} -300 350 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 320 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {Cf1: 4 x 100 fF kit MIM units a side,
2 x 4 common centroid (cf_array).
Top plates on the summing nodes XP, XN;
bottom plates FP, FN to the Cf1 switches.} -120 -560 0 0 0.15 0.15 {}
C {cf_array.sym} 0 -400 0 0 {name=XCF}
N -80 -420 -160 -420 {lab=XP}
N -80 -380 -160 -380 {lab=XN}
N 80 -420 160 -420 {lab=FP}
N 80 -380 160 -380 {lab=FN}
N 0 -320 0 -280 {lab=VSS}
C {lab_pin.sym} -160 -420 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} -160 -380 0 0 {name=l40 sig_type=std_logic lab=XN}
C {lab_pin.sym} 160 -420 0 1 {name=l41 sig_type=std_logic lab=FP}
C {lab_pin.sym} 160 -380 0 1 {name=l42 sig_type=std_logic lab=FN}
C {lab_pin.sym} 0 -280 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {Cf1 connect switches: transmission gates (O1 swings 0.75-1.05 V in use, up to +-0.25 V at overload).
LVT NMOS W=2 L=0.15 with LVT PMOS W=4 L=0.35 (its minimum L): in series with Cf1 (pole well above 100 MHz).} 280 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -440 0 0 {name=MINP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -440 2 0 {name=MIPP W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -470 320 -500 {lab=FP}
N 320 -500 420 -500 {lab=FP}
N 420 -500 420 -470 {lab=FP}
N 320 -410 320 -380 {lab=O1N}
N 320 -380 420 -380 {lab=O1N}
N 420 -380 420 -410 {lab=O1N}
C {lab_pin.sym} 320 -500 0 0 {name=l44 sig_type=std_logic lab=FP}
C {lab_pin.sym} 320 -380 0 0 {name=l45 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 280 -440 0 0 {name=l46 sig_type=std_logic lab=INE}
C {lab_pin.sym} 460 -440 0 1 {name=l47 sig_type=std_logic lab=INEB}
C {lab_pin.sym} 320 -440 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -440 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {P1..P2, P side: FP -> O1N} 300 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -440 0 0 {name=MINN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 790 -440 2 0 {name=MIPN W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 670 -470 670 -500 {lab=FN}
N 670 -500 770 -500 {lab=FN}
N 770 -500 770 -470 {lab=FN}
N 670 -410 670 -380 {lab=O1P}
N 670 -380 770 -380 {lab=O1P}
N 770 -380 770 -410 {lab=O1P}
C {lab_pin.sym} 670 -500 0 0 {name=l50 sig_type=std_logic lab=FN}
C {lab_pin.sym} 670 -380 0 0 {name=l51 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 630 -440 0 0 {name=l52 sig_type=std_logic lab=INE}
C {lab_pin.sym} 810 -440 0 1 {name=l53 sig_type=std_logic lab=INEB}
C {lab_pin.sym} 670 -440 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -440 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {P1..P2, N side: FN -> O1P} 650 -360 0 0 0.15 0.15 {}
T {OTA1: folded cascode (ota_fc). Its gates GP, GN are ports (joined to XP, XN one level up).} 200 -150 0 0 0.15 0.15 {}
C {ota_fc.sym} 400 0 0 0 {name=XOTA}
N 300 -20 200 -20 {lab=GP}
N 300 20 200 20 {lab=GN}
N 360 -80 360 -120 {lab=VDD}
N 440 -80 440 -120 {lab=VBC}
N 360 80 360 120 {lab=VSS}
N 400 80 400 160 {lab=CMCI}
N 440 80 440 120 {lab=VBN}
N 500 -20 620 -20 {lab=O1P}
N 620 -20 760 -20 {lab=O1P}
N 500 20 620 20 {lab=O1N}
N 620 20 760 20 {lab=O1N}
C {lab_pin.sym} 200 -20 0 0 {name=l56 sig_type=std_logic lab=GP}
C {lab_pin.sym} 200 20 0 0 {name=l57 sig_type=std_logic lab=GN}
C {lab_pin.sym} 360 -120 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -120 0 1 {name=l59 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 360 120 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l61 sig_type=std_logic lab=CMCI}
C {lab_pin.sym} 440 120 0 1 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -20 0 1 {name=l63 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 620 20 0 1 {name=l64 sig_type=std_logic lab=O1N}
T {CMFB of OTA1 (cmfb_sc): senses O1P/O1N, drives CMCO;
Cs precharged in AZD, shared in IN; RS holds CMC at VBC in reset.} 760 -150 0 0 0.15 0.15 {}
C {cmfb_sc.sym} 900 40 0 0 {name=XCM}
N 820 -80 820 -120 {lab=VDD}
N 820 160 820 200 {lab=VSS}
N 760 60 700 60 {lab=VCM}
N 760 100 700 100 {lab=VBC}
N 1040 -20 1120 -20 {lab=CMCO}
N 1040 100 1120 100 {lab=RS}
N 860 160 860 240 {lab=AZD}
N 900 160 900 280 {lab=AZDB}
N 940 160 940 240 {lab=IN}
N 980 160 980 280 {lab=INB}
C {lab_pin.sym} 820 -120 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 60 0 0 {name=l67 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 700 100 0 0 {name=l68 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1120 -20 0 1 {name=l69 sig_type=std_logic lab=CMCO}
C {lab_pin.sym} 1120 100 0 1 {name=l70 sig_type=std_logic lab=RS}
C {lab_pin.sym} 860 240 0 0 {name=l71 sig_type=std_logic lab=AZD}
C {lab_pin.sym} 900 280 0 0 {name=l72 sig_type=std_logic lab=AZDB}
C {lab_pin.sym} 940 240 0 1 {name=l73 sig_type=std_logic lab=IN}
C {lab_pin.sym} 980 280 0 1 {name=l74 sig_type=std_logic lab=INB}
T {OTA1 load capacitors: kit MIM W=L=25 um (~1.25 pF), one per output, matched, drawn beside the outputs.
They lower OTA1's noise in both samples (AZ: C_X + C_L, P2: C_L + C_ser) and are paid for by the settling slack.} 1240 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -440 0 0 {name=CLP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -470 0 0 {name=l75 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 1300 -410 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {CLP: O1P to VSS} 1260 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -440 0 0 {name=CLN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -470 0 0 {name=l77 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1500 -410 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {CLN: O1N to VSS} 1460 -380 0 0 0.15 0.15 {}
