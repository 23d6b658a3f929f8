PYTHON ?= python3
CONFIG := signoff/cayfab.toml
BUILD := build
CORNER ?= tt

.PHONY: phase-noise crossings dac all deps logic model test rtl-test unit ring phases ratio divider reset loop plots signoff check clean noise model-bench logic-bench drift cold-start

all: logic model

# SET-UP
deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# LOGIC FOR D_COSIM
logic: $(BUILD)/cayfab_cosim.so

RTL := $(filter-out rtl/cayfab_cosim.sv,$(wildcard rtl/*.sv))

$(BUILD)/cayfab_cosim.so: $(RTL) rtl/cayfab_cosim.sv
	mkdir -p $(BUILD)/vlnggen
	rm -f $(BUILD)/vlnggen/cayfab_cosim.so $@
	ln -sf ../../rtl/cayfab_cosim.sv $(BUILD)/vlnggen/cayfab_cosim.v
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module cayfab_cosim $(addprefix ../../,$(RTL)) cayfab_cosim.v >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	cp $(BUILD)/vlnggen/cayfab_cosim.so $@

# FINE GAIN TABLE, from the ring bench's tuning file at tt
.PHONY: fine-gain-table
RING_TUNING ?= rtl/ring_tuning_tt.csv

fine-gain-table: rtl/fine_gain_table.py $(RING_TUNING)
	$(PYTHON) rtl/fine_gain_table.py $(RING_TUNING) rtl/cayfab_band_gain.sv

# RING CASE OF THE COLD START, from a model-bench run at tt
.PHONY: ring-case
MODEL_SUMMARY ?= $(BUILD)/signoff/cayfab/spec/model/tt/model_summary.json
MODEL_RUN ?= model bench at tt, schematic

ring-case: model/ring_case.py $(MODEL_SUMMARY)
	$(PYTHON) model/ring_case.py $(MODEL_SUMMARY) "$(MODEL_RUN)" tests/cases/model_tt.json

# BEHAVIOURAL RING
model: $(BUILD)/ring.osdi

$(BUILD)/ring.osdi: model/ring.va
	mkdir -p $(BUILD)
	openvaf -o $@ $<

# UNIT TESTS
unit: deps logic model
	$(PYTHON) -m pytest -q --basetemp=$(BUILD)/pytest tests

rtl-test:
	$(MAKE) -C tests/rtl

test: unit rtl-test

# BENCHES AT ONE CORNER
ring phases ratio divider reset drift dac: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic-bench: deps logic model
	signoff sim $(CONFIG) logic --corner $(CORNER)

model-bench: deps logic model
	signoff sim $(CONFIG) model --corner $(CORNER)

# COLD START ON THE MODEL, from the ring table of a recorded tt run
cold-start: deps logic model
	$(PYTHON) plots/cold_start.py tests/cases/model_tt.json plots/cold_start.png

loop: deps logic model
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) plots/lock_transient.py $(BUILD)/signoff/cayfab.sim.loop/spec/loop/$(CORNER) plots/lock_transient.png

plots: deps
	$(PYTHON) plots/ring_tuning.py plots/ring_tuning.png "title=schematic, $(BUILD)/signoff/cayfab" \
	  $(foreach corner,tt slow fast,$(corner)=$(BUILD)/signoff/cayfab/spec/ring/$(corner)/tuning.csv)
	$(MAKE) phase-noise

phase-noise: deps
	$(PYTHON) model/noise_budget.py --corner tt --folder $(BUILD)/noise/tt
	$(PYTHON) plots/phase_noise.py $(BUILD)/noise/tt/noise_budget.json plots/phase_noise.png

# RING NOISE BUDGET, stand-alone
noise: deps
	$(PYTHON) model/noise_budget.py --corner $(CORNER) --folder $(BUILD)/noise/$(CORNER)

# CROSSINGS, OUTSIDE CI
CROSSING_CORNERS := slow_cold fast_hot_low slow_passives_fast fast_passives_slow

crossings: deps logic model
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/crossings.toml drift dac --corner $$corner --out $(BUILD)/crossings/$$corner || exit 1; \
	done

# SIGN-OFF
# signoff gives each planted fault the cores divided by the number of faults. One core
# over the machine's lets the model bench's fault run at its three corners at once (three
# cores a fault), which halves the fault stage, while the spec stage runs one job more
# than there are cores.
SIGNOFF_CORES := $(shell echo $$(( $$(nproc) + 1 )))

signoff: deps logic model
	signoff run $(CONFIG) -j $(SIGNOFF_CORES)

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
