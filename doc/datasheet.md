# Nyacap datasheet

Capacitance-to-digital readout IP for a differential capacitive accelerometer, SKY130, 1.8 V.

Every figure below says what made it: the **model** (the real-number SystemVerilog model, `model/`, fed by
block simulations at the corner), the **schematic** (ngspice on the transistor netlists), or the
**extracted layout** (the drawn first integrator, `layout/int1.tcl`, capacitance-only extraction; in every
whole-circuit run int1 is extracted and the rest is schematic). Each names the run that made it. Figures
that no run has made yet say so.

## 1. What it is

Nyacap turns the two sense capacitors of an accelerometer, C+ (SP to the proof mass SM) and C- (SN to SM), into
a 1 MHz bitstream whose mean is proportional to (C+ - C-)/(C+ + C-), the mass's displacement over the rest gap.
It is a second-order, 1-bit, discrete-time delta-sigma loop (OSR 83 for a 6 kHz band) whose only DAC is the sensor
itself: in the feedforward phase P1 both electrodes swing by A = VRP - VRN in opposite directions, so the
difference C+ - C- puts the signal charge A (C+ - C-) on the first integrator's input; in the feedback phase P2
one electrode (chosen by the previous decision) steps by the small excitation d = VRP - VFP = VFN - VRN, together
with a bank of on-chip gain capacitors Cg. The same capacitors are input and DAC, but A and d are set apart, so the
loop gain is not stuck at 1 as in a plain ratiometric loop:

    mean(y) = G (C+ - C-)/(C+ + C-),   G = (2A/d - 1) (C+ + C-)/(C+ + C- + 2 Cg),   y = 2 BS - 1

With the specified references 2A/d - 1 = 29.4, and the 3-bit gain code GAIN[2:0] sets Cg (10 fF a step) so that a
4 g peak sits near -3 dBFS of the loop's range for any sensor of 320 to 375 fF per side (section 5). The result is
ratiometric: the supply does not enter it, and the references only through A/d. The IP has no trim; every offset
and error below is untrimmed.

Blocks: two fully differential folded-cascode integrators with switched-capacitor CMFB (the first autozeroed, the
second bilinear, STF = 2 - z^-1, NTF = (1 - z^-1)^2), a StrongARM comparator with SR latch, a non-overlapping clock
generator, the sequencer `nyacap_seq` (synthesised to sky130_fd_sc_hd cells), binary gain arrays and a replica
capacitance on the second summing node.

## 2. Pins

| pin | direction | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | all analog blocks, clock generator and sequencer on one supply |
| SM | analog in/out | 0.9 V (summing node) | proof mass; wired to the first integrator's input XP with no switch. Keep leakage low (section 8) |
| SP, SN | analog out | 0.2 to 1.6 V swings | top and bottom electrodes; always driven by exactly one reference switch, never floating |
| VRP, VRN | reference in | 1.6 V, 0.2 V | A = VRP - VRN = 1.4 V; source impedance <= 50 ohm with >= 1 nF decoupling (section 9); VRP <= VDD |
| VFP, VFN | reference in | 1.508 V, 0.292 V | d = VRP - VFP = VFN - VRN = 92 mV; same impedance as above |
| VCM | reference in | 0.9 V | common mode of both integrators and of the summing nodes; <= 50 ohm, decoupled |
| IBIAS | current in | 10 uA into the pin | sunk by a diode-connected NMOS to VSS (pin ~ one Vgs above VSS); no self-biased block, so no start-up circuit |
| CLK | digital in | 0 / VDD, 8 MHz | 8 slots of 125 ns make one 1 MHz sample |
| RST_N | digital in | 0 / VDD, active low | asserted asynchronously, released on a CLK edge; both integrators held reset, BS = 0 while low |
| GAIN[2:0] | digital in, static | 0 / VDD | gain code (section 5); set before RST_N rises |
| BS | digital out | 0 / VDD | bitstream, 1 bit per sample, valid from slot 4 of a sample to slot 4 of the next |

