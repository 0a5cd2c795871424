PYTHON := build/venv/bin/python
CONFIG := signoff/piste_sense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEED ?= 7
N ?= 40
JOBS ?= $(shell nproc)
CI_RECORD ?= runs/ci/2026-12-25_ci_run_4.txt

.PHONY: all rtl sequencer_bench sequencer_reset venv stimulus layout flow model typ mc datasheet signoff test check clean

all: rtl venv

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

build/rtl/sequencer_tb.vvp: rtl/sequencer_tb.sv rtl/read_column.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/sequencer_reset_tb.vvp: rtl/sequencer_reset_tb.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_tb.vvp build/rtl/sequencer_reset_tb.vvp

sequencer_bench: build/rtl/sequencer_tb.vvp
	rtl/simulate.sh $< failures

sequencer_reset: build/rtl/sequencer_reset_tb.vvp
	rtl/simulate.sh $< unknown_outputs

build/venv/.ready: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: build/venv/.ready

stimulus: venv
	$(PYTHON) -m piste.patterns bench/stimulus

layout: venv
	$(PYTHON) layout/sense_slice.py

flow:
	python3 flow/run.py

typ: all
	signoff sim $(CONFIG) macro_checker macro_inverse macro_pattern --corner tt -j $(JOBS)

# a missed offset row must not stop the record, and piste.mc fails on a missing or unread sample
mc: all
	-signoff sim $(CONFIG) offset latch_offset --corner tt --samples $(N) --seed $(SEED) -j $(JOBS) \
	  --out build/signoff/mc_seed$(SEED)
	$(PYTHON) -m piste.mc --runs build/signoff/mc_seed$(SEED)/spec --seed $(SEED) --samples $(N) \
	  --out runs/mc/seed$(SEED)_n$(N)

# the figures are committed, and the script runs slice_read at tt on one core for the waveforms
datasheet: all layout
	$(PYTHON) -m piste.datasheet --ci $(CI_RECORD) --mc runs/mc/seed$(SEED)_n$(N) --out doc/figures

# the model is fitted at typical from its own block runs, then its bit-failure curve is drawn
model: all
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model
	$(PYTHON) -m piste.model curve --fit build/model/spec/model/tt/model_fit.json --png doc/figures/bit_failure.png

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

test: venv
	$(PYTHON) -m pytest -q tests

check: all layout test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

clean:
	rm -rf build
