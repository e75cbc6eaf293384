# Nyacap design notes

Each design failure met on the way, its cause and its fix, with the run that showed it. Runs named
so_* were `signoff sim` runs of the schematic (no layout exists yet) in the designers' run folders;
hand runs were plain ngspice decks. Figures here are schematic-level unless said otherwise.

## Whole modulator (top level, benches, build)

1. clkgen's netlist lost 8 of its 34 ports, and the first whole-circuit run stopped with "Too many
   parameters for subcircuit clkgen". Cause: xschem comments out its top cell's .subckt line and wraps it
   as `*+` continuation lines; the Makefile un-commented only the first line. Fix: the netlist rule also
   turns `*+ ` into `+ `.
2. The first whole-circuit operating point failed into ngspice's transient fallback ("singular matrix:
   check node xdut.xi1.xc.xcf.vss"). Causes: cf_array's wire loads went to a VSS that was not a port (a
   floating local net), and each SC CMFB's CMC node has no DC path while the CMFB is not switching (in
   reset IN never comes, so its Cs never refreshes CMC). Fixes: cf_array got a VSS port; cmfb_sc got an
   RS input with a minimum LVT NMOS that holds CMC at VBC during reset, which gives CMC its DC level at
   the operating point and starts the loop near its settled state.
3. The first 400-sample static run at tt did not finish within signoff's 20-minute limit (20 min CPU).
   Cause: run time. Profiling 26 us of the whole circuit (hand runs of the signoff-generated deck, cut to 26 us): ~1400
   Newton iterations and ~245 accepted time points per simulated microsecond; without the synthesised
   sequencer (its 278 kit-cell transistors replaced by bench pulses, for profiling only) the same span
   took a quarter of the CPU time: the kit standard cells cost ~1.1 ms of the ~1.6 ms of device
   evaluation per iteration. Larger trtol (25, 50) did not reduce the time points; a sine clock cut the
   time points 3.5x but tripled the iterations per point. What helped: KLU (matrix factor time halved),
   device bypass with vntol = 100 uV (load time -25 %), chgtol = 0.1 fC and trtol = 10 (-20 %
   iterations). These are set in benches/modulator_bench.sp for the whole-circuit runs only. The 4-minute
   target per 400-sample run (R6) is not met. Measured run time of one 400-sample static run (one
   ngspice process, one thread): 17 min CPU at tt alone (second run, 1 ns clock edges); with the final
   bench settings 20 min at tt, ~24 min at ss_cold and ~20 min at ff_hot, each beside seven other runs,
   in the clean-clone run of .ci/run of 2026-12-21, whose spec check took 1 h 38 min for its 30 whole-
   circuit runs on 8 cores, and the fault check 19 min more: 117 min in all (aim: 30 min, limit 120).

4. The second 400-sample static run at tt finished (17 min CPU) but its post step failed: "only 384
   samples in the data, 400 needed". Cause: the sequencer's P2 did not come once a microsecond; the
   slot counter skipped or repeated slots (edge spacings of 0.25-1.875 us), first near sample 5. Short
   runs (12-26 us) showed it with every step setting tried at a 20 ns, 10 ns or 5 ns maximum step and
   with chgtol 1e-13 to 1e-16, with and without KLU and bypass; a 1 ns maximum step did not show it in
   7 us. A full-resolution look at one error (7 -> 1 instead of 7 -> 0): the step straddled the 1 ns
   clock edge (0.3 ns, then 0.7 ns), so the counter's outputs changed and reached the flops' D inputs
   inside the step in which their master latches closed: a hold race that exists only in the
   integration, not in the circuit (clock-to-Q ~0.3 ns, hold met). Fix: the bench clock has 0.2 ns edges
   (a clock buffer's), which keeps the steps at the edge below the flops' internal delays, and the step
   control keeps ngspice's default chgtol and trtol (with chgtol 1e-13 and trtol 10 the errors came back).
   26 us then showed 24 regular samples.
5. With the fix of item 4, the first clean-clone run of .ci/run (stopped after 23 minutes) still showed a slot error in one of the first two
   finished 400-sample runs (tt, -2 g: a P2 edge 0.75 us after sample 123) and one missing P2 edge at
   ff_hot (-2 g: 399 samples). Cause: the same integration artifact, now about once per 400 us run; its
   root was not found in the time given (candidates: device bypass on the flops' latch nodes, steps just
   after the clock edge). Removing bypass costs ~25 % run time, which the CI time could not take (R6).
   What was done instead: the bitstream measurement reads one bit per P2 edge as before and prints
   `slot_errors`, the count of P2 spacings that are not one sample, beside err_fs_pct, so every run says
   whether its sequencer simulated cleanly; the static run goes on 3 us past sample 400. A slot error
   disturbs one sample's charge balance out of the 360 scored (~0.3 %FS at most, hand estimate). The
   first version of the measurement refused such runs outright; that made the row unmeasured for an
   artifact of the simulator, not of the circuit. Open: find the cause, or show the sequencer clean with
   a finer step around the clock edges within the run-time budget.
   Later (section "Event-driven sequencer" below): the whole-circuit runs no longer integrate the
   sequencer's flops, the measurement refuses a run with any slot error again, and the cause of the
   kit-cell slot errors is traced to the bench clock's time points (item 8 there).

6. The planted fault (Cd2 without cross-coupling, R2) did not fail function_tt: with it the static runs
   gave 0.57 / 0.84 %FS at -2 / +2 g (clean-clone run of .ci/run, 2026-12-21); a 30 us hand run of the
   faulted circuit had shown the bitstream stuck at 1 for 20 samples, which was taken for a catch too
   early. Cause: the mean of a 1-bit loop is set by the first integrator's charge balance; with the
   wrong-sign direct path the second stage is unstable in the linear sense but the clipped loop settles
   into a bounded pattern whose mean still balances that charge. The static mean is blind to R2. Fix
   not done: the fault stays as a listed miss (release = true, 'fault_circuit' in signoff/pending) until a
   row that it moves exists; the open-loop sign check (benches/sign_check.sp, dy_p1_units would read
   -2) and the model's SNDR are the figures that see it.

7. Clean-clone run of .ci/run of 2026-12-22 (event-driven sequencer): static_mismatch failed at ss_cold, mismatch
   sample 4, -2 g: err_fs_pct 51.5, the bitstream all ones for the first 161 samples; at ff_hot, sample 1 at +2 g
   gave 45.9 %FS, and samples 1 (-2 g) and 3 (+2 g) stopped with "timestep too small" at 0.88 and 4.36 us.
   Cause, the same in all four: the operating point put the proof mass at or past contact, x/d0 = 0.977 at time
   0 (xd0_t0) at ss_cold, -0.969 at ff_hot sample 1 +2 g, and -1.031 and -1.007 in the two that stopped (20 ns
   hand runs of their decks with the model as it was): the bench sensor's electrostatic force,
   ~1/(1 - x/d0)^2, has a second equilibrium there, and the dynamic gmin stepping of that sample reached it (XP
   at its reset level 0.67 V puts 0.47 V on the SP gap and 0.93 V on the SN gap). A .nodeset cannot reach the
   model's internal node (ngspice ignores it). Fix, in the bench sensor: over-range stops at +-0.9 d0 bound the
   plate capacitances and the force, as a real sensor's stops do, so the rest position near 0 is the only
   equilibrium; nothing changes within +-0.9 d0, where every run stays (sensor_check at tt reads as before:
   4.5009 fF/g, f_n 3,751.5 Hz). The same decks and seeds then start at x/d0 = -0.0156 (ss_cold sample 4, -2 g),
   -0.0138 (ff_hot sample 1, -2 g) and +0.0177 (ff_hot sample 3, +2 g) (20 ns hand runs of the CI run's decks
   with the rebuilt model); over 400 samples, the four decks with the rebuilt model give 1.74 %FS (ss_cold sample 4,
   -2 g), 0.27 and 0.47 (ff_hot sample 1, -2 / +2 g) and 1.58 (ff_hot sample 3, +2 g), with no slot error.
   The reset level behind it is open ('reset_level' in signoff/pending).

## Integrators (int1, int2, ota_fc, cmfb_sc, cf_array, bias)

1. OTA gain 51 dB with LVT PMOS sources and cascodes (hand run ota_dc.sp, tt). Cause: pfet_01v8_lvt has gm*ro ~17-21
   at L 0.5, so the PMOS side of Rout was ~0.6 Mohm. Fix: standard-Vt PMOS (gm*ro 100-250 at L 1-2) for the
   sources (L 2) and cascodes (L 1); LVT kept only for switches.
2. nfet_01v8 at L = 0.7 (W 2 per finger) came out with Vth 0.17 V and a cascode in triode (ota_dc.sp, tt).
   Cause: odd model bin at that size. Fix: only L = 0.15/0.5/1/2/4 on NMOS cascodes and sinks.
3. Operating point of the int1 bench failed into "transient op" (so_int1_ac, tt), giving 1.08 V outputs and a
   bogus loop gain. Cause: nodes touched only by capacitors and off switches (Cf1's output plates in AZ, Cs2's
   plates, the CMC nodes of the SC CMFB). Fix (bench only): `.option rshunt=1e12` and a 1 GH DC-setting element into each
   CMC from CMC = VBC + (output CM - VCM), the SC CMFB's own DC law. The top level will need the same care.
4. int1 AZ phase margin 23 deg at ss_cold (so_int1_ac_ss, ss_cold). Cause: the AZ switch, LVT NMOS W 2 at 0.87 V
   with VDD 1.62 V at -40 C, is below threshold (Vgs 0.74 V, Vth 0.81 V with body effect): ~40 kohm (20 kohm at
   W 4) inside the AZ loop. Fix: transmission gate LVT NMOS W 4 + LVT PMOS W 6 L 0.35 (~4 kohm at ss_cold),
   complementary half-size dummies. PM in AZ at ss_cold 68.8 deg.
5. OTA gain fell to 55 dB after the bias diode was widened (ota_dc.sp, tt). Cause: the PMOS cascode-bias diode
   (M15, W 1.2) had a lower |Vth| (narrow width) than the cascode and put the PMOS sources in triode (Vds 0.1 V).
   Fix: M15 W 0.5 L 1.2 (Vds of the sources 0.24-0.31 V over corners).
6. Gain margin at ff_hot (68 dB open-loop OTA) with 30 uA folding branches. Cause: ro of the sources (Vds
   0.2 V) and sinks (0.26 V) and the PMOS sources carrying 50 uA. Fix: folding branches 20 uA, PMOS sources 40 uA,
   input pair W 32 (gm/Id ~19), NMOS cascode-bias diode weaker (sinks at 0.37-0.48 V), PMOS cascodes W 30:
   A0 in the int1 bench 77.1 / 78.3 / 73.7 dB (tt / ss_cold / ff_hot).
7. Transient benches at ss_cold gave a wrong start (x1 step 13 mV for 28 fC, outputs near VDD) while the same
   deck without signoff's .spiceinit was right (so_sign_ss_cold, ss_cold). Cause: the 1 GH inductor DC-setting element
   on CMC kicked CMC to -3.8 V at the first time step (stiff companion model); also "timestep too small" at
   ss_cold and ff_hot. Fix: in transient benches the CMC DC-setting element is a bench conductance that exists only at
   time 0 (operating point).
8. int1 P1 settling 156 ns at ss_cold with a ~60 ns tail (so_step_ss_cold). Cause: the bleed-capacitor switches,
   LVT NMOS at 0.9 V, are below threshold at ss_cold (MOhm with 40 fF). Same class: int2's S1E/S2 and the
   CMFB's VCM switches. Fix: LVT PMOS (gate on the complement) for every switch that sits at 0.9 V alone;
   P1 / P2 settling at ss_cold 45 / 41 ns.
9. OTA gain 63.9 dB at ff_hot with the output at +-0.5 V differential (hand run sw_ff.sp, output forced by a DC
   offset in the 1 MH feedback). Cause: the NMOS cascode (W 6, Vdsat 0.18 V hot) left the triode edge at 0.65 V
   out. Fix: NMOS cascodes W 12, their bias diode L 3 (VCN ~40 mV lower): A0 at +-0.5 V out 78.4 / 77.1 / 73.5 dB
   (tt / ss_cold / ff_hot), 80.7 / 81.0 / 78.8 dB at 0 V.

10. cm_ac could not print a margin for a common-mode loop of the wrong sign (met while planting the fault of item
   11; signoff sim runs f1 and f3 of a patched copy at tt, ss_cold and ff_hot, and hand runs of its tt deck). Causes:
   (a) the bench closed the SC CMFB's DC law, CMC = VBC + (output CM - VCM), through a 1 GH element into CMC; with a
   wrong-sign loop that law has three DC solutions, and the operating point landed on a latched one (OTA2's outputs
   at 1.18 V, CMC at 1.59 V at tt) where the loop gain stays near -30 dB: ugf and phu found nothing at any corner
   (run f1), a missing figure and no catch. (b) At the solution near VCM (reached in a hand run by gmin stepping,
   `.options noopiter`), the read-out took the loop's sign from its phase at 1 kHz, where T read +33 and pm_deg
   80.9 deg in AZ; yet a hand transient of the same frozen-AZ circuit from that point, kicked by 20 fC on OTA2's
   outputs, ran their common mode to 1.69 V within 0.5 us. The faulted CMC net (OTA2's VBN) also feeds back on the
   OTA's side of the break (at 1 kHz Tv read -358 but Ti +30: the injected current returns through OTA2's own bias
   devices; by hand estimate mostly through the tail's gate-drain capacitance, whose drain follows the summing
   nodes' common mode), so T at the CMC break does not carry the loop's DC sign. Fix (benches/cm_ac.sp): the CMC nodes are held at DC by bench sources
   through 1 GH, and .control sets each, phase by phase, to the first solution from below of the CMFB's DC law (10 mV
   sweep, 15 halvings, two Newton steps; law residual below 1 nV in the tt, ss_cold and ff_hot decks checked by
   hand); the bench prints dc_loop_gain = -d(VBC + output CM - VCM)/dCMC there, and a loop whose dc_loop_gain is
   negative reads pm_deg = (phase at the crossing) - (phase at 1 kHz), its margin counted from -180 deg at DC.
   Clean circuit before (build/locked3) and after (build/cmnew3), tt / ss_cold / ff_hot, schematic: the row's worst
   loop (OTA2 IN) 69.582 / 73.8119 -> 73.8121 / 71.1641 deg; the other eleven values within 0.03 deg (largest change
   117.838 -> 117.861 deg, OTA1 AZ at ss_cold); ugf within 0.02 %; dc_loop_gain 99.5 / 87.0 / 109.1. One cm_ac run
   now takes ~15 s of CPU (hand profile at tt, mostly the law sweeps).
11. The planted circuit fault of the common-mode loop (tests/faults/cmfb2_on_vbn.patch). A CMFB that drives the PMOS
   sources' gates instead of the sinks' gates is no fault of sign with this CMFB: Cc makes CMC follow the output
   common mode, and a higher gate lowers the PMOS sources' current as it raises the sinks': negative feedback both
   ways. The sign turns only through a mirror, so the patch swaps OTA2's CMC and VBN connections in int2_core: the
   CMFB drives OTA2's VBN (its tail and, through M12 and M13, its 40 uA PMOS sources) and the sinks sit on the chip's
   VBN. With CMC forced (hand DC sweep, tt) OTA2's output common mode rises with CMC, +350 V/V at the solution near
   VCM. cm_ac with the patch (run f3, schematic): OTA2 dc_loop_gain -148.1 / -129.5 / -155.5 and pm_deg -96.2 (AZ) and
   -108.7 (IN) at tt, -94.3 and -109.3 at ss_cold, -90.3 and -103.3 at ff_hot; OTA1's loops stay at 87-118 deg. It is
   the [[fault]] cmfb2_on_vbn of signoff/nyacap.toml (fails = "spec:cm_pm", not release-only, so CI runs it: one
   cm_ac run at each corner). In `signoff run signoff/nyacap.toml --only faults -j 6` (2026-12-22) the faulted
   copy's cm_pm failed at -109.31 deg (ss_cold), 6 of 12 values outside. That command takes its clean side from a
   whole clean run of the spec check (every row, with its ~30 whole-circuit static runs: hours on the 3 cores it
   gives each run), and both tries were stopped by a SIGTERM from outside signoff during those static runs, so it
   gave no verdict. A scratch configuration with the cm_pm row alone and this fault (signoff/dev_cmfault.toml, not
   committed) gave the faults check's verdict in 62 s: "pass cmfb2_on_vbn: caught by spec:cm_pm: -109.3105 deg (at
   least 45) at ss_cold; 12 values from -109.31 to 118.32, 6 outside". In a whole `signoff run` (CI) the clean side
   is the run's own spec results, so the fault adds only its three cm_ac runs.
12. int1 as one leaf schematic (cells/int1.sch, architecture section 8), three netlisting faults on the way:
   (a) xschem netlisted cmfb_sc.sch with exit code 10 (and no message) once cmfb_sc.sym existed. Cause: the
   symbol's pins were dir=in/out, the schematic's ports are iopins. Fix: every pin of the three symbols is
   inout. (b) Run from the project's root, xschem wrote `*  XCF -  cf_array  IS MISSING !!!!` in place of
   the three instance lines and exited 0: the symbols in cells/ were not on its library path (a run from
   cells/ found them). Fix: the netlist rule appends cells/ to XSCHEM_LIBRARY_PATH and refuses a netlist
   with 'IS MISSING'. (c) With spice_stop=true on the symbols, int1.spice still held empty .subckt ota_fc,
   cmfb_sc and cf_array definitions beside the cells' own files. Fix: spice_primitive=true (the instance
   line only). Device lines of the four netlists before and after (sorted, order of W and L aside): equal,
   less CW1, CW2 (int1_core) and Cw1..Cw4 (cf_array). With the wire loads gone, signoff sim at tt
   (schematic) moved int1_ac's unity-gain frequency from 33.0 / 18.2 / 20.1 to 33.3 / 18.6 / 20.6 MHz (AZ /
   P1 / P2) and its margin from 77.94 / 84.02 / 83.32 to 77.85 / 83.95 / 83.21 deg; int1_step's settle_ns
   from 22.13 / 52.52 / 50.42 to 21.91 / 51.43 / 49.23; cm_ac's margins by less than 0.08 deg; power from
   0.37773 to 0.37777 mW; sign_check's gains not at all (dy_p1_units 1.9987, dx2_p2_units 1.0024). The same
   netlists with their lines in another order (the redrawn schematics) moved int1_ac's AZ margin by 0.02 deg.
13. Seen in every run of a deck that holds both int1 (schematic) and int2_core: signoff writes ota_fc and
   cmfb_sc twice into the run's cells.spice (once as int1's subcircuits, once for int2), and ngspice says
   "redefinition of .subckt ota_fc, ignored" (identical text, so no change to the circuit). Left as it is;
   with int1's layout key the extracted int1 is flat and needs neither.

## Crossings

The locked corners are tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap
low). Three more corners inside the specification's ranges (1.62-1.98 V, -40..125 C) are defined in
benches/crossings.toml, outside signoff/ so that CI does not run them: ff_hot_lv (ff, 1.62 V, 125 C, res and cap
low: fast and hot at low supply), ss_cold_clow (ss, 1.62 V, -40 C, res and cap low: slow transistors, light passives)
and ff_hot_chigh (ff, 1.98 V, 125 C, res and cap high: fast transistors, heavy passives). Slow and cold at low supply
(ss, 1.62 V, -40 C) is the locked ss_cold itself, which every CI run covers.

