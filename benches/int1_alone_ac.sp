* int1_alone_ac: the int1_ac deck for the drawn first integrator alone (signoff/int1.toml): the loop break,
* phases, probes and measurements of benches/int1_ac_loop.inc (shared with benches/int1_ac.sp), with OTA1 seeing the load that int2's input network presents
* when OTA2 holds its virtual ground: Cd2 (2 x 50 fF kit MIM a side, cross-coupled from O1N to SN2 and O1P to SP2) and
* Cs2 (50 fF a side) on its S1/S1E/S2 switches, with int2's summing nodes SP2/SN2 held at VCM. OTA2 itself (ota_fc,
* cmfb_sc) is not drawn, so it stays out of this configuration; the int1_ac row of signoff/nyacap.toml runs the same
* loop break with int2 on transistors and the same extracted int1. Switch and capacitor sizes as in spice/int2.sp.
* Loads as in the modulator: C_X = 1.33 pF from XP and from XN; rshunt 1e12 as in int1_ac.
* Prints per switch state (AZ with both autozero switches closed, AZ_small: AZ's last step with the small switch alone,
* P1, P2): pm_deg, ugf_mhz; and a0_db = OTA1's DC gain (AZ loop gain at 10 Hz, feedback factor 1). int1_pm takes the
* worst pm_deg of the four.
.include int1_ac_loop.inc
* int2's input network as the load, its summing nodes held at VCM (OTA2's virtual ground)
VSP2 SP2 0 0.9
VSN2 SN2 0 0.9
XCD1 SN2 O1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD2 SN2 O1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD3 SP2 O1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCD4 SP2 O1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCSP BP AP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCSN BN AN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMS1NP AP S1 O1P 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1PP AP S1B O1P VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1NN AN S1 O1N 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1PN AN S1B O1N VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1EP BP S1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS1EN BN S1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2AP AP S2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2AN AN S2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2BP BP S2B SN2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMS2BN BN S2B SP2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.end
