* frontend: electrode switches, gain arrays and replica of the Nyacap front end (architecture section 2)
*
* Electrodes (each always driven by exactly one reference switch, R3; the phase gates come from clkgen
* with break-before-make gaps of a few ns):
*   SP: NMOS to VRN while AZD (AZ), PMOS to VRP while SPRPB low (P1, D, P2 v=0),
*       PMOS to VFP while SPFPB low (P2 v=1).
*   SN: PMOS to VRP while AZDB low (AZ), NMOS to VRN while SNRN (P1, D, P2 v=1),
*       NMOS to VFN while SNFN (P2 v=0).
* Switch types from the 0.9 V common mode: VRP 1.6 / VFP 1.508 V near the top rail -> PMOS
* (Vsg >= 1.5 V with the gate at 0 V), VRN 0.2 / VFN 0.292 V near the bottom -> NMOS (Vgs >= 1.33 V at
* VDD = 1.62 V). No transmission gate, no level shifter.
* Electrode load: 0.5 pF pad + ~0.35 pF sensor + ~10 fF routing. The sizes below (PMOS 2/0.15 or 4/0.3, NMOS
* 1/0.15) give ~1-2 kohm at ss_cold, tau ~2 ns: 0.1 % of a 1.4 V step in ~20 ns, far below 0.1 %
* within 100 ns (frontend_check), with margin for the summing node's own settling.
* Off-state leakage of the PMOS to VRP: off, its gate is at VDD, only VDD - VRP = 20 mV above its source
* at 1.62 V (Vgs ~ 0). At ff, 1.62 V, 125 C a 2/0.15 PMOS so biased leaks 87 nA into an electrode at VFN
* (Vds 1.3 V), which the on VFN NMOS (1.6 kohm there) turns into a 136 uV offset of SN, 0.15 % of the
* 92 mV feedback step (frontend_check at ff_hot_lv). At L = 0.3 the same PMOS leaks 4.6 pA (short-channel
* roll-off and DIBL gone); W doubled keeps its on-resistance (1.96-2.21 kohm with 10 mV across, 2/0.15's
* 2.08-2.71 kohm, tt to ff_hot_lv).
* So every PMOS to VRP (electrodes and gain arrays) has L = 0.3. The PMOS to VFP are off by
* VDD - VFP >= 112 mV and keep L = 0.15.
* A switch that opens leaves its channel charge on an electrode that the next switch then drives to its
* reference, so switch charge does not reach the sampled charge; size costs only gate load for clkgen.
*
* Gain arrays on XP (cap_bin3 each, 10/20/40 fF); every bit stays on XP whatever the code, the code
* only chooses which bottom plates are driven:
*   CgP bit i: at VFP while F1 and GAINi, else at VRP.   CgN bit i: at VFN while F0 and GAINi, else VRN.
* Static gating without logic gates: VRP path = two parallel PMOS gated by F1 and by GAINi (on when
* F1 = 0 or the bit is unselected), VFP path = two series PMOS gated by F1B and GAINiB (on when F1 = 1
* and the bit is selected); CgN the same with NMOS, F0B / GAINiB in parallel to VRN and F0 / GAINi in
* series to VFN. Exactly one path conducts for a static code; at an F1 (F0) edge the break-before-make
* comes from clkgen: F1 and F1B must never be low together (F0 and F0B never high together).
* GAIN0..2 are static 1.8 V logic; their complements come from three inverters here.
* Array loads are <= 40 fF + routing: minimum-size switches (tau ~ 0.2 ns).
*
* Replica (~1.33 pF) on XN, plates fixed at VSS.
*
* Reset clamps (R19): while RUN is low (RSB low) XP and XN are held at VCM, and OTA1's outputs with them through
* int1's autozero switches (on in reset), so the mass starts from the electrostatic equilibrium at VCM. clkgen
* also holds IN high in reset, so that int1's SC CMFB (Cs joined to the outputs and to VCM at once) and its bleed
* switches pull the same way. Without both, the reset level was set by OTA1's common-mode imbalance against its
* floating output (CMC held at VBC): 0.69 V at ss_cold to 1.28 V at ff_hot (extracted int1; 1.47 V on the
* schematic), 0.57-1.18 V over the mismatch samples. OTA1's imbalance current in reset is up to 2.8 uA a side
* (ss_cold, mismatch, measured with the outputs forced to VCM); it flows through the clamp and the autozero switch.
* LVT PMOS alone (gate RSB, Vsg 0.9 V at every supply; 3.3 kohm at ss_cold, 1.6-2.0 kohm elsewhere): an LVT NMOS
* is weak at 0.9 V at ss_cold, and its drain junction leaks into the substrate at 125 C (24 pA for 2/0.15).
* W=8 as two fingers with the drain (XP, XN) in the middle: 2.1 pA into SM at ff_hot (1.98 V, 125 C; 1.1 pA
* of it ngspice's gmin), against the 40 pA allowed. Off in the run (gate 0.72 V or more above its source,
* Vds ~ 0: the summing node sits at VCM plus OTA1's offset). It opens while AZ is still on (RUN rises a slot
* before AZ_N): its charge lands on a node that OTA1 is holding, alike on XP and XN.
* Devices: 6 electrode switches, 24 array switches, 6 inverter devices, 2 reset clamps = 38 MOSFETs.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for one finger (0.29 um diffusion extension).

