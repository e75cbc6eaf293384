# Nyacap

Nyacap is a capacitance-to-digital readout IP for a differential capacitive accelerometer, in SKY130 at
1.8 V: a variable-gain, time-multiplexed, second-order, 1-bit delta-sigma loop sampling at 1 MHz (8 MHz
clock, 8 slots a sample) for a 6 kHz band. The sense capacitors carry the signal in the feedforward phase
P1 (both electrodes swing by A = VRP - VRN = 1.4 V, so Q = A (C+ - C-)) and are the feedback DAC in P2
(one electrode and its gain array step by d = 92 mV), so the bitstream mean is
<y> = G (C+ - C-)/(C+ + C-) with G = (2A/d - 1) (C+ + C-)/(C+ + C- + 2 Cg) set by a 3-bit binary gain
array on GAIN[2:0]. The proof mass is the first integrator's summing node; a replica capacitor balances
the other input; the second integrator is bilinear, so the loop needs no second DAC.

## Block diagram

```
 bench sensor (OpenVAF)             Nyacap
 +----------------+        +--------------------------------------------------------------------+
 | C+  SP o-------|--------|-> frontend: SP to VRN | VRP | VFP, SN to VRP | VRN | VFN             |
 |     SM o-------|---XP---|-> gain arrays CgP, CgN (3 bits on XP) ---- replica 1.33 pF on XN   |
 | C-  SN o-------|        |        |XP                                    |XN                    |
 +----------------+        |   int1: OTA1 (folded cascode) + SC CMFB, Cf1 400 fF, AZ switches,  |
                           |         bleed caps            | x1 = V(O1P) - V(O1N)                 |
                           |   int2: OTA2 + SC CMFB, Cs2 = 50 fF (P1 -> P2), Cd2 = 100 fF        |
                           |         cross-coupled, Cf2 = 100 fF | y = x2 + 2 s                   |
                           |   quantizer: StrongARM + SR latch -> Q, DONE                        |
                           |   clkgen: non-overlapping AZ/IN, early phases, DONE-gated P2 drives |
                           |   nyacap_seq: 3-bit slot counter, event-driven gate netlist (d_cosim,|
                           |     Icarus) between kit cells on transistors          <- CLK RST_N |
                           |   bias: IBIAS diode -> VBN                                          |
                           +--> BS (1 MHz bitstream)    VRP VRN VFP VFN VCM IBIAS GAIN[2:0] ------+
```

One sample is 8 slots of the 8 MHz CLK: slot 0 autozero (AZ), slots 1-3 feedforward (P1), slot 4
decision, slots 5-7 feedback (P2).

## Datasheet

[doc/datasheet.md](doc/datasheet.md): pins, operating conditions, reference levels and switch types (no level
shifter), gain code for each sensor from 320 to 375 fF, gain spread at the capacitor corners, the bounds on
leakage at SM and on reference impedance, power by block, the sweeps (sensors and pads, overload and recovery,
the -2 dBFS tone), and every row at every corner from the CI run below.

![Spectrum at 4 g (model)](doc/spectrum_4g.png)

## Results (CI run)

From the clean-clone run of `.ci/run` on 2026-12-24 on commit e6a81b5 ("int1: the small autozero switch widened
...", signoff 1.6c, `make test`: unit tests, then `signoff run` on signoff/int1.toml and on signoff/nyacap.toml,
with an empty HOME): **SIGNOFF PASS** for int1 and **SIGNOFF PASS** for nyacap, exit 0, **43 min 36 s** (2,616 s) on
8 cores, with nothing else running. Every figure marked *extracted* simulates int1's extracted layout (capacitance
only) with the rest of the circuit from the schematic; *model* is the real-number model (model/nyacap_model.sv) with
the corner's parameters from block decks on the extracted int1 and the other cells' schematics, its noise an
estimate from .noise and kT/C (ngspice has no periodic noise analysis); sndr is the worst of four records with the
fixed noise seeds 1-4 and thd the highest. Every one of the 30 static runs measured 400 samples with no slot error,
and each started from reset with XP at 0.898-0.902 V (the start from VCM, R19). The latest clean-clone run, on
5f09b2c (2026-12-24, text changes only since e6a81b5), passed too, exit 0, SIGNOFF PASS for both, in 58 min 32 s:
the rows table that doc/rows_table.py makes from its figures is the same as datasheet section 13's but for the
line naming the run.

