* int1_ac: loop gain of OTA1 in AZ (both autozero switches closed, and its last step with the small switch alone), P1 and
* P2, switches frozen at the state's DC gate levels.
* Loop broken at OTA1's input gates (ports GP/GN of the leaf cell int1, between the summing nodes XP/XN and the gates) by a
* Tian/Middlebrook double injection: a differential series voltage (Vpp, Vpn) and a differential shunt current
* (Ipp, Ipn), T = (Tv Ti - 1)/(Tv + Ti + 2). The probe carries no DC, so the operating point is the circuit's own.
* DC-setting elements (bench only, open at the frequencies measured): 1 GH from O1N to XP and O1P to XN (floating summing
* nodes in P1/P2), and 1 GH into each CMC from CMC = VBC + (output common mode - VCM), the SC CMFB's own DC law (it is capacitive).
* Loads as in the modulator: C_X = 1.33 pF from XP and from XN (sensor + pad + gain arrays, and the replica),
* rshunt 1e12 (bench option): a DC path for the nodes that only capacitors and off switches touch (Cf1's output
* plates in AZ, Cs2's plates), 1e12 ohm x 1.33 pF = 1.3 s, far below the band measured.
* int2 as the next stage (Cd2 permanent, Cs2 on O1 in P1), quantizer 20 fF on O2P/O2N.
* Prints per switch state (AZ with both autozero switches closed, AZ_small: AZ's last step with the small switch alone,
* P1, P2): pm_deg, ugf_mhz; and a0_db = OTA1's DC gain (AZ loop gain at 10 Hz, feedback factor 1). int1_pm takes the
* worst pm_deg of the four.
.include ../spice/int2.sp
.include int1_ac_loop.inc
* second integrator as the load
XI2 VDD 0 O1P O1N SP2 SN2 SP2 SN2 O2P O2N VCM VBN CMC2 CMC2 VBC2 S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2_core
CQP O2P 0 20f
CQN O2N 0 20f
* DC-setting elements of int2 (bench)
LD2P O2N SP2 1e9
LD2N O2P SN2 1e9
BH2 H2 0 V = v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM)
LH2 H2 CMC2 1e9
.end
