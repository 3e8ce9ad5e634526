# EtchSizer

A Python tool that sizes SKY130 latches and clock gates from their extracted layout, and the
cell library it produces (`es_sc_hd`, abutting `sky130_fd_sc_hd` rows). This first spine carries
the FO4 reference inverter (`es_sc_hd__inv_1`, `es_sc_hd__inv_4`) from width parameters through
every sign-off step: Hdl21 netlist → stick diagram → GDS → Magic/KLayout DRC → netgen LVS → RC
extraction → ngspice → LEF/Liberty/Verilog → an OpenROAD block → block DRC/LVS.

## Two commands on a fresh machine

```sh
make            # set up (.venv, trimmed models) and run the main job: cells, sign-off, views, block, report
make test       # run the tests (what .ci/run calls)
```

Needs the machine's EDA tools on `PATH` (Magic, Netgen, KLayout, ngspice, Icarus, OpenROAD/OpenSTA,
Yosys), `$PDK_ROOT` holding `sky130A`, and `$FLOW_HOME` pointing at OpenROAD-flow-scripts.
`make setup` makes `.venv` from Python 3.11 or 3.12 (Hdl21 refuses 3.13) with the pinned packages of
`requirements.txt`, installs Icarus from Debian if it is missing, and writes a trimmed copy of the
kit's model library outside the repository (`$TMPDIR/etchsizer/models/`).

## Layout of the repository

| path | what |
|---|---|
| `spec.yaml` | every process, template, device, corner, SDC, limit and RC number |
| `etchsizer/cells/`, `cell.py` | cells as data: topology, widths, stick order; width checks |
| `etchsizer/netlist.py` | Hdl21 schematic from the widths (the LVS reference) |
| `etchsizer/layout.py` | stick diagram → GDS (gdstk) on the hd template; `geometry.py` its text digest |
| `etchsizer/kitxor.py` | KLayout XOR of diff, poly and met1 against every kit cell |
| `etchsizer/drc.py`, `lvs.py`, `extract.py`, `magic.py` | Magic full + KLayout DRC in context, netgen LVS, RC extraction |
| `etchsizer/damage.py` | damaged copies the checks must catch |
| `etchsizer/models.py`, `sim.py`, `bench.py` | trimmed model library, ngspice runner, FO4 bench |
| `etchsizer/lef.py`, `liberty.py`, `verilog.py`, `sta.py` | views and their checks |
| `etchsizer/block.py`, `block_signoff.py`, `block/` | ORFS block using every cell, its DRC, LVS and STA |
| `etchsizer/report.py` | `reports/spine.md` |
| `views/` | committed LEF, Liberty (tt, ss) and Verilog |
| `tests/cases/`, `tests/fixtures/` | test inputs written here / taken from elsewhere |
| `GAPS.md` | the one list of figures not yet met |

Single steps: `make cells`, `make signoff`, `make lib`, `make block`, `make report`. After a
deliberate layout change, `python -m etchsizer.geometry` rewrites the geometry references and
`make lib` the committed views; the tests fail until both are regenerated.

Outputs go under `build/`; GDS, extraction, waveforms and routed results are never committed.
