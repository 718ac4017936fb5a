# ============================================================================
# Makefile                     Build, test and sign off the lane
# ============================================================================
SHELL   := /bin/bash
BUILD   := build
JOBS    ?= 4
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all model ami ami-tables touchstone test netlists layout extracted check lane bench logic flow model-rate pi-spacing deser-sweep crossed ibis jtol plots datasheet clean

all: model

# ----------------------------------------------------------------------------
# Measurement library and tool
# ----------------------------------------------------------------------------
model:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j $(JOBS)

# ----------------------------------------------------------------------------
# IBIS-AMI model and the channel for board teams
# ----------------------------------------------------------------------------
# sescan_rx.so with sescan_rx.ami beside it, in $(BUILD)/model
ami: model
	cmake --build $(BUILD)/model -j $(JOBS) --target sescan_rx

# the CTLE tables compiled into the AMI model, from the ami_ctle bench at
# tt, ss and ff (outside CI)
ami-tables: extracted
	$(PYTHON) model/ami/ctle_tables.py

# channel/host_channel.s4p from an ngspice AC run of the channel
touchstone:
	$(PYTHON) channel/touchstone.py $(BUILD)/touchstone

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# The product netlists hold kit devices and estimated wire loads alone, so
# any source, switch or other ideal element in cells/ fails the build.
test: model netlists
	ctest --test-dir $(BUILD)/model --output-on-failure
	$(PYTHON) channel/check_channel.py $(BUILD)/channel
	tb/unit/run.sh
	$(PYTHON) ibis/check_ibis.py --sweep ibis/sescan_rx.ibs $(BUILD)/ibis-check
	$(PYTHON) scripts/test_datasheet.py