## 3. Operating conditions

| quantity | range | notes |
|---|---|---|
| supply VDD | 1.62 to 1.98 V | corners run: 1.62 V (ss, -40 C), 1.8 V (tt, 27 C), 1.98 V (ff, 125 C) |
| temperature | -40 to 125 C | |
| CLK | 8 MHz, 0 / VDD | sample rate 1 MHz, band 6 kHz (OSR 83) |
| references VRP, VRN, VFP, VFN, VCM | values of section 2, <= 50 ohm each, decoupled with >= 1 nF | the benches use 50 ohm and 1 nF; section 9 gives the bound |
| IBIAS | 10 uA | |
| sensor | C0 = 320 to 375 fF per side at rest, 4.5 fF/g differential, pads up to 0.7 pF on SM, SP, SN | the replica on the second summing node is sized for C0 = 320 fF and 0.5 pF pads; section 6 gives the range swept |

## 4. Reference levels and switch types (what the 0.9 V common mode sets)

The summing nodes sit at VCM = 0.9 V. The electrode and gain-array references lie near the rails, so each is
switched by a single transistor of the polarity that is fully on there, driven by the clock generator's 0 / VDD
gates (netlists: `spice/frontend.sp`, `cells/int1.sch`, `cells/cmfb_sc.sch`, `spice/int2.sp`):

| switch | connects | device | gate drive (on) | |Vgs| on, at VDD = 1.62 V |
|---|---|---|---|---|
| SP to VRP (P1, D, P2 v=0) | SP - VRP 1.6 V | PMOS pfet_01v8, 2/0.15 um (2 fingers) | gate 0 V | Vsg = 1.60 V |
| SP to VFP (P2 v=1) | SP - VFP 1.508 V | PMOS pfet_01v8, 2/0.15 | gate 0 V | Vsg = 1.51 V |
| SP to VRN (AZ) | SP - VRN 0.2 V | NMOS nfet_01v8, 1/0.15 | gate VDD | Vgs = 1.42 V |
| SN to VRP (AZ) | SN - VRP 1.6 V | PMOS pfet_01v8, 2/0.15 | gate 0 V | Vsg = 1.60 V |
| SN to VRN (P1, D, P2 v=1) | SN - VRN 0.2 V | NMOS nfet_01v8, 1/0.15 | gate VDD | Vgs = 1.42 V |
| SN to VFN (P2 v=0) | SN - VFN 0.292 V | NMOS nfet_01v8, 1/0.15 | gate VDD | Vgs = 1.33 V |
| gain array CgP bits to VRP / VFP | GPi - VRP, VFP | PMOS pfet_01v8 0.5/0.15 (two in series to VFP, gated by F1B and the code) | gate 0 V | Vsg = 1.60 / 1.51 V |
| gain array CgN bits to VRN / VFN | GNi - VRN, VFN | NMOS nfet_01v8 0.5/0.15 (two in series to VFN) | gate VDD | Vgs = 1.42 / 1.33 V |

Off, a PMOS gate sits at VDD: Vsg = VRP - VDD = -20 mV at 1.62 V, so the PMOS switches are off down to the lowest
supply only if **VRP <= VDD**; an NMOS gate at 0 V has Vgs <= -0.2 V.

**Level shifter: none.** Every reference switch is a single device of the right polarity, and at the lowest
supply (1.62 V) the least gate overdrive drive is Vgs = 1.33 V (NMOS to VFN), against a threshold of about
0.5-0.6 V at ss, -40 C. The switch resistance is a few kohm at most at ss_cold, and the electrode load (pad
0.5 pF + sensor ~0.35 pF) settles with tau ~2 ns, far inside the 375 ns phase (frontend_check). No transmission
gate and no level shifter are used on the reference switches.

