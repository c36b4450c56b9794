PYTHON ?= python3
CONFIG := signoff/rampf.toml

.PHONY: test pytest signoff clockgen-check tone results networks layout extract plot plots model logic flow records model-thd model-response clean

test: pytest extract clockgen-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs even when an earlier one fails
signoff: extract
	status=0; for config in signoff/rampf.toml signoff/opamp.toml; do \
	  signoff run $$config || status=1; done; exit $$status

# The generator's intervals, chopper overlaps and order, judged at three corners. No locked
# row carries them and signoff's goals read only rows' figures, so this check is the project's.
clockgen-check:
	signoff sim $(CONFIG) clockgen --corner tt,slow,fast --out build/clockgen
	$(PYTHON) -m rampf.generator_check build/clockgen/spec/clockgen

# every target that simulates reads the op-amp's extraction, so each one makes it first
tone: extract
	signoff sim $(CONFIG) filter_tone --corner tt

# one bench at one corner, such as make sim-opamp_loop CORNER=slow
CORNER ?= tt
CORNER_BENCHES := filter_tone filter_offset opamp_loop opamp_settle switch_ron noise clockgen model
LOGIC_BENCHES := logic flow
.PHONY: $(CORNER_BENCHES:%=sim-%) $(LOGIC_BENCHES:%=sim-%)

$(CORNER_BENCHES:%=sim-%): extract
	signoff sim $(CONFIG) $(@:sim-%=%) --corner $(CORNER) --out build/sim/$(@:sim-%=%)

$(LOGIC_BENCHES:%=sim-%):
	signoff sim $(CONFIG) $(@:sim-%=%) --out build/sim/$(@:sim-%=%)

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	mkdir -p build/gds
	klayout -zz -r layout/rampf_opamp.py -rd out=build/gds/rampf_opamp.gds

extract: layout
	signoff extract signoff/opamp.toml rampf_opamp
	$(PYTHON) layout/reduce_extraction.py build/extracted/rampf_opamp.spice build/extracted/rampf_opamp.reduced.spice

plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/rampf_opamp.gds -rd png=doc/rampf_opamp_layout.png

# datasheet plots from a sign-off run folder, with the model's response when MODEL names its CSV
RUN ?= build/signoff/rampf
plots:
	$(PYTHON) doc/plots.py $(RUN) $(if $(MODEL),--model $(MODEL))

# the datasheet's results table from a sign-off run folder, as reStructuredText
results:
	$(PYTHON) doc/results.py $(RUN)

MODEL_SOURCES := model/rampf_model_bench.sv model/rampf_model.sv rtl/rampf_sequencer.sv

model: build/model/rampf_model_bench

build/model/rampf_model_bench: $(MODEL_SOURCES)
	$(PYTHON) -m rampf.model build build/model

logic:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# stock OpenROAD flow of the sequencer, all of it under build/flow
flow:
	$(PYTHON) flow/flow.py build/flow

# long records on the model, with the op-amps of a model bench run at tt
MODEL_RUN := build/sim_model
MODEL_PARAMS := $(MODEL_RUN)/spec/model/tt/measured.params
RECORD_SOURCE = op-amps and phases measured at tt by the model bench \
  (signoff sim signoff/rampf.toml model --corner tt at commit $(shell git rev-parse --short HEAD)), \
  extracted rampf_opamp with the other cells schematic

$(MODEL_PARAMS): | extract
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)

records: model-thd model-response

model-thd: build/model/rampf_model_bench $(MODEL_PARAMS)
	$(PYTHON) -m rampf.records thd $(MODEL_PARAMS) doc/model_thd --source "$(RECORD_SOURCE)"

model-response: build/model/rampf_model_bench $(MODEL_PARAMS)
	$(PYTHON) -m rampf.records response $(MODEL_PARAMS) doc/model_response --source "$(RECORD_SOURCE)"

clean:
	rm -rf build
