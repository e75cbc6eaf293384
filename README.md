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

## Results (latest CI run)

From the clean-clone run of `.ci/run` on 2026-12-22 on commit "Review of the drawn-integrator change" (signoff 1.6c, `make test`: `signoff run` on signoff/int1.toml, then on signoff/nyacap.toml): **SIGNOFF PASS**
for int1 and **SIGNOFF OPEN** for nyacap, exit 0, **31 min 42 s** (1,902 s) on 8 cores. The first integrator is drawn:
every figure marked *extracted* simulates int1's extracted layout (capacitance only), with the rest of the circuit
(int2, quantizer, clkgen, gain arrays, front end, sequencer cells) from the schematic; nothing else is drawn, and the
model does not exist yet. The whole-circuit runs use the event-driven sequencer (spice/seq.sp). Every one of the 30
static runs measured 400 samples with no slot error; each took 399-540 s of one core, eight at a time.

signoff/int1.toml (the drawn integrator alone): DRC zero errors in KLayout's and Magic's rules, LVS match, area
16,439 um2, 835 fF of extracted wiring; the planted layout fault `cf1_bridge_missing` was caught by LVS.

| row | figure | limit | result (clean-clone CI run, 2026-12-22) | netlist | status |
|---|---|---|---|---|---|
| int1_pm (int1.toml) | int1_ac.pm_deg on int1 alone, AZ / P1 / P2 | >= 60 deg | tt 75.9 / 82.5 / 81.7, ss_cold 66.3 / 77.6 / 76.5, ff_hot 77.2 / 83.3 / 82.6 | extracted int1; int2's input network as kit devices | met |
| int1_pm (nyacap.toml) | int1_ac.pm_deg, AZ / P1 / P2, int2 as the load | >= 60 deg | tt 76.3 / 83.1 / 82.4, ss_cold 67.2 / 78.3 / 77.4, ff_hot 77.5 / 83.8 / 83.2 | extracted int1, schematic int2 | met |
| int1_settle | int1_step.settle_ns, AZ return / P1 / P2 | <= 400 ns | tt 22 / 56 / 54, ss_cold 18 / 50 / 47, ff_hot 25 / 64 / 62 | extracted int1, schematic int2 | met |
| function_tt | static.err_fs_pct, +-2 g, tt | <= 3 %FS | 0.29 (-2 g), 0.48 (+2 g) | extracted int1, rest schematic | met |
| function_corners | static.err_fs_pct, +-2 g, every corner | <= 3 %FS | tt 0.29 / 0.48, ss_cold 0.90 / 0.92, ff_hot 0.51 / 0.80 | extracted int1, rest schematic | met |
| static_mismatch | static.err_fs_pct, 4 fixed-seed samples a corner, +-2 g | <= 3 %FS | worst: tt 1.80, ss_cold 1.77, ff_hot 1.90 (all 24 runs measured) | extracted int1, rest schematic | met |
| power_tt | power.power_mw, tt, every supply and reference pin | <= 1.3 mW | 0.378 | extracted int1, rest schematic | met |
| int2_pm | int2_ac.pm_deg, P1 / P2 | >= 45 deg | tt 70.9 / 75.9, ss_cold 69.0 / 76.7, ff_hot 70.0 / 74.1 | schematic | met |
| cm_pm | cm_ac.pm_deg, OTA1 AZ / OTA2 AZ / OTA1 IN / OTA2 IN | >= 45 deg | tt 93.1 / 76.6 / 89.6 / 69.5, ss_cold 114.6 / 78.0 / 102.6 / 73.6, ff_hot 91.5 / 77.1 / 87.9 / 71.1 | extracted int1, schematic int2 | met |
| sndr, thd, sndr_stretch, model_agreement | model, agree | | not built | | pending |
| logic_bench, logic_reset, logic_routed, logic_setup, logic_hold | seq, flow | | not built | | pending |

signoff's own report marks the nyacap rows "schematic", since int2 and the other blocks in the same decks are not
drawn; the column above says which part is extracted. OTA1's DC gain (int1_ac.a0_db, no locked row; >= 66 dB is the
architecture's target): 79.2 / 79.3 / 77.5 dB at tt / ss_cold / ff_hot (extracted int1).