Switches at the 0.9 V common mode (the reference switches' question does not arise here, since VCM is mid-rail):

| switch | device |
|---|---|
| first-integrator autozero (OTA1 outputs to the opposite inputs) | transmission gate, LVT: nfet_01v8_lvt 4/0.15 with pfet_01v8_lvt 6/0.35, half-size dummies on the summing node |
| Cf1 output-side switches | transmission gate, LVT: nfet_01v8_lvt 2/0.15 with pfet_01v8_lvt 4/0.35 |
| bleed capacitors (R13) to VCM and to XP / XN | PMOS LVT pfet_01v8_lvt 1/0.35 |
| second-integrator sampling (Cs2 to OTA1's outputs) | transmission gate, LVT (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 2/0.35) |
| Cs2 bottom plates to VCM, int2 integration switches | PMOS LVT pfet_01v8_lvt 2/0.35 (Vsg = 0.9 V) |
| int2 reset, SC CMFB switches | transmission gates, LVT |

## 5. Gain code

From the architecture's formula (A = 1.4 V, d = 92 mV, 10 fF a code step), the code that puts a 4 g peak nearest
-3 dBFS of the loop's range, its G and the level of a 4 g peak. Made by `python3 doc/gain_table.py` (arithmetic,
not a simulation):

GAIN_TABLE

The gain arrays stay on the summing node whatever the code (the code only chooses which bottom plates are driven),
so the summing node's capacitance, and the first integrator's feedback factor, do not move with the code.

### Gain spread at the capacitor corners

G depends on the on-chip gain capacitors (kit MIM, sky130_fd_pr__cap_mim_m3_1) against the off-chip sensor, so it
moves with the MIM corner. The gain array's unit and bits were measured at each corner with a short AC deck on
`cap_bin3` (`benches/sweep_gainarray.sp`, `make gain-spread`; schematic, the kit's MIM model at cap nominal, high
(ss_cold) and low (ff_hot)):

GAIN_SPREAD_UNITS

G of each code in use with that unit (`python3 doc/gain_table.py --units ...`), and the static error the change
makes at 2 g against the nominal G that the static rows use:

GAIN_SPREAD_TABLE

## 6. Sensors and pads across the range (transistors)

SENSORS_SECTION

## 7. Overload and recovery

OVERLOAD_SECTION

## 8. Leakage on SM

LEAK_SECTION

## 9. Reference impedance

REF_SECTION

## 10. Dynamic performance (model)

TONE_SECTION

## 11. Power by block (transistors)

POWER_SECTION

## 12. Plots

- OTA1's loop gain in its heaviest-loaded phase (AZ), with P1 and P2: `doc/int1_loop_gain.png` (`make plots`).
- Output spectrum at a 4 g peak: `doc/spectrum_4g.png` (model; `make plots`).
- Static transfer, bitstream mean against acceleration: `doc/static_transfer.png` (model, with transistor points
  where given; `make plots`).
- Layout of the drawn first integrator: [doc/int1_layout.png](int1_layout.png).

PLOTS_SECTION

## 13. Rows at every corner

The table below is made by `python3 doc/rows_table.py --run "LABEL"` from signoff's `values.csv` of a run
(`build/signoff/nyacap/spec/values.csv` and `build/signoff/int1/spec/values.csv` after `make test`) and the
limits files. **It is to be filled from the final CI run**; until then it holds the generator's output from the
run named in its first line, which is not a CI run.

ROWS_SECTION

The last clean-clone CI run on record (README, 2026-12-22, commit "Review of the drawn-integrator change"; its
values.csv is not on this machine, so the generator was not run on it) gave: power 0.378 mW at tt; static error
at +-2 g tt 0.29 / 0.48, ss_cold 0.90 / 0.92, ff_hot 0.51 / 0.80 %FS, worst with mismatch 1.90 %FS (ff_hot);
OTA1 phase margin worst 67.2 deg (ss_cold, AZ; extracted int1); int1 settling <= 64 ns; int2 PM >= 69.0 deg;
common-mode PM >= 69.5 deg (all transistors, int1 extracted, the rest schematic).

## 14. Open items that a user should know

OPEN_SECTION
