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
                           |   nyacap_seq: 3-bit slot counter (kit standard cells)  <- CLK RST_N |
                           |   bias: IBIAS diode -> VBN                                          |
                           +--> BS (1 MHz bitstream)    VRP VRN VFP VFN VCM IBIAS GAIN[2:0] ------+
```

One sample is 8 slots of the 8 MHz CLK: slot 0 autozero (AZ), slots 1-3 feedforward (P1), slot 4
decision, slots 5-7 feedback (P2).

## Results (latest CI run)

Filled from the CI run named below; each figure says whether it comes from the model, the schematic or
an extracted layout.

| row | figure | limit | result | from |
|---|---|---|---|---|
| function_tt | static.err_fs_pct at +-2 g, tt | <= 3 %FS | TBD | schematic |

## Set-up on a fresh machine

Two commands do all of it, from the project's root:

    bash .ci/run          # installs what is used, builds everything, passes the tests (make test)
    make static           # the main job: static +-2 g run of the whole modulator at tt

`make static` prints, for each of -2 g and +2 g, the sinc^2-weighted bitstream mean (`mean_y`), the
sensor's own ratio x/d0 over the same samples (`mean_ratio`), the measured gain and `err_fs_pct`, the
distance of the mean from the gain-scaled ratio in % of loop full scale.

## The sign-off tool

The project needs `signoff` (on PATH) as its sign-off: `make test` ends with `signoff run
signoff/nyacap.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure stands on the list of open items, `signoff/pending`, which the test command prints.

## Layout of the repository

- `cells/` leaf cells: device lists `NAME.cir` with the reason for each size, drawn as xschem schematics
  `NAME.sch` by `tools/cir2sch.py` (`make sch`), netlisted by xschem (`make netlists`).
- `spice/` the levels above: `bias`, `int1`, `int2`, `frontend`, `nyacap` (top).
- `rtl/` the sequencer `nyacap_seq.sv` and its Yosys script (kit standard cells, simulated as their SPICE).
- `benches/` ngspice decks and the OpenVAF sensor `nyacap_sensor.va`.
- `nyameas/` the project's measurements (bitstream mean, settling), with tests in `tests/`.
- `signoff/` the configuration, the locked limits (an unchanged copy) and `pending`.
- `docs/` design notes (each failure, its cause and fix) and the review table.
