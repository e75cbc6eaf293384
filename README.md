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

From the clean-clone run of `.ci/run` on 2026-12-22 on commit "speed_kit: say what the reference deck is" (signoff
1.6c, `make test`: `signoff run signoff/nyacap.toml`): **SIGNOFF OPEN**, exit 0, 71 min 12 s on 8 cores (523 min
of CPU), against the 60 minutes aimed at ('run_time' in signoff/pending). Every figure is from the schematic with
estimated wire loads: no block is drawn yet, nothing is extracted, and the model does not exist yet. The
whole-circuit runs use the event-driven sequencer (spice/seq.sp). Every one of the 30 static runs measured 400
samples with no slot error; with the bench sensor's over-range stops no run started at contact (the previous
run's failure, doc/design_notes.md, whole modulator, item 7). The six function runs read as in the previous
clean-clone run of the same day; the block rows' worst figures in this run's table are the same (power 0.37773 mW,
int1_pm 68.602 deg, int1_settle 60.6 ns, int2_pm 69.031 deg, cm_pm 69.582 deg); the per-phase figures below are
the previous run's.

| row | figure | limit | result (clean-clone CI run, 2026-12-22, schematic) | status |
|---|---|---|---|---|
| function_tt | static.err_fs_pct, +-2 g, tt | <= 3 %FS | 0.24 (-2 g), 0.72 (+2 g); measured gain 25.29 / 24.94 against nominal 25.46 (code 5) | met |
| function_corners | static.err_fs_pct, +-2 g, every corner | <= 3 %FS | tt 0.24 / 0.72, ss_cold 1.69 / 1.03, ff_hot 0.65 / 0.82 | met |
| static_mismatch | static.err_fs_pct, 4 fixed-seed samples a corner, +-2 g | <= 3 %FS | worst: tt 1.97, ss_cold 2.70, ff_hot 2.14 (all 24 runs measured) | met |
| power_tt | power.power_mw, tt, every supply and reference pin | <= 1.3 mW | 0.378 | met |
| int1_pm | int1_ac.pm_deg, AZ / P1 / P2 | >= 60 deg | tt 77.9 / 84.0 / 83.3, ss_cold 68.6 / 79.1 / 78.1, ff_hot 79.3 / 84.7 / 84.2 | met (schematic; the row asks for extracted) |
| int1_settle | int1_step.settle_ns, AZ return / P1 / P2 | <= 400 ns | tt 22 / 53 / 50, ss_cold 15 / 48 / 44, ff_hot 25 / 61 / 58 | met (schematic) |
| int2_pm | int2_ac.pm_deg, P1 / P2 | >= 45 deg | tt 70.9 / 75.9, ss_cold 69.0 / 76.7, ff_hot 70.0 / 74.1 | met |
| cm_pm | cm_ac.pm_deg, OTA1 AZ / OTA2 AZ / OTA1 IN / OTA2 IN | >= 45 deg | tt 93.1 / 76.6 / 89.5 / 69.6, ss_cold 117.9 / 78.1 / 105.2 / 73.8, ff_hot 91.2 / 77.2 / 87.4 / 71.2; DC loop gain 99 / 87 / 109 | met |
| sndr, thd, sndr_stretch, model_agreement | model, agree | | not built | pending |
| logic_bench, logic_reset, logic_routed, logic_setup, logic_hold | seq, flow | | not built | pending |

OTA1's DC gain (int1_ac.a0_db, no locked row; >= 66 dB is the architecture's target): 79.2 / 79.4 / 77.4 dB
at tt / ss_cold / ff_hot. Every static run of that CI run that finished measured 400 samples with no slot
error (the measurement now refuses a run with any).

Planted faults: `cmfb2_on_vbn` (OTA2's CMC and VBN pins swapped in int2, a common-mode loop of the wrong
sign) runs in CI and was caught by cm_pm in that run (faults check PASS, 22 s; the bench prints a negative
DC loop gain and margin). `cd2_uncrossed` (Cd2 without cross-coupling, R2) stays a listed miss on
function_tt, release only (`make fault-check`).

Run time (`make speed`, 26 us of the static deck side by side): the event-driven deck takes 44,743
iterations against 49,272 for the same deck with the kit-cell sequencer (the first build's bench settings), 1.73-2.10x less CPU in three pairs;
the 2.5x asked is not met after three recorded attempts: it would need the ideal-phase floor itself
('run_time' in signoff/pending; doc/design_notes.md, event-driven sequencer, item 11). Crossing corners (`make crossings`): every
block bench meets its row at ff_hot_lv, ss_cold_clow and ff_hot_chigh; two open findings are listed in
signoff/pending (doc/design_notes.md, Crossings).

## Set-up on a fresh machine

Two commands do all of it, from the project's root:

    bash .ci/run          # installs what is used, builds everything, passes the tests (make test)
    make static           # the main job: static +-2 g run of the whole modulator at tt (~15-20 min)

`make static` runs the two 400-sample runs side by side, one core each; each takes 15-20 minutes of
one core (tt: 18.2 and 20.1 min in the CI run named below, eight runs at a time; 12-17 min with fewer beside
it, doc/design_notes.md, event-driven sequencer, item 7). It prints, for each of -2 g and +2 g, the sinc^2-weighted bitstream mean (`mean_y`), the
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