signoff/int1.toml (the drawn integrator alone): DRC zero errors in KLayout's and Magic's rules, LVS match, area
16,465 um2; the planted layout fault `cf1_bridge_missing` was caught by LVS.

| row | figure | limit | result (clean-clone CI run on e6a81b5, 2026-12-24) | netlist | status |
|---|---|---|---|---|---|
| int1_pm (int1.toml) | int1_ac.pm_deg on int1 alone, worst of AZ (both switches closed) / AZ's last step (small switch alone) / P1 / P2 | >= 60 deg | tt 76.24, ss_cold 65.38, ff_hot 77.08 (the last step the worst at each; AZ 77.02 / 70.05 / 77.59) | extracted int1; int2's input network as kit devices | met |
| int1_pm (nyacap.toml) | int1_ac.pm_deg, the same four states, int2 as the load | >= 60 deg | tt 76.34, ss_cold 65.53, ff_hot 77.16 | extracted int1, schematic int2 | met |
| int1_settle | int1_step.settle_ns, AZ return / P1 / P2 | <= 400 ns | tt 24 / 103 / 94, ss_cold 21 / 77 / 74, ff_hot 28 / 118 / 110 | extracted int1, schematic int2 | met |
| startup | startup.current_ratio, the worse of the 100 ns and 1 ms ramps from 0 V | >= 0.9 | tt 0.996, ss_cold 1.000, ff_hot 0.999 | extracted int1, schematic int2 and bias | met |
| function_tt | static.err_fs_pct, +-2 g, tt | <= 3 %FS | 0.59 (-2 g), 0.04 (+2 g) | extracted int1, rest schematic | met |
| function_corners | static.err_fs_pct, +-2 g, every corner | <= 3 %FS | tt 0.59 / 0.04, ss_cold 0.65 / 1.41, ff_hot 1.39 / 1.35 | extracted int1, rest schematic | met |
| static_mismatch | static.err_fs_pct, 4 fixed-seed samples a corner, +-2 g | <= 3 %FS | worst: tt 2.19, ss_cold 1.65, ff_hot 2.07 (all 24 runs measured) | extracted int1, rest schematic | met |
| power_tt | power.power_mw, tt, every supply and reference pin | <= 1.3 mW | 0.547 | extracted int1, rest schematic | met |
| int2_pm | int2_ac.pm_deg, worst of P1 / P2 | >= 45 deg | tt 68.8, ss_cold 62.0, ff_hot 67.9 | schematic | met |
| cm_pm | cm_ac.pm_deg, worst of OTA1 AZ / OTA2 AZ / OTA1 IN / OTA2 IN | >= 45 deg | tt 77.3, ss_cold 78.2, ff_hot 78.8 | extracted int1, schematic int2 | met |
| sndr | model.sndr_db, 4 g peak, 137.33 Hz, 65,536 samples, Hann, 6 kHz, worst of seeds 1-4 | >= 54 dB | tt 59.84, ss_cold 59.38, ff_hot 58.35 | model | met |
| thd | model.thd_dbc, same point, highest of the four | <= -56 dBc | tt -71.71, ss_cold -72.84, ff_hot -70.24 | model | met |
| sndr_stretch | model.sndr_db | >= 60 dB (stretch, gates nothing) | 59.84 / 59.38 / 58.35 | model | missed at every corner |
| model_agreement | agree.agree_fs_pct, worse of -2 / +2 g, noise off | <= 2 %FS | tt 0.83 (0.83 / 0.12), ss_cold 1.80 (1.80 / 0.18), ff_hot 0.78 (0.78 / 0.51) | model against extracted int1, rest schematic | met |
| logic_bench | seq.failures, RTL and gate netlist around the model | 0 | 0 | RTL, gate netlist | met |
| logic_reset | seq.unknown_outputs, Icarus | 0 | 0 | RTL, gate netlist | met |
| logic_routed | flow.route_violations, ORFS sky130hd | 0 | 0 | routed layout | met |
| logic_setup | flow.setup_slack_ns, slow and fast, 5 % derate | >= 0 ns | 9.17 (slow 9.50, fast 9.17) | routed layout, extracted RC | met |
| logic_hold | flow.hold_slack_ns, slow and fast, 5 % derate | >= 0 ns | 0.21 (slow 0.69, fast 0.21) | routed layout, extracted RC | met |

