IVERILOG ?= iverilog
PYTHON ?= python3
BUILD := build
CONFIG := signoff/radsyncdemod.toml
# Simulations at a time: radsync/jobs.py measures it on this machine (four, or every
# core where eight side by side do clearly more work than four) and says why.
# .ci/run takes the number from `make jobs`; the probe runs only when JOBS is used.
JOBS ?= $(shell $(PYTHON) -m radsync.jobs)

RTL := rtl/radsync_logic.sv

.PHONY: all rtl layout extract picture deps test main signoff clean jobs flow sweeps logic-parameters convergence held-quadrature

all: rtl layout extract

rtl: $(BUILD)/rtl/radsync_logic.vvp

$(BUILD)/rtl/radsync_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s radsync_logic -o $@ $(RTL)

# the drawn core: gm, commutator and intcap, written as GDS for the sign-off's checks
layout: deps
	$(PYTHON) layout/core.py $(BUILD)/layout

# Magic's extraction of each drawn cell, by the sign-off tool, with parallel fingers
# merged for simulation (radsync/netlist.py)
CORE := gm commutator intcap
extract: layout
	for cell in $(CORE); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) -m radsync.netlist build/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# the README's picture of the core (committed, made here)
picture: layout
	$(PYTHON) layout/render.py $(BUILD)/layout doc/core_layout.png

# Python packages that the extractor, post scripts, layout script, logic bench and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib, klayout.db, cocotb, cocotb_tools' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib klayout cocotb

test: deps
	$(PYTHON) -m pytest -q tests

# the tissue models read at the typical corner, and a plot of the integrator outputs
main: deps all
	signoff sim $(CONFIG) main --corner tt --out $(BUILD)/main_sim
	$(PYTHON) -m radsync.plot $(BUILD)/main_sim/spec/main/tt/main.txt \
	  $(BUILD)/main_tt.png --start 188e-6 --stop 241e-6
	@echo "plot: $(BUILD)/main_tt.png"

jobs:
	@echo $(JOBS)

# the sequencer through the stock OpenROAD flow for sky130hd (about 1.5 minutes on two cores)
flow:
	bash flow/run.sh $(BUILD)/flow

# The model's full linearity and phase sweeps and the datasheet's plots, from the
# model bench at every corner and the noise bench at tt (make -j5 sweeps runs the
# corners side by side); the tables in doc/records and plots in doc/plots are
# committed, made here.
SWEEPS := $(BUILD)/sweeps
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold
sweeps: $(SWEEP_CORNERS:%=$(SWEEPS)/%/model_parameters.json) $(SWEEPS)/noise.txt
	$(PYTHON) -m radsync.sweeps $(SWEEPS) doc/records doc/plots \
	  --run "make sweeps at $$(git describe --always --dirty)"

$(SWEEPS)/%/model_parameters.json: deps extract
	signoff sim $(CONFIG) model --corner $* --out $(SWEEPS)/sim_$*
	mkdir -p $(@D) && cp $(SWEEPS)/sim_$*/spec/model/$*/command.log $(@D)/model_figures.txt
	cp $(SWEEPS)/sim_$*/spec/model/$*/model_parameters.json $@

$(SWEEPS)/noise.txt: deps extract
	signoff sim $(CONFIG) noise --corner tt --out $(SWEEPS)/sim_noise
	cp $(SWEEPS)/sim_noise/spec/noise/tt/post.log $@

# The logic bench's model parameters: the model bench at tt, recorded into the
# committed file benches/logic/model_tt.json.
logic-parameters: deps extract
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model_tt
	$(PYTHON) -m radsync.model $(BUILD)/model_tt/spec/model/tt/model_parameters.json \
	  benches/logic/model_tt.json --note "make logic-parameters at $$(git describe --always --dirty)"

# Convergence of the transient figures: each bench at tt and ss_hot with its own solver
# settings (tighten=0) and with reltol ten times tighter and the largest step halved
# (tighten=1), the offset bench on two mismatch samples, and the quadrature bench also
# with its phase trials at trtol 1 (quadrature_trtol1). Each run is timed, and
# doc/convergence.rst is written from them (make -j8 convergence runs them side by side).
CONVERGENCE := $(BUILD)/convergence
CONVERGENCE_BENCHES := main gain quadrature quadrature_trtol1 offset model
CONVERGENCE_CORNERS := tt ss_hot
CONVERGENCE_RUNS := $(foreach bench,$(CONVERGENCE_BENCHES),$(foreach corner,$(CONVERGENCE_CORNERS),\
  $(foreach tighten,0 1,$(CONVERGENCE)/$(bench)-$(corner)-$(tighten)/figures.txt)))
convergence: $(CONVERGENCE_RUNS)
	$(PYTHON) -m radsync.convergence $(CONVERGENCE) signoff/radsyncdemod.limits.toml doc/convergence.rst \
	  --run "make convergence at $$(git describe --always --dirty)"

$(CONVERGENCE)/%/figures.txt: | deps extract
	mkdir -p $(@D)
	run=$*; label=$${run%%-*}; rest=$${run#*-}; corner=$${rest%-*}; tighten=$${run##*-}; \
	bench=$${label%_trtol1}; extra=; [ $$bench != offset ] || extra="--samples 2"; \
	[ $$label = $$bench ] || extra="--at phase_trtol=1"; \
	/usr/bin/time -f "cpu_seconds = %U %S" -o $(@D)/time.txt --quiet \
	  signoff sim $(CONFIG) $$bench --corner $$corner $$extra --at tighten=$$tighten --out $(@D)/sim \
	  > $(@D)/sim.txt
	mv $(@D)/sim.txt $@

# The gain and phase codes found at test and held: the quadrature_held bench trims
# each silicon at 1.8 V and 27 C and reads the held codes at 1.7 and 1.9 V, 0 and 70 C.
# CI reads six of these twelve crossings at the trials' own trtol of 7; this target
# reads all twelve, by default at trtol 1, where the figure converges, and records
# them in doc/records/held_quadrature.csv, readings over the limit too (make -j3
# held-quadrature runs the three silicon side by side).
HELD := $(BUILD)/held
HELD_TRTOL ?= 1
HELD_CORNERS := tt ss_hot ff_cold
held-quadrature: $(HELD_CORNERS:%=$(HELD)/%/command.log)
	$(PYTHON) -m radsync.held $(HELD) doc/records/held_quadrature.csv \
	  --run "make held-quadrature at $$(git describe --always --dirty), trials and readings at trtol $(HELD_TRTOL)"

$(HELD)/%/command.log: | deps extract
	mkdir -p $(@D)
	# A reading over a row's limit makes signoff sim exit 1; the table records it, and a
	# run that printed nothing fails when radsync.held reads it.
	signoff sim $(CONFIG) quadrature_held --corner $* --at held=15 --at phase_trtol=$(HELD_TRTOL) \
	  --out $(@D)/sim > $(@D)/sim.txt || echo "signoff sim exited with $$?" >> $(@D)/sim.txt
	cp $(@D)/sim/spec/quadrature_held/*/command.log $@

signoff: deps all
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/flow $(BUILD)/layout $(BUILD)/extracted $(BUILD)/merged $(BUILD)/main_tt.png $(BUILD)/main_sim
