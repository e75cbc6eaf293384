* nyacap_bias: the chip's bias diode. IBIAS (10 uA from the bench) flows into a diode-connected NMOS;
* its gate VBN is the reference of every current in both OTAs (mirrors of W/L = 12/1 per 10 uA).
.subckt nyacap_bias VDD VSS IBIAS VBN
* W=12 L=1 nf=2: Vov ~0.07 V at 10 uA (mirrors keep ~0.1 V Vdsat at ss_cold), long L for mirror accuracy. VDD is unused (kept for the port list).
XMB IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
* Gate-to-drain strap of the diode: a short metal1 line (kit resistor, ~0.1 ohm), IBIAS and VBN are one net.
RSTRAP IBIAS VBN sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
* Decoupling of VBN against clock feedthrough into the long bias line: kit MIM 200 fF.
XCB VBN VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
