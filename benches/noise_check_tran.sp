* noise_check_tran: the circuit of benches/noise_check_fixture.sp with the real phase sequence, for
* nyameas.noise_check: the sequencer event-driven with kit cells at its boundary (spice/seq.sp) on the 8 MHz
* bench clock with reset released at 0.501 us, and clkgen, as in benches/static.sp and spice/nyacap.sp.
* clkgen's electrode and array drives (SPRPB ... F0B) drive only their wire loads here: the front end's pins
* are held (zero input). int1's RS is clkgen's; int2's reset is AZD (fixture).
* nyameas.noise_check sets the run's length (nc_tstop_us), the noise sources' sigmas (the fixture's .param line) and
* the seed (the rndseed line); every noise source is a trrandom, so a run repeats for a seed.
* The largest time step is 1 ns (and each trrandom value lasts nc_ts = 1 ns).
* Written to noise_check_tran.txt on a 5 ns grid: x1c = (V(FN) - V(XN)) - (V(FP) - V(XP)), Cf1's stored voltage
* (the differential output x1 whenever Cf1 is connected and XP, XN sit at one level), and V(AZA).
.include noise_check_fixture.sp
.include ../spice/seq.sp
.param nc_tstop_us = 10
.csparam nc_tstop = {nc_tstop_us*1e-6}

* 8 MHz clock with 0.2 ns edges through 50 ohm; reset low for the first 0.5 us (benches/modulator_bench.sp).
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 62.3n 125n)
rclk clk_s CLK 50
vrst rst_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrst rst_s RST_N 50
xseq CLK RST_N AZ_N P1 STB P2 RUN VDD 0 nyacap_seq
xclk VDD 0 AZ_N P1 STB P2 RUN Q QB DONE AZA AZAB INE INEB AZD AZDB IN INB SPRPB SPFPB SNRN SNFN
+ F1 F1B F0 F0B S1 S1B S1E S1EB S2 S2B RS RSB CKC BS clkgen
* Wire loads of the phase lines as spice/nyacap.sp; BS as benches/modulator_bench.sp.
cw_az AZ_N 0 5f
cw_p1 P1 0 5f
cw_stb STB 0 5f
cw_p2 P2 0 5f
cbs BS 0 5f
* KLU and vntol as the whole-circuit decks (benches/modulator_bench.sp); reltol stays signoff's 1e-3: 20 us at
* reltol 1e-4 and the default vntol gave charges a sample 7 aC rms apart from these settings' (2.7 % of one sample's
* charge, 0.2 % on their rms), and a noiseless run leaves 3 aC rms (doc/design_notes.md).
.options klu vntol=1e-4

.control
set num_threads=1
* One XSPICE device sets trtol to 1 for the whole circuit; restore ngspice's 7 (R16).
set xtrtol=7
* The seed of every trrandom source. The corner's header sets `.option seed`, which outweighs `set rndseed`
* alone (two runs at rndseed 1 and 2 gave the same charges to the last digit): setseed applies it.
set rndseed=1
setseed $rndseed
save v(xi1.fp) v(xi1.fn) v(xp) v(xn) v(aza)
tran 5n $&nc_tstop 0 1n
rusage all
let x1c = (v(xi1.fn) - v(xn)) - (v(xi1.fp) - v(xp))
let aza = v(aza)
linearize x1c aza
set wr_singlescale
set wr_vecnames
wrdata noise_check_tran.txt x1c aza
.endc
.end
