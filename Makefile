PYTHON ?= python3
CONFIG := signoff/rampf.toml

.PHONY: test pytest signoff tone networks layout extract plot model clean

test: pytest extract signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs even when an earlier one fails
signoff:
	status=0; for config in signoff/rampf.toml signoff/opamp.toml; do \
	  signoff run $$config || status=1; done; exit $$status

tone:
	signoff sim $(CONFIG) filter_tone --corner tt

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

MODEL_SOURCES := model/rampf_model_bench.sv model/rampf_model.sv rtl/rampf_sequencer.sv

model: build/model/rampf_model_bench

build/model/rampf_model_bench: $(MODEL_SOURCES)
	$(PYTHON) -m rampf.model build build/model

clean:
	rm -rf build
