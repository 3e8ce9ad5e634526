# Figures not yet met

Every figure the project has not met yet is a row here, and nowhere else. `.ci/run` prints this file.
No release is cut while a row remains.

| area | figure not met | why / plan |
|---|---|---|
| Verilog view | specify delays are the tt Liberty value at one slew/load point; no per-corner or slew/load-dependent delays in the Verilog model | a behavioural model carries one delay set; corner timing is read from the Liberty files (OpenSTA). Plan: write an SDF per corner from the Liberty tables for gate-level simulation when the sequential cells land (issue 8) |
| DRC sign-off | the implant enclosure of diffusion (nsd.5a / psd.5a, 0.125 um) is checked by neither tool: Magic's full style uses nsdm/psdm only to type the diffusion, and the kit's KLayout decks (`sky130A_mr.drc`, `sky130A.lydrc`) have no such rule; the implant family is gated by the implant spacing rule (nsdm.1, KLayout) instead | the drawer draws the implant edges from the spec's template (0.13 um over the n diffusion today); plan: a project rule check of the enclosure in KLayout Python, with its own planted cases |
| Liberty internal power | `fall_power` of an inverting cell is negative (inv_4 about -0.46 pJ at 0.28 pF): each edge's supply energy minus C·V²/2, while the falling output draws almost nothing from VPWR; the kit's tables are small and positive on both edges | split the energy per edge by measuring VPWR and VGND separately (the chapter's separate-supply energy, issue 8), then compare with the kit's convention on the same bench |
| Logical effort | g and p of the clocked inverter (`tinv`) and the inverter driving a transmission gate (`inv_tg`) are fitted on their schematic only, not on an RC extraction (the inverter, NAND2 and NOR2 are fitted on both) | both have a split gate column (CLK on the n row, CLKB on the p row), which the stick drawer cannot draw yet; plan: issue 7 draws split gates, then both stages are extracted and fitted like the others (the schematic figures run 15-40 % fast: `reports/le.md`) |
| Liberty leakage | a leakage figure below 1e-5 nW is not resolved: the input-low leakage of inv_1 and inv_4 at ss_cold (a few fA through the narrow special_nfet_01v8 the engine chose) comes out 2.5e-6 nW with ngspice's KLU solver and 8.5e-6 nW with its Sparse one; the independent check compares it only within that floor (`indep_match.leakage.abs`), so a factor of 2 there goes uncaught | read leakage from the off devices' own terminal currents (model-evaluated, not a source's branch current in the MNA solve), then tighten the floor |
