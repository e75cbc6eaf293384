* cmfb_sc: switched-capacitor common-mode feedback of one OTA. Cc (OUTP, OUTN to CMC) senses the output common mode
* at all times; Cs is charged to VCM - VBC in PA (= AZD) and put in parallel with Cc in PI (= IN), so that the
* output common mode settles at VCM when CMC = VBC. Cs = Cc: a third of the error is removed per sample.
* CMC drives the NMOS sinks of ota_fc (~100 fF gate load): a rise of the output common mode raises CMC and the sinks' current.
.subckt cmfb_sc VDD VSS OUTP OUTN CMC VCM VBC PA PAB PI PIB RS
C1 OUTP CMC cap_mim_m3_1 W=5 L=5 ; Cc+ 50 fF unit, top plate on the output
C2 OUTN CMC cap_mim_m3_1 W=5 L=5 ; Cc- 50 fF unit
C3 TP BP cap_mim_m3_1 W=5 L=5 ; Cs+ 50 fF unit
C4 TN BN cap_mim_m3_1 W=5 L=5 ; Cs- 50 fF unit
M1 OUTP PI TP VSS nfet_01v8_lvt W=0.5 L=0.15 ; PI: Cs+ to OUTP, NMOS half of a TG (output swings 0.65-1.15 V)
M2 OUTP PIB TP VDD pfet_01v8_lvt W=1 L=0.35 ; PI: PMOS half of the TG (LVT: min L 0.35)
M3 OUTN PI TN VSS nfet_01v8_lvt W=0.5 L=0.15 ; PI: Cs- to OUTN, NMOS half of a TG
M4 OUTN PIB TN VDD pfet_01v8_lvt W=1 L=0.35 ; PI: PMOS half of the TG
M5 BP PI CMC VSS nfet_01v8_lvt W=0.5 L=0.15 ; PI: Cs+ bottom to CMC (0.72-0.77 V: LVT NMOS alone is on, Vov ~0.1 V at ss_cold)
M6 BN PI CMC VSS nfet_01v8_lvt W=0.5 L=0.15 ; PI: Cs- bottom to CMC
M7 TP PAB VCM VDD pfet_01v8_lvt W=1 L=0.35 ; PA: Cs+ top to VCM (0.9 V: LVT PMOS, an LVT NMOS is below threshold at ss_cold)
M8 TN PAB VCM VDD pfet_01v8_lvt W=1 L=0.35 ; PA: Cs- top to VCM
M9 BP PA VBC VSS nfet_01v8_lvt W=0.5 L=0.15 ; PA: Cs+ bottom to VBC
M10 BN PA VBC VSS nfet_01v8_lvt W=0.5 L=0.15 ; PA: Cs- bottom to VBC
M11 CMC RS VBC VSS nfet_01v8_lvt W=0.42 L=0.15 ; RS: CMC held at VBC in reset, when PI never comes: gives CMC its DC level (operating point) and starts the loop near its settled state; minimum size, Vgs >= 0.9 V
.ends
