# lewlock-divider: build from source, design benches, the main job and the tests.
#   make            netlists of the xschem leaves, the control logic through the stock flow
#                   (about a minute), model files
#   make main       the whole divider at tt: locked at 4.88 GHz, waking at both band edges
#   make test       build, pytest, and `signoff run` whole on each configuration in signoff/
#   make layout     the drawn core: build/layout/core.gds and its LVS schematic (signoff/core.toml);
#                   make netcap prints its wiring capacitance per net (extracting it first),
#                   make secres the secondary's wiring resistance to each bank unit
#   make flow       the control logic's stock ORFS flow alone (flow/run.sh, the flow row's bench)
#   make logic      the logic bench (benches/logic.py: Icarus, the logic in front of the model)
#   make model      compiles the timed model with its width bench (Icarus); make model-width runs
#                   it; make model-params rewrites model/lewlock_params.svh and lewlock_tables.svh
#                   from block runs of the circuit
# Design benches (make targets, not rows): make tank, make dcop, make tailwake, make ctrl-tran,
# make buf-check.

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONT        := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
LEAVES      := negres capbank inj tail buf
NETLISTS    := $(LEAVES:%=build/xschem/%.spice)
CTRL        := build/ctrl/lewlock_ctrl.spice
SPICEINIT   := build/spiceinit/.spiceinit
# every recipe's ngspice reads the project's start-up file (below)
export SPICE_USERINIT_DIR := $(abspath build/spiceinit)

.PHONY: all netlists ctrl models crossing-models main test tank dcop tailwake tailsupply ctrl-tran buf-check clean layout netcap \
        flow logic model model-params model-width

all: netlists ctrl models layout model

netlists: $(NETLISTS)
ctrl: $(CTRL)
models: build/models_tt.spice build/models_ss_cold.spice build/models_ff_hot.spice $(SPICEINIT)

# Each leaf as a .subckt with its symbol's port order (kit notes: top is a .subckt; the undo
# buffer in memory so parallel runs do not collide). xschem needs ~/.xschem to exist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

# Control logic: the stock ORFS flow (flow/run.sh: synthesis to sky130_fd_sc_hd, placement,
# routing, its checks and slack; work folders in build/flow) writes the routed design as kit
# cells (build/flow/lewlock_ctrl.cdl, OpenROAD's write_cdl); rtl/cdl2spice.py turns it into the
# subcircuit that every whole-circuit run includes, with the kit's cell SPICE. The routed
# gate-level netlist goes to build/ctrl/lewlock_ctrl.v for the logic bench.
FLOW_SRC    := rtl/lewlock_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc \
               flow/keep_chain.tcl flow/report.tcl
FLOW_RES    := build/flow/results/sky130hd/lewlock_ctrl/base
build/flow/lewlock_ctrl.cdl: $(FLOW_SRC)
	FLOW_WORK=build/flow flow/run.sh
build/ctrl/lewlock_ctrl.v: build/flow/lewlock_ctrl.cdl
	@mkdir -p build/ctrl
	cp $(FLOW_RES)/6_final.v $@
$(CTRL): build/flow/lewlock_ctrl.cdl rtl/cdl2spice.py build/ctrl/lewlock_ctrl.v
	$(PYTHON) rtl/cdl2spice.py $< $@

# Device models per corner for the project's own runs (make main, design benches): the same
# files, in the same order, as sign-off's header for that corner, so a project run simulates
# what sign-off simulates. CORNER_tt, CORNER_ss_cold, CORNER_ff_hot: fet, res/cap, temperature.
COMB        := $(PDK_ROOT)/sky130A/libs.tech/combined
CORNER_tt      := tt nom nom 27 1.8
CORNER_ss_cold := ss high high -40 1.71
CORNER_ff_hot  := ff low low 85 1.89
# Crossings (doc/crossings.md; design benches only, outside CI): fast transistors at the low
# supply, and transistors against passives of the other side.
CORNER_ff_hot_lv  := ff low low 85 1.71
CORNER_ss_rclow   := ss low low -40 1.71
CORNER_ff_rchigh  := ff high high 85 1.89
CROSSINGS      := ss_cold ff_hot_lv ss_rclow ff_rchigh
# One-factor cases about tt for the centre-frequency budget (make budget, results/centre_budget.csv):
# process as the kit pairs it, transistors alone, passives alone, supply, temperature.
CORNER_bud_ss27   := ss high high 27 1.8
CORNER_bud_ff27   := ff low low 27 1.8
CORNER_bud_ssfet  := ss nom nom 27 1.8
CORNER_bud_fffet  := ff nom nom 27 1.8
CORNER_bud_rchigh := tt high high 27 1.8
CORNER_bud_rclow  := tt low low 27 1.8
CORNER_bud_v171   := tt nom nom 27 1.71
CORNER_bud_v189   := tt nom nom 27 1.89
CORNER_bud_tm40   := tt nom nom -40 1.8
CORNER_bud_t85    := tt nom nom 85 1.8
BUDGET_CASES   := bud_ss27 bud_ff27 bud_ssfet bud_fffet bud_rchigh bud_rclow bud_v171 bud_v189 \
                  bud_tm40 bud_t85
