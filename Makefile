# EtchSizer: `make` sets up and runs the main job (logical effort -> cells -> sign-off -> views -> block -> report);
# `make test` runs the tests. Every output goes under BUILD (never committed); the committed
# views (views/) and reports (reports/spine.md, reports/latch.md and its plot) regenerate to the same bytes.
PY      := .venv/bin/python
BUILD   := build
ES      := $(PY) -m etchsizer
export ES_BUILD := $(abspath $(BUILD))
export OMP_NUM_THREADS := 1

.PHONY: all setup le cells signoff lib block report test clean
all: setup le cells signoff lib block report

setup: .venv/.done
.venv/.done: requirements.txt scripts/setup.sh pyproject.toml
	bash scripts/setup.sh
	touch $@

le: setup               ## g and p of every stage from the chain bench, the seeded inverter: data/le_fit.yaml, reports/le.md
	$(ES) le $(BUILD)/le

cells: setup            ## every cell's GDS and schematic, the library GDS; XOR against the kit
	$(ES) cells $(BUILD)/cells
	$(ES) pictures
	$(ES) kitxor $(BUILD)/kitxor

signoff: cells          ## Magic + KLayout DRC in context, netgen LVS, RC extraction
	$(ES) drc $(BUILD)/signoff
	$(ES) lvs $(BUILD)/signoff
	$(ES) extract $(BUILD)/signoff

lib: signoff            ## LEF, Liberty (every corner), SPICE and Verilog views into views/; OpenSTA reads them
	$(ES) lef
	$(ES) liberty
	$(ES) spice
	$(ES) verilog
	$(ES) sta

block: lib              ## ORFS sky130hd block using every cell, then its DRC, LVS and STA
	$(ES) block $(BUILD)/block

report: setup           ## reports/spine.md, reports/latch.md and reports/latch_sweep.png; run times to $(BUILD)/report
	$(ES) report

test: setup
	$(PY) -m pytest -q -ra --durations=40

clean:
	rm -rf $(BUILD)