signoff's own report marks the nyacap rows "schematic", since int2 and the other blocks in the same decks are not
drawn; the column above says which part is extracted. Against the CI run before (c28acc8), the circuit's only
change is int1's autozero switches: the small one widened so that OTA1's loop through it alone keeps its margin,
the wide one halved (doc/design_notes.md, OTA1's margin in the autozero's last step). The static rows hold with
less margin (static_mismatch worst 2.19 / 1.65 / 2.07 %FS against 1.02 / 1.34 / 1.78), model_agreement at ss_cold
rose from 1.19 to 1.80 %FS, and the model's SNDR at ss_cold fell from 60.84 to 59.38 dB with q_int1 the same
(cause not yet found). A static figure carries about 0.06 %FS from the solver's
tolerance (reltol 1e-3 against 1e-4 side by side: 0.304 and 0.367 %FS at tt, -2 g; doc/datasheet.md, section 14).

Planted faults, all caught in that run: `cf1_bridge_missing` (int1.toml: one Cf1 unit left off XP and FP in the
layout script) by LVS; `ota_bias_loop` (ota_fc's M16 back on VBP, which gives the bias its zero-current state) by
startup; `cmfb2_on_vbn` (OTA2's CMC and VBN pins swapped in int2) by cm_pm;
`cd2_uncrossed_model` (Cd2 without cross-coupling, R2; the model takes int2's direct-path sign from the sign
check) by sndr; `seq_p2_in_decision` (P2 decoded from the decision slot) by logic_bench. The first entry of the
Cd2 fault, `cd2_uncrossed` on function_tt, stays a listed miss, release only (`make fault-check`).

Run time: the CI run above took 43 min 36 s on 8 cores with nothing beside it, within the 60 minutes asked (45 min
11 s on c28acc8); the one on 5f09b2c, the same work, 58 min 32 s, every step about 1.35x slower with nothing of the
project beside it (cause not found, 'run_time' in signoff/pending); 77 min 43 s with a 2-core noise_check beside
it (cf3dda7), and the first build's OTA1 37 min 24 s on 0b084dd (31 min 42 s before the model, seq, flow and
agree benches). `make speed` (26 us of the static deck side by side): the event-driven deck takes 44,743 iterations
against 49,272 for the same deck with the kit-cell
sequencer, 1.73-2.10x less CPU in three pairs; the 2.5x asked is not met after three recorded attempts ('run_time'
in signoff/pending; doc/design_notes.md, event-driven sequencer, item 11). Crossing corners (`make crossings`,
schematic int1, before the layout): every block bench meets its row at ff_hot_lv, ss_cold_clow and ff_hot_chigh;
open findings are listed in signoff/pending.

## Set-up on a fresh machine

Two commands do all of it, from the project's root:

    bash .ci/run          # installs what is used, builds everything, passes the tests (make test)
    make static           # the main job: static +-2 g run of the whole modulator at tt (~7 min here)

`make static` runs the two 400-sample runs side by side, one core each; each takes about 7-10 minutes of one core
on the machine of the CI run named above (511 s for +2 g beside five other runs; 409-556 s in that CI run,
eight at a time; 15-20 min on the machine of an earlier CI run, doc/design_notes.md). It prints, for each of -2 g and +2 g, the sinc^2-weighted bitstream mean (`mean_y`), the
sensor's own ratio x/d0 over the same samples (`mean_ratio`), the measured gain and `err_fs_pct`, the
distance of the mean from the gain-scaled ratio in % of loop full scale.

## The sign-off tool

The project needs `signoff` (on PATH) as its sign-off: `make test` ends with `signoff run
signoff/int1.toml` (the drawn first integrator: DRC, LVS, extraction, int1_pm on int1 alone) and `signoff
run signoff/nyacap.toml` (the whole IP), whose last lines are the verdicts. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands on the list of open items, `signoff/pending`, which the test
command prints.

## Layout of the first integrator

![int1 layout](doc/int1_layout.png)

`layout/int1.tcl` (Magic Tcl, kit devices from the kit's generators, wires drawn by the script; `make layout`
writes build/layout/int1.gds): Cf1 at the top as the 2 x 4 common-centroid array (A B B A / B A A B, 100 fF
units) in a ring of dummy units, its summing-node wires on met4 between VSS shields; below it int1's switches
at the array's edge, the CMFB's switches and capacitors beside OTA1's outputs, OTA1 on the axis (the input
pair a cross-coupled quad with end dummies, sources, cascodes and sinks in matched rows); phase lines enter
from the left, with int1's own AZAL chain (the autozero's delayed second step) at the left end of the switch
row; one substrate tie ring. 16,465 um2. The plot is written by `layout/int1_png.py` from the GDS.
Every bench that instantiates int1 simulates its extracted netlist (capacitance only).