crossing-models: $(CROSSINGS:%=build/models_%.spice)
build/models_%.spice:
	@mkdir -p build
	@set -- $(CORNER_$*); [ -n "$$1" ] || { echo "no corner $*"; exit 1; }; \
	{ echo "* generated by the Makefile: kit models at corner $* ($$1, res $$2, cap $$3, $$4 C, $$5 V)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in parameters_fet_$$1 parameters_res_$$2 parameters_cap_$$3 models_global models_fet \
	           models_bjt models_diodes models_resistors models_capacitors; do \
	    echo ".include $(CONT)/$$f.spice"; done; \
	  rc=$$([ $$2 = nom ] && echo typical__cap_typical || echo $$2__cap_$$3); \
	  echo ".include $(COMB)/corners/$$1.spice"; \
	  echo ".include $(COMB)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(COMB)/rescap/res_$$rc.spice"; \
	  echo ".include $(COMB)/rescap/res_$${rc}__lin.spice"; \
	  echo ".temp $$4"; echo ".param vdd=$$5"; } > $@

# One ngspice start-up file for every project run, with the kit's settings that sign-off uses
# (ngbehavior=hsa, ng_nomodcheck; one thread). Make exports SPICE_USERINIT_DIR to every recipe.
$(SPICEINIT):
	@mkdir -p $(dir $@)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  'set ngbehavior=hsa' > $@

clean:
	rm -rf build

# ---------------------------------------------------------------------------------------------
# What the runs read (R31): each target below lists every built file that its recipe, its script
# or its deck's includes read, so that it works on a fresh clone.
#   TOP_READS  the whole divider's netlists as the decks include them (spice/ sources besides):
#              the buffer, the routed logic, the core's schematic (the extraction: EXTRACTED)
#   EXTRACTED  the core's capacitance-only extraction (the rule below)
#   LOCK_HDR   the model header of the lock bench's corner (LEWLOCK_CORNER, default tt) and the
#              project's ngspice start-up file
TOP_READS   := build/xschem/buf.spice $(CTRL) build/layout/core_lvs.spice
EXTRACTED   := build/extracted/core.spice
LOCK_HDR    := build/models_$(or $(LEWLOCK_CORNER),tt).spice $(SPICEINIT)

# The two README commands.
# main: the whole divider on transistors with the logic, the core as extracted, at tt (or
# LEWLOCK_CORNER): code pick, band-edge wake-up runs, locked at 4.88 GHz; prints its figures
# (runs in build/lock).
main: all $(EXTRACTED) $(LOCK_HDR)
	$(PYTHON) benches/lock.py

# The core's capacitance-only extraction as sign-off simulates it (for make main and the design
# runs on the drawn core; sign-off makes its own).
$(EXTRACTED): build/layout/core.gds build/layout/core_lvs.spice signoff/core.toml \
              signoff/core.limits.toml
	signoff extract signoff/core.toml core

# test: build, the lock measurement's tests, and sign-off of every configuration in signoff/
# (only SIGNOFF PASS, its last line, is signed off; SIGNOFF OPEN exits 0 with all that failed
# on signoff/pending).
test: all
	$(PYTHON) -m pytest -q tests
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "signoff run $$c"; signoff run $$c; done

# The two logic rows' benches, standalone (work folders build/flow, build/logic). The flow reads
# sources only (FLOW_SRC); the logic bench reads the routed gate-level netlist and the model's
# sources.
flow:
	FLOW_WORK=build/flow flow/run.sh
logic: build/ctrl/lewlock_ctrl.v model/lewlock_ilfd.sv model/lewlock_params.svh \
       model/lewlock_tables.svh
	$(PYTHON) benches/logic.py

# Design benches (not rows); each prints what it shows. Decks and the files they include:
# tank_ac.sp (tt header, top_en1.inc: TOP_READS); tail_wake.sp (the three corners' and the
# crossings' headers, tail_wake.inc: TOP_READS); dcop.sp (dcop_<corner>.cir: the same headers,
# top_en1.inc); buf_check.sp (tt header, the buffer); ctrl_tran.sp (tt header, routed logic).
tank: all $(TOP_READS) models
	cd benches/design && ngspice -b tank_ac.sp
tailwake: all $(TOP_READS) models crossing-models
	cd benches/design && ngspice -b tail_wake.sp
buf-check: build/xschem/buf.spice build/models_tt.spice $(SPICEINIT)
	cd benches/design && ngspice -b buf_check.sp
ctrl-tran: $(CTRL) build/models_tt.spice $(SPICEINIT)
	cd benches/design && ngspice -b ctrl_tran.sp
dcop: all $(TOP_READS) models crossing-models
	cd benches/design && ngspice -b dcop.sp
tailsupply: $(NETLISTS) models
	@for c in tt ss_cold ff_hot; do echo "corner $$c"; \
	  $(PYTHON) benches/design/at_corner.py $$c benches/design/tail_supply.sp | grep ' = ' || exit 1; done
# injport: both injection pins' input impedance and admittance at 4.88 GHz and their ratio
# (benches/inj_port.sp, the row inj_yratio's deck; R19) at tt, ss_cold and ff_hot, extracted core.
.PHONY: injport
injport: all $(EXTRACTED) $(TOP_READS) models
	set -o pipefail; for c in tt ss_cold ff_hot; do python3 benches/design/at_corner.py --extracted $$c benches/inj_port.sp | grep -E '^(zin|yin|yratio|ydratio|y12)' | sed "s/^/$$c: /" || exit 1; done

# ---------------------------------------------------------------------------------------------
# layout: the drawn core (layout/core.tcl, Magic with the kit's device generators) and the
# schematic that LVS compares it with: spice/core.spice over the four leaves' netlists, which
# the script also reads for every device size.
CORE_LEAVES := negres capbank inj tail
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds build/layout/core_lvs.spice

build/layout/core.gds: layout/core.tcl spice/core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 \
	  || { tail -20 build/layout/core.log; exit 1; }
	@grep '^core.tcl:' build/layout/core.log
	@test -s $@

# The committed picture of the layout (KLayout, layout/png.py): remake it after a layout change.
doc/core_layout.png: build/layout/core.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/png.py

build/layout/core_lvs.spice: spice/core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/layout
	cat $^ > $@

# The wiring capacitance per net of the extracted core (layout/netcap.py): the tank nets, the
# secondary, the injection gates and IBN, from the extraction rule above.
netcap: $(EXTRACTED)
	$(PYTHON) layout/netcap.py $(EXTRACTED)

# The secondary's wiring resistance, port columns to each bank unit (layout/secres.py: Magic's
# resistance extraction of the drawn core's cells, which core.tcl writes with core.gds; runs in
# build/secres). R20's aim: the farthest unit below a tenth of its switch (core.tcl's header).
.PHONY: secres
secres: build/layout/core.gds
	$(PYTHON) layout/secres.py build/layout

# Locking edges of one code at one corner, bisected to 0.15 %, against the lock bench's
# three-phase figure (R5). LEWLOCK_CORNER=tt|ss_cold|ff_hot, EDGE_CODE=0..3 (default tt, 2).
# Its runs are the lock bench's on the extracted core (R31: it read the extraction without
# making it).
.PHONY: edges
edges: all $(EXTRACTED) $(LOCK_HDR)
	$(PYTHON) benches/design/edges.py

# ---------------------------------------------------------------------------------------------
# The timed model (model/lewlock_ilfd.sv) with its committed parameters (model/lewlock_params.svh,
# model/lewlock_tables.svh) and its width bench (model/tb_width.sv), compiled by Icarus: `make
# all` fails on a model that does not compile. make model-width prints the committed model's locking range at -10 dBm for
# code 1 (MODEL_CODE, MODEL_A_V to change them).
MODEL_SRC := model/lewlock_ilfd.sv model/tb_width.sv model/lewlock_params.svh \
             model/lewlock_tables.svh
MODEL_CODE ?= 1
MODEL_A_V  ?= 0.283
model: build/model/tb_width.vvp
build/model/tb_width.vvp: $(MODEL_SRC)
	@mkdir -p build/model
	iverilog -g2012 -I model -o $@ model/lewlock_ilfd.sv model/tb_width.sv
model-width: build/model/tb_width.vvp
	vvp -n $< +code=$(MODEL_CODE) +a_inj_v=$(MODEL_A_V)

# model-params: the model bench standalone at tt on the extracted core (like make main); it
# rewrites the committed model/lewlock_params.svh and model/lewlock_tables.svh (runs in
# build/model_tt).
model-params: all $(EXTRACTED) build/models_tt.spice $(SPICEINIT)
	LEWLOCK_CORNER=tt $(PYTHON) benches/model.py --out model

# Recorded sweeps (benches/sweeps/, long: not in CI). Each writes a CSV in results/ whose first
# lines name the target, the script, the commit, the date, the corner and the netlist; failed
# points are rows too. At most SWEEP_SLOTS (default 5) ngspice runs at once across all sweeps
# of this tree (a slot pool in build/sweeps/slots/); runs in build/sweeps/<sweep>/.
.PHONY: sweeps sweep-mismatch sweep-edges sweep-wake sweep-duty budget plots
# Every sweep runs the lock or start-up bench on the extracted core with the whole divider's
# netlists and the corner's model header (SWEEP_CORNERS for the wake and duty sweeps: the
# sign-off corners unless set, comma-separated); the budget also runs the schematic core.
comma := ,
SWEEP_CORNER_LIST := $(subst $(comma), ,$(or $(SWEEP_CORNERS),tt$(comma)ss_cold$(comma)ff_hot))
SWEEP_DEPS := all $(TOP_READS) $(EXTRACTED) models
sweeps: sweep-mismatch sweep-edges sweep-wake sweep-duty budget
# 100 fixed-seed mismatch samples at tt: band runs of the code kept at tt, three-phase H and margins
sweep-mismatch: $(SWEEP_DEPS)
	$(PYTHON) benches/sweeps/mismatch.py
# locking edges against injection power, -16 to -4 dBm, tt, the code kept there, bisected to 0.15 %
sweep-edges: $(SWEEP_DEPS)
	SWEEP_POLL=0.2 $(PYTHON) benches/sweeps/edges_power.py
# wake-up over 16 EN phases at tt, ss_cold, ff_hot, both band edges, the kept code per corner,
# and 8 mismatch samples at ss_cold
sweep-wake: $(SWEEP_DEPS) $(SWEEP_CORNER_LIST:%=build/models_%.spice)
	$(PYTHON) benches/sweeps/wake.py
# output duty (OUTP, OUTN, differential) at each corner, locked at 4.88 GHz, kept code
sweep-duty: $(SWEEP_DEPS) $(SWEEP_CORNER_LIST:%=build/models_%.spice)
	$(PYTHON) benches/sweeps/duty.py
# centre-frequency budget: start-up bench one factor at a time about tt (results/centre_budget.csv)
budget: $(SWEEP_DEPS) $(BUDGET_CASES:%=build/models_%.spice)
	$(PYTHON) benches/sweeps/budget.py
# an estimate of the divider's added phase noise at tt (results/phase_noise.csv)
.PHONY: pnoise
pnoise: $(SWEEP_DEPS)
	$(PYTHON) benches/sweeps/pnoise.py

# the datasheet's curves (doc/plots.py, matplotlib; after the sweeps above): PLOTS=name... for
# some (lock_range wake_phase waveform mismatch). Each picture's inputs: the committed CSVs in
# results/ and files that only the sweeps' run folders hold (not committed). A missing one is
# made by the sweep that writes it (order-only: an existing file is not remade).
PLOT_IN_lock_range := results/edges_tt.csv results/phase_noise.csv
PLOT_IN_wake_phase := $(foreach c,tt ss_cold ff_hot,$(foreach e,476 500,\
                        build/sweeps/wake/phase_$(c)_$(e).csv))
PLOT_IN_waveform   := build/sweeps/duty/wave_tt.csv
PLOT_IN_mismatch   := results/mismatch_tt.csv
plots: $(foreach p,$(or $(PLOTS),lock_range wake_phase waveform mismatch),$(PLOT_IN_$(p)))
	$(PYTHON) doc/plots.py $(PLOTS)
$(PLOT_IN_wake_phase) &: | $(SWEEP_DEPS)
	SWEEP_CORNERS=tt,ss_cold,ff_hot $(PYTHON) benches/sweeps/wake.py
build/sweeps/duty/wave_tt.csv: | $(SWEEP_DEPS)
	SWEEP_CORNERS=tt,ss_cold,ff_hot $(PYTHON) benches/sweeps/duty.py
results/edges_tt.csv: | $(SWEEP_DEPS)
	SWEEP_POLL=0.2 $(PYTHON) benches/sweeps/edges_power.py
results/phase_noise.csv: | $(SWEEP_DEPS)
	$(PYTHON) benches/sweeps/pnoise.py
results/mismatch_tt.csv: | $(SWEEP_DEPS)
	$(PYTHON) benches/sweeps/mismatch.py
