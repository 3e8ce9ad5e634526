# Figures not yet met

Every figure the project has not met yet is a row here, and nowhere else. `.ci/run` prints this file.
No release is cut while a row remains.

| area | figure not met | why / plan |
|---|---|---|
| Verilog view | specify delays are the tt Liberty value at one slew/load point; no per-corner or slew/load-dependent delays in the Verilog model | a behavioural model carries one delay set; corner timing is read from the Liberty files (OpenSTA). Plan: write an SDF per corner from the Liberty tables for gate-level simulation when the sequential cells land (issue 8) |
| DRC sign-off | the implant enclosure of diffusion (nsd.5a / psd.5a, 0.125 um) is checked by neither tool: Magic's full style uses nsdm/psdm only to type the diffusion, and the kit's KLayout decks (`sky130A_mr.drc`, `sky130A.lydrc`) have no such rule; the implant family is gated by the implant spacing rule (nsdm.1, KLayout) instead | the drawer draws the implant edges from the spec's template (0.13 um over the n diffusion today); plan: a project rule check of the enclosure in KLayout Python, with its own planted cases |
| Liberty internal power | `fall_power` of an inverting cell is negative (inv_4 about -0.46 pJ at 0.28 pF): each edge's supply energy minus C·V²/2, while the falling output draws almost nothing from VPWR; the kit's tables are small and positive on both edges | split the energy per edge by measuring VPWR and VGND separately (the chapter's separate-supply energy, issue 8), then compare with the kit's convention on the same bench |