netlists:
	$(PYTHON) scripts/check_netlists.py cells/*.sp
	$(PYTHON) scripts/test_check_netlists.py

# ----------------------------------------------------------------------------
# Drawn slicer
# ----------------------------------------------------------------------------
# Magic can exit 0 after a Tcl error, so the GDS is removed first and the log
# is searched for errors before the GDS is trusted.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

layout:
	@mkdir -p $(BUILD)/layout doc/plots
	rm -f $(BUILD)/layout/strongarm.gds
	LAYOUT_GDS=$(BUILD)/layout/strongarm.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/strongarm.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1
	@if grep -Eiq '^(error|.*tcl error)|invalid command|can.t read|problems occurred' $(BUILD)/layout/magic.log \
	    || ! grep -q 'strongarm.tcl: wrote' $(BUILD)/layout/magic.log \
	    || ! test -s $(BUILD)/layout/strongarm.gds; then \
	  tail -n 20 $(BUILD)/layout/magic.log; echo "layout: Magic run failed"; exit 1; fi
	$(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/strongarm.gds doc/plots/strongarm_layout.png 1000

# extracted slicer for the lane's benches, with its fingers merged
extracted: layout
	signoff extract signoff/strongarm.toml strongarm >$(BUILD)/layout/extract.log 2>&1 \
	    || { cat $(BUILD)/layout/extract.log; echo "extracted: signoff extract failed"; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/extracted/strongarm.spice $(BUILD)/layout/strongarm.spice
	$(PYTHON) scripts/check_netlists.py $(BUILD)/layout/strongarm.spice

# ----------------------------------------------------------------------------
# Sign-off, every configuration in signoff/
# ----------------------------------------------------------------------------
# The pending list is printed first. After a run that fails, the items it
# failed outside the pending list and its verdict line are printed again, so
# that the tail of a CI log names them.
# Benches run on half the cores past two. The lane decks are memory-bound,
# and with every core busy their processor time doubled (20 CPU minutes a
# corner in the clean-clone run of 365c1c9, against 8 to 11 with half the
# cores busy), while the flow bench routes on four cores of its own.
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) > 2 ? $(JOBS) / 2 : $(JOBS) )))

check: test extracted
	@echo "== signoff/pending"; cat signoff/pending; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); log=$(BUILD)/signoff-$$name.log; \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee $$log; \
	  if [ $${PIPESTATUS[0]} -ne 0 ]; then \
	    status=1; \
	    echo "== $$config: failed outside signoff/pending (repeated from its report)"; \
	    $(PYTHON) scripts/show_failed.py build/signoff/$$name/report.json; \
	    tail -n 1 $$log; \
	  fi; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Working targets
# ----------------------------------------------------------------------------
lane: model extracted
	signoff sim signoff/lane.toml lane --corner $(CORNER)

bench: extracted
	@test -n "$(BENCH)" || { echo "usage: make bench BENCH=name [CORNER=tt]"; exit 2; }
	signoff sim signoff/lane.toml $(BENCH) --corner $(CORNER)

logic:
	tb/logic/run.sh

# stock OpenROAD flow of the logic, run folder build/flow
flow:
	FLOW_RUN=$(BUILD)/flow flow/run.sh

# ----------------------------------------------------------------------------
# Sweeps outside CI, results recorded in doc/
# ----------------------------------------------------------------------------
SWEEP_JOBS ?= 2

# ck to ckb spacing of every slice over 16 mismatch samples at tt
pi-spacing:
	signoff sim sweeps/pi_spacing.toml pi_spacing --corner tt --samples 16 -j $(SWEEP_JOBS)

# deser bench through all 64 scan offsets, one ngspice run a corner
CORNERS ?= tt ss ff
deser-sweep:
	$(PYTHON) benches/deser_sweep.py $(CORNERS)

# each block's shortest bench and the model bench at the crossed corners of
# sweeps/crossed.toml, no mismatch; results recorded in doc/crossed.rst
CROSSED ?= ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,sf,fs
crossed: model extracted
	signoff sim sweeps/crossed.toml frontend ctle pi slicer resolve dac deser model \
	    --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed

# jitter tolerance of the link model from 100 kHz to 50 MHz at tt, ss and ff,
# from each corner's lane.param of the model bench. One run of signoff sim
# signoff/lane.toml model --corner tt,ss,ff leaves all three in JTOL_RUN, and
# each further run empties it. Results recorded in doc/jtol.rst.
JTOL_RUN  ?= $(BUILD)/signoff/lane.sim.model/spec/model
JTOL_JOBS ?= 2
jtol: model
	$(PYTHON) scripts/jtol_sweep.py --tool $(BUILD)/model/sescan_model --run $(JTOL_RUN) \
	    --out $(BUILD)/jtol --jobs $(JTOL_JOBS)
	$(PYTHON) scripts/plot_jtol.py $(BUILD)/jtol/jtol_curve.txt --output doc/plots/jtol.png

# IBIS receiver model from the pad sweeps at tt, ss and ff
ibis:
	signoff sim sweeps/ibis.toml ibis --corner tt,ss,ff -j 2 --out $(BUILD)/ibis
	$(PYTHON) ibis/make_ibis.py $(BUILD)/ibis/spec/ibis ibis/sescan_rx.ibs

# bits a second of the link model with the logic, on one core (a benchmark)
model-rate: model
	cmake --build $(BUILD)/model --target model_rate

# from the sign-off run's lane and model benches at tt
RUN ?= $(BUILD)/signoff/lane/spec
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py $(RUN)/lane/tt
	$(PYTHON) scripts/plot_training.py $(RUN)/lane/tt/training.txt --title "Training on the link model at tt"
	$(PYTHON) scripts/plot_bathtub.py $(RUN)/model/tt/model_scan.txt --title "Bathtub projected from a time scan on the link model at tt"

# generated figures of doc/datasheet.rst from the lane's and the drawn slicer's
# runs; a run folder without report.json needs the command that made it
SLICER_RUN ?= $(BUILD)/signoff/strongarm/spec
COMMIT     ?= HEAD
datasheet:
	$(PYTHON) scripts/datasheet.py --lane $(RUN) --strongarm $(SLICER_RUN) --commit $(COMMIT) \
	    $(if $(LANE_COMMAND),--lane-command "$(LANE_COMMAND)") \
	    $(if $(SLICER_COMMAND),--strongarm-command "$(SLICER_COMMAND)") \
	    --out doc/datasheet_figures.rst

clean:
	rm -rf $(BUILD)
