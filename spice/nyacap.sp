* Nyacap top level: a variable-gain, time-multiplexed, second-order delta-sigma readout for a
* differential capacitive accelerometer. The sensor's mass SM is the first integrator's summing node XP.
* Ports as in the architecture's section 5. Leaf cells come from cells/ (xschem), int1 among them; the
* levels below that are plain SPICE are included here. The sequencer nyacap_seq is included by the deck: spice/seq.sp
* (the gate netlist event-driven, with kit cells at its boundary: every whole-circuit run) or
* spice/seq_kit.sp (all of it kit cells on transistors: the kit-cell checks, R18).
.include bias.sp
.include int2.sp
.include frontend.sp

.subckt nyacap VDD VSS SM SP SN VRP VRN VFP VFN VCM IBIAS CLK RST_N GAIN0 GAIN1 GAIN2 BS
* Bias: IBIAS (10 uA in) into one diode; VBN is distributed to both OTAs.
xbias VDD VSS IBIAS VBN nyacap_bias
* Sequencer: the synthesised netlist of rtl/nyacap_seq.sv; every output is 0 in reset (R15).
xseq CLK RST_N AZ_N P1 STB P2 RUN VDD VSS nyacap_seq
* Clock generator: non-overlapping phases, early phases, complements, bit-gated P2 drives.
xclk VDD VSS AZ_N P1 STB P2 RUN Q QB DONE AZA AZAB INE INEB AZD AZDB IN INB SPRPB SPFPB SNRN SNFN
+ F1 F1B F0 F0B S1 S1B S1E S1EB S2 S2B RS RSB CKC BS clkgen
* Quantizer on the second integrator's outputs: y = V(O2P) - V(O2N).
xq VDD VSS O2P O2N CKC Q QB DONE quantizer
* First integrator (leaf cell int1): XP is the sensor's mass SM, XN carries the replica. OTA1's gates are
* joined to the summing nodes (GP = XP = SM, GN = XN) and its CMC node here (CMCO = CMCI = CMC1); VBC1 is
* OTA1's CMC reference, used inside int1 only.
xi1 VDD VSS SM XN SM XN O1P O1N VCM VBN CMC1 CMC1 VBC1 AZA AZAB INE INEB AZD AZDB IN INB RS int1
* Second (bilinear) integrator.
xi2 VDD VSS O1P O1N O2P O2N VCM VBN S1 S1B S1E S1EB S2 S2B RS RSB AZD AZDB IN INB int2
* Electrode and gain-array reference switches, gain arrays, replica, the summing nodes' reset clamps (R19).
xfe VDD VSS SM XN SP SN VRP VRN VFP VFN GAIN0 GAIN1 GAIN2 AZD AZDB SPRPB SPFPB SNRN SNFN F1 F1B F0 F0B VCM RSB frontend
* Estimated wire loads of the top-level routes (clock and phase lines across the block, ~100 um each).
cw_az AZ_N VSS 5f
cw_p1 P1 VSS 5f
cw_stb STB VSS 5f
cw_p2 P2 VSS 5f
cw_o1p O1P VSS 3f
cw_o1n O1N VSS 3f
cw_o2p O2P VSS 3f
cw_o2n O2N VSS 3f
.ends nyacap
