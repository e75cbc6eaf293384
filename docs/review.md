# Nyacap review table

Each finding of the architecture's design review (R1-R13, "Nyacap design review of the architecture")
and of later reviews, the test or run that covers it here, and its status. "Covered" means the named
test or run exists and was run as said; "not covered yet" means no test or run of this project shows it.

| # | finding (short) | where it is met in the circuit | test or run that covers it | status |
|---|---|---|---|---|
| R1 | G moves with the MIM corner | d = 92 mV (VFP 1.508 V, VFN 0.292 V in the benches); gain code 5 = 50 fF for C0 = 320 fF (GAIN = 101 in benches/modulator_bench.sp); cap_bin3 units of ~10 fF | static rows use the nominal G of code 5 (nyameas.static_post --code 5); the G spread at capacitor corners is not yet stated | partly covered |
| R2 | bilinear stage signs | Cd2 cross-coupled in spice/int2.sp | benches/sign_check.sp (open-loop: dy_p1_units ~ +2, dx2_p2_units ~ +1); planted fault tests/faults/cd2_uncrossed.patch must fail function_tt | TBD |
| R3 | an electrode or plate floats | frontend: every plate has one switch on in every phase | TBD | TBD |
| R4 | replica vs sensor and pad | replica 1.33 pF | C0 320/375 fF and pad 0.3/0.7 pF sweep not built | not covered yet |
| R5 | comparator races the feedback | decision in slot 4, P2 drives gated by DONE (clkgen F1/F0) | benches/digital_check.sp | TBD |
| R6 | CI time | 8 MHz clock, saved nodes only, maxstep | measured run time in docs/design-notes.md | TBD |
| R7 | PM in AZ | AZ switch sizing in spice/int1.sp | benches/int1_ac.sp prints pm_deg in AZ, P1, P2 (row int1_pm) | TBD |
| R8 | AZ leak 3.4/A0 | Cf1 = 400 fF (cells/cf_array) | benches/int1_ac.sp prints a0_db | TBD |
| R9 | mean estimator | sinc^2-weighted mean over samples 41-400 | nyameas/bitstream.py, tests/test_bitstream.py; static bench | TBD |
| R10 | noise at 398 K | - | model and .noise estimate not built (pending 'model') | not covered yet |
| R11 | asynchronous reset | rtl/nyacap_seq.sv: async assert, sync release | benches start with RST_N low (benches/modulator_bench.sp); the seq bench and Icarus reset test not built (pending 'seq') | partly covered |
| R12 | reference impedance | bench references 50 ohm with 1 nF decoupling | benches/modulator_bench.sp; datasheet bound not written | partly covered |
| R13 | Cf1 common-mode return | bleed capacitors in spice/int1.sp | static run (input common mode stays bounded over 400 samples) | TBD |
