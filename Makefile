# Nyacap: build everything from source, run the main job and the tests.
#   make            leaf schematics -> SPICE, the sensor's OSDI, the synthesised sequencer (kit-cell
#                   SPICE, gate netlist and its Icarus build for the event-driven runs)
#   make layout     the drawn first integrator: layout/int1.tcl -> build/layout/int1.gds (Magic)
#   make static     the main job: static +-2 g run of the whole modulator at tt
#   make speed      26 us of the static deck, event-driven and kit-cell sequencer side by side (R16)
#   make seq-kit    one whole static run with the kit-cell sequencer: CORNER=tt SEED=1 (R18)
#   make test       unit tests, then the sign-off run (signoff run signoff/nyacap.toml)
#   make crossings  the block benches at the crossing corners of benches/crossings.toml (not a sign-off)
#   make seq        the sequencer's self-checking bench around the model and its reset test (Icarus)
#   make flow       the sequencer through the stock OpenROAD flow (sky130hd), timed at slow and fast
#   make model      the model bench at tt: block decks, then the real-number model's 65,536-sample tone (not CI)
#   make noise-check the transient check of OTA1's noise estimate at tt (R21; ~50 min on two cores, not CI)
#   make sensors, overload, tone-2dbfs, power-blocks, gain-spread, plots: the datasheet's sweeps and
#                   plots (benches/sweeps.toml, doc/plots/; not a sign-off; results in doc/datasheet.md)
SHELL      := bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_LIB     := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_VLOG    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG   ?= iverilog
BUILD      := build
comma      := ,
empty      :=
space      := $(empty) $(empty)

SCHS       := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(SCHS))
OSDI       := $(BUILD)/osdi/nyacap_sensor.osdi
SEQ_KIT    := $(BUILD)/rtl/nyacap_seq_kit.spice
SEQ_V      := $(BUILD)/rtl/nyacap_seq.v
SEQ_VVP    := $(BUILD)/rtl/nyacap_seq.vvp

.DELETE_ON_ERROR:
.PHONY: all netlists layout osdi rtl model-build model noise-check static speed seq-kit seq flow test unit pending signoff fault-check crossings clean \
        sensors overload overload-model model-params leak refimp tone-2dbfs power-blocks gain-spread plots
all: netlists layout osdi rtl model-build

