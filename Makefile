# EtchSizer: `make` sets up and runs the main job (cells -> sign-off -> views -> block -> report);
# `make test` runs the tests. Outputs go under build/ (never committed).
PY      := .venv/bin/python
BUILD   := build
export OMP_NUM_THREADS := 1

.PHONY: all setup cells signoff lib block report test clean
all: setup cells signoff lib block report

setup: .venv/.done
.venv/.done: requirements.txt scripts/setup.sh pyproject.toml
	bash scripts/setup.sh
	touch $@

cells: setup            ## draw every cell (GDS) and write its schematic
	$(PY) -m etchsizer.layout.stick $(BUILD)/gds
	$(PY) -m etchsizer.signoff.kitxor $(BUILD)/kitxor

signoff: cells          ## Magic + KLayout DRC in context, netgen LVS, RC extraction
	$(PY) -m etchsizer.signoff.drc $(BUILD)/signoff
	$(PY) -m etchsizer.signoff.lvs $(BUILD)/signoff
	$(PY) -m etchsizer.signoff.extract $(BUILD)/signoff

lib: signoff            ## LEF, Liberty (tt, ss) and Verilog views into views/
	$(PY) -m etchsizer.views.lef
	$(PY) -m etchsizer.views.liberty
	$(PY) -m etchsizer.views.verilog
	$(PY) -m etchsizer.views.sta

block: lib              ## ORFS sky130hd block using every cell, then its DRC and LVS
	$(PY) -m etchsizer.block.flow $(BUILD)/block

report: setup           ## reports/spine.md
	$(PY) -m etchsizer.report

test: setup
	$(PY) -m pytest -q -ra

clean:
	rm -rf $(BUILD)
