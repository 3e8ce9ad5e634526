# What is not met or not built

Every figure the project has not met yet and every part of the product not built yet is a row here,
and nowhere else. `.ci/run` prints this file. No release is cut while a row remains.

| area | not met or not built | why / plan |
|---|---|---|
| Clock gates | `es_sc_hd__icg_1` and `es_sc_hd__icg_4` (latch plus AND, pins CLK, GATE, GCLK) do not exist: no topology, layout, sign-off, Liberty, Verilog, LEF or place in the block | the next cells: topology as data, widths from the logical-effort engine, drawn by the rail-anchored drawer once it draws wide and multi-finger devices |
| Clock-gate bench | no EN-edge sweep through CLK high showing GCLK glitch-free, no CLK-to-GCLK imbalance or cross-drive skew, no table beside the kit's `sky130_fd_sc_hd__dlclkp_1` / `_4` on one bench | comes with the clock gates, on the clocked-storage-element bench (`etchsizer.sim.cse`) |
| Planted fault: wrong-phase ICG | the ICG's latch clocked on the wrong phase, which must trip the glitch test, is not planted | comes with the clock gates and their glitch test |
| Sizing loop | no scipy local search over widths on the extracted, RC-parasitic netlist; no objective (CLK-to-GCLK and CLK-to-Q imbalance, clock pin load, energy, area), no iterate log, no check that the final objective is no worse than the logical-effort seed nor an independent re-extraction of the tuned cell | after the drawer draws every width a search asks for (finger snapping to the cell's site count) |
| Latch balance | `es_sc_hd__lat_p_1`'s GATE->Q rise/fall imbalance is -71 ps at tt on the bench (rise 218, fall 289 ps; the kit's dlxtp_1 +67 ps): Q falling waits on the input stage's p device against the keeper. Widths that balance it (input-stage p device near 1.0 um) are refused by the drawer | the sizing loop's objective, once the drawer draws those widths |
| Release 1 cells | not built: ICG with test enable at drives 1, 2 and 4; latches at drives 2 and 4; an inverting-output latch; a falling-edge (OR-type) ICG; a latch with reset | after the central clock gates pass sign-off and route |
| Next release | the sizing-versus-load families (small, medium, large; 2 and 2+1 stages) swept over fanouts 4, 16, 42, 64, 128, and the best-sizing curve against log4 fanout, are not built | the bench takes a list of fanouts (`cse_bench.fanouts`); the families follow the sizing loop |
| Demonstration block | the routed block is a latch shift register with kit flip-flops; the clock-gated register bank with the project's ICGs, placed and routed with CTS, is not built | needs the clock gates |
| Verilog view | specify delays and checks are the tt Liberty values at one slew/load point; no per-corner or slew/load-dependent timing in the Verilog model. A latch's negative hold is not modelled: without the delayed-signal form of `$setuphold`, a D edge between the closing edge plus its (negative) hold and the closing edge is stored by the model while the latch keeps the old value | a behavioural model carries one delay set; corner timing is read from the Liberty files (OpenSTA). Plan: an SDF per corner from the Liberty tables, and delayed D and enable in the latch models |
| Liberty leakage | a leakage figure below 1e-5 nW is not resolved: the input-low leakage of inv_1 and inv_4 at ss_cold (a few fA through the narrow special_nfet_01v8 the engine chose) comes out 2.5e-6 nW with ngspice's KLU solver and 8.5e-6 nW with its Sparse one, so a factor of 2 there goes uncaught. The latches' leakage is read with gmin 1e-15 (1e-16 and less give no DC solution at ss_cold), whose own share is under 1.5 % of their ~1 pA | read leakage from the off devices' own terminal currents (model-evaluated, not a source's branch current in the MNA solve), then tighten the floor and gmin |
| Reproducible regeneration | `make le` rewrites `data/le_fit.yaml` byte for byte in every run seen, but Magic's RC extraction of the logical-effort nand2 was once seen one digit apart in one capacitor (0.09653 / 0.09654 fF). Where that happens, the table's last digits change and `make` leaves `git status` unclean; the committed-vs-regenerated check allows it (le.fit_match, residuals in absolute terms) | round the canonical netlist's parasitics to the digits Magic repeats, once the cause of the spread is found |
