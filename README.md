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
| `etchsizer/spec.py`, `cell.py` | the spec reader and kit lookup; the cell record (topology, widths, stick) |
| `etchsizer/cells/` | the library's cells as data (`inv.py`) |
| `etchsizer/schematic/` | `netlist.py` Hdl21 schematic from the widths (the LVS reference); `spicefile.py` `.subckt` reader |
| `etchsizer/layout/` | `stick.py` stick diagram → GDS (gdstk) on the hd template; `geometry.py` its text digest |
| `etchsizer/signoff/` | `magic.py` runner; `drc.py` Magic full + KLayout DRC in context; `lvs.py` netgen LVS; `extract.py` RC extraction; `kitxor.py` XOR against the kit; `damage.py` damaged copies the checks must catch |
| `etchsizer/sim/` | `models.py` trimmed model library; `ngspice.py` batch runner; `fo4.py` the FO4 bench |
| `etchsizer/views/` | `lef.py`, `liberty.py`, `verilog.py` and their checks; `sta.py` OpenSTA on the Liberty files |
| `etchsizer/block/` | `config.py` inputs from the spec; `flow.py` the ORFS run; `netlist.py` routed netlist for LVS; `signoff.py` DRC, LVS, STA; `readback.py` what the flow used vs the spec |
| `etchsizer/report.py` | `reports/spine.md` |
| `block/` | the demonstration block's Verilog and its config/SDC templates |
| `views/` | committed LEF, Liberty (tt, ss) and Verilog |
| `tests/cases/`, `tests/fixtures/` | test inputs written here / taken from elsewhere |
| `GAPS.md` | the one list of figures not yet met |

Single steps: `make cells`, `make signoff`, `make lib`, `make block`, `make report`. After a
deliberate layout change, `python -m etchsizer.layout.geometry` rewrites the geometry references and
`make lib` the committed views; the tests fail until both are regenerated.

Outputs go under `build/`; GDS, extraction, waveforms and routed results are never committed.