Planted faults: `cf1_bridge_missing` (signoff/int1.toml: one Cf1 unit left off XP and FP in the layout script) and
`cmfb2_on_vbn` (OTA2's CMC and VBN pins swapped in int2, a common-mode loop of the wrong sign) run in CI and were
caught in that run (by LVS, 3 s; by cm_pm, 16 s). `cd2_uncrossed` (Cd2 without cross-coupling, R2) stays a listed
miss on function_tt, release only (`make fault-check`).

Run time: the CI run above took 31 min 42 s (two earlier clean-clone runs on the same machine, on the
commits before, 29 min and 30 min 13 s, with the same figures but int1_pm's AZ margin at tt, 76.25 deg there). The run before the integrator was drawn took 71 min 12 s on the machine
of that run (15-20 min a static run there, eight at a time); the drop comes from the machine, not from the design,
whose change since then made each whole-circuit iteration 1.25x dearer (extracted against schematic int1, side by
side on one machine, doc/design_notes.md, drawn first integrator, item 8). `make speed` (26 us of the static
deck side by side): the event-driven deck takes 44,743 iterations against 49,272 for the same deck with the kit-cell
sequencer, 1.73-2.10x less CPU in three pairs; the 2.5x asked is not met after three recorded attempts
('run_time' in signoff/pending; doc/design_notes.md, event-driven sequencer, item 11). Crossing corners (`make
crossings`, schematic int1, before the layout): every block bench meets its row at ff_hot_lv, ss_cold_clow and
ff_hot_chigh; two open findings are listed in signoff/pending (doc/design_notes.md, Crossings).

## Set-up on a fresh machine

Two commands do all of it, from the project's root:

    bash .ci/run          # installs what is used, builds everything, passes the tests (make test)
    make static           # the main job: static +-2 g run of the whole modulator at tt (~7 min here)

`make static` runs the two 400-sample runs side by side, one core each; each took about 7 minutes of one core
on the machine of the CI run named above (413 and 423 s with two other ngspice runs beside them; 399-540 s in
that CI run, eight at a time; 15-20 min on the machine of the previous CI run, doc/design_notes.md). It prints, for each of -2 g and +2 g, the sinc^2-weighted bitstream mean (`mean_y`), the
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
from the left; one substrate tie ring. 16,439 um2. The plot is written by `layout/int1_png.py` from the GDS.
Every bench that instantiates int1 simulates its extracted netlist (capacitance only).

## Layout of the repository

- `cells/` leaf cells: xschem schematics `NAME.sch`, the source, with the reason for each size beside
  the device; the Makefile netlists them with xschem (`make netlists`). `int1.sch`, the first
  integrator drawn as one layout, instantiates `ota_fc`, `cmfb_sc` and `cf_array` through their symbols
  `NAME.sym`, so its netlist holds only the subcircuit int1.
- `spice/` the levels above: `bias`, `int2`, `frontend`, `nyacap` (top), and the sequencer's two
  views: `seq.sp` (event-driven: the synthesised gate netlist in d_cosim with Icarus, entered and left
  through kit cells on transistors; every whole-circuit run uses it) and `seq_kit.sp` (the same netlist
  as kit cells on transistors, for the clock-generator bench and the kit-cell checks).
- `layout/` the drawn first integrator `int1.tcl` (Magic Tcl) and the script of its plot.
- `rtl/` the sequencer `nyacap_seq.sv`, its Yosys script and its one-vector wrapper for d_cosim.
- `benches/` ngspice decks, the OpenVAF sensor `nyacap_sensor.va`, and `crossings.toml` (crossing corners,
  not a sign-off configuration).
- `nyameas/` the project's measurements (bitstream mean, settling, run-time comparison), with tests in `tests/`.
- `signoff/` the two configurations (`nyacap.toml`, the whole IP; `int1.toml`, the drawn first integrator), the locked
  limits (unchanged copies) and `pending`.
- `tests/faults/` the planted faults (patches applied to a copy by signoff).
- `doc/` design notes (`design_notes.md`: each failure, its cause and fix) and the review table
  (`design_review.rst`).

Make targets besides the two above: `make layout` (the first integrator's GDS), `make speed` (26 us of the static deck with the event-driven and the
kit-cell sequencer side by side, with ngspice's rusage counts), `make seq-kit CORNER=tt SEED=1` (one whole
static run with the kit-cell sequencer at a mismatch seed), `make crossings` (the block benches at the
crossing corners), `make fault-check` (the release-only planted fault).
