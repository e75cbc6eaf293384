* model_comp: the quantizer's offset for the real-number model (nyameas.model_params). The StrongARM (quantizer)
* strobed 32 times (CK 10 MHz, high 50 ns, 0.5 ns edges through 100 ohm); the differential input alternates in
* sign with a growing size, -0.25, +0.25, -0.75, +0.75, ... +7.75 mV (0.5 mV steps), one value a strobe, changed
* 10 ns after CK falls (in precharge), about 0.9 V common mode, through 100 ohm. Q and QB each carry 20 fF
* (clkgen's input). Writes model_comp.txt (time, q, vid on a 1 ns grid); nyameas.model_params reads Q 40 ns after
* each rising CK edge: inputs of one sign decided wrong up to a size m put the offset at that sign's m + 0.25 mV
* (resolution 0.5 mV); wrong decisions of both signs are an error (not an offset).
.param step = 0.5m
VDD VDD 0 {vdd}
VCK CKS 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
RCK CKS CK 100
* vid(t) for strobe k = 0..31 (k = periods begun since 10 ns, less one): (-1)^(k+1) (0.25 mV + step floor(k/2))
BID VIDS 0 V = (2*(floor((time - 10n)/100n) - 2*floor(floor((time - 10n)/100n)/2)) - 1)*(0.25m + step*floor(floor((time - 10n)/100n)/2))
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