.subckt frontend VDD VSS XP XN SP SN VRP VRN VFP VFN GAIN0 GAIN1 GAIN2 AZD AZDB SPRPB SPFPB SNRN SNFN
+ F1 F1B F0 F0B VCM RSB

* --- SP electrode switches (drain on the electrode)
XMSPRN SP AZD VRN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; AZ return to VRN (1.3 V step in slot 0): ~1.3 kohm at ss_cold
XMSPRP SP SPRPB VRP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1 ; P1 step 1.4 V to VRP, Vsg 1.6 V; L=0.3 against off-state leakage (below)
XMSPFP SP SPFPB VFP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1 ; P2 feedback step 92 mV to VFP, Vsg 1.5 V
* --- SN electrode switches
XMSNRP SN AZDB VRP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1 ; AZ return to VRP; L=0.3 as XMSPRP
XMSNRN SN SNRN VRN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; P1 step 1.4 V to VRN
XMSNFN SN SNFN VFN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; P2 feedback step 92 mV to VFN

* --- gain-code complements (static)
XMI0P G0B GAIN0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1 ; GAIN0B inverter, static: minimum
XMI0N G0B GAIN0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; GAIN0B inverter
XMI1P G1B GAIN1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1 ; GAIN1B inverter
XMI1N G1B GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; GAIN1B inverter
XMI2P G2B GAIN2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1 ; GAIN2B inverter
XMI2N G2B GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; GAIN2B inverter

* --- CgP: top plates on XP, bottom plates GP0..2
XCGP XP GP0 GP1 GP2 cap_bin3
* bit i: VRP while F1 = 0 (PMOS gate F1) or unselected (PMOS gate GAINi); VFP through F1B and GAINiB in series
XMP0R GP0 F1 VRP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 to VRP unless F1: 10 fF, W/L of the minimum size at L=0.3 (leakage, below)
XMP0U GP0 GAIN0 VRP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 held at VRP when unselected
XMP0F GP0 F1B NP0 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 to VFP while F1 (series 1 of 2)
XMP0S NP0 G0B VFP VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 to VFP only if selected (series 2 of 2)
XMP1R GP1 F1 VRP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 (20 fF) as bit 0
XMP1U GP1 GAIN1 VRP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 unselected
XMP1F GP1 F1B NP1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 to VFP
XMP1S NP1 G1B VFP VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 selected
XMP2R GP2 F1 VRP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 (40 fF) as bit 0
XMP2U GP2 GAIN2 VRP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 unselected
XMP2F GP2 F1B NP2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 to VFP
XMP2S NP2 G2B VFP VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 selected

* --- CgN: top plates on XP, bottom plates GN0..2
XCGN XP GN0 GN1 GN2 cap_bin3
* bit i: VRN while F0 = 0 (NMOS gate F0B) or unselected (NMOS gate GAINiB); VFN through F0 and GAINi in series
XMN0R GN0 F0B VRN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 to VRN unless F0
XMN0U GN0 G0B VRN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 held at VRN when unselected
XMN0F GN0 F0 NN0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 to VFN while F0 (series 1 of 2)
XMN0S NN0 GAIN0 VFN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 0 to VFN only if selected (series 2 of 2)
XMN1R GN1 F0B VRN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 as bit 0
XMN1U GN1 G1B VRN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 unselected
XMN1F GN1 F0 NN1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 to VFN
XMN1S NN1 GAIN1 VFN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 1 selected
XMN2R GN2 F0B VRN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 as bit 0
XMN2U GN2 G2B VRN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 unselected
XMN2F GN2 F0 NN2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 to VFN
XMN2S NN2 GAIN2 VFN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1 ; bit 2 selected

* --- replica on XN
XREP XN VSS replica

* --- reset clamps: XP and XN to VCM while RSB is low (reset only); drain on the summing node, the middle diffusion
XMRSP XP RSB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1 ; XP to VCM in reset: 3.3 kohm at ss_cold
XMRSN XN RSB VCM VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1 ; XN the same (XP/XN balance)

* --- estimated wire loads
CwXP XP VSS 20f ; wire: SM pad to the arrays and OTA1 input, ~200 um
CwXN XN VSS 20f ; wire: the replica's run to OTA1, matched to XP's
CwSP SP VSS 10f ; wire: SP pad to its three switches
CwSN SN VSS 10f ; wire: SN pad to its three switches
CwGP0 GP0 VSS 2f ; wire: array bottom plate to its switches
CwGP1 GP1 VSS 2f ; wire
CwGP2 GP2 VSS 2f ; wire
CwGN0 GN0 VSS 2f ; wire
CwGN1 GN1 VSS 2f ; wire
CwGN2 GN2 VSS 2f ; wire
.ends frontend