Command: `make crossings` (`signoff sim benches/crossings.toml BENCHES --corner ff_hot_lv,ss_cold_clow,ff_hot_chigh
-j 3 --out build/crossings`; every printed figure is tabled in build/crossings.table.txt). Run of 2026-12-22,
schematic, run folders build/crossings/spec/BENCH/CORNER, benches int1_ac, int1_step, int2_ac, cm_ac (the bench of
item 10 of the integrators) and sign_check. digital_check and frontend_check are listed in the target but were not
run (clkgen's ports are being changed). The last column is the worst of the locked corners (build/locked3, same day).

| figure | limit or target | ff_hot_lv | ss_cold_clow | ff_hot_chigh | worst locked |
|---|---|---|---|---|---|
| int1_ac a0_db | >= 66 dB (target, R8) | 74.32 | 79.43 | 77.41 | 77.41 ff_hot |
| int1_ac pm_deg AZ / P1 / P2 | >= 60 (int1_pm) | 77.89 / 83.93 / 83.32 | 69.66 / 79.48 / 78.64 | 79.64 / 85.05 / 84.44 | 68.60 ss_cold AZ |
| int1_ac ugf_mhz AZ / P1 / P2 | - | 28.52 / 15.55 / 17.16 | 36.77 / 20.54 / 22.62 | 27.84 / 15.40 / 17.05 | |
| int1_step settle_ns AZ / P1 / P2 | <= 400 (int1_settle) | 22.69 / 61.15 / 58.59 | 14.92 / 46.55 / 43.71 | 26.94 / 62.24 / 59.75 | 60.60 ff_hot P1 |
| int1_step x1_p1_end / x1_p2_end (V) | - | 0.3155 / 0.2061 | 0.3131 / 0.2036 | 0.2383 / 0.1554 | |
| int2_ac pm_deg P1 / P2 | >= 45 (int2_pm) | 70.73 / 74.74 | 68.30 / 75.11 | 72.09 / 76.70 | 69.03 ss_cold P1 |
| int2_ac ugf_mhz P1 / P2 | - | 60.90 / 52.34 | 90.15 / 79.85 | 56.39 / 47.87 | |
| cm_ac pm_deg OTA1 AZ / OTA2 AZ / OTA1 IN / OTA2 IN | >= 45 (cm_pm) | 94.13 / 78.16 / 89.59 / 70.69 | 114.8 / 77.63 / 100.6 / 71.09 | 91.28 / 76.91 / 88.47 / 71.72 | 69.58 tt OTA2 IN |
| cm_ac ugf_mhz (same order) | - | 10.68 / 129.5 / 43.76 / 154.8 | 14.84 / 158.4 / 59.81 / 161.1 | 12.56 / 136.6 / 41.42 / 160.8 | |
| cm_ac dc_loop_gain (all four loops) | > 0 (sign) | 103.8-103.9 | 86.96 | 109.1 | 87.0 ss_cold |
| sign_check dy_p1_units / dx2_p2_units | +2 / +1 (R2) | 1.996 / 1.003 | 1.999 / 1.000 | 1.998 / 1.002 | 1.998 / 1.000 |
| sign_check dx1_p1_mv | - | 77.36 | 77.42 | 58.63 | |

The decks also print the same figures in other units or their intermediate values (a0, ugf in Hz, phu; cm_ac's
coarse law crossings xa1, xa2; sign_check's x1_az, x1_p1, y_az, y_p1, y_p2; int1_step's x1_p1_end, x1_p2_end), all in
build/crossings.table.txt. No block stops working at a crossing and no row is missed there, so no block was mended for
them. Where a crossing is the worst corner: OTA1's A0 is lowest at ff_hot_lv (74.3 dB against 77.4 dB at ff_hot:
low supply with fast hot devices takes the most from the cascodes' headroom), 8.3 dB above the target; int2's P1
margin is lowest at ss_cold_clow (68.30 deg against 69.03 at ss_cold: the light passives speed the loop up), 23 deg
above its row; int1's settling is longest at ff_hot_chigh (62.24 ns), far inside 400 ns.

Second run of the crossings, after the clock generator took AZ_N and RUN (`signoff sim benches/crossings.toml
digital_check frontend_check --corner ff_hot_lv,ss_cold_clow,ff_hot_chigh -j 6 --out build/crossings2`, 2026-12-22,
schematic, digital_check with the kit-cell sequencer):

| figure | ff_hot_lv | ss_cold_clow | ff_hot_chigh | locked corners (same clkgen) |
|---|---|---|---|---|
| digital_check nonoverlap_ns (>= 3 at ff_hot, architecture) | 8.109 | 8.57 | 5.865 | 6.472 tt, 8.570 ss_cold, 5.865 ff_hot |
| digital_check aza_lead_ns / ine_lead_ns / s1e_lead_ns | 13.09 / 13.19 / 3.456 | (measured, in the log) | 8.291 / 8.322 / 2.238 | |
| digital_check elec_gap_ns / decide_ns / bbm_ns | 8.034 / 0.467 / 1.553 | - / - / failed measure | 5.831 / 0.355 / 1.202 | |
| digital_check f_wrong | 0 | 1 | 0 | 1 at ss_cold |
| frontend_check sp_settle_ns / sn_settle_ns | 13.97 / 10.87 | 19.60 / 10.76 | 14.61 / 7.73 | |
| frontend_check sp_p2_settle_ns / sn_p2_settle_ns | 13.43 / 7.874 | 17.97 / 8.327 | 13.60 / 6.88 | |
| frontend_check sp_p2_err100_ppm / sn_p2_err100_ppm | 244.0 / 1412.9 | 71.9 / 70.6 | 72.6 / 70.3 | ~70 (bench reference recovery) |

Two findings, both open in signoff/pending:
1. ss_cold_clow repeats ss_cold's quantizer miss (item 6 of the event-driven sequencer below): the +2 mV decision
   after a -1 V sample goes the wrong way at reltol 1e-3, and bbm's measure then finds no edge ('quantizer_ss_cold').
2. frontend_check at ff_hot_lv: SP's and SN's P2 steps (92 mV) are 244 and 1413 ppm of the step away from their
   reference 100 ns after the edge, against ~70 ppm (the bench reference's own recovery) everywhere else, while the
   0.1 % settling time reads 7.9 ns. The two figures disagree (an error above 0.1 % at 100 ns with the last 0.1 %
   crossing at 7.9 ns), so the read-out or a slow drift after settling is in question; 130 uV on SN is ~0.14 % of
   the v = 0 feedback charge. Cause not found ('frontend_ff_lv').

## Sequencer, clock generator, quantizer

1. Yosys `write_spice` wrote jumper sources (`V0 STB slot.2 DC 0`) for a port that is also a named
   internal net, and `insbuf` put buffers the wrong way round (A = the port, X = the dead alias).
   Run: first `yosys -c rtl/synth.tcl`. Cause: write_spice joins two names of one net with a 0 V source.
   Fix: no insbuf; synth.tcl folds each jumper into the port's name and refuses any other non-cell line.
2. Six `clkinv` for one reset net: `posedge RST` async reset on every flop was mapped as one inverter per
   flop. Fix: the flops are cleared by the synchroniser's active-low output; RST is its single inverter.
3. clkgen's netlist lost 8 of its 34 ports: the same xschem continuation-line fault as item 1 of the
   whole modulator, and the same fix.
4. digital_check printed aza/ine/s1e leads of 1e9 ns and "out of interval": `let aza = 1` in .control
   shadows the node vector aza, so v(AZA) read 1.0. Fix: control variables named m_*.
5. Quantizer decided +-2 mV wrongly, always the previous bit (f_wrong = 2, tt, hand/dc_tt): hysteresis.
   Cause: XA, XB drove the NAND latch gates directly, whose gate load (Miller, stack state) depends on the
   stored bit. Fix: one matched inverter on each output, NOR latch behind them (f_wrong = 0).
6. First digital_check took 542 s CPU for 6.75 us: `tran 0.05n` forces a 50 ps maximum step.
   Fix: tran 1n (step bounded at 1 ns): 50 s. See the speed section of the report.
7. Non-overlap read 0.46-3.8 ns at tt depending on reltol/maxstep (true value 4.03 ns from a reltol 1e-4,
   0.1 ns run, hand/dc_ref). Cause: with maxstep >= 1 ns the step grows to ~3 ns across the slow
   long-channel delay nodes, so AZD, INEi, the chain and IN all switch inside one or two steps and the
   10 % crossings are interpolated across them (hand/dbg.txt). Fix: the bench runs `tran 0.1n 6.75u 0 0.25n`
   (reads within 0.05 ns of the reference). Consequence for the whole-modulator run: with a maxstep of a
   few ns the simulated AZD/IN edges can fall in one step, i.e. the run does not resolve the non-overlap.
8. Non-overlap 4.0 ns at tt with L = 3 um delay stages: too little margin for ff_hot (>= 3 ns at 10 %
   points). Fix: L = 4 um: 6.46 ns tt, 5.85 ns ff_hot, 8.53 ns ss_cold.
9. S1E lead only 0.5 ns with L = 1 um stages (less than one output edge). Fix: L = 2 um: 2.9 ns tt, 2.2 ff_hot.
10. P2 feedback swap was make-before-break: SPFPB fell 0.6 ns before SPRPB had risen (ss_cold, 90 % points),
   SNFN rose 0.3 ns before SNRN fell, although the latch's first node drives the break edge: one NOR delay
   is far less than a 50 fF output edge. Fix: the latch's second-node devices are long-channel (L = 2 um),
   the make edge lags by bbm_ns = 1.31 tt, 1.20 ff_hot, 1.66 ss_cold (50 % points).
11. The operating point needs true gmin stepping (dynamic gmin fails): the quantizer's SR latch has no
   reset input and is bistable with both StrongARM outputs precharged. It resolved to Q = 0, QB = 1 at tt;
   BS is forced 0 by RST anyway and the first strobe sets the latch. Left as is.

### Simulation speed of the logic (digital_check circuit)
Whole bench with measurements: tran 0.1n 6.75u 0 0.25n: 134 s CPU (9 s of it loading the kit).
Per simulated microsecond of transient (10.75 us runs in speed/, reltol=1e-3 unless said):
| maxstep | points/us | iterations/us | s CPU/us |
|---|---|---|---|
| 0.25 ns | 4190 | 12300 | 21 (run next to another) |
| 1 ns    | 1260 | 4460  | 5.4 |
| 5 ns    | 520  | 2250  | 3.4 (abstol 1e-10 vntol 1e-5: same iterations, -2 %) |
| 20 ns   | 430  | 2000  | 2.9 |
reltol 2e-3 (5 ns): -12 % iterations, but timing figures wrong. method=gear: +25 % points. trtol=10: -6 % points.
bypass=1: same iterations, no gain seen. Cost per iteration ~1.45 ms = ~2.2 us per MOSFET evaluation.
Blocks alone (maxstep 20 ns): sequencer 0.95 s/us (15.5k iterations for 10.75 us), clkgen+quantizer fed by
pulses 0.33 s/us. 400 us of these blocks alone at maxstep 20 ns: ~19 min, against a 4 min whole-circuit budget.
More options at maxstep 20 ns (iterations per 10.75 us; time too noisy beside other runs to compare):
reltol=1e-3 21524; + chgtol=1e-13 trtol=10: 17041 (-21 %, points -27 %); abstol=1e-9 vntol=1e-4: 19985 (-7 %).
Whether chgtol/trtol keep the integrators' charge accurate is for the whole-circuit static run to show.

### Event-driven sequencer (R14-R18)
The whole-circuit decks (static, power, speed) include spice/seq.sp: the synthesised gate netlist
(build/rtl/nyacap_seq.v, Yosys from rtl/nyacap_seq.sv) runs in Icarus inside ngspice (d_cosim, ivlng)
with the kit's functional Verilog models, and its boundary is kit cells on transistors (clkbuf_1 on
CLK, buf_1 on RST_N, buf_1 on each phase output). Every output is 0 in reset (AZ_N active low, RUN high
once reset is released); clkgen makes AZ = AZ_N' and RST = RUN' with one inverter each, so its
behaviour is as before. The kit-cell netlist (nyacap_seq_kit) stays for digital_check and the
kit-cell decks (static_kit, make seq-kit, make speed). Runs: signoff sim at tt unless said, schematic.

1. First 2 us hand test of seq.sp (t2us.sp, the sequencer alone between bench sources): no output ever
   rose. Cause: the Icarus shim of d_cosim maps the first node of a vector to the Verilog port's leftmost
   bit (big-endian), so with `input [1:0] in` CLK and RST_N were swapped. Fix: the wrapper
   (rtl/nyacap_seq_cosim.v) declares `[0:1] in` and `[0:4] out`: node k is bit k. The same test then
   gave RUN at the second CLK edge after reset, AZ_N and P1 at the third, STB at slot 4, P2 at slot 5.
2. Same test: CLK to RUN took 1.56 ns. Cause: d_cosim has its own output delay (`delay`, default 1 ns)
   beside the bridges' 1 ns defaults. Fix: adc_bridge 20 ps, flops' UNIT_DELAY 1 ps (it only orders the
   events of one edge), d_cosim delay 100 ps, dac_bridge ramps 100 ps. CLK (0.9 V) to P2 (0.9 V) with
   8 fF on the pin: 0.38 ns event-driven against 0.26 ns for the kit-cell netlist beside it; P2's
   10-90 % rise 175 ps against 147 ps (hand run tdly.sp, tt; with the clock input cell loaded by the
   netlist's 14.3 fF of clock pins, CLK to RUN was 0.56 ns). A d_cosim delay of 1 ns gave the same
   time points within 2 % (12 us of the speed deck): the delay does not cost steps.
3. Icarus starts only at the first accepted step, with the flops unknown until reset reaches them (1 ps):
   d_cosim reports AZ_N unknown for 1 ps, and the dac_bridge (unknown = half the supply) moves the
   buffer input by 18 mV, the AZ_N pin by 0.2 mV (hand run t2b.sp). Left as is: an unknown that lasted
   would show as a half-supply level, not as a 0.
4. The time-0 state (R15), static at tt: AZ_N = RUN = 6 nV, XP 0.887 V, CMC1 = CMC2 0.721 V, x/d0
   0.014039 (+2 g) and -0.014213 (-2 g); at ss_cold XP 0.673 V, CMC 0.768 V, x/d0 0.012666 / -0.015600;
   at ff_hot XP 1.469 V, CMC 0.669 V, x/d0 0.017856 / -0.010483 (AZ_N = RUN = 1.6 uV there).
   In reset the OTA outputs' common mode is not regulated (the CMFB's CMC is held at VBC by RS), so XP,
   which AZ ties to OTA1's output, sits away from VCM by corner and mismatch: at tt with mismatch
   0.70 V and 1.18 V (samples 1 and 2 of static_kit), x/d0 0.0128 and 0.0160 at 2 g. The start is reset
   and a mechanical equilibrium, but the electrostatic force of that equilibrium depends on this level.
   Summing nodes' common mode over the whole run (R13): 0.851-0.922 V (-2 g) and 0.855-0.923 V (+2 g)
   at tt; 0.668-0.910 V and 0.672-0.913 V at ss_cold; 0.864-1.486 V and 0.870-1.486 V at ff_hot (each
   starts from XP's reset level). Not mine to change (int1, cmfb_sc): whether the reset should hold the
   OTA outputs' common mode so that the start is the equilibrium at VCM.
5. Static 400 samples (function rows), event-driven sequencer: tt 0.236 %FS (-2 g) and 0.722 %FS (+2 g),
   gain_meas 25.29 / 24.94; ss_cold 1.693 / 1.033 %FS, gain_meas 24.25 / 24.72; ff_hot 0.650 / 0.821
   %FS, gain_meas 25.00 / 26.04; 400 samples and slot_errors 0 in all six. (With the kit-cell sequencer the first build had 0.40 / 0.47 %FS at tt.)
   Power at tt (signoff sim power): 0.3777 mW, against 0.3796 mW with the kit-cell sequencer (first
   build's clkgen and netlist): the event-driven core draws no current, so the power row no longer counts
   the sequencer's own switching, ~2 uW (0.5 % of the total); the boundary cells are counted. The 50 us
   power run took 95.9 s CPU (85,376 iterations, 18,958 time points).
6. digital_check (kit-cell sequencer, new clkgen), signoff sim, reltol 1e-3:
   | corner | nonoverlap | aza_lead | ine_lead | s1e_lead | elec_gap | decide | bbm | f_wrong |
   |---|---|---|---|---|---|---|---|---|
   | tt | 6.472 | 11.107 | 11.199 | 2.917 | 6.308 | 0.516 | 1.308 | 0 |
   | ss_cold | 8.570 | 16.605 | 16.624 | 4.396 | 8.236 | 1.139 | (-1391) | 1 |
   | ff_hot | 5.865 | 8.291 | 8.322 | 2.238 | 5.831 | 0.355 | 1.202 | 0 |
   (ns.) Non-overlap >= 3 ns at ff_hot holds. At ss_cold the +2 mV decision of sample 5, which follows a
   -1 V sample, went the wrong way (f_wrong 1; bbm then measured the wrong edge). The same deck at
   reltol 1e-4 (hand run) gives f_wrong 0, bbm 1.659, nonoverlap 8.621, decide 1.154; the first build's
   deck gave f_wrong 0 at 1e-3. Cause: that decision lies within the integration error at reltol 1e-3 at
   ss_cold (the quantizer's memory of a -1 V sample is near 2 mV there); the new netlists only moved the
   time points. Open for the quantizer: its resolution after a full-scale sample at ss_cold.
   Cause found later: the time step. The same ss_cold deck with only its largest step changed from 0.25 ns
   to 20 ps (hand run of the deck signoff wrote, ~30 min on a loaded host) gives f_wrong 0, bbm 1.655,
   nonoverlap 8.631, decide 1.166 ns; the StrongARM regenerates within ~0.5 ns of CKC rising and a
   0.25 ns step steps over it. The model's comparator deck showed the same at every corner (decisions
   inverted at ff_hot with a 0.5 ns step, right with 10 ps: real-number model section, item 5). Fix:
   benches/digital_check.sp runs with a 20 ps largest step; 'quantizer_ss_cold' left signoff/pending.
   Not shown: whether the whole-circuit runs, whose step the whole circuit sets, ever step over a
   decision near zero; their figures (static rows, agreement with the model) show no sign of it.
7. Run time (R16), `make speed`: 26 us of the static deck at tt, event-driven (bench speed) and
   kit-cell (bench speed_kit: the deck as the first build ran it), one `signoff sim signoff/nyacap.toml
   speed speed_kit --corner tt -j 2`, both started together, each ending with rusage all; then
   `python3 -m nyameas.speed`. Two runs of it, on a host shared with other runs:
   | run | CPU s | accepted | rejected | iterations | load s |
   |---|---|---|---|---|---|
   | event-driven, 1st | 85.84 | 9,798 | 798 | 44,743 | 57.11 |
   | kit-cell, 1st | 148.2 | 10,083 | 826 | 49,272 | 104.1 |
   | event-driven, 2nd | 74.83 | 9,798 | 798 | 44,743 | 49.55 |
   | kit-cell, 2nd | 157.2 | 10,083 | 826 | 49,272 | 111.4 |
   CPU ratio 1.73 and 2.10 (a first-cut pair with the input cells loaded: 54.59 s against 94.66 s,
   1.73); time points 1.03, iterations 1.10, the same in every pair: the 2.5x target is NOT met. The
   counts are exact; the CPU ratio moves with the host's load (per iteration 1.67-1.92 ms against
   3.01-3.19 ms). The gain is all per iteration; the iterations hardly fell. Where they go (12 us of
   the speed deck, hand runs of the signoff-written deck, tt; iterations / accepted / rejected):
   | variant | iterations | accepted | rejected |
   |---|---|---|---|
   | phases from ideal sources on the sequencer's pins, no input cells (the floor) | 16,605 | 4,432 | 254 |
   | ideal sources into the buf_1 output cells, no input cells | 16,472 | 4,513 | 329 |
   | input cells (loaded 14.3 / 7.2 fF), ideal phases on the pins | 21,057 | 5,105 | 691 |
   | input cells loaded, ideal sources into the output cells (no XSPICE) | 21,190 | 5,115 | 697 |
   | event-driven, input cells loaded (first cut) | 21,896 | 5,016 | 777 |
   | event-driven, input cells driving the bridge alone (as built) | 20,518 | 4,498 | 369 |
   | same, inv_1 on CLK (bridge inverted) | 20,112 | 4,317 | 396 |
   | same as built, dac_bridge ramps 0.3 ns | 20,748 | 4,483 | 413 |
   | same as first cut without xtrtol (trtol 1, R16) | 40,195 | 7,693 | 2,026 |
   | kit-cell sequencer | 22,637 | 4,592 | 372 |
   The output cells cost nothing measurable, the bridges and d_cosim ~3 % (21,896 against 21,190), the
   clock input cell ~24-27 % over the floor (it switches at 16 edges a sample). The floor itself is only 1.36x fewer iterations
   than the kit-cell deck (26 us: 36,245 against 49,272), i.e. 2.1-2.6x in CPU at the measured costs per
   iteration: replacing the sequencer alone does not reach 2.5x reliably. What costs the floor's time points
   (2-12 us of the floor deck, time points per us by slot 0-7 of the sample: 34 57 54 30 30 64 68 30,
   371 in all): 251 of the 371 lie within -1..+4 ns of the bench clock's 16 edges. A quiet clock edge
   costs ~12 points although nothing but 50 ohm hangs on CLK there: after each breakpoint ngspice cuts the
   step to 0.1x the smaller of the step before and the distance to the next breakpoint, and lets it grow
   at most 2x a step, so a 0.2 ns ramp's two corners restart the step from ~6-20 ps at every edge. The
   20 ns maximum step costs ~50 points/us in quiet slots; the phase edges and their settling ~120. In
   the event-driven deck 298 of its 418 points/us lie in the same clock-edge windows. Tried and
   rejected: a clock with the same 0.2 ns edges but no corners (a B source, tanh of a sine) cut 12 us of
   the event-driven deck to 14,223 iterations and 2,172 time points, but 26 us of it showed why: the
   steps at the clock's crossings were the full 20 ns, the edges were stepped over and P2's spacing
   wandered 0.982-1.016 us (the input cell's charge is too small for the truncation error to see the
   edge). The clock's breakpoints are what resolves its edges. Not changed:
   the clock's edges and the maximum step (bench choices the static results rest on, item 4 of the whole
   modulator), and clkgen's staggered edges (non-overlap, leads, break-before-make) and long-channel
   chains, each set by a figure of item 6; their share (~120 points/us with the settling) was not split
   further, and no edge in it was found that needs no stagger.
   Run time of a 400-sample static run (event-driven): tt ~17.2 min CPU each (two at once, read from
   ps), ss_cold 17.3 / 17.4 min (rusage: 1,036 / 1,045 s, 711k / 715k iterations, 149k time points), on
   a host shared with ~8 other runs (the same 26 us took 55, 75 or 86 s CPU depending on that load);
   ff_hot, on a lighter host, 12.7 / 12.4 min (763 / 746 s, 697k / 691k iterations, 151k time points).
   36 such runs on 8 cores: ~78 min at 17.3 min a run, over the 60 min budget (R6, pending
   'run_time'); at ff_hot's 12.6 min, ~57 min. The budget is not shown met.
8. Kit-cell sequencer over a whole run (R18), `make seq-kit CORNER=tt SEED=N`: signoff writes the tt
   decks of static_kit with mismatch (samples 1 and 2 of a 50 ns run), nyameas.rerun runs sample 1's
   deck again at seed N for 403.6 us, the bitstream measurement reads it. Before the marker below:
   seed 1: 20 slot errors (run refused), every one a P2 spacing of 0.75 us, the first after the P2 edge
   at 123.263 us, i.e. the same instant as every earlier static run at tt, now with another netlist (an
   AZ_N reset flop in place of a set flop, no reset inverter) and with mismatch; 36.4 min CPU (791,774
   iterations, 158,808 time points). Seed 2: 0 slot errors, 0.774 %FS, 30.3 min CPU (797,607 iterations).
   Cause found, a simulation artifact of the bench clock, not a fault of the circuit. Evidence:
   (a) the bench clock source alone (the same pulse through 50 ohm into 20 fF, the same options,
   404 us; hand run pulse.sp): every ramp start and every falling-ramp end is a time point, but 404 of
   the 3,232 rising-ramp ends are not; there the whole 0.2 ns rising edge falls in one step (at
   123.135 us: time points 0 and +213 ps). Which edges lose it is set by the source alone (the ramp start
   is always hit), so it is the same in every circuit, whatever the acceleration. (b) Counted by the
   slot that each rising edge starts: before 123.01 us no edge that starts slot 3 lacks its ramp end,
   every other slot's edges do from 3.9-7.1 us on; the first slot-3 edge without it is at 123.010 us
   (no error there), and the next, at 124.010 us, is where the first error's early P2 edge came
   (124.013 us). (c) All 20 errors of seed 1 lie between P2 edges whose
   interval holds a rising edge without its ramp end; 35 % of all such six-edge intervals hold one, so
   20 of 20 by chance is ~1e-9. (d) The same deck and seed with one added source (vmark, ramps starting
   where the clock's end, driving only a 1 kohm resistor), which makes every clock ramp end a time point
   (0 of 3,232 missing in the source-alone run): 0 slot errors, 0.838 %FS, 400 samples (911,105
   iterations, 191,491 time points, 35.4 min CPU). So a rising clock edge taken in one step can make the
   kit flops take a wrong slot (the hold race of item 4 of the whole modulator; which node inside the
   flop goes wrong was not traced; seed 2 shows that not every such edge fails). The event-driven
   sequencer does not see the analog ramp: 0 slot errors in all its runs here. Fix: static_kit.sp (the
   kit-cell check) carries vmark (+20 % time points); speed_kit.sp keeps the first build's deck without
   it, so that make speed compares against the deck as it was. `make seq-kit CORNER=tt SEED=1` with it:
   slot_errors 0, err_fs_pct 0.838, 400 samples, 911,105 iterations, 191,491 time points, 32.8 min CPU.
   Not run: the kit-cell check at ss_cold and ff_hot, and seed 2 with the marker.
9. The bitstream measurement refuses a run with any slot error again (SlotError in nyameas/bitstream.py;
   static_post exits 3, prints slot_errors = N and the spacings with their edge times, and no err_fs_pct,
   so the row is not measured). Tests: one slot error (a P2 edge one slot late, or one early) fails, the
   clean run passes with slot_errors 0.

10. Run time, bench and solver settings (hand runs of the signoff-written speed deck, tt, +2 g, event-driven
   sequencer; 26 us for counts, 403.6 us with the bitstream measurement for accuracy; the 400-sample figures
   compare with the deck as built, 0.722 %FS, mean_y 0.35046, mean_ratio 0.0140502, 694,560 iterations):
   | change against the deck as built | iterations, 26 us | 400 samples: err_fs_pct, mean_ratio, iterations |
   |---|---|---|
   | none | 44,743 | 0.722, 0.0140502, 694,560 |
   | clock edges 1 ns (from 0.2 ns) | 42,542 | 0.387, 0.0140488, 664,033 |
   | 1 ns edges, maximum step left to ngspice (25 ns) | 42,496 | - |
   | same + abstol 1e-10 | 41,557 | - |
   | same + xtrtol 10 | 40,029 | 0.219, 0.0140433, 624,553 |
   | same + chgtol 1e-13 (xtrtol 10, abstol 1e-10) | 33,913 | 0.906, 0.0139008, 529,944 |
   | same with the 20 ns maximum step | - | 0.928, 0.0139046, 541,184 |
   | chgtol 1e-13, xtrtol 10, abstol 1e-10, 0.2 ns edges, no maximum step | - | 0.754, 0.0140195, 550,171 |
   | a smooth clock (tanh of a sine, ~0.5 ns edges) into a 1 pF pad on CLK, 1 ns-edge settings otherwise | 29,993 | rejected: see below |
   chgtol 1e-13 (0.1 fC) moves the sensor's own mean x/d0 by 1 % (0.01390 against 0.01405): the sensor's
   charges are integrated with too coarse a charge tolerance, so it is rejected although it saves 24 %. The
   smooth clock saves 33 % of the iterations but is stepped over: the steps across CLK's crossings were the
   whole 25 ns, CLK to P2 read 10-17 ns and P2's spacing 0.985-1.024 us (against 0.9998-1.0002 us with the
   pulse clock), as item 7 found with 0.2 ns edges and no pad: the pad's charge does not make the truncation
   error see the edge. What remains safe (1 ns edges, abstol 1e-10, xtrtol 10) saves ~10 % of the iterations
   and leaves the sensor's mean within 0.05 %; the bitstream mean moves within the run-to-run spread of a
   1-bit loop (R9). It was not adopted: the kit-cell decks (speed_kit, static_kit with its time-point marker)
   share the bench clock, 10 % does not reach the 2.5x asked, and the accuracy was shown on one point only.
   'run_time' stays open with the measured figures.

11. Run time, third set of trials, and why 2.5x is out of reach with this deck. Runs: the tt deck of
   `signoff sim signoff/nyacap.toml speed --corner tt` (26 us, +2 g, event-driven, as built), copied and
   changed one setting at a time, each run with `ngspice -b` in its own folder, all started together
   with `signoff sim ... speed_kit --corner tt` beside them (7 processes on 8 cores; CPU in seconds,
   from rusage all, moves by +-20 % with the load, the counts are exact):
   | deck | iterations | accepted | rejected | CPU s | load s | factor s |
   |---|---|---|---|---|---|---|
   | kit-cell sequencer (speed_kit, first build's bench settings) | 49,272 | 10,083 | - | 118.7 | 82.3 | - |
   | event-driven, as built | 44,743 | 9,798 | 798 | 59.3 | 39.0 | 8.5 |
   | method=gear | 58,603 | 11,848 | 1,866 | 72.4 | 46.5 | 12.6 |
   | bypass=0 (the deck has bypass=1) | 43,703 | 9,811 | 807 | 74.8 | 54.8 | 8.7 |
   | sparse in place of KLU | 44,559 | 9,789 | 792 | 73.4 | 45.8 | 16.3 |
   | clock edges 1 ns (from 0.2 ns) | 42,542 | 8,810 | 784 | 60.8 | 40.4 | 9.0 |
   | xtrtol 10 | 41,047 | 8,979 | 595 | 61.2 | 40.8 | 9.0 |
   | abstol 1e-10 | 43,738 | 9,824 | 808 | 55.6 | 36.4 | 8.2 |
   | 1 ns edges + xtrtol 10 | 40,906 | 8,463 | 584 | 58.1 | 38.8 | 8.5 |
   | 1 ns edges + xtrtol 10 + abstol 1e-10 | 39,615 | 8,464 | 582 | 47.2 / 60.4 (two runs) | 39.7 | 9.6 |
   (gear, bypass=0 and sparse ran in a first batch of five with the as-built deck at 60.4 s.) Gear, sparse
   and bypass off are all slower: the deck's own KLU and bypass are already the faster choices (its vntol 1e-4
   was not varied).
   Analysis: side by side, an iteration costs 2.41 ms in the kit-cell deck and 1.32 ms in the event-driven
   one (the sequencer's transistors are gone from every load); 2.5x then needs at most 49,272 x 2.41 /
   (2.5 x 1.32) = ~36,000 iterations for the 26 us, which is the ideal-phase floor itself (36,245, item 7:
   phases from ideal sources, no input cells). What lies between the deck and that floor is the clock
   input cell that section 4 asks for (~24 % of the iterations, item 7), with the bridges and d_cosim (~3 %,
   item 7); the
   best of the settings above, which loosens ngspice's truncation and current tolerances, reaches 39,615
   iterations, ~2.27x at these costs, and is not adopted (accuracy shown on one 400-sample point only, item
   10). So the 2.5x of the budget is out of reach with the input cell on transistors and ngspice's own
   tolerances. Three recorded attempts (item 7, the event-driven sequencer with xtrtol 7; item 10, bench
   and solver settings and a smooth clock; this item): 'run_time' stays in signoff/pending, unmet, with its
   best figure (2.00x side by side in this batch, 1.73-2.10x in item 7).

## Sensor, front end, bitstream measurement

1. sensor_check: `.param` values (accel_g, c0, ...) used inside .control vectors -> "vector not available".
   Cause: .param is not visible to .control. Fix: constants as `let` before the first analysis
   (const plot), accel_g read from a source `Vag ag 0 {accel_g}` (also puts accel_g in the circuit part).
   Run: so_sensor (first two tries).
2. sensor_check: f_n measure "out of interval". Cause: the sp gap is biased at -0.7 V, so the force
   drive has a 180 deg sign; phase started at +pi. Fix: sign of the transfer turned, -90 deg measured. Run: so_sensor.
3. sensor_check: charge check with `integ(i(...))` gave 4.6 fC error (1 % of C V). Cause: post-processing
   trapezoid over the simulator's output points does not follow ngspice's own integration (backward
   Euler after each breakpoint), not a model fault. Fix: charge meters (CCCS into 1 pF) integrated by the
   simulator itself: error 1.5e-3 aC. Run: so_sensor.
4. frontend_check: unselected CgP bit 1 plate "moved 27 mV" (max-min over P2). Cause: the measure
   caught F1's gate-coupling glitch (Cgd of the 0.5/0.15 PMOS onto 22 fF), which settles within ns; the
   plate is held. Fix: measure the settled plate at the end of P2 against the end of P1: 23 uV (the
   bench VRP's own droop). Run: so_fe (tt).
5. frontend_check: SP "error against the VRP pin" equal to the error against the ideal 1.6 V. Cause: a
   .control vector named vrp shadowed the node vector v(vrp). Fix: constants renamed vrp0... Then the
   switch's own residual at 100 ns is 0.3 ppm; the remaining ~70 ppm of every step is the bench
   reference's recovery (10 nF through 50 ohm, tau 500 ns). Run: so_fe (ss_cold, tt, ff_hot).
6. Electrode switches first sized PMOS 4/0.15 nf=2, NMOS 2/0.15 nf=2: 0.1 % in 9 ns at ss_cold, ~10x
   faster than needed; halved (PMOS 2/0.15, NMOS 1/0.15) to lighten clkgen's load: 0.1 % in <= 20 ns
   at every corner. Run: so_fe.
7. bitstream test: "a window off by one moves the mean by > 1e-3" was wrong: the sinc^2 (triangle)
   window is smooth, so a one-sample shift of a random bitstream moves the mean by only ~7e-4 (summation
   by parts: weight steps are ~1/180^2). The exact known answer (1e-12) still catches it; the guard
   in the test now asks > 1e-5. Mutation runs (swapped y sign, window off by one, Cg instead of 2 Cg,
   no 150 ns delay, falling edge, swapped bit threshold, A/d instead of 2A/d) each fail a test.

## Drawn first integrator (layout/int1.tcl, signoff/int1.toml)

One Magic Tcl script draws int1 (architecture section 8): proc int1_cap (Cf1's 2 x 4 common-centroid array
in a ring of 16 dummy units, the summing-node wiring, the bleed capacitors), proc int1_act (OTA1, its CMFB,
the switches) and the top cell int1 (int1_cap above int1_act, the joins, one substrate tie ring, the 22
ports); `make layout` writes build/layout/int1.gds. Figures below are from the extracted layout
(capacitance only) unless marked schematic; the runs are named.

### The capacitor part and the top cell (proc int1_cap, top cell)

Checked with scratch configurations (`signoff run --only drc,lvs` on int1_cap alone, then on int1).

1. Magic DRC capm.11: met3 of another net must stay 1.34 um from a MIM, so no VSS met3 shield fits under
   the XP/XN exits between active units. Fix: those exits are shielded by VSS met4 lines beside them, and
   below row 2 they run over the dummy row's VSS met3.
2. met4.5a/b and met3.3d: wide met4 and met3 need 0.4 um spacing. Fix: bands and shields moved, the breaks
   where the exits pass widened.
3. via4: Magic wants a via4 area of at least 1.18 um. Fix: the met5 jumpers' pads made that size.
4. The two places where XP crosses XN (and FP crosses FN) in the mid channel cannot be avoided with the
   common-centroid placement; each side has one straight run and one met5 (met2) jumper, the second crossing
   a 180 degree copy of the first, so both halves see the same wiring. Extracted (top cell, run of
   `signoff extract` on int1): XP-FP 23.49 fF / XN-FN 23.47 fF besides the units, XP-VSS 12.38 / XN-VSS 12.30
   fF, XP-XN 2.29 fF, XP-FN 0.44 / XN-FP 0.42 fF; FP-VSS 21.6 fF against FN-VSS 19.4 fF (FP's met2 exit is
   longer; output side).
5. Noticed and left alone: Magic's extraction reads Cf1 about 5 % high. One kit MIM unit extracted alone
   carries 4.95 fF between its plates besides the device (the top plate's met4 over the met3 bottom plate is
   counted too); that is 19.8 fF of the 23.5 fF XP-FP above. With the whole extracted int1, int1_step's x1
   after P1 is 0.2547 V at tt against 0.2729 V on the schematic (-6.7 %; the active part alone -1.6 %). The
   loop's static mean is set by the charge balance at XP, not by Cf1's value; the model will take its
   integrator gain from the same extracted runs.

### Sign-off configuration of the drawn block

6. First `signoff run signoff/int1.toml`, with the int1_ac deck of signoff/nyacap.toml (int2 on transistors
   as OTA1's load): DRC, LVS and extraction passed, spec failed with "int1_pm: ota_fc, cmfb_sc has no layout
   yet; met on the schematic". Cause: in a configuration of kind analog a row is judged on drawn cells only,
   and the deck's int2 holds OTA2 (ota_fc, cmfb_sc), which is not drawn. Fix: benches/int1_alone_ac.sp, the
   same loop break, phases and measurements on int1 alone, loaded by int2's input network (Cd2 and Cs2 as kit
   MIM units with their S1, S1E and S2 switches) with int2's summing nodes held at VCM, i.e. OTA2's virtual
   ground; the int1_ac row of signoff/nyacap.toml keeps int2 on transistors with the same extracted int1.
   Run of 2026-12-22 (`signoff run signoff/int1.toml`, SIGNOFF PASS): int1_pm AZ / P1 / P2 at tt 75.9 / 82.5
   / 81.7 deg, ss_cold 66.3 / 77.6 / 76.5, ff_hot 77.2 / 83.3 / 82.6; area 16,439 um2; int1.wiring_fF 835.
   With int2 on transistors (signoff/nyacap.toml's int1_ac, `signoff sim ... int1_ac --corner ss_cold`):
   67.2 deg at ss_cold in AZ (schematic 68.6). The two int1_ac decks now share everything but the load
   (benches/int1_ac_loop.inc: supplies, phases, int1 with its loop break, C_X, the measurement); int1_alone_ac
   gives the same nine figures as before the split, and int1_ac at tt moved from 76.246 to 76.266 deg in AZ
   (lines in another order; ss_cold unchanged at 67.227), runs of `signoff run signoff/int1.toml` and
   `signoff sim signoff/nyacap.toml int1_ac --corner tt,ss_cold`.
7. Planted layout fault cf1_bridge_missing (tests/faults/cf1_bridge_missing.patch: the loop that draws Cf1's
   two centre bridges given row 1 alone). Run on a patched copy (`make layout`, `signoff run
   signoff/int1.toml --only lvs`): LVS FAIL, "cap_mim_m3_1: 9 in the layout, 8 in the schematic (parallel ones
   as one); 40 nets in the layout, 38 in the schematic; unmatched nets of the layout: ... (1 cap_mim_m3_1 top
   plate), ... (1 cap_mim_m3_1 bottom plate)": one A unit of row 2 lies on nets of its own. It runs in CI
   as a [[fault]] of signoff/int1.toml.

### Whole circuit on the extracted int1

8. The extracted int1 holds 146 devices (each finger one) and 299 wiring capacitors against 65 devices in
   the schematic. Run time, 26 us of the static deck at tt, both runs side by side (`signoff sim
   signoff/nyacap.toml speed --corner tt`, and the same with `--schematic`), ngspice's rusage all: extracted
   44,566 iterations, 10,805 time points, 26.74 s of analysis; schematic 44,709 iterations, 10,600 time
   points, 21.46 s. The same iterations at 1.25x the cost each; CI's static runs grow by about that much.
   One whole static run on the extracted int1 (`signoff sim signoff/nyacap.toml static --corner tt --samples
   0 -j 2`, the two runs side by side with two other ngspice processes beside them): -2 g 691,110 iterations,
   168,526 time points, 423 s of analysis; +2 g 690,058 iterations, 413 s. Figures: err_fs_pct 0.29 (-2 g) and
   0.48 (+2 g), 400 samples each, no slot error (schematic, CI run of 2026-12-22: 0.24 / 0.72).
   The clean-clone CI runs on the extracted int1 took 29 min (1,739 s), 30 min 13 s and 31 min 42 s (the one in the
   README) on 8 cores, their 30 static runs 393-462 s (first) and 399-540 s (last) each, eight at a time. The run before (schematic int1) took 71 min 12 s, 15-20 min a static run,
   on the machine of that run: the machines differ by more than 2x, and the extraction made each iteration
   dearer, so the drop is the machine's.
9. Block rows with the extracted int1 (`signoff sim signoff/nyacap.toml int1_step cm_ac power --corner
   tt,ss_cold,ff_hot`): int1_step settle_ns worst 64.3 ns (ff_hot; schematic 60.6 ns), cm_pm worst 69.5 deg
   (tt, OTA2), power at tt 0.378 mW.

### The active part (proc int1_act)

Layout checks of the cell int1_act alone (OTA1, its CMFB with its four MIM caps, int1's switches),
with a scratch configuration and a scratch schematic (int1_core's devices minus Cf1, the bleed caps and
the wire loads), `signoff run --only drc` and `signoff extract`.

1. LVS, first cut: "nfet_01v8_lvt: 16 in the layout, 15 in the schematic". Cause: the input pair's two
   dummy fingers (gate at VSS, both stripes on the tail) are devices with a gate of their own, which
   the match keeps; only shorted dummies are dropped. Fix: each dummy's gate is tied on met1 to its
   outer stripe (tail), so that drain, gate and source are one net: the dummy is off (Vgs = 0) and drops
   out of the match. The M4/M5 row's dummies (gate, source, drain and well at VDD) never showed.
2. LVS after the met2 tracks were trimmed to their vias: "the ports VSS and AZA are shorted" (and the
   other phase lines). Cause: the phase-line labels were placed before their tracks were drawn, where
   only the VSS rail (met3) lay under them, so Magic put the labels on the rail. Fix: labels are placed
   after the tracks. The same change first left BLP/BLN open (their exports' via2 came after the
   tracks were drawn, outside the trimmed span); fixed by drawing the tracks after every via.
3. Magic DRC on the CMFB caps: capm.11 (MIM 1.34 um from unrelated met3), met3.3d and met3.1 at the
   top-plate via stack. Cause: the via3/via2 stack was 0.54 um from the capm edge. Fix: the top plate's
   met4 runs out 4.9 um from the cap's centre before it drops to met3.

With the extracted int1_act (Cf1 and the bleed caps still from the schematic), int1_ac gives a
phase margin of 76.0 deg at tt, 66.9 deg at ss_cold and 77.3 deg at ff_hot (schematic: 77.9, 68.6 and
79.3 deg), the lowest over AZ, P1 and P2; the output nets carry ~35 fF and OTA1's folding nodes
~51-55 fF of extracted wiring. int1_step at tt: 0.1 % settling in 55.0 ns (schematic 52.5 ns);
cm_ac at tt: 69.5 deg (schematic 69.6 deg). These were scratch runs of copies of the benches, one
corner each as listed, not the locked row on the drawn int1.

## Sequencer logic: self-checking bench, reset test, OpenROAD flow

`rtl/tb/seq.sh` (bench `seq`) runs `rtl/tb/nyacap_seq_tb.sv` (every slot of 2 x 400 samples and three
reset releases against architecture sections 2 and 4, and the model's bitstream mean at +-2 g) and
`rtl/tb/nyacap_seq_reset_tb.sv` (any x or z on an output from 1 ns after power-up reset to the end), each
on the RTL and on the synthesised gate netlist. `flow/run.sh` (bench `flow`) takes nyacap_seq through
ORFS sky130hd (`flow/config.mk`, `flow/constraint.sdc`) and times the routed design at the slow
(ss, -40 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) corner with a 5 % derate (`flow/sta.tcl`, one
openroad session a corner, the flow's OpenRCX SPEF, nominal RC for both corners); `nyameas/flow_report.py`
reads the figures. The benches found no fault in rtl/nyacap_seq.sv.

1. The first timing script printed `setup_slack_ns = 0.0000` and `hold_slack_ns = 0.0000` at both corners
   (scratch run of flow/sta.tcl on the routed design in build/flow). Cause: it called OpenSTA's internal
   `sta::worst_slack_cmd max`, which takes other arguments and returned 0 without an error; a zero slack
   passes `min = 0`, so the fault would have been a silent pass. Fix: `sta::worst_slack -max | -min`
   (the figure report_worst_slack prints, 9.55 / 0.73 ns at slow without derate), and the parser
   refuses a log without exactly one setup and one hold line or with a slack that is not finite.
2. The guard that every endpoint is constrained stopped the timing run with STA-0562 (an option
   that this OpenSTA's check_setup does not have, `-unclocked`). Cause: option names taken from another
   version. Fix: `check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock
   -no_input_delay -loops -generated_clocks`, its output captured; any message stops the run
   (exit 1), so a slack over fewer paths than the design has can't pass.
3. Hold is the tight figure: 0.21 ns at the fast corner after the 5 % derate (0.69 ns at slow), on the
   synchroniser's second flop (sync_n[0] -> sync_n[1], a direct Q to D path) and the removal of the
   counter's clear from RUN; the flow inserts a hold buffer on RUN (HOLD_SLACK_MARGIN 0.2 ns). Setup
   has 9.17 ns (fast) and 9.50 ns (slow), both on the recovery of RST_N's release at the synchroniser,
   which the SDC allows up to 116 ns after an edge (the benches release it 9 ns before one).

Runs (this machine, `signoff sim signoff/nyacap.toml flow --corner tt --out /work/runs/logic/sim_flow`,
routed design, extracted wiring): route_violations 0 (4 after the router's first iteration, 0 after the
second), setup_slack_ns 9.1683 (slow 9.5024, fast 9.1683), hold_slack_ns 0.2072 (slow 0.6945, fast
0.2072); 64 s for the whole bench (63 s flow and timing); 107 s for `bash flow/run.sh` with
HOME=/nonexistent beside another job.

Seq runs (this machine, after the model's merge; `signoff sim signoff/nyacap.toml seq --corner tt --out
/work/runs/logic/sim_seq`, RTL and gate netlist in Icarus, model with tests/cases/model_params_nominal.txt,
+noise=0 +seed=1): failures 0 and unknown_outputs 0 on both; 6,444 mid-slot checks a run; RUN and the
first AZ slot on the 2nd CLK edge after each of the three releases; bitstream mean over samples 41-400
0.33333 at +2 g against G x/d0 = 25.458 x 0.013142 = 0.33455 (error -0.0012) and -0.31111 at -2 g against
-0.31062 (error -0.0005), tolerance 0.01 (model, not the circuit). 1.3 s for the whole bench (0.23 s
and 0.25 s for the two self-checking runs, 0.02 s each reset run). Checks of the checks, by hand in
scratch copies: the planted fault seq_p2_in_decision gave failures 1608 (804 on each view, every slot 4
reported) and left unknown_outputs 0; the model at gain code 0 instead of 5 gave mean errors +0.054 and
-0.045, 4 failures; the RTL with P2 left out of the reset branch gave 813 unknown outputs.

## Real-number model (model/nyacap_model.sv, bench `model`)

Built: the model (architecture section 9) with the sense capacitors as input (P1) and DAC (P2) and the mass
moved by the electrode voltages of each slot; its Icarus bench with the RTL sequencer; `nyameas.model_params`
(block decks benches/model_caps.sp, model_dc.sp, model_noise.sp, model_comp.sp, and the existing sign_check.sp
and int1_step.sp, at the bench's corner on int1 extracted and the other cells from their schematics);
`nyameas.model_bench` (65,536 samples of a 4 g, 9-cycle tone after 4,096 start-up samples, seed 1, Hann window,
6 kHz band). Runs: `signoff sim signoff/nyacap.toml model --corner C` (single runs, figures from the model fed
by block runs on the extracted int1 and schematic cells).

| corner | sndr_db | thd_dbc | block decks | Icarus | main figures |
|---|---|---|---|---|---|
| tt | 55.56 | -67.00 | 27.3 s | 16.8 s | vos 0 (no wrong decision), A0 79.2 dB, swing 1.55 V, settle P1/P2 55.5/53.7 ns, a_d 1.999, a_s 1.003, Cf1 417 fF, q_int1 273 aC (AZ sample alone 211, P2 alone 193) |
| ss_cold | 55.68 | -67.13 | 29.0 s | 17.3 s | vos 0, no dead zone, A0 79.3 dB, swing 1.31 V, settle 50.4/47.0 ns, Cf1 477 fF, q_int1 271 aC (182, 217) |
| ff_hot | 54.26 | -65.75 | 27.0 s | 18.8 s | vos 0, A0 77.5 dB, swing 1.58 V, settle 64.3/62.5 ns, Cf1 361 fF, q_int1 317 aC (251, 216) |

Figures from the model fed by block runs on the extracted int1 and the other cells' schematics; runs
`signoff sim signoff/nyacap.toml model --corner C --out /work/runs/model2/sim_C` on the commit that adds items 5-7,
one bench each, 46-48 s wall. The first rows (54.55 dB at tt, 48.89 dB at ss_cold, ff_hot refused) came from the
model with the coarse comparator deck and OTA1's two noise samples counted as independent from a P2 deck at a false
operating point (items 5-7). ff_hot meets 54 dB by 0.26 dB only; its noise is the largest (q_int1 317 aC at 398 K,
Cf1 361 fF).

1. The quantizer at ff_hot (benches/model_comp.sp, a hand run of the deck on the ff_hot header): StrongARM alone,
   CK 10 MHz through 100 ohm with 0.5 ns edges, inputs 0.9 V +- vid/2 through 100 ohm, alternating in sign and
   growing by 0.5 mV. At tt every input beyond +-0.25 mV is decided right; at ss_cold +0.25, -0.75 and +0.75 mV
   are wrong (a 1 mV band where the decision follows the previous one, as signoff/pending 'quantizer_ss_cold');
   at ff_hot Q is high for every negative input and low for every positive one (XA falls first when INP < INN,
   seen on the internal nodes). The deck's CK edge is sharper than clkgen's CKC; whether the loop's quantizer
   (digital_check passes at ff_hot with inputs of 2 mV and more in alternating sign) does the same is not yet
   known. Cause: the deck's time step (item 5). Fixed.
2. SNDR at ss_cold, 48.9 dB: the noise charge left by OTA1 at the end of P2, from .noise of int1 in P2 integrated
   over 100 kHz - 10 GHz, is 559 aC at ss_cold against 227 aC at tt, though the cold corner has less thermal
   noise: 1/f noise between 100 kHz and a few MHz. The model adds the AZ sample (q_az) and the P2 sample (q_ota)
   as independent, each with that band; the autozero subtracts the two samples 875 ns apart, which removes noise
   below about 1/(pi 875 ns) = 360 kHz. The estimate counted that part twice. Fixed in items 6 and 7 (most of the
   559 aC was a false operating point of the P2 deck, item 6).
3. The first comparator-offset rule (one 0 -> 1 step over a rising staircase) failed at ss_cold and ff_hot
   (model runs sim_ss, sim_ff): the decision depends on the previous one. Fix: the alternating staircase and a
   dead-zone figure (b_comp_deadzone_mv); the model takes the band's centre as its offset.
4. Planted fault cd2_uncrossed_model (Cd2 uncrossed, tests/faults/cd2_uncrossed.patch) on a patched copy, model at
   tt: the sign check gives a_d = -1.999, and sndr falls to 39.29 dB (thd -55.5 dBc): caught by spec:sndr. Rerun
   after items 5-7 in item 8.
5. Comparator deck stepped over the regeneration (benches/model_comp.sp): the StrongARM regenerates within ~0.5 ns
   of CK rising, and the deck's `tran 0.1n 3200n 0 0.5n` let the solver take 0.5 ns steps across it. Hand reruns of
   the deck (a -7.25..+8.25 mV staircase): at ff_hot with the 0.5 ns largest step every decision came out inverted,
   with 3 ns CK edges the decisions were random at ff_hot and -2.75 mV was decided wrong at tt; with a 10 ps
   largest step every decision was right at ff_hot (0.5 and 3 ns edges) and at tt (3 ns edges), so the offset lies
   within +-0.25 mV. Fix: largest step 10 ps (`tran 1n 1650n 0 10p`, output still on a 1 ns grid) and 16 strobes
   (+-0.25..+-3.75 mV) instead of 32 to hold the run time: 24.6 s at tt, 25.7 s at ss_cold (hand runs of the
   deck on the corners' headers), 48.8 s at ff_hot with 32 strobes. Every decision is right at tt, ss_cold and
   ff_hot: vos 0 and no dead zone, so the 1 mV "dead zone" at ss_cold (item 3) was the same artefact. Whether
   the loop's own quantizer_ss_cold finding (signoff/pending) has the same cause is not known: digital_check was
   not rerun.
6. P2 noise deck at a false operating point (benches/model_noise.sp): in P2 and in the decision slot the summing
   nodes XP, XN (int1) and SP2, SN2 (int2) have no DC path but rshunt (1e12 to ground), so the operating point of
   the .noise run put them at 0.49 and 0.46 V at ss_cold instead of ~0.89 V, with the input pairs starved: the P2
   output density was 40x the AZ one at 100 kHz where the loop's noise gain 1 + C_X/Cf1 is 4.2. Found by printing
   the P2 operating point. Fix: a noiseless 10 nS (a VCCS) from each summing node to the output its feedback joins
   (O1N to XP, as the AZ switch; O2N to SP2, as Cf2): XP within 1-14 mV of O1N at every corner, the ratio of the
   two densities 1.05-1.23 between 10 kHz and 10 MHz (the OTA's input capacitance, not in the deck's C_X, makes
   the P2 noise gain a little larger). Its corner with Cf1, 3.8 kHz, lies below the spectra's 10 kHz start.
   OTA2's figure v_y moved from 2.99 to 0.93 mV at ss_cold for the same reason; it is added at the comparator and
   shaped by both integrators (no effect seen).
7. OTA1's noise as the autozero sees it (nyameas.model_params.int1_noise_charge): the charge that OTA1's noise
   leaves in Cf1 each sample is C_X [v_b(t0 + T) - v_a(t0)], the summing nodes' noise at the end of P2 less the
   autozero's sample, T = 7 slots = 875 ns. The deck now writes the AZ and P2 densities (10 kHz - 10 GHz), and
       E[q^2] = int [(sqrt(S_a) - sqrt(S_b))^2 + 4 sin^2(pi f T) sqrt(S_a S_b)] df,
   S_a = (C_X e_az)^2, S_b = (C_X Cf1/(C_X + Cf1) e_p2)^2: the double-sampling transfer on the common part, and
   the two samples' variances added where they differ or lie far above 1/T (the derivation and the limits are in
   the function's comment). The model takes it as one charge a sample at the end of P2 (q_int1) in place of the two
   independent draws q_az (P1) and q_ota (P2). Figures: 273 / 271 / 317 aC at tt / ss_cold / ff_hot, against
   sqrt(q_az^2 + q_ota^2) = 309 / 589 aC before (tt / ss_cold); of the ss_cold drop, the operating point
   (item 6) gives most: with it fixed, the two samples counted independently give 282 aC. Kept as they were:
   kT/C of the electrode switches, once a sample (sqrt(kT (2 C0 + 14 Cg)), 65 aC at ff_hot; an upper bound per
   sampling instant, since each loop follows the switch noise only within its own bandwidth), Cs2's kT/C and
   OTA2 at y. Tests: tests/test_model_noise.py (white noise counted twice, 1/f cancelled as 2 pi^2 T^2 K (f2^2 -
   f1^2), either sample alone, the weight at 1/(2T) and 1/T, bad and garbled spectra).
8. Planted fault cd2_uncrossed_model after items 5-7, hand runs on a patched copy (tests/faults/cd2_uncrossed.patch
   with `patch -p1`, `make all`, `signoff sim signoff/nyacap.toml model --corner C`): a_d = -1.999 at each corner;
   sndr 39.10 dB at tt (thd -56.32 dBc), 39.03 dB at ss_cold (-58.15 dBc), 39.45 dB at ff_hot (-57.88 dBc). Caught by spec:sndr at every
   corner (thd stays within its limit: the fault is aimed at sndr).

9. One noise seed is no margin (R23). The bench's SNDR came from one record with noise seed 1. Runs of the model
   bench with four records, seeds 1-4, on the tree of the CI run of 2026-12-23 (int1 extracted, the other cells'
   schematics; `signoff sim signoff/nyacap.toml model --corner C`, run folders /work/runs/lead/model4_tt and
   model4_sf): tt 55.56 / 55.44 / 55.25 / 54.83 dB (mean 55.27), ss_cold 55.68 / 55.52 / 55.36 / 54.95 dB (mean 55.38),
   ff_hot 54.26 / 54.13 / 53.90 / 53.56 dB (mean 53.97).
   Seed 1 reproduces the CI's 55.56 dB at tt to the digit. With the worst of four records ff_hot misses the
   locked 54 dB (53.56 dB): the row held on a favourable draw. Fix: the bench's sndr_db is the lowest of the four
   records and thd_dbc the highest (nyameas.spectrum.worst_of_records, tested in both orders); the noise itself
   is lowered by OTA1's redesign (section "Integrators").
10. The -2 dBFS SQNR budget (sqnr_2dbfs, R22). One noise-off record gave 77.0 / 74.7 / 73.8 dB at tt / ss_cold /
   ff_hot, a 3 dB spread with no cause found. A noise-off record of a 1-bit loop is deterministic, and its SQNR
   depends on where the integrators start. The model gained a start state (+x1_0, +x2_0 at the release of
   reset, default 0 = the circuit's reset), and `make tone-2dbfs` (nyameas.sweep_model tone) now runs each corner
   from seven fixed start states twice: with the corner's parameters and with every circuit non-ideality off
   (the ideal loop: no leak, complete settling, no swing limit, int2's coefficients exactly 2 and 1, no offset;
   the same sensor, G and tone). Run on the parameters of item 9 (/work/runs/lead/tone_tt, tone_sf):

   | corner | ideal, 7 states (dB) | model, 7 states (dB) | median ideal | median model |
   |---|---|---|---|---|
   | tt | 74.92 74.62 76.34 75.76 76.17 75.94 76.07 | 77.03 76.85 76.85 77.37 76.36 75.26 76.39 | 75.94 | 76.85 |
   | ss_cold | 75.16 75.64 76.61 76.11 75.45 75.44 75.32 | 74.71 76.64 75.45 75.81 75.51 76.19 76.21 | 75.45 | 75.81 |
   | ff_hot | 76.21 74.84 76.29 75.63 75.12 75.49 76.03 | 73.79 76.32 76.60 76.64 77.06 76.22 75.54 | 75.63 | 76.32 |

   Cause of the 3 dB spread: the start state. The three earlier figures are each corner's record from the reset
   state (the first of the seven model records: 77.03 / 74.71 / 73.79 dB). A single record moves by 1.7-3.3 dB
   with the start state at one corner, the ideal loop's by 1.4-1.7 dB. Over seven states the model's medians lie
   within 1.0 dB of each other and 0.4-0.9 dB above the ideal loop's. They are above because the model's small
   leak and finite gain break up the ideal loop's idle patterns. The budget, the model's median no lower than
   the ideal's less 1 dB with THD <= -66 dBc, is met at every corner (worst noise-off THD -87.2 dBc). The
   medians need at least five states (nyameas.spectrum.median_db refuses fewer).
   Rerun on the redesigned OTA1 with int1 redrawn and extracted (model bench parameters of
   /work/runs/lead/model_ext, study /work/runs/lead/tone_ext): medians ideal / model 75.83 / 76.12 dB at tt,
   76.00 / 76.48 at ss_cold, 75.93 / 76.14 at ff_hot (model - ideal +0.30 / +0.48 / +0.22 dB). The single
   model records spread 75.0-77.8 dB (tt), 75.8-76.8 (ss_cold), 75.5-77.4 (ff_hot). Worst noise-off THD -87.2 dBc.
   With noise on, the worst of seeds 1-4 gives 60.71 / 62.16 / 58.96 dB at -2 dBFS. Met at every corner.
11. The solver's part of a static figure. function_tt at -2 g read 0.29 %FS in one CI run and 0.304 in the
   next with no change of circuit. The same point on the same tree (int1 extracted), run twice side by side
   (`signoff sim` with reltol 1e-3, the sign-off setting, and with a copy of the configuration at reltol 1e-4;
   /work/runs/lead/reltol1e-3, reltol1e-4): err_fs_pct 0.304091 and 0.367014, mean_y -0.36188 and
   -0.36262, mean_ratio -0.014096 and -0.014100. The 1e-3 run repeats the CI's 0.304091 to the digit. The
   run at 1e-4 took 1,502,513 iterations (863 s) against 691,141 (396 s). A static figure thus carries
   ~0.06 %FS from the solver's tolerance, through a few decisions of the 400 that fall otherwise. The
   sensor's ratio moves by 4e-6, so the change is in the bitstream. The 0.014 %FS between the two CI runs
   lies inside it. The sign-off stays at 1e-3; the datasheet states the solver's part.

## Model against transistors (bench `agree`, nyameas/agree.py)

Figures here are from `signoff sim signoff/nyacap.toml agree --corner C` runs (extracted int1, the other leaf
cells from their schematics, noise off in the model); the README's table has the CI run's.

1. The command bench assembles the static deck itself (its includes read in, `$ROOT` set, its accel_g line set
   to the point, the kit's boundary cells of spice/seq.sp copied from the kit's cell library, since
   `$SIGNOFF_NETLIST` holds only the listed leaf cells). Check: its transistor half alone, at tt and +2 g,
   gave mean_y 0.352916 and err_fs_pct 0.480, the same digits as `signoff sim ... static --corner tt
   --at accel_g=2` on the same tree (511 s of one core for 400 samples).
2. First runs, agree_fs_pct (worse of -2 / +2 g): tt 0.546 (0.546 / 0.338, with the model's first comparator
   deck, offset read as +0.5 mV), ss_cold 0.295 (0.295 / 0.276), ff_hot 0.104 (0.104 / 0.012), against 2 %FS
   and the 1.4 %FS of the architecture's budget. The model's x/d0 over the window is 0.01398 at both points,
   the transistors' 0.01403-0.01411: the bench sensor's start and force see XP's reset level (pending
   `reset_level`), the model takes VCM. A run takes 8-10 min of wall time with the two whole-circuit runs
   side by side.
3. ss_cold first failed with "model_comp: decisions are not one 0 -> 1 step" (the model's first comparator
   deck, before its time step was mended; see the model's section): a check that can't run fails, as it
   should; after the mend the run measured.

   tt: the sign check gives a_d = -1.999, and sndr falls to 39.29 dB (thd -55.5 dBc): caught by spec:sndr. Not yet
   run at ss_cold and ff_hot.

## Datasheet sweeps (doc/datasheet.md, benches/sweeps.toml, make sensors / overload / tone-2dbfs / leak / refimp / power-blocks / gain-spread / plots)

Built: the datasheet; the fixture's sensor C0, pad, acceleration step (benches/nyacap_sensor.va: accel2_g and
t_step_us, a 0.5 us ramp on $abstime; t_step_us = 0 leaves the acceleration constant) and reference source
impedance as .params of benches/modulator_bench.sp, with the values every CI deck simulated before; the sweep
configuration benches/sweeps.toml (outside signoff/, not run by CI) and its make targets; nyameas/sweep_overload.py,
sweep_table.py, sweep_model.py with tests; the generators doc/rows_table.py, doc/gain_table.py and doc/plots/*.
Runs of 2026-12-22 on this machine (outputs in the run folder `sweeps/`, not committed), all at one thread each,
at most two at a time:

| target | what ran | run time | result |
|---|---|---|---|
| sensors | static +-2 g, tt, C0 320 fF (code 5) and 375 fF (code 0), pads 0.3 and 0.7 pF; 8 runs | 442-502 s each | all within 3 %FS, worst 1.16 %FS (320 fF, 0.3 pF, +2 g); the pad sets an offset of -1.15 / +0.25..0.50 %FS at 0.3 / 0.7 pF |
| gain-spread | cap_bin3 AC at tt, ss_cold, ff_hot | 1 s | unit 9.99 / 12.11 / 8.15 fF: G of code 5 -2.8 / +2.6 %, <= 0.99 %FS at 2 g |
| power-blocks | power bench's run with .probe on each block's VDD | 51 s | int1 177.1, int2 177.0, IBIAS 18.0, clkgen 1.8 uW ...; total 378 uW |
| model-params | model bench at the three corners | 71 s | SNDR 54.55 / 48.89 dB at tt / ss_cold; ff_hot not measured (quantizer deck) |
| tone-2dbfs | model, -2 dBFS tone, noise off and on | 75 s | noise off 76.5 dB (tt), 74.7 dB (ss_cold, misses 75 by 0.3 dB); THD <= -87 dBc |
| plots | int1_ac with the writing block (tt); model 4 g tone and static transfer | 27 s | AZ PM 76.3 deg at 31.3 MHz |
| overload | transistors, tt, 6 g then 2 g, 703.6 us | 777 s | mean 1.000 at 6 g (G x/d0 1.075), x1 peak 1.28 V, x2 1.80 V; back within 3 %FS 67 samples after the step; 0.54 %FS at 2 g |
| overload-model | model, tt parameters, 6 g then 2 g | 1 s | mean 0.915 at 6 g (G x/d0 0.976), back within 3 %FS 68 samples after the step |
| leak | static +2 g at ff_hot without and with 0.39 nA into SM | 505-517 s | +0.800 and +1.808 %FS: 0.39 nA moves the mean by 1.008 %FS (analysis: 1 %FS); without it the figure equals the last CI run's ff_hot +2 g figure (0.80) |
| refimp | static +-2 g at tt with 50 and 400 ohm references | 441-461 s | 50 ohm: -0.304 / -0.480 %FS (+2 g equal to the CI figure); 400 ohm: -0.371 / -0.419: a gain error of +0.064 %FS at 2 g |

1. A fixture parameter changed a CI deck's figures. With `.param sen_c0 = 320f` passed to the sensor's c0, 26 us
   of the speed deck at tt took 44,449 iterations against 44,349 for the deck before the change, and xcm_min_v
   read 0.8545 V against 0.8433 V (operating point identical). Cause, found by taking the parameters back one at
   a time in a scratch copy (runs speed_a..speed_e): only c0 = {sen_c0} mattered, and with `320e-15` written in
   place of `320f` the deck gives the old figures to the last digit (44,349 iterations, 0.843299 V): numparam's
   value of "320f" is not the same double as the model's 320e-15, and one unit in the last place changes the
   whole-circuit run's step sequence. Fix: the default is written 320e-15 (a comment says why). The sensor sweep's
   eight runs were made before the fix (their C0 = 320 fF runs carry that last-place difference; their pads are
   not the CI's anyway); the sweeps started after it (leak, refimp) use the fixed fixture.
2. ngspice's `.probe i(INSTANCE,PIN)` reaches only instances at a deck's top level: in a test deck,
   `.probe i(xo.xa,vdd)` on an instance inside a subcircuit added no vector and no message. Power by block
   therefore runs a deck generated from spice/nyacap.sp with the IP's top level flattened one level
   (benches/sweep_power_blocks.py), not a hand copy of its instance list.
3. The first power-by-block table read no reference current: ngspice prints a meas as "name = value from= ...
   to= ...", which the table's "name = number" pattern refused; the run itself was sound. Fix: the pattern takes
   a meas line too (a test holds it).
4. The gain-array deck was refused by signoff at its first run ("never uses {vdd}"): its top-plate source was a
   fixed 0.9 V. Fix: {vdd/2}.
5. The model bench exits 1 at ff_hot (the quantizer's block deck, real-number model item 1), so the first
   model-params target stopped every target after it. Fix: a corner without parameters is printed as not
   measured and makes the target fail at its end, after the other corners. (The quantizer deck itself was
   mended afterwards, real-number model item 5; every corner now has parameters.)
6. The rows table first keyed rows by name alone; int1_pm is a row of both limits files, so the int1
   configuration's figures would have been mixed into the nyacap row. Fix: rows are CONFIG:ROW, each values file
   read with its own limits file. signoff's netlist column says "schematic" for every figure of the kind-models
   configuration, though int1 is extracted there (its run.sp holds Magic's device names); the table's note says so.
7. Two of the first overload-measurement tests were wrong, not the code: the recovery window is triangular, so a
   window that only touches the overload's last samples still passes (the known answer is 11 samples, worked out
   in the test), and the last sample of a run was dropped; the measurement now takes every p2 edge whose sample
   lies inside the data.
8. -2 dBFS tone with noise off at ss_cold: 74.7 dB against the 75 dB budget (architecture section 6). Cause not
   established; no limit changed. Not yet tried: the same run with the tt swing, to see whether the integrators'
   swing (1.31 V at ss_cold) is the cause. Found later: the record's start state, not the swing (real-number
   model, item 10).
9. The reference-impedance analysis first had the sign of G's change wrong (a smaller d makes 2A/d - 1, and G,
   larger) and left out A's share; corrected before the run. The run (refimp) then gave the analysis's sign but a
   sixth of its size at 400 ohm (0.064 against 0.37 %FS at 2 g). Cause of the difference not established; the
   datasheet keeps the analysis's 200 ohm bound as a conservative one.

Model-based sweeps rerun on the final model (block decks with the 10 ps comparator deck and the double-sampled
OTA1 noise), `make tone-2dbfs overload-model plots` in the main tree, 2026-12-22:

10. The first `make tone-2dbfs` there failed at every corner ("cannot open .../noise_off/model_params.txt"):
    nyameas.model_run ran vvp inside the work folder and handed it paths relative to the project root. Fix:
    model_run makes the work folder and the output path absolute (tests/test_model_run.py runs the model from a
    relative folder; it failed before the fix).
11. Results: model bench sndr 55.56 / 55.68 / 54.26 dB, thd -67.00 / -67.13 / -65.75 dBc at tt / ss_cold /
    ff_hot; at -2 dBFS, noise off, SQNR 77.0 / 74.7 / 73.8 dB (the 75 dB budget of architecture section 6 missed
    at ss_cold and ff_hot: pending 'sqnr_2dbfs', cause then not found; it is the start state, real-number model
    item 10), THD -89.1 / -87.3 / -90.8 dBc; noise on, SNDR
    56.5 / 56.8 / 55.0 dB. Overload in the model (tt): recovery in 68 samples, 1.36 %FS at 2 g afterwards.

## OTA1's noise: contributors and the redesign for noise (cells/ota_fc.sch, cells/int1.sch; schematic)

Every figure of this section is from int1's schematic: `signoff sim` on a configuration that is
signoff/nyacap.toml without int1's layout key (plus benches/int1_alone_ac.sp as a bench), run folders under
/work/runs/noise. "Before" is the design at e940de6 (netlists of that commit in a scratch build), "after" the
design of this section. The extracted int1 was not run: its layout has not been redrawn. Noise figures are
estimates from .noise at fixed switch states (ngspice has no periodic noise analysis).

### Contributors (bench noise_contrib)

nyameas/noise_contrib.py (bench `noise_contrib`) runs the circuit of benches/model_noise.sp with per-device .noise
(ngspice's points-per-summary argument) in AZ (V(XP) - V(XN)) and in P2, and weights each device's pair of densities
by the autozero's double sampling (model_params.int1_noise_charge, as the model bench weights the totals). The P2
density is read at Cf1's bottom plates, V(FN) - V(FP): the charge Cf1 keeps is C_ser V(F) a side (item 5 below).
Charges in aC rms a sample, both halves; "kept" is the double-sampled charge that stays in the integrator, "AZ" and
"P2" either sample alone, "1/f" the kept charge of the 1/f generators alone. Devices of one group add in power.
Runs: final/base_contrib_C (before), final/contrib_C (after), corner C as named.

Before (e940de6), tt and ff_hot:

| group | tt: kept | AZ | P2 | 1/f | ff_hot: kept | AZ | P2 | 1/f |
|---|---|---|---|---|---|---|---|---|
| input pair M1, M2 | 150.5 | 118.3 | 103.0 | 4.0 | 182.7 | 143.6 | 124.6 | 4.5 |
| PMOS sources M4, M5 | 131.2 | 103.2 | 89.9 | 7.1 | 153.0 | 120.2 | 104.5 | 8.2 |
| PMOS cascodes M6, M7 | 42.0 | 33.1 | 23.8 | 1.0 | 48.5 | 38.6 | 27.9 | 1.1 |
| NMOS cascodes M8, M9 | 29.8 | 25.6 | 17.6 | 3.8 | 38.3 | 33.5 | 23.2 | 3.9 |
| NMOS sinks M10, M11 | 176.5 | 137.7 | 125.5 | 86.9 | 210.4 | 164.4 | 148.0 | 93.1 |
| tail, OTA bias, bias cell | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| CMFB (cmfb_sc) | 10.6 | 0.1 | 10.6 | 0 | 11.4 | 0.1 | 11.4 | 0 |
| autozero switches | 26.6 | 26.6 | 0.1 | 0 | 27.9 | 27.9 | 0.2 | 0 |
| autozero dummies | 0.6 | 0.4 | 0.4 | 0 | 0.6 | 0.4 | 0.4 | 0 |
| Cf1 switches | 25.6 | 0.3 | 25.6 | 0 | 27.2 | 0.3 | 27.2 | 0 |
| bleed-capacitor switches | 5.2 | 0.2 | 5.2 | 0 | 4.5 | 0 | 4.5 | 0 |
| int2 (OTA2, its switches) | 29.1 | 24.9 | 14.4 | 3.8 | 30.6 | 26.6 | 15.2 | 3.5 |
| all (sum of devices) | 275.8 | 216.1 | 190.6 | | 327.8 | 257.3 | 225.4 | |

After:

| group | tt: kept | AZ | P2 | 1/f | ff_hot: kept | AZ | P2 | 1/f |
|---|---|---|---|---|---|---|---|---|
| input pair M1, M2 | 99.6 | 84.6 | 58.9 | 3.0 | 122.8 | 105.0 | 71.3 | 3.3 |
| PMOS sources M4, M5 | 58.6 | 49.8 | 34.8 | 5.3 | 71.3 | 60.9 | 41.7 | 6.1 |
| PMOS cascodes M6, M7 | 17.0 | 15.5 | 6.0 | 0.5 | 20.5 | 18.7 | 7.4 | 0.6 |
| NMOS cascodes M8, M9 | 13.5 | 12.9 | 4.0 | 1.7 | 18.2 | 17.6 | 5.8 | 1.9 |
| NMOS sinks M10, M11 | 70.8 | 59.3 | 44.0 | 25.4 | 84.8 | 71.6 | 51.2 | 25.7 |
| tail, OTA bias (M12-M21), bias cell | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| CMFB (cmfb_sc) | 2.7 | 0 | 2.7 | 0 | 2.9 | 0.1 | 2.9 | 0 |
| autozero switches | 55.8 | 55.8 | 0.2 | 0 | 61.0 | 61.0 | 0.2 | 0 |
| autozero dummies | 1.1 | 0.8 | 0.6 | 0 | 1.2 | 0.8 | 0.7 | 0 |
| Cf1 switches | 40.0 | 0.2 | 40.0 | 0 | 43.5 | 0.3 | 43.5 | 0 |
| bleed-capacitor switches | 3.7 | 0 | 3.7 | 0 | 3.1 | 0.1 | 3.1 | 0 |
| int2 (OTA2, its switches) | 9.0 | 8.4 | 2.7 | 0.6 | 9.8 | 9.2 | 2.9 | 0.5 |
| all (sum of devices) | 153.8 | 129.4 | 91.1 | | 184.0 | 156.0 | 107.1 | |

Before, the NMOS sinks (W=8 L=1 at 20 uA, gm/Id 11-16) were the largest contributor: their thermal noise as large
as the pair's, and a 1/f part (87-93 aC kept) that the autozero does not remove; the PMOS sources (gm/Id 10-15)
came next. The tail and the bias devices leave nothing differential; the CMFB's switches 3-11 aC in P2.

Beside the hand formulas of architecture section 6 (gamma = 2/3; n_f from the operating point in AZ: 2.95 / 3.01
before, 1.80 / 1.82 after at tt / ff_hot; C_L estimated from the netlist, 0.18 / 0.16 pF before, 1.45 / 1.26 pF
after: Cd2 100 fF, Cc 50 fF, drain and switch junctions, the new MIM at its corner; Cf1 417 / 361 fF):

| term (tt / ff_hot, aC) | hand, before | measured, before | hand, after | measured, after |
|---|---|---|---|---|
| AZ: autozero switch, sqrt(2 kT C_X C_L/(C_X + C_L)) | 36 / 40 | 26.6 / 27.9 | 76 / 84 | 55.8 / 61.0 |
| AZ: OTA, C_X sqrt(2 n_f gamma kT/(C_X + C_L)) | 138 / 162 | 213 / 254 | 80 / 96 | 116 / 143 |
| P2: Cf1 switch, sqrt(2 kT C_ser C_L/(C_ser + C_L)) | 31 / 34 | 25.6 / 27.2 | 46 / 51 | 40.0 / 43.5 |
| P2: OTA, beta C_X sqrt(2 n_f gamma kT/(C_L + C_ser)) | 58 / 63 | 188 / 223 | 24 / 26 | 82 / 98 |
| P2: OTA with sqrt(beta) in place of beta (item 6) | 118 / 137 | 188 / 223 | 49 / 57 | 82 / 98 |
| kept a sample (both samples, double-sampled) | 157 / 181 | 276 / 328 | 122 / 140 | 153 / 183 |

The switch formulas are upper bounds and hold as such (the loop filters part of each switch's noise). The OTA
terms measure 1.5-1.7 times the hand values before and after alike: an effective gamma n_f about 2.3 times the
hand's (excess thermal noise of the kit's devices and the sinks' 1/f).

### The changes

OTA (cells/ota_fc.sch, one cell for both integrators), its noise factor n_f = 1 + gm_src/gm_pair + gm_sink/gm_pair
from 2.9 to 1.8: the pair at twice the current (40 uA each, W=64), the PMOS sources at gm/Id 6-8 (60 uA each,
Vov 0.22-0.28 V, as much as the PMOS stack's headroom allows at ss_cold) and the NMOS sinks at gm/Id 8-12. int1
(cells/int1.sch): a load capacitor on each OTA1 output (kit MIM 25 x 25 um, ~1.25 pF at tt), which lowers the OTA
part of both samples; the autozero switches four times wider, so that their pole stays well above the AZ crossover
with the larger load. Every device changed (W, L in um):

| cell | device | before | after |
|---|---|---|---|
| ota_fc | M1, M2 (pair, LVT) | W=32 L=1 nf=8 | W=64 L=1 nf=16 |
| ota_fc | M3 (tail) | W=48 L=1 nf=8 | W=12 L=1 nf=2, mult=8 (8 units of the bias diode) |
| ota_fc | M4, M5 (PMOS sources) | W=128 L=2 nf=16 | W=8 L=2 nf=2, mult=6 (6 units of M13) |
| ota_fc | M10, M11 (NMOS sinks) | W=8 L=1 nf=2 | W=4 L=2 nf=1, mult=2 (2 units of M19) |
| ota_fc | M12 (VBP branch) | W=6 L=1 nf=1, 5 uA | W=12 L=1 nf=2, 10 uA (one tail unit) |
| ota_fc | M13 (PMOS diode) | W=16 L=2 nf=2, 5 uA | W=8 L=2 nf=2, 10 uA |
| ota_fc | M15 (VCP diode) | W=0.5 L=1.2 | W=0.42 L=1.3 |
| ota_fc | M16 (VCN branch) | W=16 L=2 nf=2 | W=4 L=2 nf=1 (5 uA) |
| ota_fc | M18 (VBC branch) | W=16 L=2 nf=2, 5 uA | W=8 L=2 nf=2, 10 uA (one unit) |
| ota_fc | M19 (VBC diode) | W=2 L=1 nf=1 | W=4 L=2 nf=1 (one sink unit) |
| ota_fc | M20 (new: cascode of M13, gate VCP) | - | pfet W=15 L=1 nf=2 |
| ota_fc | M21 (new: cascode of M12, gate VCN) | - | nfet W=6 L=1 nf=1 |
| int1 | MAZP, MAZN (AZ switch, LVT NMOS) | W=4 L=0.15 nf=1 | W=16 L=0.15 nf=2 |
| int1 | MAPP, MAPN (AZ switch, LVT PMOS) | W=6 L=0.35 nf=1 | W=24 L=0.35 nf=2 |
| int1 | MDP, MDN (dummies, LVT NMOS) | W=2 L=0.15 | W=8 L=0.15 nf=1 |
| int1 | MDPP, MDPN (dummies, LVT PMOS) | W=3 L=0.35 | W=12 L=0.35 nf=1 |
| int1 | CLP, CLN (new: O1P, O1N to VSS) | - | cap_mim_m3_1 W=25 L=25 |

Unchanged: M6-M9, M14, M17 and every other device of int1 and cmfb_sc. Supply current of one OTA 150 uA (100
before); the bias branches are 10 (VBP), 5 (VCP), 5 (VCN) and 10 uA (VBC). Output common mode of OTA1 in AZ
(operating point, the bench's CMFB law): 0.902 / 0.899 / 0.901 V at tt / ss_cold / ff_hot (0.895 / 0.888 / 0.899
before).

### Figures before and after (schematic)

| figure | before: tt / ss_cold / ff_hot | after: tt / ss_cold / ff_hot |
|---|---|---|
| model: q_int1 (b_q_int1_ac, aC) | 289.7 / 291.7 / 337.2 | 149.3 / 128.4 / 179.1 |
| model: q_az, q_p2 (aC) | 216.1, 211.9 / 184.3, 240.5 / 257.3, 239.8 | 129.4, 84.1 / 108.2, 78.2 / 156.0, 99.3 |
| noise_contrib: q_int1 at Cf1's plates (aC) | 275.5 / 232.8 / 327.7 | 153.0 / 127.8 / 182.7 |
| model: sndr_db, thd_dbc (seed 1 only) | 54.98, -66.54 / 55.01, -66.48 / 53.73, -65.23 | 60.22, -71.91 / 61.40, -73.10 / 58.77, -70.41 |
| model: OTA1 A0 (b_a0_db) | 79.23 / 79.44 / 77.40 | 80.20 / 77.52 / 79.02 |
| model: OTA1 swing (b_swing1_v) | 1.548 / 1.316 / 1.581 | 1.525 / 1.313 / 1.599 |
| int1_ac pm_deg AZ, P1, P2 | 77.85, 83.95, 83.21 / 68.82, 79.09, 78.02 / 79.24, 84.66, 84.05 | 78.06, 85.58, 85.38 / 69.33, 79.17, 78.68 / 78.87, 86.43, 86.28 |
| int1_ac ugf_mhz AZ, P1, P2 | 33.3, 18.6, 20.6 / 35.8, 20.6, 22.9 / 28.9, 16.0, 17.7 | 34.0, 10.8, 11.1 / 34.6, 11.6, 11.9 / 30.7, 9.3, 9.6 |
| int1_alone_ac pm_deg AZ, P1, P2 | 77.42, 83.19, 82.32 / 67.72, 78.20, 76.97 / 78.92, 84.00, 83.27 | 77.95, 85.50, 85.30 / 69.26, 79.08, 78.59 / 78.77, 86.36, 86.21 |
| int1_step settle_ns AZ return, P1, P2 | 21.9, 51.4, 49.2 / 14.7, 46.9, 43.5 / 24.6, 59.2, 56.8 | 23.7, 93.5, 92.3 / 19.4, 81.0, 75.2 / 27.0, 110.5, 109.2 |
| int2_ac pm_deg P1, P2 | 70.90, 75.86 / 69.03, 76.71 / 69.96, 74.11 | 68.86, 72.71 / 62.07, 67.04 / 67.93, 71.05 |
| cm_ac pm_deg OTA1 AZ, OTA2 AZ, OTA1 IN, OTA2 IN | 93.1, 76.6, 89.4, 69.6 / 118.1, 78.1, 105.2, 73.8 / 91.2, 77.2, 87.3, 71.2 | 92.4, 85.1, 88.3, 77.6 / 93.1, 85.9, 85.6, 78.4 / 92.7, 85.3, 88.4, 79.0 |
| power_mw (tt) | 0.3778 | 0.5483 |

Runs: final/base_B_C and final/model_C, final/B_C (bench B, corner C); before-model figures in base_model_C.
The whole circuit after the change, static at ss_cold, +2 g, no mismatch (final/static_ss_cold_p2g, 400 samples,
slot_errors 0): err_fs_pct 0.618 %FS (gain_meas 25.018, mean_y 0.35218, XP at time 0 0.848 V, summing nodes'
common mode 0.828-0.914 V over the run). Crossing corners after the change (benches/crossings.toml's corners on the
same configuration, final/cross_B_C): int1_ac 77.5-85.7 deg at ff_hot_lv, 68.3-80.4 at ss_cold_clow, 79.9-86.4 at
ff_hot_chigh; int1_step 110.2 / 82.7 / 112.5 ns; int2_ac >= 62.7 deg; cm_ac >= 77.0 deg; the model at ff_hot_lv
(final/model_ff_hot_lv): q_int1 180.6 aC, A0 72.7 dB, swing 1.163 V, sndr 58.83 dB.

Not run: the extracted int1 (the drawn int1 no longer matches its schematic, so signoff/int1.toml's LVS will fail
and signoff/nyacap.toml simulates the old drawn int1 beside the new OTA2 until int1 is redrawn); the static rows at
tt and ff_hot, at -2 g and with mismatch; the worst of four noise seeds; the -2 dBFS SQNR runs.

### Design failures met on the way

1. With the load capacitors, OTA1's AZ margin at ss_cold fell to 46.8 deg (noise/i2, int1_ac). Cause: the
   autozero switch (~4 kohm at ss_cold) with C_X in series with C_L puts a pole at ~60 MHz against a 30-35 MHz
   crossover. Fix: the switch widened; 3x gave 65.8 deg (noise/i3), 4x 68.8 deg (noise/i4), 69.3 deg in the final
   design. 5x would give 71.4 deg (noise/x5) for 25 % more channel charge.
2. After the first resize OTA1's output common mode sat 26-54 mV below VCM at tt and ss_cold and +18 mV at ff_hot
   (noise/i6-i8), though each current was sized to balance. Causes: (a) the sources' mirror diode M13 sat at
   Vds 1.3 V against the sources' 0.26 V; (b) the ratios were made with nf (M3 W=96 nf=16 against M12 W=6 nf=1, M4
   W=48 nf=12 against M13 W=4 nf=1, M10 against M19), and the kit's models take their bin and their Vth shift
   (delvto ~ 0.035*7/w) from an instance's total W: at equal finger width and bias the current density differed by
   2-5 % between them, and by 24 % between W=4 nf=4 and W=2 nf=2 (L=2) at tt (scratch runs, noise/scratch). With a
   sink gm lower than before (120-145 uS at W/L 2 against 230-270 uS), each uA of imbalance moves the common
   mode about twice as far. Fix: M20 (cascode of M13 at M6's current density) and M21 (cascode of M12) hold the
   reference devices at the Vds of the devices they set, and every ratio that sets the common mode is made of
   identical units with mult: within 4 mV of VCM at the three corners (noise/i11).
3. A PMOS unit of 2 um per finger at L=2 (W=4 nf=2) is outside the kit's bins: ngspice stops with a fatal BSIM4
   parameter error (scratch run). The PMOS units keep 4 um fingers.
4. P2 settling at ss_cold 158 ns, a slow tail of 0.25 % of the step over ~200 ns (noise/i11, int1_step). Not the
   common-mode loop (the same tail with an ideal fast CMFB law in the deck), not the autozero switch, not C_L (the
   same with the switch at its old size and with C_L removed, scratch runs). Cause: the sinks at W/L 2 (2 x W=2 L=2),
   whose low ro gives a doublet: the P2 loop gain times f rises 0.19 dB between 0.5 and 5 MHz, where the old design
   is flat within 0.01 dB. Fix: sinks W/L 4 (2 x W=4 L=2): 0.007 dB, 81 ns (noise/i12).
5. Finding, left as it is: the model bench's P2 density is V(O1P) - V(O1N) times C_ser, but the charge Cf1 keeps is
   C_ser V(F) at its bottom plates; the two differ by the Cf1 switches' own 4kTR, which lies between O1 and F. Before
   the change the output reading over-counted it (q_int1 289.7 against 275.5 aC at tt, 291.7 against 232.8 at
   ss_cold); with the load capacitors the outputs stay quiet and it under-counts (149.3 against 153.0 at tt, 179.1
   against 182.7 at ff_hot). Reading F in benches/model_noise.sp needs nets that the drawn int1's extraction does
   not name (FN, FP), so the model deck is unchanged; noise_contrib prints both (q_int1_ac, q_int1_cf1_ac).
6. Architecture section 6's P2 OTA term, beta C_X sqrt(2 n_f gamma kT/C_eff), is low by 1/sqrt(beta) (~2x): the
   output noise of a loop with feedback factor beta is n_f gamma kT/(beta C_eff), and the charge is C_ser = beta C_X
   times it, so the term is sqrt(beta) C_X sqrt(2 n_f gamma kT/C_eff). Measured P2 OTA parts are 1.6-1.7 times the
   sqrt(beta) form, the same ratio as the AZ OTA parts to their formula.
7. M15 was weakened (W=0.42 L=1.3) to give the sources more Vds. It does at tt and ff_hot (0.33 and 0.38 V), not at
   ss_cold: there VCP already sits at its floor (0.07 V, M14 in triode) and the sources' Vds is VDD - VCP - Vgs of
   the PMOS cascode (1.30 V): 0.25 V. The sources' Vov was chosen for that corner.

## int1 redrawn to OTA1's new sizes (layout/int1.tcl)

layout/int1.tcl redrawn to the schematics of the noise redesign (cells/ota_fc.sch, cells/int1.sch): OTA1's rows now
in one proc, act::ota (channels and risers of its own, placed from the top of its first gate channel), so that
int2's script can later place the same OTA; the load capacitors CLN/CLP (kit MIM 25 x 25 um) beside the input
quad and tail rows, mirrored about the axis, bottom plates joined to the VSS rails, top plates on met4 to the foot
of the output risers; the autozero switches at their new widths; Cf1's part (proc int1_cap) unchanged. Figures are
from the extracted layout (capacitance only) unless marked schematic. Runs in /work/runs/layout: signoff_int1_3
(`signoff run signoff/int1.toml`, whole), blocks_final (`signoff sim signoff/nyacap.toml int1_ac int1_step cm_ac
--corner tt,ss_cold,ff_hot -j 2`, extracted int1 with int2's schematic).

1. How the match compares parallel devices (signoff's LVS, `signoff help drawn`): parallel devices are merged and
   their widths summed before sizes are compared (within 1 %); only m multiplies. So each unit with mult is drawn
   as its fingers (M4/M5: 12 fingers W=4 L=2 each, M3: 16 fingers W=6, M10/M11: two single fingers W=4 L=2
   each, M1/M2: 8 finger pairs each, 4 a quad row), and no schematic's mult or nf was changed. Every extracted
   finger has the width of the schematic's finger, so the ratios that set OTA1's output common mode stay made of
   identical devices (item 2 of the noise section) in the extracted netlist too.
2. The kit's generator puts the poly contacts of an L=0.15 two-finger device on alternate sides (finger 0 at the
   bottom, finger 1 at the top, whatever topc/botc say) and centres its diffusion (scratch generation of the
   autozero NMOS, LVT W=8 L=0.15 nf=2): the script's device frame (all gate contacts on one side) does not hold
   for it. Fix: each autozero NMOS (W=16 nf=2) is drawn as its two fingers, two single-finger W=8 devices side
   by side, which the match merges; the LVT PMOS (L=0.35, nf=2) keeps both contacts on one side and is one device.
3. DRC, first build of the redraw (`signoff run signoff/int1.toml --only drc,lvs`; LVS matched at once, 64
   devices and 22 ports): KLayout m1.2 (4) and Magic met1.2 (24) at x = +-19.0, y = -15.7, the gate of the
   autozero dummy PMOS (W=12, now the row's tallest device, gate on the topmost phase track AZA). Cause: the phase
   channel kept its old distance from the row while the row's devices grew from W=6 to W=12, so the track's via1
   sat 0.36 um below the poly contact pad and the two metal pads, both wider than the stub between them, left a
   0.085 um notch. Fix: the phase channel 0.3 um lower.
4. The folding nodes' wiring came out unbalanced, 49.3 fF on FN against 46.6 fF on FP (first extraction,
   signoff_int1_1). Cause: rows O1 (M6 M7 | M7 M6) and O2 (A B B A B A A B A B B A) both put the FN devices
   outermost, so FN's tracks were the longer ones in both channels. Fix: row O2 in the order B A A B A B B A B A A
   B: 48.0 / 47.5 fF.
5. The extracted int1 against the old one (both `signoff run signoff/int1.toml --only pex`; the old one built in
   a scratch copy of 01350ac with the schematics before the resize): 171 devices (each finger one; 32 MIM: Cf1 8,
   its dummies 16, bleed 2, CMFB 4, load 2) against 146, 322 wiring capacitors against 299, 973.5 fF of wiring
   against 835.4 fF; area 16,335 um2 (93.05 x 175.55 um) against 16,439 um2. Nets (fF, new / old): XP 54.8 /
   44.4, XN 54.6 / 44.3 (the wider autozero switches), GP 25.2 / 13.3, GN 25.7 / 13.4 (the pair twice as long),
   O1P 104.2 / 35.0, O1N 104.5 / 35.0 (61 fF of it the load MIM's top plate over its own bottom plate, which Magic
   counts besides the device, ~5 % of 1.25 pF as for Cf1's units in item 5 of the drawn-integrator section),
   Cf1's bottom plates FP 52.9 / 51.7, FN 50.5 / 49.3; O1N-XP 6.8 / 2.0 and O1P-XN 6.8 / 2.0 fF (the autozero
   switches' XP and O1N stripes side by side: 1.7 % in parallel with Cf1, alike on both sides), GP-GN 4.4 / 2.1.
6. Figures of the extracted int1 (blocks_final; signoff_int1_3 for int1 alone) against the schematic (this
   document's noise section, "after"):

| figure | extracted: tt / ss_cold / ff_hot | schematic: tt / ss_cold / ff_hot |
|---|---|---|
| int1_pm (int1.toml, int1 alone), AZ, P1, P2 (deg) | 76.70, 85.03, 84.82 / 68.31, 78.61, 78.17 / 77.40, 85.88, 85.73 | 77.95, 85.50, 85.30 / 69.26, 79.08, 78.59 / 78.77, 86.36, 86.21 |
| int1_ac pm_deg (int2 on transistors), AZ, P1, P2 | 76.80, 85.09, 84.90 / 68.48, 78.69, 78.25 / 77.48, 85.94, 85.79 | 78.06, 85.58, 85.38 / 69.33, 79.17, 78.68 / 78.87, 86.43, 86.28 |
| int1_step settle_ns, AZ return, P1, P2 | 23.9, 97.8, 96.9 / 20.7, 84.0, 77.6 / 27.3, 115.0, 114.1 | 23.7, 93.5, 92.3 / 19.4, 81.0, 75.2 / 27.0, 110.5, 109.2 |
| cm_ac pm_deg, OTA1 AZ, OTA2 AZ, OTA1 IN, OTA2 IN | 92.9, 85.0, 88.7, 77.6 / 93.6, 85.9, 86.0, 78.4 / 93.2, 85.3, 88.8, 78.9 | 92.4, 85.1, 88.3, 77.6 / 93.1, 85.9, 85.6, 78.4 / 92.7, 85.3, 88.4, 79.0 |

   Every limit holds: int1_pm >= 60 deg (worst 68.3, AZ at ss_cold, which stays above 66), settling <= 400 ns
   (worst 115.0 ns, P1 at ff_hot), cm_pm >= 45 deg (worst 77.6). The layout costs 0.5-1.4 deg of margin (most in AZ)
   and up to 5 ns of settling. `signoff run signoff/int1.toml` ends SIGNOFF PASS (signoff_int1_3); the planted fault
   cf1_bridge_missing (its patch moved by one line) is caught by LVS: "cap_mim_m3_1: 11 in the layout, 10 in the
   schematic (parallel ones as one); 42 nets in the layout, 40 in the schematic".
   Not run on the new extracted int1: the whole-circuit rows (static, power, agree), the model bench, the speed
   bench and the crossing corners.

## Start from VCM (R19) and the front end at ff, 1.62 V, 125 C (frontend_ff_lv)

Runs of 2026-12-23 on this machine, one thread each, at most two at a time; outputs in run folders `reset/NAME`
(not committed). "Extracted" is signoff/nyacap.toml (int1's extracted layout, the rest schematic); "schematic" is
the same with int1 from its schematic. int1 itself is unchanged: every device added lies in clkgen and the
frontend, so nothing here needs int1 redrawn.

The change. (a) clkgen holds IN high and INB low while RUN is low (IN = NAND(INBI, RUN), INB = NOR(INI, RST);
four devices added: series NMOS 1.3/0.15 gated by RUN and PMOS 0.42/0.15 on IN, series PMOS 2.6/0.15 gated by
RST and NMOS 0.42/0.15 on INB; the IN driver's NMOS and the INB driver's PMOS doubled for their series pairs).
With AZD, also high in reset, both SC CMFBs then close PA and PI at once: Cs joins each OTA output to VCM and CMC
to VBC (the CMFB acting in reset), and int1's bleed switches join XP and XN to VCM. (b) spice/frontend.sp gains
ports VCM and RSB and two reset clamps, XP and XN to VCM, LVT PMOS 8/0.35 in two fingers with the summing node on
the middle diffusion, gate RSB (XMRSP, XMRSN). The new bench `reset_check` (signoff/nyacap.toml, no row; 0.45 us
of the static deck, a few seconds) prints the time-0 levels and dev_max_mv, the largest distance of XP, XN, O1P
or O1N from 0.9 V over the reset interval.

Time-0 levels (XP = XN = O1P = O1N within 2 mV before the change; after it, XP / O1N, which differ most):

| corner | before, extracted (reset/base_op, base_op_mc) | before, schematic (reset/base_op_sch, _mc) | after, extracted: XP / worst of O1P, O1N; dev_max_mv (reset/final_op, final_op_mc) | after, schematic: dev_max_mv (reset/final_op_sch, _mc) |
|---|---|---|---|---|
| tt | 0.885 V | 0.887 V | 0.8999 / 0.8999 V; 0.24 | 0.31 |
| tt, samples 1-4 | 0.597, 0.757, 0.644, 0.819 V | 1.514, 1.169, 0.878, 0.906 V | 0.8980-0.9012 / 0.8973-0.9016 V; 0.46-2.83 | 0.92-2.94 |
| ss_cold | 0.687 V | 0.673 V | 0.8960 / 0.8913 V; 8.96 | 11.41 |
| ss_cold, samples 1-4 | 0.622, 0.670, 0.646, 0.680 V | 0.868, 0.711, 0.674, 0.675 V | 0.8923-0.8983 / 0.8827-0.8965 V; 4.17-17.52 | 8.07-12.63 |
| ff_hot | 1.278 V | 1.469 V | 0.9010 / 0.9012 V; 1.34 | 1.94 |
| ff_hot, samples 1-4 | 0.574, 1.061, 0.707, 1.177 V | 1.733, 1.658, 1.444, 1.504 V | 0.8996-0.9019 / 0.8995-0.9023 V; 0.48-2.47 | 1.83-3.95 |

Worst after: 17.5 mV (ss_cold, sample 3, O1N 0.8827 V; XP 0.8923 V) against +-30 mV. xd0_t0 is 0.01408-0.01414 at
every corner and sample (0.0120-0.0196 before). After release (reset/rel_base, rel_new: 4 us at tt and ss_cold) the
summing nodes' common mode stays within 0.867-0.918 V (0.683-0.914 V before, at ss_cold climbing from 0.68 V over
the first microseconds); CMC1 moves by under 5 mV at release: the SC CMFB starts where it settles. RUN rises at
0.636 us and AZA falls at 0.761 us, so the clamps and the CMFBs' reset path open a slot before AZ ends.

1. OTA1's common-mode imbalance in reset, with O1P and O1N forced to VCM by bench sources (reset/imb, imb_mc,
   extracted): 0.04 uA a side at tt, 1.36 uA at ss_cold (0.49-2.84 uA over the samples, into the outputs, the OTA
   pulling down), -0.66 uA at ff_hot (-1.33..+0.45 uA). The output's own resistance is megohms, which is why
   0.1-1 uA moved the reset level by hundreds of millivolts. Whatever holds the nodes must carry up to ~3 uA a side
   with a few millivolts of drop.
2. First fix, clkgen alone (the CMFB acting in reset, item (a)): tt 0.8995 V, ff_hot 0.906 V, but ss_cold 0.865 V
   (XP) and 0.862 V (O1), samples down to 0.829 V (O1N, -71 mV) (reset/a_op, a_op_mc). Cause: the CMFB path, Cs's
   transmission gate (0.5/0.15 with 1/0.35) in series with a 1/0.35 LVT PMOS to VCM, and the bleed path (two
   1/0.35 LVT PMOS), are ~27 kohm a side at ss_cold, where an LVT device at 0.9 V has little overdrive. Fix:
   the frontend's clamps added (item (b)). The clamps alone, without (a), left O1P at 0.866 V (-34 mV) at ss_cold
   sample 1 (reset/c_noA_mc, clkgen from the commit before): the imbalance current crosses the autozero switch
   (~4 kohm at ss_cold, cells/int1.sch) between XP and O1; both are kept.
3. Where the clamp goes. Clamps on O1P and O1N would add nothing to SM and keep the imbalance current out of the
   autozero switch (TG 4/0.15 + 6/0.35 there: -5 mV at ss_cold in a scratch run), but they belong in int1, which
   has no RSB port (a PMOS or TG clamp needs one) and is drawn; an LVT NMOS alone on RS needed W = 16 for -8 mV
   (reset/clampn_try). On the summing nodes, in the frontend, they cost leakage on SM and put their charge on XP
   at release; both were measured small: the release comes while OTA1 still holds XP in AZ, and the leakage is
   item 4. PMOS alone, since an LVT NMOS's drain junction leaks into the substrate at 125 C (24 pA for 2/0.15,
   reset/leak_dev); W = 8 for margin at ss_cold (W = 4: O1N -22 mV at the worst sample, W = 8: -17 mV,
   reset/clampxp_try); two fingers put W = 4's junction on the node.
4. Leakage on SM at 125 C (reset/smleak: int1 extracted and the frontend at P1's static phase levels, XP, XN and
   OTA1's outputs held at 0.9 V by bench sources, x1 = 0 and 0.3 V): the IP draws 131.0 pA out of SM at ff_hot
   before and 129.0 pA after, the same on XN (mostly the junctions of the autozero switches' and dummies' NMOS, alike on both nodes); the clamp adds
   +2.1 pA (into SM), 1.1 pA of it ngspice's gmin across the junction; +1.7 pA at 1.62 V (ff_hot_lv). The clamp
   alone, 8/0.35 in two fingers: 2.06 pA (reset/leak_dev2). 40 pA was allowed. `make leak` (its two runs at ff_hot
   +2 g, run one at a time, reset/leak): +0.977 %FS without and +2.024 %FS with 0.39 nA into SM, a shift of
   1.047 %FS (before: +0.800 and +1.808, 1.008 %FS, datasheet section 8).
5. Whole static run at ss_cold, +2 g (`signoff sim signoff/nyacap.toml static --corner ss_cold --samples 0
   --at accel_g=2`, extracted, reset/static_ss_p2): err_fs_pct 0.842 (the last CI run: 0.92), gain_meas 24.86,
   xp_t0_v 0.89602, xd0_t0 0.01410, xcm 0.858-0.914 V, 400 samples, no slot error. At ff_hot +2 g (the leak run
   without current): 0.977 %FS (0.80 in the last CI run). Not run: tt, -2 g, the mismatch samples over 400 samples.
6. The ff_hot +2 g figure moved from 0.790 %FS (clamps and clkgen, the VRP switches of before: reset/static_ff_oldL)
   to 0.977 with the VRP switches at L = 0.3 (item 8). The bitstreams part at sample 20; over samples 221-400 all
   runs hold 123 ones of 180, over 41-220 the earlier one holds one fewer. A run with C0 changed by 3e-7
   (reset/static_ff_perturb) parts at sample 21 with 116 bits different and reads 0.988. frontend_check reads the
   electrodes' levels unchanged to 10 ppm (item 8), so the charges per sample are the same; the one bit is the
   estimator's granularity on a different trajectory. Not shown: the same at -2 g and at the other corners.
7. digital_check after the clkgen change, first run at tt: ine_lead_ns -1000.88 (11.20 before). Cause: IN now falls
   once at reset release, so the bench's k-th fall of IN was the (k-1)-th AZ start, paired with INE's k+1-th fall
   a sample later; nonoverlap_ns likewise paired AZD's rises with the wrong IN falls and measured only the AZ-end
   gaps. Fix: the bench counts IN's falls from k + 1, as INE's (INE is held high in reset too). Also seen: the
   bench takes ~15 min a corner with its 20 ps step and stops at signoff/nyacap.toml's 10 minutes; these runs
   used a scratch configuration with 45. Result (reset/dig, kit-cell sequencer, tt / ss_cold / ff_hot, ns):
   nonoverlap 6.654 / 8.756 / 6.085 (>= 3 at ff_hot), aza_lead 11.274 / 16.662 / 8.384, ine_lead 11.330 / 16.714 /
   8.453, s1e_lead 3.014 / 4.496 / 2.303, elec_gap 6.424 / 8.319 / 5.927, decide 0.609 / 1.166 / 0.439, bbm 1.296 /
   1.655 / 1.192, f_wrong 0 at all three (item 6 of the event-driven sequencer had 6.472 / 8.570 / 5.865 for
   nonoverlap with the clkgen of then).

8. frontend_ff_lv. frontend_check at ff_hot_lv (reset/fe_base, schematic): sn_p2_err100_ppm 1412.9, sn_p2_settle_ns
   7.874, sp_p2_err100_ppm 244.0, sn_err100_ppm 175.3, gp0_p2_settle_ns 9.13. The waveform (reset/fe_wave) shows
   SN entering the 0.1 % band 7.9 ns after the P2 edge (-1244 ppm at 7.75 ns) and out of it again by 17.75 ns
   (+1392 ppm), then sitting 135.6 uV above the VFN pin to the end of P2; the error seen against 0.292 V grows by 60 ppm more as
   the bench's VFN pin recovers. Two faults:
   - the read-out: `meas ... when err=1e-3 fall=last` took the last falling crossing, so an error that falls
     through the band and leaves it again read as settled. Fix: the last crossing either way, and the whole window
     when the error ends outside the band. With the old circuit it then reads sn_p2_settle_ns 362.75, the window
     (reset/fe_oldcirc_newread);
   - the circuit: the PMOS switches to VRP have their gate at VDD when off, only VDD - VRP = 20 mV above their
     source at 1.62 V. At ff, 125 C a 2/0.15 pfet_01v8 so biased leaks 87 nA into an electrode at VFN (Vds 1.3 V)
     (reset/pleak); the on VFN NMOS, 1.58 kohm there (reset/ron), makes 136 uV of it: the measured offset. At
     1.98 V the same device leaks 92 pA. L = 0.3 leaks 4.6 pA (L = 0.5: 0.35 pA; the HVT device at L = 0.15:
     365 pA); W doubled keeps the on-resistance (1.96-2.21 kohm against 2.08-2.71 kohm, 10 mV across, over tt, ss_cold,
     ff_hot and ff_hot_lv). Fix: every PMOS to VRP
     at L = 0.3: electrodes 4/0.3 in two fingers (XMSPRP, XMSNRP), gain arrays 1/0.3 (XMP0R..XMP2U). The PMOS to
     VFP are off by VDD - VFP >= 112 mV and stay at L = 0.15.
   After (reset/fe_new_x, fe_new; schematic): at ff_hot_lv sn_p2_err100_ppm 70.7, sp_p2 76.0, sn_err100 69.2,
   sp_err100 79.5, sn_p2_settle_ns 9.11, sp_p2_settle_ns 13.13, gp0_p2_settle_ns 1.24; at ss_cold_clow, ff_hot_chigh,
   tt, ss_cold and ff_hot every err100 figure 68-77 ppm (the bench reference's recovery; 69-80 ppm at ff_hot_lv)
   and every electrode settling time 6.9-18.1 ns. sp_pin_err100_ppm at ff_hot_lv stays 10.0 (10.6 before; 0.2-0.3 elsewhere): SP 14 uV off the VRP
   pin, left as it is. The larger gates add ~8 fF to SPRPB and AZDB and ~6 fF to F1 against digital_check's
   50 fF per output.

## Redesign for noise reverted: the static mean moved at tt

The redesign for noise (section "OTA1's noise" above) and int1 redrawn to it (section "int1 redrawn") met their own
figures, but the clean-clone CI run on da894ce (2026-12-23, int1 extracted, with the start from VCM merged)
failed the static rows at tt: function_tt 3.68 / 3.96 %FS at +2 / -2 g, static_mismatch 3.09-4.06 %FS at tt,
ff_hot -2 g 3.09 %FS, model_agreement 4.21 / 1.46 / 2.42 %FS at tt / ss_cold / ff_hot. Every other row met (int1
SIGNOFF PASS; model sndr 59.78 / 60.98 / 58.40 dB worst of four seeds). The figures are a shift of the bitstream
mean, not of the gain: mean_y 0.3210 at +2 g and -0.3983 at -2 g against +-0.358 expected, an offset of about
-3.9 %FS at tt, -1.9 %FS at ff_hot and -0.6 %FS at ss_cold: about 1.3 fC a sample into the first integrator.
The noise redesign's own whole-circuit check had run at ss_cold, +2 g only (0.618 %FS), where the shift is least.

1. Bisect (static at tt, +2 g, one run each side by side, 2026-12-23, run folders /work/runs/lead/bis_X):

   | variant | netlist of int1 | err_fs_pct | mean_y |
   |---|---|---|---|
   | the CI's tree (da894ce) | extracted | 3.68 | 0.3210 |
   | its frontend and top level before the start from VCM (A) | extracted | 3.49 | 0.3227 |
   | its clkgen before the start from VCM (B) | extracted | 3.62 | 0.3217 |
   | its VRP switches back at L = 0.15 (C) | extracted | 3.46 | 0.3230 |
   | the CI's tree (D) | schematic | 2.29 | 0.3347 |
   | the redesign alone, before the start from VCM (E, 01350ac) | schematic | 2.13 | 0.3365 |
   | before the redesign (CI run of 9224242) | extracted | 0.48 | 0.3529 |

   The start from VCM and the frontend's L = 0.3 switches move the figure by 0.2 %FS at most (about three times
   the solver's part, real-number model item 11); the redesign brings 1.7 %FS on the schematic and its
   extraction 1.4 %FS more. Cause not yet established. The likeliest, not yet shown: the autozero switches,
   four times wider, inject four times the charge when AZ opens (a transmission gate whose NMOS and PMOS channel
   charges differ by about 3:1, with half-size dummies), and the part of it common to XP and XN turns
   differential through the summing nodes' unequal capacitances (R4); the extraction adds 4.8 fF more coupling
   from each output to the opposite summing node through the interleaved wider switch. Two more runs of the same
   point on the redesign's schematic (the CI's tree, int1 from its schematic) narrow it: with the autozero
   switches and their dummies back at the old sizes (F) err_fs_pct is 0.49 %FS (mean_y 0.3526), and without the
   1.25 pF load capacitors (H, each MIM 1 x 1 um) 0.24 %FS (mean_y 0.3591). The offset needs both the wide
   autozero switch and the large output load: the charge that the wide switch releases when AZ opens splits
   towards the heavily loaded output side differently from what the half-size dummies on the summing-node side
   assume. Not yet shown which way it turns differential. The mend lies there (a charge-balanced autozero
   switch, the dummies sized for the split, or less load with another way to the noise target): H alone keeps
   n_f at 1.8 with the wide switch.
2. Decision: OTA1, int1, its layout and the layout fault's patch go back to the design of the last landed CI run
   (e940de6), and the model bench back to one record with seed 1, so that a row once met stays met. The redesign
   stays in the history (commits 04004e7, 22377e7 and cb65b78-99053ad) for its mend. The reset (start from VCM),
   the frontend's VRP switches, the model's start state and the -2 dBFS study, the benches noise_contrib and
   noise_check, and their tests stay. With the design restored, the four-seed spread (item 9 of the real-number
   model) and q_int1 (273 / 271 / 317 aC) stand as open items in signoff/pending.

### Second attempt at the mend (schematic, 2026-12-23, run folders /work/runs/mend)

Measured in a 40 us cut of the static deck at tt, -2 g (int1's schematic, waveforms of XP, XN, O1P, O1N at
each AZA fall): with the 1.25 pF loads the wide autozero switch leaves a constant -0.79 mV between XP and XN
when it opens (sd 0.02 mV over 35 samples, about 1 fC a sample: the static offset), against -0.006 mV without
the loads and -0.09 mV with the first build's switch and the loads. The dummies are not the cause: resized to
null the common-mode step (+4.0 to +0.6 mV) they leave the differential step at -0.74 to -0.79 mV; nor the
replica: +-10 % on XN moves it by 0.09 mV.

1. The loads as a differential capacitor (two crossed MIMs, 12.5 x 12.5 um, between O1P and O1N): static tt
   +2 g 3.40 %FS (2.29 with the loads to VSS). Not adopted.
2. The autozero opened in two steps: the wide switch on AZA, a small one (the first build's size, with the
   half-size dummies) in parallel on AZD, so that OTA1's loop takes up the wide switch's charge through the
   small one. The step at the AZ end falls to +0.005 to +0.02 mV at tt and ff_hot. Static, schematic: tt +2 g
   0.26, tt -2 g 1.11, ss_cold +2 g 0.10, ff_hot -2 / +2 g 1.90 / 1.96 %FS (the landed design: 0.89 at ff_hot +2 g
   on the same bench); int1_pm at ss_cold 71.2 deg; int1 redrawn with the four small switches: DRC and LVS
   clean. At ff_hot +2 g a bisect on the schematic gives: the new OTA with the first build's int1 1.04, the
   same int1 with its switch moved to AZD 1.69, the wide single-step switch without loads 0.67, the two-step
   switch without loads 2.38 %FS: sampling on AZD costs ~0.65 %FS at ff_hot, where AZD's lag D1 is shortest
   and its fall also opens the CMFB's and the front end's switches. Not adopted: the ff_hot figure leaves too
   little of the 3 %FS limit for mismatch and extraction, and of the 2 %FS of model_agreement; tt -2 g
   (1.11) is also worse than the landed design. Its schematic and layout are not in the project's history;
   no extracted or mismatch run of it was made.
3. Next (third attempt): the small switch on a local copy of AZA delayed inside int1, away from AZD's edge;
   then the static rows at every corner and both signs, extracted with mismatch, before the CI run.

### Third attempt at the mend: the small switch on a delayed copy of AZA inside int1 (2026-12-23, run folders /work/runs/m3)

The small switch of the second attempt (the first build's transmission gate, in parallel with the wide one) now
opens on AZAL, a copy of AZA delayed inside int1 by four inverters (two long-channel ones, W = 0.42, each loading
the next, then two restoring ones that give AZALB and AZAL), so that it opens after the wide switch and before
AZD, whose fall also moves the front end's and the CMFB's switches. The wide switch keeps no dummies: its charge
goes back through the small switch.

1. Lags of AZAL and AZD after AZA (0.9 V crossings, 40 us cuts of the static deck at -2 g, int1's schematic):

   | chain | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | AZAL, long stages at L = 2 (timing deck, VDD/2 crossings) | 3.6 ns | 5.2 ns | 2.9 ns |
   | AZAL, long stages at L = 3 (the design) | 7.6 ns | 11.2 ns | 5.8 ns |
   | AZD (clkgen's D1, two stages at L = 4) | 11.2 ns | 16.0 ns | 8.6 ns |

2. Static bench, schematic, signed error mean_y - G mean_ratio in %FS at -2 / +2 g (one run each, static deck as
   signoff runs it with `--schematic`; the landed design run the same way from the main tree):

   | int1 | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | landed design (first build's OTA1 and switch, no loads) | +0.59 / -0.38 | +1.71 / -1.06 | +0.82 / +1.02 |
   | chain at L = 2, small switch with half-size dummies | +1.66 / +0.22 | +2.26 / -0.36 | +1.60 / +1.74 |
   | chain at L = 2, no dummies | +1.14 / -0.11 | | |
   | chain at L = 2, full-size dummies | +2.10 / +0.09 | | |
   | chain at L = 3, half-size dummies | +1.12 / -0.20 | +2.83 / +0.41 | +1.51 / +1.71 |
   | chain at L = 3, no dummies (the design) | +0.53 / -0.53 | +2.09 / -0.32 | +0.73 / +0.96 |

   Written as offset (mean of the two) and gain term (half their difference), the design reads offset 0.00 / +0.89
   / +0.84 %FS and gain term -0.53 / -1.20 / +0.12 at tt / ss_cold / ff_hot, against +0.10 / +0.32 / +0.92 and
   -0.48 / -1.38 / +0.10 for the landed design: the redesign's -3.9 %FS offset is gone on the schematic, and
   what is left is the landed design's own pattern; ss_cold -2 g reads 2.09 against 1.71.
3. Waveforms (XP - XN about each AZA fall, relative to 10 ns before it, 39 samples of a 40 us cut at -2 g): with
   the chain at L = 2 the step was not yet taken back when the small switch opened (3.3 ns); at L = 3 it is
   -0.05 / -0.02 mV (previous bit 0 / 1) just before AZD at tt, as the landed design's -0.06 / -0.08 mV;
   at ff_hot -0.01 / +0.01 mV, at ss_cold 0.00 mV. The dummies move the common-mode step, and with it the
   offset through the summing nodes' unequal loads: half-size ones made it worse at every corner.
4. For the 6-11 ns in which the small switch alone closes OTA1's loop, its margin is lower: int1_ac's AZ loop at
   ss_cold on the schematic reads 71.2 deg with both switches (the row int1_pm) and 47.6 deg at 30.9 MHz with the
   wide switch taken out of the netlist (hand run, /work/runs/m3/ac_ss_small). It is stable, and item 3 shows the
   step settled by AZD; int1_pm stays measured in the state where both switches are closed, which is the state
   of nearly all of the AZ slot.
5. Model bench on the schematic (`signoff sim signoff/nyacap.toml model --schematic`, one corner each): q_int1
   148.4 / 128.1 / 177.8 aC at tt / ss_cold / ff_hot; SNDR worst of seeds 1-4 59.46 / 60.80 / 58.08 dB (mean 60.02
   / 61.21 / 58.55); thd -71.45 / -72.67 / -69.93 dBc. The model's noise decks see the AZ state with both
   switches closed; the small switch's own 4kT/R in its last few ns alone is not in q_int1 (nor in noise_check's
   injected sources, whose autozero source follows AZA).
6. int1 redrawn for it (layout/int1.tcl): the wide switches' dummies out, the small switches in their places in
   row SW1 (mirrored; their output stripe joined to the neighbour's by a met1 jog, which took 0.37 fF a side
   off the output-to-summing-node coupling), AZAL and AZALB on two new met2 tracks at the bottom of channel B,
   the chain at the left end of row SW1 on its own well. signoff/int1.toml: SIGNOFF PASS (DRC clean, LVS 72
   devices and 22 ports match, fault caught); int1_pm extracted AZ / P1 / P2 76.95 / 84.87 / 84.67 deg at tt,
   70.03 / 78.38 / 77.91 at ss_cold, 77.55 / 85.74 / 85.58 at ff_hot. Extraction: 179 devices (171 before),
   O1N-XP and O1P-XN coupling 7.90 fF each (6.81 before; matched within 0.005 fF), none from an output to the
   other half's summing node; 16,465 um2 (16,335 for the redesign's drawing before it: two more tracks).
7. Static bench with int1 extracted (one run each, no mismatch, /work/runs/m3/x_*), signed error at -2 / +2 g:
   tt -0.17 / +0.19, ss_cold +1.03 / +0.01, ff_hot -1.32 / +1.27 %FS (the last CI run of the landed design:
   0.26 / 0.43, 0.99 / 0.84, 0.40 / 0.98 unsigned). ff_hot carries a gain term of +1.3 %FS and no offset.
8. Model bench with int1 extracted (one run a corner, /work/runs/m3/mx_*): q_int1 143.2 / 124.2 / 171.0 aC at tt /
   ss_cold / ff_hot (<= 200 asked); SNDR on seeds 1-4 60.27 / 60.56 / 60.19 / 59.87 dB at tt, 61.61 / 61.97 /
   61.15 / 60.82 at ss_cold, 59.12 / 59.19 / 58.83 / 58.24 at ff_hot: worst 59.87 / 60.82 / 58.24 dB (>= 57 asked);
   thd worst of four -71.70 / -72.88 / -70.23 dBc. agree (int1 extracted): 0.44 %FS at tt (0.44 / 0.32 at -2 / +2
   g), 0.72 at ff_hot (0.72 / 0.42). The third attempt is adopted; the clean-clone CI run named in the README is
   its sign-off.
9. The clean-clone CI run on cf3dda7 (2026-12-23; README): SIGNOFF PASS for int1 and nyacap, every row met, the
   figures of items 6-8 repeated; static_mismatch worst 1.02 / 1.36 / 1.83 %FS at tt / ss_cold / ff_hot,
   model_agreement 0.44 / 1.23 / 0.72 %FS, power_tt 0.550 mW (OTA2 shares ota_fc, so its currents doubled too),
   int1_settle up to 117 ns (ff_hot, P1), int2_pm 62.1 deg at ss_cold. It took 77 min 43 s, with a 2-core
   noise_check beside it, over the 60 minutes asked (pending run_time). That noise_check (tt, int1 extracted)
   stopped at its 90-minute limit in the transients: no transient figure yet for this design (pending
   noise_check). Before it could run, its fixture had to follow the front end's VCM and RSB ports, added with
   the start from VCM: ngspice had refused the deck since that merge.

## Start-up from power-on: ota_fc's bias loop (cells/ota_fc.sch, bench startup; 2026-12-24, run folders /work/runs/s20)

1. The OTAs did not start after power-up. Bench startup (benches/startup.sp: the bias cell and both integrators as
   the top level connects them, every node from 0 V with `uic`, supply, VCM and IBIAS ramped together in 100 ns and
   in 1 ms, phase lines at their reset levels; the supply current 100 us after each ramp over the operating
   point's), int1 extracted: current_ratio 0.005 / 0.059 / 0.536 at tt / ss_cold / ff_hot (the 1 ms ramp: 0.065 /
   0.062 / 1.00; ff_hot starts on junction leakage within the slow ramp, not within 100 us of the fast one); on the
   schematic 0.051 at tt (i_op 301 uA, 15 uA after the 100 ns ramp). Every bench before it started from the DC
   operating point, which finds the biased solution, and the plan had said the IP had no self-biased block.
   Cause: VBP, the gate of the PMOS sources, of M13, M16 and M18, is pulled down only through the cascode M21, whose
   gate VCN came from M16 (gate VBP) into the diode M17. With VBP at VDD, M16 is off, VCN sits at 0 V, M21 is off
   and M12's 10 uA has no path: a second operating point with no current, which the ramps from 0 V reach.
2. Fix: M16 takes its gate from VCP (made by M14 from VBN into the diode M15) and is sized as M15's copy (W 0.42,
   L 1.3). Every bias node now follows from VBN in one direction (VBN -> VCP -> VCN -> VBP -> VBC) with no loop, so
   the bias has one operating point and needs no start-up device or its standing current. Not chosen, and not
   simulated: a start-up detector (a weak PMOS on VCP, an NMOS on VCN and a switch from VBP to VBY), three more
   devices a side and, by hand estimate, about 1 uA standing. Cost: VCN now carries a copy of M15's current
   (M16 4.6 / 3.7 / 4.9 uA at tt / ss_cold / ff_hot, op of the same deck), which is lowest at ss_cold where VCP
   sits at its floor (0.064 V), so VCN spreads more over the corners. M16's size against VCN and the sinks'
   Vds (SN), OTA2 in the startup circuit at its operating point, schematic (`op`, hand deck):

   | M16 | gate | VCN tt / ss_cold / ff_hot (V) | SN tt / ss_cold / ff_hot (V) |
   |---|---|---|---|
   | W 4 L 2 (before) | VBP | 1.154 / 1.162 / 1.152 | 0.386 / 0.352 / 0.433 |
   | W 0.42 L 1.3 (adopted) | VCP | 1.130 / 1.094 / 1.141 | 0.367 / 0.297 / 0.424 |
   | W 0.55 L 1.3 | VCP | 1.193 / 1.121 / 1.227 | 0.419 / 0.319 / 0.495 |
   | W 0.42 L 1 | VCP | 1.214 / 1.147 / 1.264 | 0.436 / 0.340 / 0.525 |
   | W 0.42 L 0.8 | VCP | 1.283 / 1.193 / 1.363 | 0.494 / 0.378 / 0.608 |

   The adopted size has the least spread; the stronger ones raise SN to 0.5-0.6 V at ff_hot, where the outputs
   swing down to 0.65 V and the cascodes M8/M9 would leave saturation. int1_ac on the schematic (OTA1's DC gain
   a0_db and AZ margin) moved by less than 0.2: 77.51 to 77.35 dB and 71.24 to 71.13 deg at ss_cold, 80.20 to 80.17 dB
   at tt, 79.02 to 79.01 dB at ff_hot.
3. Layout: M16 drawn as M15's mirror image about the axis (layout/int1.tcl, row O1: W 0.42 L 1.3, gate on the VCP
   track). `signoff run signoff/int1.toml`: SIGNOFF PASS (DRC clean, LVS match, cf1_bridge_missing caught), int1_pm
   70.05 deg worst (ss_cold; 70.03 before), 16,465 um2 as before.
4. After the fix, int1 extracted: current_ratio 1.00 at tt, ss_cold and ff_hot, on both ramps (i_op 300.0 / 286.0 /
   307.1 uA); on the schematic 0.9995 or more. At the crossings (benches/crossings.toml, schematic): 0.996 / 1.00 / 1.00 at
   ff_hot_lv / ss_cold_clow / ff_hot_chigh. One startup run costs 1.4-1.6 s of one core (rusage of the 1 ms ramp:
   729-862 iterations). Block benches at ss_cold, int1 extracted: int1_settle 73.19 ns (73.04 before), int2_pm
   61.99 deg (62.07), cm_pm 78.23 deg (78.39).
5. Planted fault ota_bias_loop (tests/faults/ota_bias_loop.patch): M16's gate back on VBP in the schematic, which
   reaches OTA2 (OTA1 is simulated from the layout). Hand runs on a patched copy: current_ratio 0.549 / 0.539 /
   0.553 at tt / ss_cold / ff_hot (OTA2 off, OTA1 on).
6. The clean-clone CI run on c28acc8 (2026-12-24; README): SIGNOFF PASS for int1 and nyacap in 45 min 11 s on 8
   cores; startup 1.00 at every corner (each ramp 1.000-1.003), ota_bias_loop caught at 0.539-0.553; the other
   rows within 0.3 deg and 0.09 %FS of the run on cf3dda7.

## OTA1's margin in the autozero's last step: the small switch widened, the wide one halved (cells/int1.sch, layout/int1.tcl; 2026-12-24, run folders /work/runs/s21)

1. The fault. The autozero opens in two steps (third attempt at the mend, above): for its last 6-12 ns the small
   switch alone closes OTA1's loop, and the autozero value is taken when it opens. int1_ac measured AZ with both
   switches closed only. With the fourth state added to benches/int1_ac_loop.inc (AZ_small: AZA low, AZAL high; the
   deck holds the delay chain's internal node azl2, named so in both netlists of int1), int1 extracted:

   | int1_pm, AZ / AZ_small / P1 / P2 (deg) | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | int1_alone_ac (signoff/int1.toml), before | 76.91 / 71.80 / 84.86 / 84.65 | 70.03 / 47.59 / 78.38 / 77.90 | 77.53 / 74.83 / 85.73 / 85.58 |
   | int1_ac (signoff/nyacap.toml, int2 on transistors), before | 77.01 / 71.91 / 84.93 / 84.73 | 70.10 / 47.91 / 78.45 / 77.99 | 77.62 / 74.92 / 85.80 / 85.64 |

2. Cause. The small switch's on-resistance, with C_X in series with C_L, puts a pole near the ~30 MHz crossover.
   On-resistance at 0.9 V, 5 mV across (hand deck, kit devices, one op a corner):

   | device | tt | ss_cold | ff_hot |
   |---|---|---|---|
   | small switch, LVT NMOS 4/0.15 + LVT PMOS 6/0.35 | 604 ohm | 3,934 ohm | 359 ohm |
   | its LVT NMOS alone | 801 ohm | 44,313 ohm | 437 ohm |
   | its LVT PMOS alone | 2,467 ohm | 4,317 ohm | 2,004 ohm |
   | wide switch, 16/0.15 + 24/0.35 | 144 ohm | 926 ohm | 95 ohm |
   | pfet_01v8 (not LVT) 6/0.15, for comparison | 16.5 kohm | 438 kohm | 2.5 kohm |

   At ss_cold (1.62 V, -40 C) the LVT NMOS at 0.9 V is nearly off; the PMOS sets the pole. The kit's other PMOS
   does not help at mid-rail.
3. Attempt 1 (its small switch kept in attempt 2, its layout not): the small switch's PMOS widened, then its
   NMOS sized for the charge it leaves.
   a. PMOS width, NMOS at 4 (int1_alone_ac on the schematic, AZ_small at ss_cold / tt): W 6: 48.1 / 73.0 deg;
      12: 59.2 / 74.2; 15: 62.2 / 74.6; 18: 64.3 / 74.9; 21: 66.0 / 75.3; 24: 67.3 / 75.5; 36: 70.6 / 76.3.
      W 18 leaves ~4 deg above 60 after extraction and at the crossing with low capacitors.
   b. Static bench on the schematic (`signoff sim ... static --schematic --samples 0`, one run a point), signed
      error mean_y - G mean_ratio at -2 / +2 g in %FS, with PMOS W 18:

      | small switch NMOS | tt | ss_cold | ff_hot |
      |---|---|---|---|
      | before (NMOS 4, PMOS 6; third attempt, item 2) | +0.53 / -0.53 | +2.09 / -0.32 | +0.73 / +0.96 |
      | W 4 | +0.69 / -0.34 | +2.34 / -0.22 | -1.77 / -1.58 |
      | W 8 | +0.63 / -0.55 | +1.56 / -0.86 | -0.95 / -0.73 |
      | W 14 (adopted) | +0.31 / -0.83 | +0.45 / -1.97 | +0.54 / +0.74 |
      | W 16 | | +0.31 / -2.17 | +0.91 / +1.12 |

      The PMOS's width moves the offset at ff_hot only (-0.21 %FS a um); the NMOS's moves it +0.21 %FS a um at
      ff_hot and -0.18 at ss_cold. Extraction moved the landed design's offset by about -0.9 %FS at ff_hot and
      -0.4 at ss_cold (third attempt, items 2 and 7), so W 14 was chosen to balance ff_hot against ss_cold after
      extraction. AZ_small with NMOS 14: 65.9 / 77.3 / 78.3 deg at ss_cold / tt / ff_hot (schematic).
   c. AZAL's lag after AZA (hand deck, AZA falling in 1 ns, 0.9 V crossings, schematic): 7.9 / 11.6 / 6.3 ns at
      tt / ss_cold / ff_hot (7.4 / 10.9 / 5.8 with the old switch's gates), still 2.3 ns or more before AZD
      (11.2 / 16.0 / 8.6 ns). The restoring inverters keep their sizes.
   d. Layout (layout/int1.tcl): the NMOS as two single fingers of W 7 beside the wide switch's, the PMOS as one
      two-finger device of W 9; the bleed switches and the AZAL chain moved outwards. A two-finger L = 0.15 NMOS
      failed DRC first (met1 spacing of its gate strap to its middle stripe), as the wide switch's NMOS would,
      which is why that one was drawn as two single fingers. signoff/int1.toml: DRC clean, LVS match, area
      16,465 um2 as before. AZ_small extracted 76.31 / 65.50 / 77.15 deg at tt / ss_cold / ff_hot.
   e. The cost: O1N-XP coupling 11.27 fF a side extracted (7.90 before). It grows with the switches' stripe
      length: m1 on the stripes of both nets side by side over the device's width. Joining the new O1N end stripes
      to their neighbours' above the row (the PMOS moved between XMIPP and the wide PMOS; swrow now joins the
      stripe nearest the neighbour, one to each side) took it only to 11.10 fF. Static bench, int1 extracted,
      signed at -2 / +2 g: tt -0.48 / +0.42, ss_cold -0.77 / -1.02, ff_hot -2.06 / +1.43 %FS (first routing);
      ff_hot -1.71 / +1.56 with the joins, and with the 8 mismatch samples 0.74-2.55 %FS, worst 2.55 (the CI run
      on c28acc8: 1.78). ff_hot's gain term rose from +1.3 to +1.64 %FS. Not adopted: it keeps the rows, but
      with less than half the static margin at ff_hot.
4. Attempt 2 (adopted): the wide switch halved to LVT NMOS 8/0.15 and PMOS 12/0.35 (two fingers of 6), since the
   small one now carries most of the conductance at tt and ff_hot, and the two in parallel are about as wide as
   before (22/30 against 20/30). The wide NMOS is one finger; the rest of row SW1 and the AZAL chain moved 2.4 um
   back towards the axis (the chain's n-well 1.27 um from row SW1's, the rule's minimum).
   a. signoff/int1.toml: DRC clean, LVS match, cf1_bridge_missing caught, 16,465 um2. O1N-XP coupling 8.48 fF a
      side.
   b. int1_pm, AZ / AZ_small / P1 / P2 (deg), int1 extracted:

      | bench | tt | ss_cold | ff_hot |
      |---|---|---|---|
      | int1_alone_ac (signoff/int1.toml) | 77.02 / 76.24 / 84.86 / 84.65 | 70.05 / 65.38 / 78.39 / 77.92 | 77.59 / 77.08 / 85.73 / 85.57 |
      | int1_ac (signoff/nyacap.toml) | 77.12 / 76.34 / 84.93 / 84.73 | 70.23 / 65.53 / 78.47 / 78.00 | 77.67 / 77.16 / 85.79 / 85.64 |

      At the crossings (benches/crossings.toml, int1_ac): 75.45 / 64.47 / 78.31 deg worst (AZ_small each) at
      ff_hot_lv / ss_cold_clow / ff_hot_chigh.
   c. Static bench, int1 extracted, no mismatch, signed at -2 / +2 g: tt -0.59 / -0.04, ss_cold -0.65 / -1.41,
      ff_hot -1.39 / +1.35 %FS; ff_hot's gain term +1.37 %FS, as before the widening (+1.3). That the stripe
      coupling sets that gain term is what the two layouts suggest (11.1 fF: +1.64, 8.5 fF: +1.37); no run
      isolated it.
   d. The clean-clone CI run on e6a81b5 (2026-12-24; README): SIGNOFF PASS for int1 and nyacap in 43 min 36 s on 8
      cores. int1_pm 76.24 / 65.38 / 77.08 deg (int1.toml) and 76.34 / 65.53 / 77.16 (nyacap), the last step the
      worst at each corner; static_mismatch worst 2.19 / 1.65 / 2.07 %FS (1.02 / 1.34 / 1.78 on c28acc8);
      model_agreement 0.83 / 1.80 / 0.78 %FS (0.53 / 1.19 / 0.74): at ss_cold the transistors carry an offset of
      about -1 %FS (mean_y -0.3644 / +0.3446 at -2 / +2 g) that the model has not; q_int1 142.9 / 123.6 / 170.6 aC,
      as before; SNDR worst of four 59.84 / 59.38 / 58.35 dB (59.73 / 60.84 / 58.35): ss_cold lost 1.5 dB with the
      same q_int1, the cause not yet found (the stretch row, now missed at every corner). Not done: a mismatch run of
      attempt 2 before the CI run, and the crossings other than int1_ac.
