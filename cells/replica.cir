* replica: fixed capacitance on the summing node XN equal to XP's nominal (architecture section 2, R4)
* XP carries 2 x 347 fF of sensor (middle of the 320-375 fF rest range) + 0.5 pF pad estimate +
* 2 x 70 fF gain arrays = 1334 fF; plates at fixed levels (bottom on VSS).
* Kit MIM, nominal model 2 fF/um2 x (W + 0.15 um)^2. Separate instances (own mismatch draws).
* The arrays' share is 14 of the gain arrays' 10 fF units, so that it follows their edge spread;
* the off-chip share (sensor and pad, 1194 fF) is 12 units of 99.5 fF.
* Top plates (c0) on XN, as the arrays' top plates on XP.
* Measured (1 MHz AC run of the netlisted cell): 1334.4 fF at tt, 1537.5 ss_cold, 1148.8 ff_hot.
.subckt replica XN VSS
CA01 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 1 of 14 (9.99 fF)
CA02 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 2 of 14
CA03 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 3 of 14
CA04 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 4 of 14
CA05 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 5 of 14
CA06 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 6 of 14
CA07 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 7 of 14
CA08 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 8 of 14
CA09 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 9 of 14
CA10 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 10 of 14
CA11 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 11 of 14
CA12 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 12 of 14
CA13 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 13 of 14
CA14 XN VSS cap_mim_m3_1 W=2.085 L=2.085 ; array share: unit 14 of 14
CS01 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 1 of 12 (99.5 fF)
CS02 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 2 of 12
CS03 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 3 of 12
CS04 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 4 of 12
CS05 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 5 of 12
CS06 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 6 of 12
CS07 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 7 of 12
CS08 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 8 of 12
CS09 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 9 of 12
CS10 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 10 of 12
CS11 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 11 of 12
CS12 XN VSS cap_mim_m3_1 W=6.905 L=6.905 ; sensor and pad share: unit 12 of 12
.ends
