Nyacap design review table
==========================

Each finding of the design reviews of Nyacap ("Nyacap design review of the architecture": R1-R13 on the
first draft of the architecture, R14-R18 on the changes after the first build, R19-R26 on the plan beyond
the specification), its failing case as the review gave it, its severity here, the fix in the circuit or the reason for none, the test or run
that covers it, and its status. Severity: *high* breaks a binding row or the loop itself; *medium*
spends a large share of a budget; *low* costs margin or time only.

Status words: *covered* means the named test or run exists in this project and was run as said, with
the figure quoted; *partly* says what is missing; *open* means that nothing here shows it yet (the item
stands in ``signoff/pending``). Figures quoted before the first integrator was drawn are from the
schematic with estimated wire loads; a figure of a later run says whether int1 was extracted. Each figure
names its run: "CI run" is the clean-clone run of
``.ci/run`` named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 16 16 6 20 22 16

   * - #
     - finding
     - failing case (review)
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - R1
     - Gain arrays are kit MIM, the sensor is not: G moves with the capacitor corner
     - code 11 of 8 fF units, Cg share 21.6 %: -1.6 / +1.5 %FS at 2 g
     - high
     - d = 92 mV (VFP 1.508 V, VFN 0.292 V), gain code 5 of 10 fF units for C0 = 320 fF, Cg share
       under 15 %; the static rows use the nominal G of the code (25.457)
     - ``function_corners`` runs the capacitor corners (ss_cold: cap high, ff_hot: cap low) against the
       nominal G (``nyameas.static_post --code 5``, tested in ``tests/test_bitstream.py``)
     - covered: the gain-array unit at the capacitor corners (``make gain-spread``: 9.99 / 12.11 / 8.15 fF at
       cap nominal / high / low) gives G -2.8 / +2.6 % for code 5, at most 0.99 %FS at 2 g, stated in
       ``doc/datasheet.md`` section 5
   * - R2
     - Bilinear stage wired with opposite signs
     - y = x2 - 2 s: a loop-filter root outside the unit circle
     - high
     - Cd2 cross-coupled (``spice/int2.sp``)
     - ``benches/sign_check.sp``, open loop: dy_p1_units +1.999 / +1.999 / +1.998 and dx2_p2_units
       +1.003 / +0.998 / +1.001 at tt / ss_cold / ff_hot (first build); the planted fault
       ``cd2_uncrossed`` does not fail ``function_tt`` (0.57 / 0.84 %FS with it, CI run of
       2026-12-21): a listed miss, release only
     - covered: the second entry ``cd2_uncrossed_model`` (same patch, aimed at ``sndr``) runs in CI: the
       model takes a_d = -2.0 from the sign check and its SNDR falls to 39.1 / 39.0 / 39.5 dB (hand runs;
       caught in the CI run named in the README, 39.03-39.45 dB); the first entry stays a listed miss on function_tt (``fault_circuit``)
   * - R3
     - An electrode "held" in P2 floats
     - ~2 % feedback gain error from injection onto a floating SP
     - high
     - every electrode and plate has exactly one reference switch on in every phase; clkgen makes
       break-before-make gaps only
     - ``benches/digital_check.sp`` prints elec_gap_ns and bbm_ns; ``benches/frontend_check.sp``
       (electrodes settle, unselected plates held); figures in ``doc/design_notes.md``
     - covered at block level; no whole-circuit check of plate drive
   * - R4
     - Replica cannot track the off-chip sensor and pad
     - ss_cold: 5 fC common-mode injection converts to 0.5 fC differential, 1.45 %FS
     - medium
     - small transmission-gate AZ switches with half-size complementary dummies (``cells/int1.sch``);
       replica at the nominal sensor (``cells/replica.sch``)
     - ``make sensors``: the static +-2 g run at tt for C0 320 fF (code 5) and 375 fF (code 0) with pads of
       0.3 and 0.7 pF, replica at its nominal (``doc/datasheet.md`` section 6)
     - covered: all eight within 3 %FS, worst 1.16 %FS (320 fF, 0.3 pF); the pad sets an offset of -1.15
       to +0.50 %FS, the common-mode conversion this finding foresaw
   * - R5
     - Comparator races the feedback switches
     - the previous bit steers the electrode for the first ns of P2
     - high
     - decision in slot 4 (STB), P2 drives set only once DONE (clkgen's F1 / F0 latches)
     - ``benches/digital_check.sp``: decide_ns 0.516 / 1.139 / 0.355 ns at tt / ss_cold / ff_hot
       (clkgen with AZ_N and RUN, kit-cell sequencer)
     - covered: the wrong +2 mV decision at ss_cold (f_wrong 1) was the bench's 0.25 ns largest step
       stepping over the StrongARM's regeneration; with 20 ps (now the bench's) f_wrong is 0 at ss_cold
       (``doc/design_notes.md``, event-driven sequencer, item 6)
   * - R6
     - CI time unbudgeted
     - 10-20 min per 400-sample run, 37 runs: 50-100 min
     - medium
     - 8 MHz clock and 8 slots; saved nodes only; the sequencer event-driven (R14)
     - ``make speed`` (26 us side by side); the CI run's wall time (README)
     - partly: the clean-clone CI run named in the README (c28acc8: the redesign for noise with its two-step
       autozero, extracted int1, with the model, agree, seq, flow and startup benches) took 45 min 11 s on 8
       cores with nothing beside it, within the 60 min (77 min 43 s on cf3dda7 with a 2-core noise_check beside
       it; 37 min 24 s on 0b084dd with the first build's OTA1). The 2.5x of R14 stays open (pending ``run_time``)
   * - R7
     - Heaviest-loaded phase is AZ, not P1
     - a transmission gate of ~50 kohm inside the AZ loop: PM 20-25 deg
     - high
     - AZ switch: LVT transmission gate, ~4 kohm at ss_cold
     - ``benches/int1_ac.sp`` prints pm_deg in AZ, P1 and P2 (row ``int1_pm``)
     - covered (figures in the README's results table)
   * - R8
     - Autozero turns finite OTA gain into a leak
     - 0.25 %FS at 60 dB, 0.5 at 54 dB
     - medium
     - Cf1 = 400 fF (``cells/cf_array.sch``); OTA1 A0 >= 66 dB at every corner
     - ``benches/int1_ac.sp`` prints a0_db (no locked row)
     - covered (printed)
   * - R9
     - The 320-sample mean has an end error; model agreement has no budget
     - up to 0.9-1.2 %FS end error
     - medium
     - sinc^2-weighted mean over samples 41-400 of the bitstream and of the sensor's own x/d0
     - ``nyameas/bitstream.py`` with ``tests/test_bitstream.py``; the static bench's post step
     - covered: the ``agree`` bench runs the transistors and the model through this one estimator
       (``nyameas/agree.py``, ``tests/test_agree.py``): row ``model_agreement``, figures in the README
   * - R10
     - Noise budgeted at 27 C with an ideal switch
     - SNR 57-58 dB at 398 K; the stretch misses by 2-3 dB
     - medium
     - budget at 398 K; the noise estimate from .noise belongs to the model
     - the ``model`` bench: OTA1's noise from .noise in AZ and P2 weighted by the autozero's double sampling,
       kT/C of every sampling event at the corner's temperature (ff_hot: 398 K)
     - covered: SNDR 55.56 / 55.68 / 54.26 dB at tt / ss_cold / ff_hot, the same in hand runs and in the CI
       run named in the README; the 60 dB stretch is not met, as this finding foresaw
   * - R11
     - Synchronous reset at power-up
     - flops metastable in the operating point
     - high
     - reset asserted asynchronously by RST_N, released on a CLK edge by a two-flop synchroniser
       (``rtl/nyacap_seq.sv``); benches start with RST_N low for 0.5 us
     - the static bench prints the sequencer's outputs, XP, both CMC nodes and x/d0 at time 0
       (tt: az_n and run 6 nV, i.e. reset; ``doc/design_notes.md``, event-driven sequencer, item 4)
     - covered: the sequencer's bench (``seq``: reset asserted mid-sample and released, on the RTL and the
       gate netlist) and the Icarus reset test pass (rows logic_bench, logic_reset); in reset the frontend's
       clamps and both CMFBs hold XP, XN and OTA1's outputs at VCM (R19): within 17.5 mV of 0.9 V at every
       corner and mismatch sample (bench ``reset_check``, int1 extracted, 2026-12-23; 0.57-1.47 V before)
   * - R12
     - Reference source impedance sets the gain
     - 400 ohm gives 1.1 % of G
     - low
     - bench references 50 ohm with 1 nF decoupling (``benches/modulator_bench.sp``)
     - every whole-circuit run; the power bench prints the reference currents
     - covered: ``doc/datasheet.md`` section 9 bounds each reference at 200 ohm with 1 nF for 0.2 %FS
       (analysis from the measured reference currents); ``make refimp`` at 400 ohm moved the gain by
       +0.064 %FS, a sixth of the analysis's 0.37 %FS, so the bound is conservative
   * - R13
     - Cf1's common mode has no return path in the autozero scheme
     - ~0.25 V input common-mode walk over 400 samples
     - high
     - 40 fF bleed capacitors on XP and XN, to VCM in AZD, on the node in IN (``cells/int1.sch``)
     - the static bench prints the summing nodes' common-mode range over the 400 samples (xcm_min_v,
       xcm_max_v): 0.851-0.923 V at tt, 0.668-0.913 V at ss_cold, where it started from XP's reset level
       (event-driven sequencer, item 4); with the start from VCM (R19), 0.858-0.914 V at ss_cold, +2 g
       (2026-12-23, design notes, start from VCM, item 5)
     - covered: no walk over the run
   * - R14
     - The kit-cell sequencer dominates every whole-circuit run
     - 278 transistors, 3/4 of device evaluation, 20-24 min per run, CI 117 of 120 min
     - high
     - the synthesised gate netlist runs event-driven in d_cosim (Icarus), entered and left through
       kit cells on transistors (``spice/seq.sp``)
     - ``make speed`` (ratio against the kit-cell deck, side by side); the CI run's wall time
     - partly: the whole-circuit runs use it (0 slot errors); 26 us take 44,743 iterations against
       49,272, CPU ratio 1.73-2.10 in three side-by-side pairs, under the 2.5x asked; unmet after three
       recorded attempts (design notes, event-driven sequencer, items 7, 10, 11: 2.5x needs the
       ideal-phase floor itself) (pending ``run_time``)
   * - R15
     - d_cosim starts the run outside reset
     - outputs 0 through the operating point: XP at 1.71 V, the mass pulled by 0.73 g
     - high
     - every sequencer output is 0 in reset: AZ_N active low, RUN high once reset is released; clkgen
       inverts
     - the static bench prints az_n_t0_v, run_t0_v, xp_t0_v, cmc1_t0_v, cmc2_t0_v and xd0_t0
     - covered (tt: 6 nV, 6 nV, 0.887 V, 0.721 V, 0.721 V, 0.01404 at +2 g)
   * - R16
     - Any XSPICE device halves the speed
     - trtol cut from 7 to 1: 22,567 to 41,019 iterations for 12 us
     - medium
     - ``set xtrtol=7`` in the whole-circuit decks
     - ``make speed`` prints the iterations of both decks; 12 us without xtrtol took 40,195 iterations
       against 21,896 with it
     - covered
   * - R17
     - The drawn block's configuration fails the lock check
     - a project-written int1.limits.toml: "1 of 2 locked files are missing or changed"
     - medium
     - the locked ``signoff/int1.limits.toml`` is copied unchanged
     - signoff's lock check of both configurations in every CI run
     - covered: ``signoff/int1.toml`` includes the copy (DRC, LVS, extraction and int1_pm on int1
       alone, SIGNOFF PASS in its run of 2026-12-22, doc/design_notes.md, drawn first integrator, item 6)
   * - R18
     - The slot errors are explained without evidence
     - 18 irregular P2 spacings in one mismatch sample; the short digital bench sees a once-per-run
       error 1.7 % of the time
     - medium
     - the whole-circuit runs use the event-driven sequencer; the transistor-level sequencer is
       checked apart; the static measurement refuses a run with any slot error
     - ``make seq-kit CORNER=tt SEED=1`` (one whole static run with the kit-cell sequencer at a mismatch
       seed); result and evidence in ``doc/design_notes.md``, event-driven sequencer, item 8
     - covered at tt: the cause is found, a simulation artifact (ngspice leaves no time point at the end
       of 404 of the bench clock's 3,232 rising ramps, so the whole 0.2 ns edge falls in one step and the
       kit flops may take a wrong slot); seed 1: 20 slot errors before, 0 with a time-point marker at
       the ramp ends; seed 2: 0. Not run at ss_cold or ff_hot
   * - R19
     - The start from reset depends on the corner
     - in reset CMC held at VBC: XP at 0.67 V (ss_cold) to 1.47 V (ff_hot), so the mass starts from a
       corner-dependent electrostatic equilibrium
     - medium
     - while RUN is low clkgen holds IN high with AZD, so both SC CMFBs join their OTA outputs to VCM, and
       two LVT PMOS clamps in the frontend (W 8, L 0.35, gate RSB) tie XP and XN to VCM; OTA1's outputs
       follow through the autozero switches (``cells/clkgen.sch``, ``spice/frontend.sp``)
     - bench ``reset_check`` (levels over the reset interval, every corner and 4 mismatch samples; a project
       check, no row); every static run of CI prints xp_t0_v; ``make leak`` at ff_hot for the clamp's leakage
     - covered: largest distance from VCM 2.8 / 17.5 / 2.5 mV at tt / ss_cold / ff_hot over 4 samples
       each (run of 2026-12-23, int1 extracted; 2.4 / 6.6 / 2.0 mV with the reverted OTA1 redesign); added
       leakage on SM at 125 C 2.1 pA (design notes, start from VCM); xp_t0_v in every static run of CI
   * - R20
     - The noise formula left out the switches inside OTA1's loops, both halves and beta
     - +1 pF a side was to reach 57 dB; with the switch terms q_int1 only falls to ~240 aC
     - high
     - contributors found device by device first (bench ``noise_contrib``); then OTA1's noise factor 2.9 to
       1.8, a 1.25 pF MIM load on each output, wider autozero switches, opened in two steps
       (a small switch on a delayed copy of AZA takes back the wide one's step)
     - bench ``noise_contrib`` (schematic; tables in the design notes and the datasheet); the model bench
       prints q_int1 at every corner in CI
     - covered (CI run): q_int1 142.9 / 123.6 / 170.6 aC at tt / ss_cold / ff_hot, int1 extracted; every
       binding row met. The contributors are found (the NMOS
       sinks and the input pair lead; design notes, OTA1's noise). The redesign met q_int1 but moved the static
       mean by -3.9 %FS at tt (clean-clone CI run on da894ce) and was reverted. Its mend, third attempt of three
       (design notes, third attempt at the mend): the autozero opens in two steps, the wide switch on AZA
       without dummies and a small one in parallel on AZAL, a copy of AZA delayed inside int1
       (7.6 / 11.2 / 5.8 ns at tt / ss_cold / ff_hot, before AZD). With int1 redrawn and extracted: static
       -0.17 / +0.19, +1.03 / +0.01, -1.32 / +1.27 %FS at -2 / +2 g; q_int1 143 / 124 / 171 aC; int1_pm 70.0
       deg at ss_cold (one run each, 2026-12-23). Both switches resized since (row P2)
   * - R21
     - The noise estimate rests on .noise at fixed switch states
     - no periodic noise analysis; the AZ and P2 samples' correlation is a derivation
     - medium
     - a transient check: OTA1's input density and the switches' 4kTR injected as seeded trrandom sources
     - bench ``noise_check`` (``make noise-check``; a project check, no row)
     - partly: at tt on the first build's OTA1 and int1 (extracted): q_tran 256.5 aC (two seeds, 512
       samples) against q_formula 228.0 aC, ratio 1.125, inside the 25 % asked (run of 2026-12-23, datasheet
       section 10). On the redesign with the two-step autozero the bench stopped at its 90-minute limit in
       the transients (2026-12-23, beside the CI run); no figure yet (pending ``noise_check``); its injected
       sources also leave out the small switch alone (its last 6-12 ns)
   * - R22
     - The SQNR budget sat above the ideal loop itself, and one record cannot test it
     - 75 dB at -2 dBFS against an ideal loop of 74.3-77.0 dB that spreads with its start state
     - medium
     - the model gained a start state (+x1_0, +x2_0); the budget is the model's median noise-off SQNR over
       seven start states no lower than the ideal loop's median over the same states less 1 dB
     - ``make tone-2dbfs`` (nyameas.sweep_model tone; median_db refuses fewer than five states)
     - covered: medians ideal / model 75.94 / 76.85, 75.45 / 75.81, 75.63 / 76.32 dB at tt / ss_cold /
       ff_hot (present design, int1 extracted, 2026-12-23; with the reverted redesign 75.83 / 76.12, 76.00 /
       76.48, 75.93 / 76.14); the earlier 3 dB corner spread was each corner's reset-state record (design
       notes, real-number model, item 10)
   * - R23
     - The headline row holds on one noise seed
     - SNDR at ff_hot over seeds 1-20: 53.44-54.50 dB; the CI's 54.26 dB was seed 1
     - high
     - the model bench's sndr_db to be the lowest of four records with fixed seeds 1-4, once OTA1's noise
       allows it; the design aims at 57 dB on that figure
     - four-seed runs of the model bench (design notes, real-number model, item 9); the -2 dBFS study takes
       the worst of four (nyameas.spectrum.worst_of_records, tested in both orders)
     - covered (clean-clone CI run on cf3dda7, README): the model bench's sndr_db is the worst of
       four records with seeds 1-4; with the redesign and its two-step autozero, int1 extracted: 59.87 /
       60.82 / 58.24 dB at tt / ss_cold / ff_hot (one run a corner, 2026-12-23; design notes, third attempt
       at the mend, item 8)
   * - R24
     - The 60 dB stretch is below this scheme's noise floor
     - switch floor ~133 aC from the formulas; 60 dB needs <= ~131 aC
     - low (a stretch row)
     - none in this scheme yet; the path is the AZ return edge integrated too (architecture section 10)
     - the stretch row sndr_stretch is printed by CI; ``signoff/pending`` key ``sndr_stretch``
     - open: the worst of four seeds reads 59.87 / 60.82 / 58.24 dB at tt / ss_cold / ff_hot (q_int1 143 /
       124 / 171 aC, int1 extracted); the measured switch terms (61 and 44 aC at ff_hot, schematic) sit below
       the formula floor, but OTA1 still leaves the rest at ff_hot
   * - R25
     - The self-test was dismissed against the loop's range
     - 16-33 mg against 0.7 mg rms of in-band noise over 10 ms
     - low
     - kept as a later mode (architecture section 10): stimulus in the uncounted half of the AZ slot
     - none yet: the mode belongs to later work
     - open (a later mode, not built)
   * - R26
     - Power-down current cannot be read with an ideal IBIAS source
     - the current keeps flowing, or returns through a junction and fakes a pass
     - medium
     - kept as a later mode (architecture section 10): IBIAS gated by PD at the host, the IP opens its diode
     - none yet: the mode belongs to later work
     - open (a later mode, not built)
   * - P1
     - ota_fc's bias loop had a zero-current state
     - 100 ns ramp: 0.005-0.54 of the operating current
     - high
     - M16 gated from VCP: no bias loop left
     - row ``startup``, fault ``ota_bias_loop``
     - covered: 1.00 at every corner, int1 extracted (CI run)
   * - P2
     - OTA1's margin with the small autozero switch alone was not measured
     - 47.6 deg at ss_cold, extracted
     - high
     - small switch 14/0.15 + 18/0.35, wide one halved
     - row ``int1_pm`` (state AZ_small)
     - covered: 65.4 deg at ss_cold, extracted (CI run)
   * - P3
     - README omitted what a whole-circuit ``seq_kit.sp`` run needs
     - no time point at clock ramp ends: 20 slot errors, tt, seed 1
     - low
     - README names the ramp-end time points and tt-only runs
     - ``make seq-kit``
     - partly: ss_cold, ff_hot not run
