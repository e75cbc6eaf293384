* model_comp: the quantizer's offset for the real-number model (nyameas.model_params). The StrongARM (quantizer)
* strobed 32 times (CK 10 MHz, high 50 ns, 0.5 ns edges through 100 ohm); the differential input steps
* from -7.25 mV to +8.25 mV by 0.5 mV, one step per strobe, changed 10 ns after CK falls (in precharge), about
* 0.9 V common mode, through 100 ohm. Q and QB each carry 20 fF (clkgen's input). Writes model_comp.txt
* (time, q, vid on a 1 ns grid); nyameas.model_params reads Q 40 ns after each rising CK edge and puts the
* offset midway between the last 0 and the first 1 (resolution 0.5 mV; a non-monotonic sequence is an error).
.param step = 0.5m
VDD VDD 0 {vdd}
VCK CKS 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCK CKS CK 100
* vid(t): -7.75 mV + step x (number of periods begun), changed at 10 ns + k 100 ns: -7.25 mV at the first strobe
BID VIDS 0 V = -7.75m + step*floor((time - 10n)/100n + 1)
RIDS VIDS VID 1
CIDS VID 0 1p
BIP IPS 0 V = 0.9 + v(VID)/2
BIN INS 0 V = 0.9 - v(VID)/2
RIP IPS INP 100
RIN INS INN 100
XQ VDD 0 INP INN CK Q QB DONE quantizer
CQ Q 0 20f
CQB QB 0 20f
.control
set num_threads=1
tran 0.1n 3200n 0 0.5n
linearize v(q) v(vid)
set wr_singlescale
set wr_vecnames
wrdata model_comp.txt v(q) v(vid)
.endc
.end
