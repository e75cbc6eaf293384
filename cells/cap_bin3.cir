* cap_bin3: binary gain array, 10/20/40 fF on GAIN[2:0] (architecture section 2)
* One square kit MIM unit per LSB, W = L = 2.085 um: 2 fF/um2 x (W + 0.15 um)^2 = 9.99 fF at the
* nominal model. Measured (1 MHz AC run of the netlisted cell): 9.990 fF per unit at tt, 12.11 fF at
* ss_cold (cap high), 8.15 fF at ff_hot (cap low); bits 10.0 / 20.0 / 40.0 fF at tt.
* Separate instances so that each unit draws its own mismatch; top plates (c0) on TOP = the summing
* node XP, bottom plates (c1, M3) on the driven B pins. Every bit stays on TOP whatever the code.
.subckt cap_bin3 TOP B0 B1 B2
C0A TOP B0 cap_mim_m3_1 W=2.085 L=2.085 ; bit 0: 1 unit, 10 fF
C1A TOP B1 cap_mim_m3_1 W=2.085 L=2.085 ; bit 1: unit 1 of 2
C1B TOP B1 cap_mim_m3_1 W=2.085 L=2.085 ; bit 1: unit 2 of 2
C2A TOP B2 cap_mim_m3_1 W=2.085 L=2.085 ; bit 2: unit 1 of 4
C2B TOP B2 cap_mim_m3_1 W=2.085 L=2.085 ; bit 2: unit 2 of 4
C2C TOP B2 cap_mim_m3_1 W=2.085 L=2.085 ; bit 2: unit 3 of 4
C2D TOP B2 cap_mim_m3_1 W=2.085 L=2.085 ; bit 2: unit 4 of 4
.ends
