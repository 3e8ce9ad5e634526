# EtchSizer

EtchSizer is meant to size SKY130 latches and clock gates from their extracted layout and to
produce a cell library (`es_sc_hd`) whose cells abut `sky130_fd_sc_hd` rows. Its sizing loop is not
built yet; what it holds today:

- the **logical-effort engine** (`etchsizer/le/`): g and p of the inverter, NAND2, NOR2, a clocked
  inverter and an inverter driving a transmission gate, fitted from ngspice runs of the stages on
  the chapter's chain bench, on their RC extraction where the stick drawer draws them; path sizing
  with branching, extra buffering and keepers; capacitances to finger widths. It seeds every
  library width (`data/le_fit.yaml`, `reports/le.md`);
- the first latches, `es_sc_hd__lat_p_1` (D, GATE) and `es_sc_hd__lat_n_1` (D, GATE_N): 12 devices
  in 10 sites, widths from the engine, drawn by the rail-anchored stick drawer (split gate columns, a
  poly jog for the crossed clock pair, li1 tracks on channel levels, a met1 jumper), each through
  DRC, LVS, RC extraction, a sequential vector check and a 1 s retention test against its Verilog
  model at tt and ss (each run shows the corner it ran at: `etchsizer/sim/witness.py`; the retention
  deck sets ngspice's gmin low and repeats at a tenth of it, refusing a verdict that moves, so the
  cell's leakage decides it), LEF, SPICE, Liberty and Verilog views, planted faults that the checks
  catch (D and the clock swapped: the bench and LVS; the keeper cut: the bench at tt, on the
  extraction at ss too, and retention at tt and at ss; the input stage halved: setup rises on the
  bench), and a report beside the kit's dlxtp_1 /
  dlxtn_1 on the chapter's clocked-storage-element bench (`reports/latch.md`). Their Liberty view at
  every corner is characterised on the RC extraction (`etchsizer/views/sequential.py`): the kit's latch
  group, clock-to-Q on the opening edge and D-to-Q over slew and load with transitions and internal
  power, setup and hold of D against the closing edge over clock and data slews, found by a bracketed
  search to a 10 % push-out, the enable's min pulse width, pin capacitance and pin power, leakage per
  state; the routed block places both (below);
- the spine: the FO4 reference inverter (`es_sc_hd__inv_1`, `es_sc_hd__inv_4`, widths from the
  engine) through every sign-off step, each of which can fail: Hdl21 netlist → stick diagram → GDS →
  Magic/KLayout DRC → netgen LVS → RC extraction → ngspice → LEF, Liberty (tt, ss, ff, cold ss), SPICE
  and Verilog → an OpenROAD block → block DRC, LVS and four-corner STA;
- the demonstration block (`block/es_spine_block.v`): a 16-stage shift register through inv_1 and
  inv_4 whose registers are kit flops, lock-up latches (lat_n_1 transparent while clk is low, before
  a flop) and master-slave pairs of our latches (lat_n_1 then lat_p_1). din arrives after the falling
  edge, so the input stage's master borrows time, within the SDC's `set_max_time_borrow` (spec.yaml
  `block.sdc`). ORFS places and routes it with CTS (the latch enables are clock sinks); its merged GDS
  passes Magic and KLayout DRC and netgen LVS, and OpenSTA at every corner with its paired RC checks
  setup and hold (at the latches too), the time each latch borrows and every clock pin's pulse width.

The clock gates and the rest of the product not built yet, and every figure not met yet, are listed in
`GAPS.md`.

## Two commands on a fresh machine

```sh
make            # set up (.venv, trimmed models) and run the main job: logical effort, cells, sign-off, views, block, report
make test       # run the tests (what .ci/run calls, after the cases kept beside the repository in ../shared/cases)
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
| `etchsizer/__main__.py` | the command line, `python -m etchsizer STEP` (one step of the pipeline each) |
| `etchsizer/spec.py`, `spec_check.py`, `cell.py` | the spec reader, kit, tool and build-folder lookups; the rules spec.yaml's keys keep, checked when it is read; the cell record (topology, widths, stick) |
| `etchsizer/cells/` | cells as data, each a function of its widths: `inv.py` (library inverters take theirs from the engine), `latch.py` (lat_p / lat_n: topology and stick; widths from `le.seed.latch_widths`), the logical-effort stages `nand2.py`, `nor2.py`, `tinv.py`, `inv_tg.py`, and `faults.py` the latches' planted faults, made from their data (D and the clock pin swapped on the instance or in the drawing, the keeper cut in the cell record or in the RC extraction, the input stage halved), with the stages found by topology |
| `etchsizer/le/` | the logical-effort engine: `stages.py` which stages and their unit widths; `bench.py` the chain bench; `fit.py` d = tau (g h + p); `characterise.py` the `le` step; `table.py` `data/le_fit.yaml`; `engine.py` path sizing (pure algebra); `seed.py` the reference inverter and `size_cell`, every cell's widths; `pathcheck.py` an engine-sized path simulated; `report.py` `reports/le.md` |
| `data/le_fit.yaml` | the fitted table the engine sizes with (committed; `python -m etchsizer le` regenerates it) |
| `etchsizer/schematic/` | `netlist.py` Hdl21 schematic from the widths (the LVS reference); `spicefile.py` `.subckt` reader |
| `etchsizer/layout/` | `stick.py` stick diagram → GDS (gdstk) on the hd template, diffusion hung from the channel at one column pitch (inverters, NAND2, NOR2); `rowcell.py` the rail-anchored drawer (diffusion from the rail side, split gates, jogs, contacts beside their column, li1 tracks and doglegs, met1 jumpers, per-cell npc: latches, tinv, inv_tg) with `levels.py` (channel level heights from the rules) and `compact.py` (left-to-right column compaction); `library.py` every cell's GDS and schematic, and the library GDS; `geometry.py` the text digest the tests compare; `picture.py` a picture of each cell (`reports/cells/`) |
| `etchsizer/signoff/` | `magic.py` runner; `drc.py` Magic full + KLayout DRC in context, plus `rules.py` the project rules the kit decks lack (npc around poly contacts, implant enclosure of diffusion); `lvs.py` netgen LVS, and the schematic's `.subckt` port order against the cell's (netgen pairs pins by name, so only this catches two ports swapped in that line); `extract.py` RC extraction; `kitxor.py` XOR against every kit cell at its best alignment and orientation, an edge within two grid steps of the kit's counting as the kit's (a kit cell with every shape grown or shrunk that much is still reported a copy); `damage.py` damaged copies the checks must catch (drawings, and a schematic with two ports swapped in its `.subckt` line); `devices.py` the devices of an extracted netlist (count, widths, those on a pin's net) |
| `etchsizer/sim/` | `models.py` trimmed model library; `ngspice.py` batch runner; `witness.py` the corner a run ran at, read from the run (temperature, supply, one nfet's and one pfet's current against a plain deck of the corner written from spec.yaml), which the vector, retention and path checks require; `fo4.py` the FO4 bench; `pincap.py` a latch's D and clock pin capacitance; `cse.py` the clocked-storage-element bench of the latches (FO4-slope drivers, inverter-chain load, supplies per stage, energy per D transition, D-to-clock sweep with setup and hold, each point after a conditioning period so that its history is the same whatever ran before), its deck in `cse_deck.py`, its reading and searches in `sweep.py`, waveform measures in `wave.py` |
| `etchsizer/views/` | `lef.py`, `liberty.py` (the combinational cells' characterisation, the writer and reader of every Liberty file), `sequential.py` (a latch's characterisation: arc, leakage and constraint decks, the searches, its cell group), `spice.py`, `verilog.py` and their checks; `sta.py` OpenSTA on the Liberty files |
| `etchsizer/block/` | `config.py` inputs from the spec; `flow.py` the ORFS run; `netlist.py` routed netlist for LVS; `signoff.py` DRC, LVS, STA with the latch checks; `sta_report.py` OpenSTA's endpoint, latch-path and pulse-width reports read back; `readback.py` what the flow used vs the spec |
| `etchsizer/report.py`, `latch_report.py` | `reports/spine.md` and `reports/latch.md`: the latches beside the kit's (sites, area, devices, pin capacitance; the clocked-storage-element bench's D-Q, Clk-Q, setup, hold, pin capacitance and energy per stage at tt and ss; the halved input stage's setup; the sweep plot `reports/latch_sweep.png`); run times go to `build/report/` |
| `reports/` | `spine.md`; `le.md` with `le_delay.png` (delay against h, fitted lines) and `le_seed.png` (the inverter's n-width scan); `latch.md` (the latches beside the kit's) with `latch_sweep.png` (D-Q and Clk-Q against the D-to-clock offset); `cells/` a picture of every cell |
| `block/` | the demonstration block's Verilog (kit flops, lock-up latches, master-slave latch pairs) and its config/SDC templates |
| `views/` | committed LEF, SPICE (the schematics), Verilog and Liberty (one file per corner) of every cell |
| `tests/cases/` | test inputs written here (nothing is taken from elsewhere yet; such files would go to `tests/fixtures/`) |
| `.ci/` | `run` (CI: setup, the shared cases, `make test`); `shared_cases.py` runs each case folder of `../shared/cases` (beside the checkout, or beside the one a local clone came from) as it stands and requires the verdict its README gives, made by the check that owns it: kit copies named by the kit-copy check's own line; LVS failures read from the LVS result (netgen's two reports, the port comparisons), a crash or a missing tool being no verdict; a retention verdict the same at the spec's gmin and a decade lower; for each deliberate test bug, a test that fails on a scratch copy with it applied and passes on an unpatched copy. A case that names no input, or names one that is not there, misses. Its own garbled inputs (`c-case-runner-inputs`: a table gone, the patches gone, the files gone, netgen or ngspice off PATH) must each end in a miss, and `tests/test_shared_cases.py` plants more |
| `GAPS.md` | the one list of what is not met or not built yet |

## Steps

`make` runs these in order; each is also a command of its own (`python -m etchsizer` lists them):

| make | command | what |
|---|---|---|
| `make le` | `python -m etchsizer le` | seed the reference inverter (FO4 scan of its n width on the extraction), fit g and p of every stage at every corner on its schematic and extraction, write `data/le_fit.yaml`, then `reports/le.md` with the path check |
| `make cells` | `python -m etchsizer cells`, `pictures`, `kitxor` | every cell's GDS with its schematic beside it (`build/cells/<cell>/`), the library GDS; a picture of each cell (`reports/cells/`); XOR against every kit cell |
| `make signoff` | `drc`, `lvs`, `extract` | Magic + KLayout DRC and the project rules in context, netgen LVS, RC extraction and a DC check |
| `make lib` | `lef`, `liberty`, `spice`, `verilog`, `sta` | the committed views, regenerated; OpenSTA reads every Liberty file: a chain of the combinational cells and each latch (enable-to-Q, D-to-Q, setup, hold, min pulse width) against the tables |
| `make block` | `block` | the ORFS sky130hd block using every cell, its DRC, LVS and STA at every corner (latch setup, hold, time borrowing, pulse widths) |
| `make report` | `report` | `reports/spine.md`; `reports/latch.md` and `reports/latch_sweep.png` (the latches and the kit's on the pin-capacitance bench and the clocked-storage-element bench, 4 cells x 2 corners and the fault pairs, 2 at a time); run times to `build/report/` |
| | `python -m etchsizer bench [OUT]` | the clocked-storage-element bench of our latches and the kit's at every corner: one table of D-Q, Clk-Q, setup, hold, pin capacitance, slopes and energy per transition; `bench.json` in OUT (default `build/sim/cse`) |

Every output goes under `BUILD` (`make BUILD=/some/where`; the commands read it as `$ES_BUILD`,
default `build/`). GDS, extraction, waveforms and routed results are never committed; the committed
views and report regenerate to the same text, so `make` leaves `git status` clean. After a deliberate
layout change (a new seed in `data/le_fit.yaml` is one), `python -m etchsizer geometry` rewrites the
geometry references and `make lib` the committed views; the tests fail until both are regenerated.

A step that cannot run says why in one line and exits 1, before any work: an unknown kit (`ES_KIT`;
every step, also those that only draw), `$PDK_ROOT` unset or empty, a tool missing from `PATH`,
`$FLOW_HOME` unset, a `spec.yaml` that is not valid YAML or holds a key outside its rule (the rules
are in `etchsizer/spec_check.py`: lengths positive and on the grid, bands ordered, tolerances not
negative, ...), a file given to `kitxor` that is not a layout. An option or argument a step does not
take (`python -m etchsizer` lists each step's) is refused in one line with exit 2, so a mistyped
option is never taken for an output folder.
