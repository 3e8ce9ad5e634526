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
| `etchsizer/cells/` | cells as data: topology, widths, stick order |
| `etchsizer/netlist.py` | Hdl21 schematic (the LVS reference) |
| `etchsizer/layout.py` | stick diagram → GDS (gdstk) |
| `etchsizer/kitxor.py` | KLayout XOR against every kit cell |
| `views/` | committed LEF, Liberty (tt, ss) and Verilog |
| `reports/` | short regenerated reports (`make report`) |
| `tests/cases/`, `tests/fixtures/` | test inputs written here / taken from elsewhere |
| `GAPS.md` | the one list of figures not yet met |

Outputs go under `build/`; GDS, extraction, waveforms and routed results are never committed.