## Layout of the repository

- `cells/` leaf cells: xschem schematics `NAME.sch`, the source, with the reason for each size beside
  the device; the Makefile netlists them with xschem (`make netlists`). `int1.sch`, the first
  integrator drawn as one layout, instantiates `ota_fc`, `cmfb_sc` and `cf_array` through their symbols
  `NAME.sym`, so its netlist holds only the subcircuit int1.
- `spice/` the levels above: `bias`, `int2`, `frontend`, `nyacap` (top), and the sequencer's two
  views: `seq.sp` (event-driven: the synthesised gate netlist in d_cosim with Icarus, entered and left
  through kit cells on transistors; every whole-circuit run uses it) and `seq_kit.sp` (the same netlist
  as kit cells on transistors, for the clock-generator bench and the kit-cell checks). A whole-circuit run
  of `seq_kit.sp` needs every ramp end of the bench clock as a time point, as `benches/static_kit.sp` makes
  them (without: 20 slot errors at tt, seed 1), and was run at tt only: a failure at another corner with
  ngspice's default method and tolerances may be the simulator's.
- `layout/` the drawn first integrator `int1.tcl` (Magic Tcl) and the script of its plot.
- `rtl/` the sequencer `nyacap_seq.sv`, its Yosys script and its one-vector wrapper for d_cosim; `rtl/tb/` its
  self-checking bench around the model and its reset test (bench `seq`).
- `model/` the real-number model `nyacap_model.sv` (one sample a step, the sense capacitors as input and DAC, the
  sensor's mechanics, leak, settling, swing, int2's coefficients, comparator offset, noise) and its Icarus bench.
- `flow/` the sequencer through the kit's stock OpenROAD flow (sky130hd), timed at the slow and fast corners with
  a 5 % derate (bench `flow`).
- `benches/` ngspice decks, the OpenVAF sensor `nyacap_sensor.va`, `crossings.toml` (crossing corners) and
  `sweeps.toml` (the datasheet's sweeps), neither a sign-off configuration.
- `nyameas/` the project's measurements and bench scripts (bitstream mean, settling, spectrum, the model's block
  parameters and runs, the agreement of model and transistors, the flow's report, the sweeps), with tests in
  `tests/`.
- `signoff/` the two configurations (`nyacap.toml`, the whole IP; `int1.toml`, the drawn first integrator), the locked
  limits (unchanged copies) and `pending`.
- `tests/faults/` the planted faults (patches applied to a copy by signoff).
- `doc/` the datasheet (`datasheet.md`) with its plots and their generators (`doc/plots/`, `rows_table.py`,
  `gain_table.py`), design notes (`design_notes.md`: each failure, its cause and fix) and the review table
  (`design_review.rst`).

Make targets besides the two above: `make layout` (the first integrator's GDS), `make model` (the model bench at
tt), `make seq` and `make flow` (the sequencer's bench and flow by hand), `make speed` (26 us of the static deck
with the event-driven and the kit-cell sequencer side by side, with ngspice's rusage counts), `make seq-kit
CORNER=tt SEED=1` (one whole static run with the kit-cell sequencer at a mismatch seed), `make crossings` (the
block benches at the crossing corners), `make fault-check` (the release-only planted fault), `make noise-check`
(the transient check of OTA1's noise estimate at tt, R21: about 48 min of two cores; result in the datasheet, section 10),
and the datasheet's
sweeps and plots, outside CI with their results in the datasheet: `make sensors` (C0 320 / 375 fF with pads 0.3 /
0.7 pF), `make overload` and `make overload-model` (6 g, then 2 g), `make tone-2dbfs`, `make leak`, `make refimp`,
`make power-blocks`, `make gain-spread`, `make plots`.