# Leaf cells: the xschem schematics cells/NAME.sch are the source; xschem netlists them, one
# .subckt NAME a file. int1.sch instantiates ota_fc, cmfb_sc and cf_array through their symbols
# cells/NAME.sym (pins in the order of the schematic's ports), which are found on the library path
# (cells/ appended) and carry spice_primitive=true: xschem writes the instance line and not the
# child's .subckt, so build/cells/int1.spice sits beside build/cells/ota_fc.spice etc. with no
# definition twice. A symbol that xschem can't find leaves a '* ... IS MISSING' line and exit 0:
# the rule refuses such a netlist.
netlists: $(NETLISTS)
$(NETLISTS): $(wildcard cells/*.sym)
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' \
	  -o $(abspath $(@D)) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem did not find a symbol of $<"; exit 1; }
	@# xschem comments out its top cell's .subckt (and its *+ continuation lines) and .ends
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $@

# The drawn first integrator (architecture section 8): layout/int1.tcl (Magic Tcl, placing kit devices and
# drawing its wires) writes build/layout/int1.gds. signoff extracts it (signoff/int1.toml).
LAYOUT     := $(BUILD)/layout/int1.gds
layout: $(LAYOUT)
$(LAYOUT): $(wildcard layout/*.tcl)
	@test -f layout/int1.tcl || { echo "layout: no layout/int1.tcl"; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/int1.tcl < /dev/null
	@test -s $@ || { echo "layout/int1.tcl wrote no $@"; exit 1; }

# The bench sensor (Verilog-A) compiled by OpenVAF.
osdi: $(OSDI)
$(OSDI): benches/nyacap_sensor.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# The sequencer, synthesised to sky130_fd_sc_hd cells: the kit-cell SPICE netlist (transistors) and
# the gate netlist as Verilog, from one Yosys run.
rtl: $(SEQ_KIT) $(SEQ_V) $(SEQ_VVP)
$(SEQ_KIT) $(SEQ_V) &: rtl/nyacap_seq.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp HD_LIB=$(HD_LIB) OUT=$(SEQ_KIT) VOUT=$(SEQ_V) yosys -q -c rtl/synth.tcl > $(BUILD)/rtl/yosys.log
	@test -s $(SEQ_KIT) && test -s $(SEQ_V) || { echo "synth.tcl wrote no netlist"; exit 1; }
# The gate netlist for d_cosim (spice/seq.sp): Icarus with the kit's functional cell models. Their
# flops take UNIT_DELAY (1 ps) from clock or reset to Q, which only orders the events of one edge;
# the clock-to-output delay is d_cosim's (spice/seq.sp).
$(SEQ_VVP): $(SEQ_V) rtl/nyacap_seq_cosim.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001 -s nyacap_seq_cosim -o $@ \
	  $(HD_VLOG)/primitives.v $(HD_VLOG)/sky130_fd_sc_hd.v $(SEQ_V) rtl/nyacap_seq_cosim.v

# The real-number model (architecture section 9) in Icarus: its bench with the RTL sequencer
# (nyameas.model_run uses this build while it is newer than the sources).
MODEL_VVP  := $(BUILD)/model/nyacap_model_tb.vvp
model-build: $(MODEL_VVP)
$(MODEL_VVP): rtl/nyacap_seq.sv model/nyacap_model.sv model/nyacap_model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s nyacap_model_tb -o $@ $^

# The model bench at tt (block decks at the corner, then the model; prints the p_ parameters, sndr_db, thd_dbc).
model: all
	signoff sim signoff/nyacap.toml model --corner tt --out $(BUILD)/model/sim

# The sequencer's logic benches by hand (CI runs them through signoff: benches seq and flow, no corner).
# seq: rtl/tb/seq.sh, the self-checking bench around the model and the reset test, RTL and gate netlist,
# work in build/seq. flow: flow/run.sh, ORFS sky130hd in build/flow (empty HOME there), then the routed
# design timed at the slow and the fast corner with a 5 % derate.
seq: rtl
	bash rtl/tb/seq.sh

flow:
	bash flow/run.sh

static: all
	signoff sim signoff/nyacap.toml static --corner tt --samples 0

# The transient check of OTA1's noise estimate (R21, bench noise_check, nyameas/noise_check.py): int1 extracted with
# the real phase sequence, OTA1's and the loop switches' densities injected as seeded sources, 256 samples, against
# the model's formula fed the same densities. No locked row names the bench, so `signoff run` leaves it out; its
# result is recorded in doc/design_notes.md. Two ngspice processes at once (seeds 1 and 2, then a short noiseless run).
NOISE_DIR  := $(BUILD)/noise_check
noise-check: all
	signoff sim signoff/nyacap.toml noise_check --corner tt --out $(NOISE_DIR)

# Run time (R16): 26 us of the static deck with the event-driven sequencer (bench speed) and of the same
# deck with the kit-cell sequencer (bench speed_kit), run at the same time by one signoff sim on two
# cores, each ending with rusage all; nyameas.speed prints both runs' counts and the ratios.
SPEED_DIR  := $(BUILD)/speed
speed: all
	signoff sim signoff/nyacap.toml speed speed_kit --corner tt -j 2 --out $(SPEED_DIR)
	@ev=$$(ls $(SPEED_DIR)/spec/speed/*/run.log); kit=$$(ls $(SPEED_DIR)/spec/speed_kit/*/run.log); \
	  test $$(echo $$ev | wc -w) = 1 && test $$(echo $$kit | wc -w) = 1 || { echo "speed: expected one log of each run"; exit 1; }; \
	  $(PYTHON) -m nyameas.speed --event $$ev --kit $$kit

# The kit-cell sequencer over one whole static run (R18) at a corner and a mismatch seed. signoff runs
# mismatch samples two at least, so it writes the corner's decks on a 50 ns run (samples 1 and 2), and
# nyameas.rerun runs sample 1's deck again at SEED for the whole run; the bitstream measurement then
# prints slot_errors (and refuses the run if there are any).
CORNER     ?= tt
SEED       ?= 1
KIT_DIR    := $(BUILD)/seqkit
seq-kit: all
	signoff sim signoff/nyacap.toml static_kit --corner $(CORNER) --samples 2 --at tstop_us=0.05 -j 1 --out $(KIT_DIR)/deck_$(CORNER)
	@run=$$(ls -d $(KIT_DIR)/deck_$(CORNER)/spec/static_kit/*_sample_1); test $$(echo $$run | wc -w) = 1 || { echo "seq-kit: no deck of sample 1"; exit 1; }; \
	  $(PYTHON) -m nyameas.rerun --run-dir $$run --spice-dir $(KIT_DIR)/deck_$(CORNER)/spice --out $(KIT_DIR)/$(CORNER)_seed$(SEED) --seed $(SEED) --param tstop_us=403.6
	$(PYTHON) -m nyameas.static_post --code 5 --c0 320e-15 --a 1.4 --d 0.092 --lsb 10e-15 --file $(KIT_DIR)/$(CORNER)_seed$(SEED)/static.txt

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: every row, cell and fault not yet met or built"
	@cat signoff/pending

# Both configurations run whole, the drawn integrator's first; the second runs even when the first fails,
# and the target fails if either did.
SIGNOFF_ALL = rc=0; for c in signoff/int1.toml signoff/nyacap.toml; do signoff run $$c || rc=1; done; exit $$rc

signoff: all
	@$(SIGNOFF_ALL)

# The test command: unit tests of the project's own measurements, the open items, then the sign-off runs.
test: all unit pending
	@$(SIGNOFF_ALL)

# The planted faults that run only at a release (their reruns of whole-circuit rows are too long for CI).
fault-check: all
	signoff run signoff/nyacap.toml --release --only faults

# Crossings: corners inside the specification's ranges that the locked three miss (fast and hot at 1.62 V;
# slow transistors with low passives, fast transistors with high passives), defined in benches/crossings.toml
# outside signoff/, so CI does not run them. Slow and cold at 1.62 V is the locked ss_cold.
# Three ngspice runs at a time. The table of every printed figure: $(BUILD)/crossings.table.txt.
CROSS_CORNERS := ff_hot_lv,ss_cold_clow,ff_hot_chigh
CROSS_BENCHES := int1_ac int1_step int2_ac cm_ac startup sign_check digital_check frontend_check
crossings: all
	@mkdir -p $(BUILD)
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j 3 --out $(BUILD)/crossings \
	  > $(BUILD)/crossings.sim.txt 2>&1; rc=$$?; cat $(BUILD)/crossings.sim.txt; \
	benches/crossings_table.sh $(BUILD)/crossings "$(CROSS_BENCHES)" "$(subst $(comma), ,$(CROSS_CORNERS))" \
	  > $(BUILD)/crossings.table.txt; trc=$$?; cat $(BUILD)/crossings.table.txt; \
	test $$rc -eq 0 -a $$trc -eq 0

# --- The datasheet's sweeps (doc/datasheet.md records their results, failures too). Each writes its
# table under $(BUILD)/sweeps/ and prints it; the runs lie in $(BUILD)/sweeps/runs/. benches/sweeps.toml
# (outside signoff/, so CI does not run it) holds their benches. Two ngspice runs at a time.
SWEEPS     ?= $(BUILD)/sweeps
SWEEP_SIM  := signoff sim benches/sweeps.toml
STATIC_FIG := err_fs_pct,gain_meas,gain_nom,mean_y,mean_ratio,xd0_t0,xcm_min_v,xcm_max_v

# Sensors at the ends of the range: the static +-2 g deck at tt for C0 = 320 fF (code 5) and 375 fF (code 0),
# pads of 0.3 and 0.7 pF on SM, SP and SN, the replica at its nominal (R4). 8 runs of ~7 min.
sensors: all
	@mkdir -p $(SWEEPS)
	$(SWEEP_SIM) sweep_c320 --corner tt --samples 0 --at accel_g=-2,2 --at pad_c=0.3p,0.7p -j 2 --out $(SWEEPS)/runs/c320 \
	  > $(SWEEPS)/sensors.sim.txt 2>&1; rc1=$$?; \
	$(SWEEP_SIM) sweep_c375 --corner tt --samples 0 --at accel_g=-2,2 --at pad_c=0.3p,0.7p --at sen_c0=375f \
	  --at code0=0 --at code2=0 -j 2 --out $(SWEEPS)/runs/c375 >> $(SWEEPS)/sensors.sim.txt 2>&1; rc2=$$?; \
	( $(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/c320 sweep_c320 --figures $(STATIC_FIG) --signed --title "C0 = 320 fF, code 5"; t1=$$?; echo; \
	  $(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/c375 sweep_c375 --figures $(STATIC_FIG) --signed --title "C0 = 375 fF, code 0"; t2=$$?; \
	  exit $$((t1 | t2)) ) > $(SWEEPS)/sensors.txt; trc=$$?; cat $(SWEEPS)/sensors.txt; \
	test $$rc1 -eq 0 -a $$rc2 -eq 0 -a $$trc -eq 0

# Overload at 6 g from reset (~300 samples), then a step to 2 g (~400 samples), on transistors at tt.
OVER_FIG   := samples_over,samples_after,mean_y_over,gratio_over,x1_peak_v,x2_peak_v,o1_min_v,o1_max_v,err_2g_pct,recovery_samples
overload: all
	@mkdir -p $(SWEEPS)
	$(SWEEP_SIM) sweep_overload --corner tt --samples 0 -j 1 --out $(SWEEPS)/runs/overload > $(SWEEPS)/overload.sim.txt 2>&1; rc=$$?; \
	$(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/overload sweep_overload --figures $(OVER_FIG) > $(SWEEPS)/overload.txt; trc=$$?; \
	cat $(SWEEPS)/overload.txt; test $$rc -eq 0 -a $$trc -eq 0

# The model's parameters at the three corners: the model bench (block decks, then its own 4 g tone) once a
# corner; its model_params.txt files feed tone-2dbfs, the model's overload run and the plots.
# The stamp keeps one set for the targets below; remove it (or make clean) to run the model bench again.
MODEL_RUNS := $(SWEEPS)/runs/model
model-params: $(SWEEPS)/model-params.stamp
$(SWEEPS)/model-params.stamp:
	$(MAKE) all
	@mkdir -p $(SWEEPS)
	signoff sim signoff/nyacap.toml model --corner tt,ss_cold,ff_hot -j 1 --out $(MODEL_RUNS) > $(SWEEPS)/model.sim.txt 2>&1; \
	  echo "model bench exit $$?" >> $(SWEEPS)/model.sim.txt; cat $(SWEEPS)/model.sim.txt
	@# a corner whose block decks failed has no model_params.txt: the targets below report it as not measured
	touch $@

# The tone at -2 dBFS of the loop's range with the model at the three corners' parameters (noise off: SQNR;
# noise on: SNDR), and the model's overload at 6 g then 2 g with the tt parameters.
tone-2dbfs: model-params
	$(PYTHON) -m nyameas.sweep_model tone --params-dir $(MODEL_RUNS) --workdir $(SWEEPS)/runs/tone > $(SWEEPS)/tone_2dbfs.txt; \
	rc=$$?; cat $(SWEEPS)/tone_2dbfs.txt; exit $$rc
overload-model: model-params
	$(PYTHON) -m nyameas.sweep_model overload --params $(MODEL_RUNS)/spec/model/tt/model_params.txt \
	  --workdir $(SWEEPS)/runs/overload_model > $(SWEEPS)/overload_model.txt; rc=$$?; cat $(SWEEPS)/overload_model.txt; exit $$rc

# Leakage into SM: the static run at ff_hot (125 C), +2 g, without and with 0.39 nA into SM (the analysis's 1 %FS).
leak: all
	@mkdir -p $(SWEEPS)
	$(SWEEP_SIM) sweep_leak --corner ff_hot --samples 0 --at accel_g=2 --at i_leak=0,0.39n -j 2 --out $(SWEEPS)/runs/leak \
	  > $(SWEEPS)/leak.sim.txt 2>&1; rc=$$?; \
	$(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/leak sweep_leak --figures $(STATIC_FIG) --signed > $(SWEEPS)/leak.txt; trc=$$?; \
	cat $(SWEEPS)/leak.txt; test $$rc -eq 0 -a $$trc -eq 0

# Reference source impedance: the static run at tt, +-2 g, with 50 ohm (the CI decks') and 400 ohm on VRP, VRN,
# VFP and VFN (review R12's case: about 1 mV off d, 0.4 %FS expected).
refimp: all
	@mkdir -p $(SWEEPS)
	$(SWEEP_SIM) sweep_c320 --corner tt --samples 0 --at accel_g=-2,2 --at r_ref=50,400 -j 2 --out $(SWEEPS)/runs/refimp \
	  > $(SWEEPS)/refimp.sim.txt 2>&1; rc=$$?; \
	$(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/refimp sweep_c320 --figures $(STATIC_FIG) --signed > $(SWEEPS)/refimp.txt; trc=$$?; \
	cat $(SWEEPS)/refimp.txt; test $$rc -eq 0 -a $$trc -eq 0

# Supply current and power of each block in the whole circuit at tt, 50 us from reset (the power bench's run),
# from the deck that benches/sweep_power_blocks.py generates out of spice/nyacap.sp and the fixture.
PB_BLOCKS  := xbias xseq xclk xq xi1 xi2 xfe
power-blocks: all
	@mkdir -p $(SWEEPS)
	$(PYTHON) benches/sweep_power_blocks.py --out $(SWEEPS)/power_blocks.sp
	$(SWEEP_SIM) power_blocks --corner tt --samples 0 -j 1 --out $(SWEEPS)/runs/power_blocks > $(SWEEPS)/power_blocks.sim.txt 2>&1; rc=$$?; \
	$(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/power_blocks power_blocks \
	  --figures $(subst $(space),$(comma),$(foreach b,$(PB_BLOCKS),p_$(b)_uw)),p_vrp_uw,p_vrn_uw,p_vfp_uw,p_vfn_uw,p_vcm_uw,i_vrp,i_vrn,i_vfp,i_vfn,i_blocks_ua,i_supply_ua \
	  > $(SWEEPS)/power_blocks.txt; trc=$$?; cat $(SWEEPS)/power_blocks.txt; test $$rc -eq 0 -a $$trc -eq 0

# The gain array's unit and bits at the three corners (the MIM spread that moves G, R1).
gain-spread: all
	@mkdir -p $(SWEEPS)
	$(SWEEP_SIM) sweep_gainarray --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out $(SWEEPS)/runs/gainarray > $(SWEEPS)/gainarray.sim.txt 2>&1; rc=$$?; \
	$(PYTHON) -m nyameas.sweep_table $(SWEEPS)/runs/gainarray sweep_gainarray --figures c_b0_ff,c_b1_ff,c_b2_ff,unit_ratio \
	  > $(SWEEPS)/gainarray.txt; trc=$$?; cat $(SWEEPS)/gainarray.txt; test $$rc -eq 0 -a $$trc -eq 0

# The datasheet's plots (PNG in doc/, each from its generator in doc/plots/): OTA1's loop gain from the int1_ac
# bench (int1 extracted) at tt; the model's 4 g spectrum and static transfer with the tt parameters of
# model-params. STATIC_RUNS: static run folders (with post.log) whose transistor points join the transfer plot.
STATIC_RUNS ?=
plots: all
	$(SWEEP_SIM) plot_loop_gain --corner tt --samples 0 -j 1 --out $(SWEEPS)/runs/loop_gain > $(SWEEPS)/loop_gain.sim.txt 2>&1 \
	  || { cat $(SWEEPS)/loop_gain.sim.txt; exit 1; }
	$(PYTHON) doc/plots/plot_loop_gain.py --run-dir $(SWEEPS)/runs/loop_gain/spec/plot_loop_gain/tt --out doc/int1_loop_gain.png
	$(MAKE) model-params
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/plot_spectrum.py --params $(MODEL_RUNS)/spec/model/tt/model_params.txt \
	  --workdir $(SWEEPS)/runs/plot_spectrum --out doc/spectrum_4g.png
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/plot_static.py --params $(MODEL_RUNS)/spec/model/tt/model_params.txt \
	  --workdir $(SWEEPS)/runs/plot_static --out doc/static_transfer.png $(foreach r,$(STATIC_RUNS),--transistor $(r))

clean:
	rm -rf $(BUILD)
